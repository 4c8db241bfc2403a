// INVx1 to AOI22xp5 A1 path

module aoi22_path (a, a2, b1, b2, y);
  input a, a2, b1, b2;
  output y;
  wire n1;

  INVx1_ASAP7_75t_R u1 (.A(a), .Y(n1));
  AOI22xp5_ASAP7_75t_R u2 (.A1(n1), .A2(a2), .B1(b1), .B2(b2), .Y(y));
endmodule
