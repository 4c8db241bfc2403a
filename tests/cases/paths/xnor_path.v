// INVx1 to XNOR2xp5 A path

module xnor_path (a, b, y);
  input a, b;
  output y;
  wire n1;

  INVx1_ASAP7_75t_R u1 (.A(a), .Y(n1));
  XNOR2xp5_ASAP7_75t_R u2 (.A(n1), .B(b), .Y(y));
endmodule
