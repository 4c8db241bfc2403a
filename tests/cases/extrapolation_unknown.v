// AOI22xp5, which the committed R library lacks

module extrapolation_unknown (a, b, c, d, y);
  input a, b, c, d;
  output y;

  AOI22xp5_ASAP7_75t_R u1 (.A1(a), .A2(b), .B1(c), .B2(d), .Y(y));
endmodule
