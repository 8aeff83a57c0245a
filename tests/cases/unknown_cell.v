module pair(IN, OUT);
  input IN;
  output OUT;
  wire mid;
  sg13g2_inv_1 first (
    .A(IN),
    .Y(mid)
  );
  nokit_inv_1 second (
    .A(mid),
    .Y(OUT)
  );
endmodule
