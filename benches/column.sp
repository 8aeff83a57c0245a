* column: read of a stored 1 from the far cell of one drawn column

* supplies
Vpwr vpwr 0 {vdd}
* The header's drop is left to the macro benches.
Vddp VDDP 0 {vdd}

* stimulus
* The column is selected from the start, so SL is grounded and RBL precharged.
* At 1 ns the precharge is released and RWL15, the row farthest from the
* sense inverter, opens together with it, as REN does both in the macro.
Vrwl  rwl_in  0 PWL(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0)
Vpch  pch_in  0 PWL(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0)
Vsl   sl_in   0 {vdd}
Vwsel wsel_in 0 0
Vwd   wd_in   0 0

* drivers
Xdrwl  RWL15 rwl_in  VDDP 0 sg13g2_buf_2
Xdpch  PCHB  pch_in  VDDP 0 sg13g2_buf_2
Xdsl   SLSEL sl_in   VDDP 0 sg13g2_buf_2
Xdwsel WSEL  wsel_in VDDP 0 sg13g2_buf_2
Xdwd   WD    wd_in   VDDP 0 sg13g2_buf_2
Cw_rwl RWL15 0 8f $ wire load

* column and its load
Xdut 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 RWL15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ PCHB SLSEL WD WSEL SO vpwr VDDP 0 nlb_column
Xload so_b SO VDDP 0 sg13g2_inv_1

* the far cell stores 1
.ic v(xdut.xcell15.q)={vdd} v(xdut.xcell15.qb)=0

.tran 5p 3n
.save v(vpwr) v(RWL15) v(SO) v(xdut.rbl)

.control
run

* A failed meas keeps the old value, so each one is checked against a
* sentinel and a failure ends the run without a figure.
let supply = -1
meas tran supply find v(vpwr) at=0.5n
if supply < 0.5
  echo "column: no supply value"
  quit 1
end
let half = supply/2
let t_rwl = -1
meas tran t_rwl when v(RWL15)=half rise=1
if t_rwl < 0
  echo "column: RWL15 never rose"
  quit 1
end
let t_so = -1
meas tran t_so when v(SO)=half rise=1 from=1n
if t_so < 0
  echo "column: SO never rose"
  quit 1
end

let t_read_ns = 1e9*(t_so - t_rwl)
echo "t_read_ns = $&t_read_ns"
quit 0
.endc

.end
