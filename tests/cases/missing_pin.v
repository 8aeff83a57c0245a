module pair(IN, EN, OUT);
  input IN;
  input EN;
  output OUT;
  wire mid;
  sg13g2_inv_1 first (
    .A(IN),
    .Y(mid)
  );
  sg13g2_nand2_1 second (
    .A(mid),
    .Y(OUT)
  );
endmodule
