module pair(IN, EN, OUT);
  input IN;
  wire IN;
  input EN;
  wire EN;
  output OUT;
  wire OUT;
  wire \mid.net ;
  sg13g2_inv_1 first (
    .A(IN),
    .Y(\mid.net )
  );
  sg13g2_nand2_1 \second[0] (
    .B(EN),
    .A(\mid.net ),
    .Y(OUT)
  );
endmodule
