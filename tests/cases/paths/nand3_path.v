// INVx1 to NAND3xp33 C path

module nand3_path (a, b, c, y);
  input a, b, c;
  output y;
  wire n1;

  INVx1_ASAP7_75t_R u1 (.A(c), .Y(n1));
  NAND3xp33_ASAP7_75t_R u2 (.A(a), .B(b), .C(n1), .Y(y));
endmodule
