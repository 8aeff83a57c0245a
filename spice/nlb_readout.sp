* niplinebuffer read column select, sense timing, mux and output stage
.subckt nlb_readout REN RAQ4 RAQ5
+ SO0 SO1 SO2 SO3 SO4 SO5 SO6 SO7 SO8 SO9 SO10 SO11 SO12 SO13 SO14 SO15
+ CLAMP PCHB0 PCHB1 PCHB2 PCHB3 SLSEL0 SLSEL1 SLSEL2 SLSEL3 Q0 Q1 Q2 Q3 VPWR VDDP VSS

* address complements
XMa4n a4b RAQ4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ drives four NAND gates
XMa4p a4b RAQ4 VDDP VPWR sg13_lv_pmos w=0.6u l=0.13u
XMa5n a5b RAQ5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMa5p a5b RAQ5 VDDP VPWR sg13_lv_pmos w=0.6u l=0.13u

* group decode, SLSEL_w = (RAQ[5:4] == w)
* Each SLSEL drives four SSD inverters, four M2 gates and the array wire.
XMg0n1 g0b a4b g0x VSS sg13_lv_nmos w=0.6u l=0.13u $ two-high stack
XMg0n2 g0x a5b VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMg0p1 g0b a4b VDDP VPWR sg13_lv_pmos w=0.5u l=0.13u
XMg0p2 g0b a5b VDDP VPWR sg13_lv_pmos w=0.5u l=0.13u
XMs0n SLSEL0 g0b VSS VSS sg13_lv_nmos w=1.0u l=0.13u $ about 30 fF of load
XMs0p SLSEL0 g0b VDDP VPWR sg13_lv_pmos w=2.0u l=0.13u

XMg1n1 g1b RAQ4 g1x VSS sg13_lv_nmos w=0.6u l=0.13u
XMg1n2 g1x a5b VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMg1p1 g1b RAQ4 VDDP VPWR sg13_lv_pmos w=0.5u l=0.13u
XMg1p2 g1b a5b VDDP VPWR sg13_lv_pmos w=0.5u l=0.13u
XMs1n SLSEL1 g1b VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XMs1p SLSEL1 g1b VDDP VPWR sg13_lv_pmos w=2.0u l=0.13u

XMg2n1 g2b a4b g2x VSS sg13_lv_nmos w=0.6u l=0.13u
XMg2n2 g2x RAQ5 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMg2p1 g2b a4b VDDP VPWR sg13_lv_pmos w=0.5u l=0.13u
XMg2p2 g2b RAQ5 VDDP VPWR sg13_lv_pmos w=0.5u l=0.13u
XMs2n SLSEL2 g2b VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XMs2p SLSEL2 g2b VDDP VPWR sg13_lv_pmos w=2.0u l=0.13u

XMg3n1 g3b RAQ4 g3x VSS sg13_lv_nmos w=0.6u l=0.13u
XMg3n2 g3x RAQ5 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMg3p1 g3b RAQ4 VDDP VPWR sg13_lv_pmos w=0.5u l=0.13u
XMg3p2 g3b RAQ5 VDDP VPWR sg13_lv_pmos w=0.5u l=0.13u
XMs3n SLSEL3 g3b VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XMs3p SLSEL3 g3b VDDP VPWR sg13_lv_pmos w=2.0u l=0.13u

* precharge release, PCHB_w = REN and SLSEL_w
* Only the selected group stops precharging, so unselected bitlines are held at VDDP.
XMr0n1 r0b REN r0x VSS sg13_lv_nmos w=0.6u l=0.13u
XMr0n2 r0x SLSEL0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMr0p1 r0b REN VDDP VPWR sg13_lv_pmos w=0.5u l=0.13u
XMr0p2 r0b SLSEL0 VDDP VPWR sg13_lv_pmos w=0.5u l=0.13u
XMp0n PCHB0 r0b VSS VSS sg13_lv_nmos w=1.0u l=0.13u $ four precharge gates and wire
XMp0p PCHB0 r0b VDDP VPWR sg13_lv_pmos w=2.0u l=0.13u

XMr1n1 r1b REN r1x VSS sg13_lv_nmos w=0.6u l=0.13u
XMr1n2 r1x SLSEL1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMr1p1 r1b REN VDDP VPWR sg13_lv_pmos w=0.5u l=0.13u
XMr1p2 r1b SLSEL1 VDDP VPWR sg13_lv_pmos w=0.5u l=0.13u
XMp1n PCHB1 r1b VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XMp1p PCHB1 r1b VDDP VPWR sg13_lv_pmos w=2.0u l=0.13u

XMr2n1 r2b REN r2x VSS sg13_lv_nmos w=0.6u l=0.13u
XMr2n2 r2x SLSEL2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMr2p1 r2b REN VDDP VPWR sg13_lv_pmos w=0.5u l=0.13u
XMr2p2 r2b SLSEL2 VDDP VPWR sg13_lv_pmos w=0.5u l=0.13u
XMp2n PCHB2 r2b VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XMp2p PCHB2 r2b VDDP VPWR sg13_lv_pmos w=2.0u l=0.13u

XMr3n1 r3b REN r3x VSS sg13_lv_nmos w=0.6u l=0.13u
XMr3n2 r3x SLSEL3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMr3p1 r3b REN VDDP VPWR sg13_lv_pmos w=0.5u l=0.13u
XMr3p2 r3b SLSEL3 VDDP VPWR sg13_lv_pmos w=0.5u l=0.13u
XMp3n PCHB3 r3b VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XMp3p PCHB3 r3b VDDP VPWR sg13_lv_pmos w=2.0u l=0.13u

Cw_pchb0 PCHB0 VSS 15f $ wire load
Cw_pchb1 PCHB1 VSS 15f $ wire load
Cw_pchb2 PCHB2 VSS 15f $ wire load
Cw_pchb3 PCHB3 VSS 15f $ wire load
Cw_slsel0 SLSEL0 VSS 15f $ wire load
Cw_slsel1 SLSEL1 VSS 15f $ wire load
Cw_slsel2 SLSEL2 VSS 15f $ wire load
Cw_slsel3 SLSEL3 VSS 15f $ wire load

* sense enable delay
* Long-channel inverters give the delay with few devices. The chain must cover the
* wordline rise, the slowest bitline trip and the mux under mismatch at ss,
* about 1.1 ns after REN, with 0.4 ns to spare.
XMd1n sd1 REN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMd1p sd1 REN VDDP VPWR sg13_lv_pmos w=0.5u l=0.13u
XMd2n sd2 sd1 VSS VSS sg13_lv_nmos w=0.3u l=1.0u $ delay stage
XMd2p sd2 sd1 VDDP VPWR sg13_lv_pmos w=0.3u l=1.0u $ delay stage
XMd3n sd3 sd2 VSS VSS sg13_lv_nmos w=0.3u l=1.0u $ delay stage
XMd3p sd3 sd2 VDDP VPWR sg13_lv_pmos w=0.3u l=1.0u $ delay stage
XMd4n sd4 sd3 VSS VSS sg13_lv_nmos w=0.3u l=1.0u $ delay stage
XMd4p sd4 sd3 VDDP VPWR sg13_lv_pmos w=0.3u l=1.0u $ delay stage
XMd5n sae_b sd4 VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XMd5p sae_b sd4 VDDP VPWR sg13_lv_pmos w=0.4u l=0.13u
XMd6n sae sae_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ sharp edge into four registers at 1.1 fF each
XMd6p sae sae_b VDDP VPWR sg13_lv_pmos w=1.0u l=0.13u

* column mux, bit b takes SO(4b+w) of the selected group
* NAND2 per column with the group select, then NAND4 per bit.
XMm0n1 m0 SO0 m0x VSS sg13_lv_nmos w=0.4u l=0.13u
XMm0n2 m0x SLSEL0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMm0p1 m0 SO0 VDDP VPWR sg13_lv_pmos w=0.3u l=0.13u
XMm0p2 m0 SLSEL0 VDDP VPWR sg13_lv_pmos w=0.3u l=0.13u
XMm1n1 m1 SO1 m1x VSS sg13_lv_nmos w=0.4u l=0.13u
XMm1n2 m1x SLSEL1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMm1p1 m1 SO1 VDDP VPWR sg13_lv_pmos w=0.3u l=0.13u
XMm1p2 m1 SLSEL1 VDDP VPWR sg13_lv_pmos w=0.3u l=0.13u
XMm2n1 m2 SO2 m2x VSS sg13_lv_nmos w=0.4u l=0.13u
XMm2n2 m2x SLSEL2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMm2p1 m2 SO2 VDDP VPWR sg13_lv_pmos w=0.3u l=0.13u
XMm2p2 m2 SLSEL2 VDDP VPWR sg13_lv_pmos w=0.3u l=0.13u
XMm3n1 m3 SO3 m3x VSS sg13_lv_nmos w=0.4u l=0.13u
XMm3n2 m3x SLSEL3 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMm3p1 m3 SO3 VDDP VPWR sg13_lv_pmos w=0.3u l=0.13u
XMm3p2 m3 SLSEL3 VDDP VPWR sg13_lv_pmos w=0.3u l=0.13u
XMb0n1 mux0 m0 b0x1 VSS sg13_lv_nmos w=0.8u l=0.13u $ four-high stack
XMb0n2 b0x1 m1 b0x2 VSS sg13_lv_nmos w=0.8u l=0.13u
XMb0n3 b0x2 m2 b0x3 VSS sg13_lv_nmos w=0.8u l=0.13u
XMb0n4 b0x3 m3 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XMb0p1 mux0 m0 VDDP VPWR sg13_lv_pmos w=0.3u l=0.13u
XMb0p2 mux0 m1 VDDP VPWR sg13_lv_pmos w=0.3u l=0.13u
XMb0p3 mux0 m2 VDDP VPWR sg13_lv_pmos w=0.3u l=0.13u
XMb0p4 mux0 m3 VDDP VPWR sg13_lv_pmos w=0.3u l=0.13u

XMm4n1 m4 SO4 m4x VSS sg13_lv_nmos w=0.4u l=0.13u
XMm4n2 m4x SLSEL0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMm4p1 m4 SO4 VDDP VPWR sg13_lv_pmos w=0.3u l=0.13u
XMm4p2 m4 SLSEL0 VDDP VPWR sg13_lv_pmos w=0.3u l=0.13u
XMm5n1 m5 SO5 m5x VSS sg13_lv_nmos w=0.4u l=0.13u
XMm5n2 m5x SLSEL1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMm5p1 m5 SO5 VDDP VPWR sg13_lv_pmos w=0.3u l=0.13u
XMm5p2 m5 SLSEL1 VDDP VPWR sg13_lv_pmos w=0.3u l=0.13u
XMm6n1 m6 SO6 m6x VSS sg13_lv_nmos w=0.4u l=0.13u
XMm6n2 m6x SLSEL2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMm6p1 m6 SO6 VDDP VPWR sg13_lv_pmos w=0.3u l=0.13u
XMm6p2 m6 SLSEL2 VDDP VPWR sg13_lv_pmos w=0.3u l=0.13u
XMm7n1 m7 SO7 m7x VSS sg13_lv_nmos w=0.4u l=0.13u
XMm7n2 m7x SLSEL3 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMm7p1 m7 SO7 VDDP VPWR sg13_lv_pmos w=0.3u l=0.13u
XMm7p2 m7 SLSEL3 VDDP VPWR sg13_lv_pmos w=0.3u l=0.13u
XMb1n1 mux1 m4 b1x1 VSS sg13_lv_nmos w=0.8u l=0.13u
XMb1n2 b1x1 m5 b1x2 VSS sg13_lv_nmos w=0.8u l=0.13u
XMb1n3 b1x2 m6 b1x3 VSS sg13_lv_nmos w=0.8u l=0.13u
XMb1n4 b1x3 m7 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XMb1p1 mux1 m4 VDDP VPWR sg13_lv_pmos w=0.3u l=0.13u
XMb1p2 mux1 m5 VDDP VPWR sg13_lv_pmos w=0.3u l=0.13u
XMb1p3 mux1 m6 VDDP VPWR sg13_lv_pmos w=0.3u l=0.13u
XMb1p4 mux1 m7 VDDP VPWR sg13_lv_pmos w=0.3u l=0.13u

XMm8n1 m8 SO8 m8x VSS sg13_lv_nmos w=0.4u l=0.13u
XMm8n2 m8x SLSEL0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMm8p1 m8 SO8 VDDP VPWR sg13_lv_pmos w=0.3u l=0.13u
XMm8p2 m8 SLSEL0 VDDP VPWR sg13_lv_pmos w=0.3u l=0.13u
XMm9n1 m9 SO9 m9x VSS sg13_lv_nmos w=0.4u l=0.13u
XMm9n2 m9x SLSEL1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMm9p1 m9 SO9 VDDP VPWR sg13_lv_pmos w=0.3u l=0.13u
XMm9p2 m9 SLSEL1 VDDP VPWR sg13_lv_pmos w=0.3u l=0.13u
XMm10n1 m10 SO10 m10x VSS sg13_lv_nmos w=0.4u l=0.13u
XMm10n2 m10x SLSEL2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMm10p1 m10 SO10 VDDP VPWR sg13_lv_pmos w=0.3u l=0.13u
XMm10p2 m10 SLSEL2 VDDP VPWR sg13_lv_pmos w=0.3u l=0.13u
XMm11n1 m11 SO11 m11x VSS sg13_lv_nmos w=0.4u l=0.13u
XMm11n2 m11x SLSEL3 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMm11p1 m11 SO11 VDDP VPWR sg13_lv_pmos w=0.3u l=0.13u
XMm11p2 m11 SLSEL3 VDDP VPWR sg13_lv_pmos w=0.3u l=0.13u
XMb2n1 mux2 m8 b2x1 VSS sg13_lv_nmos w=0.8u l=0.13u
XMb2n2 b2x1 m9 b2x2 VSS sg13_lv_nmos w=0.8u l=0.13u
XMb2n3 b2x2 m10 b2x3 VSS sg13_lv_nmos w=0.8u l=0.13u
XMb2n4 b2x3 m11 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XMb2p1 mux2 m8 VDDP VPWR sg13_lv_pmos w=0.3u l=0.13u
XMb2p2 mux2 m9 VDDP VPWR sg13_lv_pmos w=0.3u l=0.13u
XMb2p3 mux2 m10 VDDP VPWR sg13_lv_pmos w=0.3u l=0.13u
XMb2p4 mux2 m11 VDDP VPWR sg13_lv_pmos w=0.3u l=0.13u

XMm12n1 m12 SO12 m12x VSS sg13_lv_nmos w=0.4u l=0.13u
XMm12n2 m12x SLSEL0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMm12p1 m12 SO12 VDDP VPWR sg13_lv_pmos w=0.3u l=0.13u
XMm12p2 m12 SLSEL0 VDDP VPWR sg13_lv_pmos w=0.3u l=0.13u
XMm13n1 m13 SO13 m13x VSS sg13_lv_nmos w=0.4u l=0.13u
XMm13n2 m13x SLSEL1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMm13p1 m13 SO13 VDDP VPWR sg13_lv_pmos w=0.3u l=0.13u
XMm13p2 m13 SLSEL1 VDDP VPWR sg13_lv_pmos w=0.3u l=0.13u
XMm14n1 m14 SO14 m14x VSS sg13_lv_nmos w=0.4u l=0.13u
XMm14n2 m14x SLSEL2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMm14p1 m14 SO14 VDDP VPWR sg13_lv_pmos w=0.3u l=0.13u
XMm14p2 m14 SLSEL2 VDDP VPWR sg13_lv_pmos w=0.3u l=0.13u
XMm15n1 m15 SO15 m15x VSS sg13_lv_nmos w=0.4u l=0.13u
XMm15n2 m15x SLSEL3 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMm15p1 m15 SO15 VDDP VPWR sg13_lv_pmos w=0.3u l=0.13u
XMm15p2 m15 SLSEL3 VDDP VPWR sg13_lv_pmos w=0.3u l=0.13u
XMb3n1 mux3 m12 b3x1 VSS sg13_lv_nmos w=0.8u l=0.13u
XMb3n2 b3x1 m13 b3x2 VSS sg13_lv_nmos w=0.8u l=0.13u
XMb3n3 b3x2 m14 b3x3 VSS sg13_lv_nmos w=0.8u l=0.13u
XMb3n4 b3x3 m15 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XMb3p1 mux3 m12 VDDP VPWR sg13_lv_pmos w=0.3u l=0.13u
XMb3p2 mux3 m13 VDDP VPWR sg13_lv_pmos w=0.3u l=0.13u
XMb3p3 mux3 m14 VDDP VPWR sg13_lv_pmos w=0.3u l=0.13u
XMb3p4 mux3 m15 VDDP VPWR sg13_lv_pmos w=0.3u l=0.13u

* output latch, one capture per read at the rising edge of sae
* Cleared while CLAMP is high, so a wake never shows stale data.
Xlat0 mux0 sae CLAMP ql0 qlb0 VPWR VDDP VSS nlb_dff
Xlat1 mux1 sae CLAMP ql1 qlb1 VPWR VDDP VSS nlb_dff
Xlat2 mux2 sae CLAMP ql2 qlb2 VPWR VDDP VSS nlb_dff
Xlat3 mux3 sae CLAMP ql3 qlb3 VPWR VDDP VSS nlb_dff

* output stage on VPWR, Q = not qlb and not CLAMP
* Gates only on the VDDP side, so a collapsed periphery cannot pull Q up.
XMo0n1 Q0 qlb0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ standard-cell input and pin wire
XMo0n2 Q0 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMo0p1 o0x CLAMP VPWR VPWR sg13_lv_pmos w=1.2u l=0.13u $ two-high stack
XMo0p2 Q0 qlb0 o0x VPWR sg13_lv_pmos w=1.2u l=0.13u
XMo1n1 Q1 qlb1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMo1n2 Q1 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMo1p1 o1x CLAMP VPWR VPWR sg13_lv_pmos w=1.2u l=0.13u
XMo1p2 Q1 qlb1 o1x VPWR sg13_lv_pmos w=1.2u l=0.13u
XMo2n1 Q2 qlb2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMo2n2 Q2 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMo2p1 o2x CLAMP VPWR VPWR sg13_lv_pmos w=1.2u l=0.13u
XMo2p2 Q2 qlb2 o2x VPWR sg13_lv_pmos w=1.2u l=0.13u
XMo3n1 Q3 qlb3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMo3n2 Q3 CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMo3p1 o3x CLAMP VPWR VPWR sg13_lv_pmos w=1.2u l=0.13u
XMo3p2 Q3 qlb3 o3x VPWR sg13_lv_pmos w=1.2u l=0.13u
.ends nlb_readout
