* register: capture, clear, setup, hold and clock-phase gap of nlb_dff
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

.save v(vpwr) v(xmain.ck) v(xmain.d) v(q) v(qb) v(clr)
.save v(xmain.xdut.c1) v(xmain.xdut.c2) v(xmain.xdut.c3)
.save v(xsr.ck) v(xsr.d) v(qsr) v(xsf.ck) v(xsf.d) v(qsf)
.save v(xhr.ck) v(xhr.d) v(qhr) v(xhf.ck) v(xhf.d) v(qhf)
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
set errors_s = "$&errors"
set clk_q_s = "$&clk_q"
set gap_s = "$&gap"
let limit_sr = 1.1*(cq_sr - tck1)
let limit_sf = 1.1*(cq_sf - tck1)
let limit_hr = 1.1*(cq_hr - tck1)
let limit_hf = 1.1*(cq_hf - tck1)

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
set lo_sr = -100p
set hi_sr = 500p
set lo_sf = -100p
set hi_sf = 500p
set lo_hr = -300p
set hi_hr = 300p
set lo_hf = -300p
set hi_hf = 300p
repeat 7
  let mid_sr = (($lo_sr) + ($hi_sr))/2
  let mid_sf = (($lo_sf) + ($hi_sf))/2
  let mid_hr = (($lo_hr) + ($hi_hr))/2
  let mid_hf = (($lo_hf) + ($hi_hf))/2
  set mid_sr = "$&mid_sr"
  set mid_sf = "$&mid_sf"
  set mid_hr = "$&mid_hr"
  set mid_hf = "$&mid_hf"
  alterparam setup_rise = $mid_sr
  alterparam setup_fall = $mid_sf
  alterparam hold_rise = $mid_hr
  alterparam hold_fall = $mid_hf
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
echo "errors = $&errors"
echo "clk_q_ps = $&clk_q_ps"
echo "setup_ps = $&setup_ps"
echo "hold_ps = $&hold_ps"
echo "gap_ps = $&gap_ps"
quit 0
.endc

.end
