* droop: unselected read-bitline droop on the first read after deselection

* supplies
Vpwr vpwr 0 {vdd}

* header on, clamps off
Vhdr  hdr_off_source  0 0
Vclmp clamp_in_source 0 0
Xdhdr  HDR_OFF  hdr_off_source  vpwr 0 sg13g2_buf_2
Xdclmp CLAMP_IN clamp_in_source vpwr 0 sg13g2_buf_2
Xpower HDR_OFF CLAMP_IN CLAMP
+ RWL0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vpwr VDDP 0 nlb_power

* stimulus
* The group was selected in the previous cycle, so SL starts grounded and
* RBL restored. The group under test is deselected just under 0.2 ns before
* RWL0 opens (lead_ps, taken at the nets through VDDP/2 as in the macro),
* and the macro must give at least 200 ps at ff (select_lead_ps). A second
* column stays selected and reads the same row as a reference.
Vrwl  rwl_in  0 PWL(0 0 1.3n 0 1.4n {vdd} 5.3n {vdd} 5.4n 0)
Vslu  slu_in  0 PWL(0 {vdd} 1.11n {vdd} 1.21n 0)
Vpchu pchu_in 0 0
Vsls  sls_in  0 {vdd}
Vpchs pchs_in 0 PWL(0 0 1.3n 0 1.4n {vdd} 5.3n {vdd} 5.4n 0)

* drivers
Xdrwl  RWL0   rwl_in  VDDP 0 sg13g2_buf_2
Xdslu  SLSELU slu_in  VDDP 0 sg13g2_buf_2
Xdpchu PCHBU  pchu_in VDDP 0 sg13g2_buf_2
Xdsls  SLSELS sls_in  VDDP 0 sg13g2_buf_2
Xdpchs PCHBS  pchs_in VDDP 0 sg13g2_buf_2
Cw_rwl RWL0 0 8f $ wire load

* columns
Xdut RWL0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ PCHBU SLSELU 0 0 SOU vpwr VDDP 0 nlb_column
Xref RWL0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ PCHBS SLSELS 0 0 SOS vpwr VDDP 0 nlb_column
Xldu sou_b SOU VDDP 0 sg13g2_inv_1
Xlds sos_b SOS VDDP 0 sg13g2_inv_1

* VDDP as after a long awake period
* The header charges the decoupling slowly at ss, and the operating-point
* transient ends before VDDP has settled there.
.ic v(VDDP)={vdd}

* every cell stores 1
.ic v(xdut.xcell0.q)={vdd}  v(xdut.xcell0.qb)=0  v(xref.xcell0.q)={vdd}  v(xref.xcell0.qb)=0
.ic v(xdut.xcell1.q)={vdd}  v(xdut.xcell1.qb)=0  v(xref.xcell1.q)={vdd}  v(xref.xcell1.qb)=0
.ic v(xdut.xcell2.q)={vdd}  v(xdut.xcell2.qb)=0  v(xref.xcell2.q)={vdd}  v(xref.xcell2.qb)=0
.ic v(xdut.xcell3.q)={vdd}  v(xdut.xcell3.qb)=0  v(xref.xcell3.q)={vdd}  v(xref.xcell3.qb)=0
.ic v(xdut.xcell4.q)={vdd}  v(xdut.xcell4.qb)=0  v(xref.xcell4.q)={vdd}  v(xref.xcell4.qb)=0
.ic v(xdut.xcell5.q)={vdd}  v(xdut.xcell5.qb)=0  v(xref.xcell5.q)={vdd}  v(xref.xcell5.qb)=0
.ic v(xdut.xcell6.q)={vdd}  v(xdut.xcell6.qb)=0  v(xref.xcell6.q)={vdd}  v(xref.xcell6.qb)=0
.ic v(xdut.xcell7.q)={vdd}  v(xdut.xcell7.qb)=0  v(xref.xcell7.q)={vdd}  v(xref.xcell7.qb)=0
.ic v(xdut.xcell8.q)={vdd}  v(xdut.xcell8.qb)=0  v(xref.xcell8.q)={vdd}  v(xref.xcell8.qb)=0
.ic v(xdut.xcell9.q)={vdd}  v(xdut.xcell9.qb)=0  v(xref.xcell9.q)={vdd}  v(xref.xcell9.qb)=0
.ic v(xdut.xcell10.q)={vdd} v(xdut.xcell10.qb)=0 v(xref.xcell10.q)={vdd} v(xref.xcell10.qb)=0
.ic v(xdut.xcell11.q)={vdd} v(xdut.xcell11.qb)=0 v(xref.xcell11.q)={vdd} v(xref.xcell11.qb)=0
.ic v(xdut.xcell12.q)={vdd} v(xdut.xcell12.qb)=0 v(xref.xcell12.q)={vdd} v(xref.xcell12.qb)=0
.ic v(xdut.xcell13.q)={vdd} v(xdut.xcell13.qb)=0 v(xref.xcell13.q)={vdd} v(xref.xcell13.qb)=0
.ic v(xdut.xcell14.q)={vdd} v(xdut.xcell14.qb)=0 v(xref.xcell14.q)={vdd} v(xref.xcell14.qb)=0
.ic v(xdut.xcell15.q)={vdd} v(xdut.xcell15.qb)=0 v(xref.xcell15.q)={vdd} v(xref.xcell15.qb)=0

.option method=gear reltol=1e-4
.tran 5p 5.8n
.save v(RWL0) v(SLSELU) v(xdut.rbl) v(xdut.sl) v(xref.rbl) v(SOU) v(SOS) v(VDDP)

.control
run

* A failed meas keeps the old value, so each one is checked against a
* sentinel and a failure ends the run without a figure.
let rbl_before = -1
meas tran rbl_before find v(xdut.rbl) at=1.3n
if rbl_before < 0
  echo "droop: no RBL start value"
  quit 1
end
let rbl_min = -1
meas tran rbl_min min v(xdut.rbl) from=1.3n to=5.8n
if rbl_min < 0
  echo "droop: no RBL minimum"
  quit 1
end
let ref_before = -1
meas tran ref_before find v(xref.rbl) at=1.3n
let ref_min = -1
meas tran ref_min min v(xref.rbl) from=1.3n to=5.8n
if ref_before < 0 or ref_min < -0.1
  echo "droop: no reference RBL values"
  quit 1
end

let vddp_before = -1
meas tran vddp_before find v(VDDP) at=1.3n
let vddp_min = -1
meas tran vddp_min min v(VDDP) from=1.3n to=5.8n
if vddp_before < 0 or vddp_min < 0
  echo "droop: no VDDP values"
  quit 1
end

* select lead at the nets, as the access bench takes it in the macro
let vddp_start = -1
meas tran vddp_start find v(VDDP) at=1n
if vddp_start < 0
  echo "droop: no VDDP start value"
  quit 1
end
let half = vddp_start/2
let select_fall = -1
meas tran select_fall when v(SLSELU)=$&half fall=1
let wordline_rise = -1
meas tran wordline_rise when v(RWL0)=$&half rise=1
if select_fall < 0 or wordline_rise < 0
  echo "droop: no select or wordline edge"
  quit 1
end

let unselected_mv = 1000*(rbl_before - rbl_min)
let selected_fall_mv = 1000*(ref_before - ref_min)
let vddp_drop_mv = 1000*(vddp_before - vddp_min)
echo "unselected_mv = $&unselected_mv"
echo "selected_fall_mv = $&selected_fall_mv"
echo "vddp_drop_mv = $&vddp_drop_mv"
let lead_ps = 1e12*(wordline_rise - select_fall)
echo "lead_ps = $&lead_ps"
quit 0
.endc

.end
