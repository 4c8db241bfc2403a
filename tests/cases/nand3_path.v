// NAND3xp33 path chain

module nand3_path (a, b, c, d, e, f, g, y);
  input a, b, c, d, e, f, g;
  output y;
  wire n1, n2;

  NAND3xp33_ASAP7_75t_R u1 (.A(a), .B(b), .C(c), .Y(n1));
  NAND3xp33_ASAP7_75t_R u2 (.A(n1), .B(d), .C(e), .Y(n2));
  NAND3xp33_ASAP7_75t_R u3 (.A(n2), .B(f), .C(g), .Y(y));
endmodule
