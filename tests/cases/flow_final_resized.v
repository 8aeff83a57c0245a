module nlb_sleep_seq (CLAMP,
    CLK,
    HEADER_OFF,
    READY,
    RST_N,
    SLEEP);
 input CLK;
 wire gclk;
 wire hold;
 sg13g2_buf_2 clkbuf_0_gclk (.A(gclk),
    .X(clknet_0_gclk));
 sg13g2_or2_2 clock_gate (.X(gclk),
    .B(hold),
    .A(CLK));
endmodule
