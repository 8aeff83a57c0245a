module tied(IN, OUT, LOW);
  input IN;
  output OUT;
  output LOW;
  wire high;
  wire Low;
  assign high = 1'b1;
  sg13g2_nand2_1 gate (
    .A(IN),
    .B(high),
    .Y(Low)
  );
  sg13g2_inv_1 invert (
    .A(Low),
    .Y(OUT)
  );
  sg13g2_inv_1 drive (
    .A(OUT),
    .Y(LOW)
  );
endmodule
