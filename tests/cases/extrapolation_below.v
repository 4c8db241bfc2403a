// INVx1 into one NAND3xp33 input

module extrapolation_below (a, b, c, y);
  input a, b, c;
  output y;
  wire n1;

  INVx1_ASAP7_75t_R u1 (.A(a), .Y(n1));
  NAND3xp33_ASAP7_75t_R u2 (.A(n1), .B(b), .C(c), .Y(y));
endmodule
