* register: capture, clear, setup, hold and clock-phase gap of nlb_dff, and setup and hold at the pins
.param setup_rise=500p setup_fall=500p hold_rise=300p hold_fall=300p

* supplies
Vpwr vpwr 0 {vdd}

* header on, clamps off
Vhdr  hdr_off_source  0 0
Vclmp clamp_in_source 0 0
Xdhdr  HDR_OFF  hdr_off_source  vpwr 0 sg13g2_buf_2
Xdclmp CLAMP_IN clamp_in_source vpwr 0 sg13g2_buf_2
Xpower HDR_OFF CLAMP_IN CLAMP
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vpwr VDDP 0 nlb_power

* VDDP as after a long awake period
* The header charges the decoupling slowly at ss, and the operating-point
* transient ends before VDDP has settled there.
.ic v(VDDP)={vdd}

* one register with its drivers and loads
* The clock buffer drives one register, which gives about the edge of the
* sense enable into four.
.subckt stage d_in ck_in clr q qb vpwr vddp vss
Xbd d d_in vddp vss sg13g2_buf_2
Xbck ck ck_in vddp vss sg13g2_buf_2
Cw_ck ck vss 5f $ wire load
Xdut d ck clr q qb vpwr vddp vss nlb_dff
Cw_q q vss 15f $ wire load
Xlq q_load q vddp vss sg13g2_inv_1
Cw_qb qb vss 3f $ wire load
Xlqb0 qb_load0 qb vddp vss sg13g2_inv_1
Xlqb1 qb_load1 qb vddp vss sg13g2_inv_1
.ends stage

* clock, rising edges every 6 ns from 2 ns
Vck ck_in 0 PWL(0 0 1.95n 0 2.05n {vdd} 4.95n {vdd} 5.05n 0
+ 7.95n 0 8.05n {vdd} 10.95n {vdd} 11.05n 0
+ 13.95n 0 14.05n {vdd} 16.95n {vdd} 17.05n 0
+ 19.95n 0 20.05n {vdd} 22.95n {vdd} 23.05n 0
+ 25.95n 0 26.05n {vdd} 28.95n {vdd} 29.05n 0
+ 31.95n 0 32.05n {vdd} 34.95n {vdd} 35.05n 0)

* sequence: 1 and 0 taken 0.3 ns after D settles, D moved 0.2 ns after the
* edge and again in the low phase, then clears held within the high phase,
* within the low phase, and released at the falling edge
Vd d_in 0 PWL(0 0 1.65n 0 1.75n {vdd} 2.15n {vdd} 2.25n 0
+ 5.95n 0 6.05n {vdd} 7.65n {vdd} 7.75n 0 8.15n 0 8.25n {vdd})
Vclr clr_in 0 PWL(0 0 15.75n 0 15.85n {vdd} 16.65n {vdd} 16.75n 0
+ 23.45n 0 23.55n {vdd} 24.45n {vdd} 24.55n 0
+ 28.15n 0 28.25n {vdd} 28.95n {vdd} 29.05n 0)
Xbclr clr clr_in VDDP 0 sg13g2_buf_2
Cw_clr clr 0 5f $ wire load
Xmain d_in ck_in clr q qb vpwr VDDP 0 stage

* setup and hold searches, each on its own register and the edge at 8 ns
Vdsr dsr_in 0 PWL(0 0 {8n-setup_rise-50p} 0 {8n-setup_rise+50p} {vdd})
Vdsf dsf_in 0 PWL(0 {vdd} {8n-setup_fall-50p} {vdd} {8n-setup_fall+50p} 0)
Vdhr dhr_in 0 PWL(0 0 5.95n 0 6.05n {vdd} {8n+hold_rise-50p} {vdd} {8n+hold_rise+50p} 0)
Vdhf dhf_in 0 PWL(0 {vdd} 5.95n {vdd} 6.05n 0 {8n+hold_fall-50p} 0 {8n+hold_fall+50p} {vdd})
Xsr dsr_in ck_in 0 qsr qbsr vpwr VDDP 0 stage
Xsf dsf_in ck_in 0 qsf qbsf vpwr VDDP 0 stage
Xhr dhr_in ck_in 0 qhr qbhr vpwr VDDP 0 stage
Xhf dhf_in ck_in 0 qhf qbhf vpwr VDDP 0 stage

* setup and hold at the pins, each search on an address register and the
* write-enable register behind their own pins, which follow one source
.param pin_setup_rise=1500p pin_setup_fall=1500p pin_hold_rise=600p pin_hold_fall=600p

* clock buffer as in nlb_rowdec
Xbclk CLK ck_in vpwr 0 sg13g2_buf_2
XMckin_p clk_b CLK VDDP vpwr sg13_lv_pmos w=0.8u l=0.13u
XMckin_n clk_b CLK 0 0 sg13_lv_nmos w=0.4u l=0.13u
XMckout_p CKB clk_b VDDP vpwr sg13_lv_pmos w=3.0u l=0.13u
XMckout_n CKB clk_b 0 0 sg13_lv_nmos w=1.5u l=0.13u
Cw_ckb CKB 0 15f $ wire load

* rest of the CKB load in the macro
* Ten registers as one instance make 18 with the eight searched ones. The
* first gates of the delay chain, the read-enable NAND and the write-pulse
* inverter are drawn as inverters.
Xckload 0 CKB 0 ckload_q ckload_qb vpwr VDDP 0 nlb_dff m=10
XMchain_p ckload_chain CKB VDDP vpwr sg13_lv_pmos w=0.15u l=1.1u
XMchain_n ckload_chain CKB 0 0 sg13_lv_nmos w=0.2u l=0.13u
XMren_p ckload_ren CKB VDDP vpwr sg13_lv_pmos w=0.4u l=0.13u
XMren_n ckload_ren CKB 0 0 sg13_lv_nmos w=0.8u l=0.13u
XMclkn_p ckload_clkn CKB VDDP vpwr sg13_lv_pmos w=0.6u l=0.13u
XMclkn_n ckload_clkn CKB 0 0 sg13_lv_nmos w=0.3u l=0.13u

* address pin and write-enable pin with READY high, as in nlb_rowdec
.subckt pin_pair source ckb ready qa qw vpwr vddp vss
Xbra ra source vpwr vss sg13g2_buf_2
Xdra ra ra_delayed vpwr vddp vss nlb_indelay
Xra ra_delayed ckb vss qa qa_b vpwr vddp vss nlb_dff
Cw_qa qa vss 15f $ wire load
Xlqa qa_load qa vddp vss sg13g2_inv_1
Cw_qa_b qa_b vss 3f $ wire load
Xlqa_b qa_b_load qa_b vddp vss sg13g2_inv_1

Xbwe we source vpwr vss sg13g2_buf_2
Xdwe we we_delayed vpwr vddp vss nlb_indelay
XMwe_p0 we_ready_b we_delayed vddp vpwr sg13_lv_pmos w=0.2u l=0.13u
XMwe_p1 we_ready_b ready vddp vpwr sg13_lv_pmos w=0.2u l=0.13u
XMwe_n0 we_ready_b we_delayed we_ready_s1 vss sg13_lv_nmos w=0.2u l=0.13u
XMwe_n1 we_ready_s1 ready vss vss sg13_lv_nmos w=0.2u l=0.13u
XMwe_ip we_ready we_ready_b vddp vpwr sg13_lv_pmos w=0.22u l=0.13u
XMwe_in we_ready we_ready_b vss vss sg13_lv_nmos w=0.15u l=0.13u
Xwe we_ready ckb vss qw qw_b vpwr vddp vss nlb_dff
Cw_qw qw vss 15f $ wire load
Xlqw qw_load qw vddp vss sg13g2_inv_1
Cw_qw_b qw_b vss 3f $ wire load
Xlqw_b qw_b_load qw_b vddp vss sg13g2_inv_1
.ends pin_pair

Vpsr psr_source 0 PWL(0 0 {8n-pin_setup_rise-50p} 0 {8n-pin_setup_rise+50p} {vdd})
Vpsf psf_source 0 PWL(0 {vdd} {8n-pin_setup_fall-50p} {vdd} {8n-pin_setup_fall+50p} 0)
Vphr phr_source 0 PWL(0 0 5.95n 0 6.05n {vdd} {8n+pin_hold_rise-50p} {vdd} {8n+pin_hold_rise+50p} 0)
Vphf phf_source 0 PWL(0 {vdd} 5.95n {vdd} 6.05n 0 {8n+pin_hold_fall-50p} 0 {8n+pin_hold_fall+50p} {vdd})
Xpsr psr_source CKB vpwr qa_sr qw_sr vpwr VDDP 0 pin_pair
Xpsf psf_source CKB vpwr qa_sf qw_sf vpwr VDDP 0 pin_pair
Xphr phr_source CKB vpwr qa_hr qw_hr vpwr VDDP 0 pin_pair
Xphf phf_source CKB vpwr qa_hf qw_hf vpwr VDDP 0 pin_pair

.save v(vpwr) v(xmain.ck) v(xmain.d) v(q) v(qb) v(clr)
.save v(xmain.xdut.c1) v(xmain.xdut.c2) v(xmain.xdut.c3)
.save v(xsr.ck) v(xsr.d) v(qsr) v(xsf.ck) v(xsf.d) v(qsf)
.save v(xhr.ck) v(xhr.d) v(qhr) v(xhf.ck) v(xhf.d) v(qhf)
.save v(clk) v(xpsr.ra) v(xpsr.we) v(qa_sr) v(qw_sr) v(xpsf.ra) v(xpsf.we) v(qa_sf) v(qw_sf)
.save v(xphr.ra) v(xphr.we) v(qa_hr) v(qw_hr) v(xphf.ra) v(xphf.we) v(qa_hf) v(qw_hf)
.tran 5p 34.2n 0 40p

.control
run

* A failed meas keeps the old value, so each one is checked against a
* sentinel and a failure ends the run without a figure.
let vsup = -1
meas tran vsup find v(vpwr) at=1n
if vsup < 0.5
  echo "register: no supply value"
  quit 1
end
let vh = 0.5*vsup
let von = 0.3*vsup
let voff = 0.7*vsup

* Q and QB before each edge and after each clear
compose tcheck values 4.9n 7.5n 10.9n 13.9n 15.7n 16.6n 16.95n 19.9n 22.5n 24.4n 25.9n 28n 28.9n 31.9n 34n
compose qwant values 1 1 0 0 1 0 0 0 1 0 0 1 0 0 1
let errors = 0
let k = 0
while k < length(tcheck)
  let tk = tcheck[k]
  let qk = -1
  let qbk = -1
  meas tran qk find v(q) at=$&tk
  meas tran qbk find v(qb) at=$&tk
  if qk < -0.5 or qbk < -0.5
    echo "register: no Q value at check $&k"
    quit 1
  end
  if (qk gt vh) ne (qwant[k] gt 0.5)
    let errors = errors + 1
  end
  if (qbk gt vh) eq (qwant[k] gt 0.5)
    let errors = errors + 1
  end
  let k = k + 1
end

* clock to Q over the captures at every edge
let clk_q = 0
let n = 1
while n <= 6
  let tck = -1
  meas tran tck when v(xmain.ck)=$&vh rise=$&n
  if tck < 0
    echo "register: no clock edge $&n"
    quit 1
  end
  let tq = -1
  meas tran tq when v(q)=$&vh cross=1 td=$&tck
  if tq < 0
    echo "register: Q did not move after clock edge $&n"
    quit 1
  end
  if tq - tck > clk_q
    let clk_q = tq - tck
  end
  let n = n + 1
end

* phase gap at the rising edge at 8 ns and the falling edge at 11 ns
* A stack conducts once every device of it is past the threshold and
* stops as soon as one is, taken as 0.3 vdd for nMOS and 0.7 vdd for pMOS.
let t_ck_on = -1
let t_c1_off = -1
let t_c2_on = -1
let t_c3_on = -1
meas tran t_ck_on when v(xmain.ck)=$&voff rise=1 td=7.5n
meas tran t_c1_off when v(xmain.xdut.c1)=$&von fall=1 td=7.5n
meas tran t_c2_on when v(xmain.xdut.c2)=$&von rise=1 td=7.5n
meas tran t_c3_on when v(xmain.xdut.c3)=$&voff fall=1 td=7.5n
let t_ck_off = -1
let t_c1_on = -1
let t_c2_off = -1
let t_c3_off = -1
meas tran t_ck_off when v(xmain.ck)=$&von fall=1 td=10.5n
meas tran t_c1_on when v(xmain.xdut.c1)=$&voff rise=1 td=10.5n
meas tran t_c2_off when v(xmain.xdut.c2)=$&voff fall=1 td=10.5n
meas tran t_c3_off when v(xmain.xdut.c3)=$&von rise=1 td=10.5n
if t_ck_on < 0 or t_c1_off < 0 or t_c2_on < 0 or t_c3_on < 0 or t_ck_off < 0 or t_c1_on < 0 or t_c2_off < 0 or t_c3_off < 0
  echo "register: no clock phase edge"
  quit 1
end
let opened = t_c2_on
if t_c3_on < opened
  let opened = t_c3_on
end
let closed = t_ck_on
if t_c1_off > closed
  let closed = t_c1_off
end
let gap = opened - closed
let opened = t_c2_off
if t_c3_off < opened
  let opened = t_c3_off
end
let closed = t_ck_off
if t_c1_on > closed
  let closed = t_c1_on
end
if opened - closed < gap
  let gap = opened - closed
end

* A register that returns a wrong Q or QB has no setup or hold time to
* search for, so its errors, clock to Q and phase gap are the figures of
* the run, and the searches below are not run (a row on a search figure
* then fails for want of it).
if errors > 0
  let clk_q_ps = 1e12*clk_q
  let gap_ps = 1e12*gap
  echo "register: $&errors wrong Q or QB values, so the setup and hold searches are not run"
  echo "errors = $&errors"
  echo "clk_q_ps = $&clk_q_ps"
  echo "gap_ps = $&gap_ps"
  quit 0
end

* reference clock to Q of the search registers, with D long settled
let tck1 = -1
meas tran tck1 when v(xsr.ck)=$&vh rise=2
let cq_sr = -1
let cq_sf = -1
let cq_hr = -1
let cq_hf = -1
meas tran cq_sr when v(qsr)=$&vh rise=1 td=$&tck1
meas tran cq_sf when v(qsf)=$&vh fall=1 td=$&tck1
meas tran cq_hr when v(qhr)=$&vh rise=1 td=$&tck1
meas tran cq_hf when v(qhf)=$&vh fall=1 td=$&tck1
if tck1 < 0 or cq_sr < 0 or cq_sf < 0 or cq_hr < 0 or cq_hf < 0
  echo "register: a search register missed its capture with the wide margins"
  quit 1
end
let td_sr = -1
let td_sf = -1
let td_hr = -1
let td_hf = -1
meas tran td_sr when v(xsr.d)=$&vh rise=1
meas tran td_sf when v(xsf.d)=$&vh fall=1
meas tran td_hr when v(xhr.d)=$&vh fall=1
meas tran td_hf when v(xhf.d)=$&vh rise=1
if td_sr < 0 or td_sf < 0 or td_hr < 0 or td_hf < 0
  echo "register: no D edge on a search register"
  quit 1
end

* reference clock to Q of the pin searches, from the CLK pin edge
let tclk1 = -1
meas tran tclk1 when v(clk)=$&vh rise=2
if tclk1 < 0
  echo "register: no CLK pin edge"
  quit 1
end
let cq_psr_a = -1
let cq_psr_w = -1
let cq_psf_a = -1
let cq_psf_w = -1
let cq_phr_a = -1
let cq_phr_w = -1
let cq_phf_a = -1
let cq_phf_w = -1
meas tran cq_psr_a when v(qa_sr)=$&vh rise=1 td=$&tclk1
meas tran cq_psr_w when v(qw_sr)=$&vh rise=1 td=$&tclk1
meas tran cq_psf_a when v(qa_sf)=$&vh fall=1 td=$&tclk1
meas tran cq_psf_w when v(qw_sf)=$&vh fall=1 td=$&tclk1
meas tran cq_phr_a when v(qa_hr)=$&vh rise=1 td=$&tclk1
meas tran cq_phr_w when v(qw_hr)=$&vh rise=1 td=$&tclk1
meas tran cq_phf_a when v(qa_hf)=$&vh fall=1 td=$&tclk1
meas tran cq_phf_w when v(qw_hf)=$&vh fall=1 td=$&tclk1
if cq_psr_a < 0 or cq_psr_w < 0 or cq_psf_a < 0 or cq_psf_w < 0 or cq_phr_a < 0 or cq_phr_w < 0 or cq_phf_a < 0 or cq_phf_w < 0
  echo "register: a pin search register missed its capture with the wide margins"
  quit 1
end
let tp_psr_a = -1
let tp_psr_w = -1
let tp_psf_a = -1
let tp_psf_w = -1
let tp_phr_a = -1
let tp_phr_w = -1
let tp_phf_a = -1
let tp_phf_w = -1
meas tran tp_psr_a when v(xpsr.ra)=$&vh rise=1
meas tran tp_psr_w when v(xpsr.we)=$&vh rise=1
meas tran tp_psf_a when v(xpsf.ra)=$&vh fall=1
meas tran tp_psf_w when v(xpsf.we)=$&vh fall=1
meas tran tp_phr_a when v(xphr.ra)=$&vh fall=1
meas tran tp_phr_w when v(xphr.we)=$&vh fall=1
meas tran tp_phf_a when v(xphf.ra)=$&vh rise=1
meas tran tp_phf_w when v(xphf.we)=$&vh rise=1
if tp_psr_a < 0 or tp_psr_w < 0 or tp_psf_a < 0 or tp_psf_w < 0 or tp_phr_a < 0 or tp_phr_w < 0 or tp_phf_a < 0 or tp_phf_w < 0
  echo "register: no pin edge on a pin search"
  quit 1
end

set errors_s = "$&errors"
set clk_q_s = "$&clk_q"
set gap_s = "$&gap"
let limit_sr = 1.1*(cq_sr - tck1)
let limit_sf = 1.1*(cq_sf - tck1)
let limit_hr = 1.1*(cq_hr - tck1)
let limit_hf = 1.1*(cq_hf - tck1)
let limit_psr_a = 1.1*(cq_psr_a - tclk1)
let limit_psr_w = 1.1*(cq_psr_w - tclk1)
let limit_psf_a = 1.1*(cq_psf_a - tclk1)
let limit_psf_w = 1.1*(cq_psf_w - tclk1)
let limit_phr_a = 1.1*(cq_phr_a - tclk1)
let limit_phr_w = 1.1*(cq_phr_w - tclk1)
let limit_phf_a = 1.1*(cq_phf_a - tclk1)
let limit_phf_w = 1.1*(cq_phf_w - tclk1)

* Bisect the D offsets together. A point passes when Q is past half supply
* within 1.1 times the reference clock to Q and still there at the end.
* Every tran makes a new plot and leaves the vectors of the old one behind,
* so the search state is kept in shell variables.
set vh_s = "$&vh"
set limit_sr = "$&limit_sr"
set limit_sf = "$&limit_sf"
set limit_hr = "$&limit_hr"
set limit_hf = "$&limit_hf"
let lead_sr = tck1 - td_sr
let lead_sf = tck1 - td_sf
let lag_hr = td_hr - tck1
let lag_hf = td_hf - tck1
set lead_sr = "$&lead_sr"
set lead_sf = "$&lead_sf"
set lag_hr = "$&lag_hr"
set lag_hf = "$&lag_hf"
set limit_psr_a = "$&limit_psr_a"
set limit_psr_w = "$&limit_psr_w"
set limit_psf_a = "$&limit_psf_a"
set limit_psf_w = "$&limit_psf_w"
set limit_phr_a = "$&limit_phr_a"
set limit_phr_w = "$&limit_phr_w"
set limit_phf_a = "$&limit_phf_a"
set limit_phf_w = "$&limit_phf_w"
* The two pins of a search follow one source. Setup takes the earlier
* pin edge and hold the later one.
let lead_psr = tclk1 - tp_psr_a
if tclk1 - tp_psr_w > lead_psr
  let lead_psr = tclk1 - tp_psr_w
end
set lead_psr = "$&lead_psr"
let lead_psf = tclk1 - tp_psf_a
if tclk1 - tp_psf_w > lead_psf
  let lead_psf = tclk1 - tp_psf_w
end
set lead_psf = "$&lead_psf"
let lag_phr = tp_phr_a - tclk1
if tp_phr_w - tclk1 > lag_phr
  let lag_phr = tp_phr_w - tclk1
end
set lag_phr = "$&lag_phr"
let lag_phf = tp_phf_a - tclk1
if tp_phf_w - tclk1 > lag_phf
  let lag_phf = tp_phf_w - tclk1
end
set lag_phf = "$&lag_phf"
set lo_sr = -100p
set hi_sr = 500p
set lo_sf = -100p
set hi_sf = 500p
set lo_hr = -300p
set hi_hr = 300p
set lo_hf = -300p
set hi_hf = 300p
set lo_psr = -300p
set hi_psr = 1500p
set lo_psf = -300p
set hi_psf = 1500p
set lo_phr = -700p
set hi_phr = 600p
set lo_phf = -700p
set hi_phf = 600p
repeat 8
  let mid_sr = (($lo_sr) + ($hi_sr))/2
  let mid_sf = (($lo_sf) + ($hi_sf))/2
  let mid_hr = (($lo_hr) + ($hi_hr))/2
  let mid_hf = (($lo_hf) + ($hi_hf))/2
  set mid_sr = "$&mid_sr"
  set mid_sf = "$&mid_sf"
  set mid_hr = "$&mid_hr"
  set mid_hf = "$&mid_hf"
  let mid_psr = (($lo_psr) + ($hi_psr))/2
  let mid_psf = (($lo_psf) + ($hi_psf))/2
  let mid_phr = (($lo_phr) + ($hi_phr))/2
  let mid_phf = (($lo_phf) + ($hi_phf))/2
  set mid_psr = "$&mid_psr"
  set mid_psf = "$&mid_psf"
  set mid_phr = "$&mid_phr"
  set mid_phf = "$&mid_phf"
  alterparam setup_rise = $mid_sr
  alterparam setup_fall = $mid_sf
  alterparam hold_rise = $mid_hr
  alterparam hold_fall = $mid_hf
  alterparam pin_setup_rise = $mid_psr
  alterparam pin_setup_fall = $mid_psf
  alterparam pin_hold_rise = $mid_phr
  alterparam pin_hold_fall = $mid_phf
  reset
  tran 5p 10n 0 40p

  let vh = $vh_s
  let tck = -1
  let td_sr = -1
  let td_sf = -1
  let td_hr = -1
  let td_hf = -1
  meas tran tck when v(xsr.ck)=$&vh rise=2
  meas tran td_sr when v(xsr.d)=$&vh rise=1
  meas tran td_sf when v(xsf.d)=$&vh fall=1
  meas tran td_hr when v(xhr.d)=$&vh fall=1
  meas tran td_hf when v(xhf.d)=$&vh rise=1
  if tck < 0 or td_sr < 0 or td_sf < 0 or td_hr < 0 or td_hf < 0
    echo "register: no edge in a search step"
    quit 1
  end
  let t_sr = tck + ($limit_sr)
  let t_sf = tck + ($limit_sf)
  let t_hr = tck + ($limit_hr)
  let t_hf = tck + ($limit_hf)
  let q_sr = -1
  let q_sf = -1
  let q_hr = -1
  let q_hf = -1
  let e_sr = -1
  let e_sf = -1
  let e_hr = -1
  let e_hf = -1
  meas tran q_sr find v(qsr) at=$&t_sr
  meas tran q_sf find v(qsf) at=$&t_sf
  meas tran q_hr find v(qhr) at=$&t_hr
  meas tran q_hf find v(qhf) at=$&t_hf
  meas tran e_sr find v(qsr) at=9.9n
  meas tran e_sf find v(qsf) at=9.9n
  meas tran e_hr find v(qhr) at=9.9n
  meas tran e_hf find v(qhf) at=9.9n
  if q_sr < -0.5 or q_sf < -0.5 or q_hr < -0.5 or q_hf < -0.5 or e_sr < -0.5 or e_sf < -0.5 or e_hr < -0.5 or e_hf < -0.5
    echo "register: no Q value in a search step"
    quit 1
  end

  let tclk = -1
  meas tran tclk when v(clk)=$&vh rise=2
  let tp_psr_a = -1
  let tp_psr_w = -1
  let tp_psf_a = -1
  let tp_psf_w = -1
  let tp_phr_a = -1
  let tp_phr_w = -1
  let tp_phf_a = -1
  let tp_phf_w = -1
  meas tran tp_psr_a when v(xpsr.ra)=$&vh rise=1
  meas tran tp_psr_w when v(xpsr.we)=$&vh rise=1
  meas tran tp_psf_a when v(xpsf.ra)=$&vh fall=1
  meas tran tp_psf_w when v(xpsf.we)=$&vh fall=1
  meas tran tp_phr_a when v(xphr.ra)=$&vh fall=1
  meas tran tp_phr_w when v(xphr.we)=$&vh fall=1
  meas tran tp_phf_a when v(xphf.ra)=$&vh rise=1
  meas tran tp_phf_w when v(xphf.we)=$&vh rise=1
  if tclk < 0 or tp_psr_a < 0 or tp_psr_w < 0 or tp_psf_a < 0 or tp_psf_w < 0 or tp_phr_a < 0 or tp_phr_w < 0 or tp_phf_a < 0 or tp_phf_w < 0
    echo "register: no pin edge in a search step"
    quit 1
  end
  let t_psr_a = tclk + ($limit_psr_a)
  let t_psr_w = tclk + ($limit_psr_w)
  let t_psf_a = tclk + ($limit_psf_a)
  let t_psf_w = tclk + ($limit_psf_w)
  let t_phr_a = tclk + ($limit_phr_a)
  let t_phr_w = tclk + ($limit_phr_w)
  let t_phf_a = tclk + ($limit_phf_a)
  let t_phf_w = tclk + ($limit_phf_w)
  let v_psr_a = -1
  let e_psr_a = -1
  let v_psr_w = -1
  let e_psr_w = -1
  let v_psf_a = -1
  let e_psf_a = -1
  let v_psf_w = -1
  let e_psf_w = -1
  let v_phr_a = -1
  let e_phr_a = -1
  let v_phr_w = -1
  let e_phr_w = -1
  let v_phf_a = -1
  let e_phf_a = -1
  let v_phf_w = -1
  let e_phf_w = -1
  meas tran v_psr_a find v(qa_sr) at=$&t_psr_a
  meas tran e_psr_a find v(qa_sr) at=9.9n
  meas tran v_psr_w find v(qw_sr) at=$&t_psr_w
  meas tran e_psr_w find v(qw_sr) at=9.9n
  meas tran v_psf_a find v(qa_sf) at=$&t_psf_a
  meas tran e_psf_a find v(qa_sf) at=9.9n
  meas tran v_psf_w find v(qw_sf) at=$&t_psf_w
  meas tran e_psf_w find v(qw_sf) at=9.9n
  meas tran v_phr_a find v(qa_hr) at=$&t_phr_a
  meas tran e_phr_a find v(qa_hr) at=9.9n
  meas tran v_phr_w find v(qw_hr) at=$&t_phr_w
  meas tran e_phr_w find v(qw_hr) at=9.9n
  meas tran v_phf_a find v(qa_hf) at=$&t_phf_a
  meas tran e_phf_a find v(qa_hf) at=9.9n
  meas tran v_phf_w find v(qw_hf) at=$&t_phf_w
  meas tran e_phf_w find v(qw_hf) at=9.9n
  if v_psr_a < -0.5 or e_psr_a < -0.5 or v_psr_w < -0.5 or e_psr_w < -0.5 or v_psf_a < -0.5 or e_psf_a < -0.5 or v_psf_w < -0.5 or e_psf_w < -0.5 or v_phr_a < -0.5 or e_phr_a < -0.5 or v_phr_w < -0.5 or e_phr_w < -0.5 or v_phf_a < -0.5 or e_phf_a < -0.5 or v_phf_w < -0.5 or e_phf_w < -0.5
    echo "register: no Q value in a pin search step"
    quit 1
  end

  if q_sr > vh and e_sr > vh
    let lead = tck - td_sr
    set lead_sr = "$&lead"
    set hi_sr = $mid_sr
  else
    set lo_sr = $mid_sr
  end
  if q_sf < vh and e_sf < vh
    let lead = tck - td_sf
    set lead_sf = "$&lead"
    set hi_sf = $mid_sf
  else
    set lo_sf = $mid_sf
  end
  if q_hr > vh and e_hr > vh
    let lag = td_hr - tck
    set lag_hr = "$&lag"
    set hi_hr = $mid_hr
  else
    set lo_hr = $mid_hr
  end
  if q_hf < vh and e_hf < vh
    let lag = td_hf - tck
    set lag_hf = "$&lag"
    set hi_hf = $mid_hf
  else
    set lo_hf = $mid_hf
  end
  if v_psr_a > vh and e_psr_a > vh and v_psr_w > vh and e_psr_w > vh
    let lead = tclk - tp_psr_a
    if tclk - tp_psr_w > lead
      let lead = tclk - tp_psr_w
    end
    set lead_psr = "$&lead"
    set hi_psr = $mid_psr
  else
    set lo_psr = $mid_psr
  end
  if v_psf_a < vh and e_psf_a < vh and v_psf_w < vh and e_psf_w < vh
    let lead = tclk - tp_psf_a
    if tclk - tp_psf_w > lead
      let lead = tclk - tp_psf_w
    end
    set lead_psf = "$&lead"
    set hi_psf = $mid_psf
  else
    set lo_psf = $mid_psf
  end
  if v_phr_a > vh and e_phr_a > vh and v_phr_w > vh and e_phr_w > vh
    let lag = tp_phr_a - tclk
    if tp_phr_w - tclk > lag
      let lag = tp_phr_w - tclk
    end
    set lag_phr = "$&lag"
    set hi_phr = $mid_phr
  else
    set lo_phr = $mid_phr
  end
  if v_phf_a < vh and e_phf_a < vh and v_phf_w < vh and e_phf_w < vh
    let lag = tp_phf_a - tclk
    if tp_phf_w - tclk > lag
      let lag = tp_phf_w - tclk
    end
    set lag_phf = "$&lag"
    set hi_phf = $mid_phf
  else
    set lo_phf = $mid_phf
  end
end

let lead_sr = $lead_sr
let lead_sf = $lead_sf
let lag_hr = $lag_hr
let lag_hf = $lag_hf
let errors = $errors_s
let clk_q = $clk_q_s
let gap = $gap_s
let clk_q_ps = 1e12*clk_q
let setup_ps = 1e12*lead_sr
if lead_sf > lead_sr
  let setup_ps = 1e12*lead_sf
end
let hold_ps = 1e12*lag_hr
if lag_hf > lag_hr
  let hold_ps = 1e12*lag_hf
end
let gap_ps = 1e12*gap
let lead_psr = $lead_psr
let lead_psf = $lead_psf
let lag_phr = $lag_phr
let lag_phf = $lag_phf
let input_setup_ps = 1e12*lead_psr
if lead_psf > lead_psr
  let input_setup_ps = 1e12*lead_psf
end
let input_hold_ps = 1e12*lag_phr
if lag_phf > lag_phr
  let input_hold_ps = 1e12*lag_phf
end
echo "errors = $&errors"
echo "clk_q_ps = $&clk_q_ps"
echo "setup_ps = $&setup_ps"
echo "hold_ps = $&hold_ps"
echo "gap_ps = $&gap_ps"
echo "input_setup_ps = $&input_setup_ps"
echo "input_hold_ps = $&input_hold_ps"
quit 0
.endc

.end
