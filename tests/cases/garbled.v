module pair(IN, OUT);
  input IN;
  output OUT;
  sg13g2_inv_1 first (
    .A(IN)
    .Y(OUT)
  );
endmodule
