// INVx1 into an output port

module extrapolation_inside (a, y);
  input a;
  output y;

  INVx1_ASAP7_75t_R u1 (.A(a), .Y(y));
endmodule
