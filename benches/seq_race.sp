* seq_race: synthesised sleep sequencer with SLEEP moved across a clock edge

* supplies
Vpwr vpwr 0 {vdd}

* pins through kit buffers, with 100 ps source edges
* CLK starts high, so the reset is released in the high phase. It rises at
* 2 (E0), 4 and 6 ns to reach the entry states quickly, then at 10 (E3) and
* 14 ns (E4), and falls at 19 ns. Mode 0 has SLEEP high at E1 and E2, low
* after E2 and rising again lead ps ahead of E3. Mode 1 goes to sleep at E3
* and has SLEEP falling lead ps ahead of E4.
Vclk clk_source 0 PWL(0 {vdd} 0.95n {vdd} 1.05n 0
+ 1.95n 0 2.05n {vdd} 2.95n {vdd} 3.05n 0
+ 3.95n 0 4.05n {vdd} 4.95n {vdd} 5.05n 0
+ 5.95n 0 6.05n {vdd} 7.95n {vdd} 8.05n 0
+ 9.95n 0 10.05n {vdd} 11.95n {vdd} 12.05n 0
+ 13.95n 0 14.05n {vdd} 18.95n {vdd} 19.05n 0)
Vrst rst_source 0 PWL(0 0 0.45n 0 0.55n {vdd})
* The control loop below rewrites the SLEEP source for every sweep point.
Vsleep sleep_source 0 PWL(0 0 2.0n 0 2.1n {vdd} 6.0n {vdd} 6.1n 0 9.95n 0 10.05n {vdd})
Xbclk CLK clk_source vpwr 0 sg13g2_buf_2
Xbrst RST_N rst_source vpwr 0 sg13g2_buf_2
Xbsleep SLEEP sleep_source vpwr 0 sg13g2_buf_2

Xdut CLK RST_N SLEEP HEADER_OFF CLAMP READY vpwr 0 nlb_sleep_seq

* output loads, one standard-cell input each
Xlh header_load HEADER_OFF vpwr 0 sg13g2_inv_1
Xlc clamp_load CLAMP vpwr 0 sg13g2_inv_1
Xlr ready_load READY vpwr 0 sg13g2_inv_1
Cw_h HEADER_OFF 0 5f $ wire load
Cw_c CLAMP 0 5f $ wire load
Cw_r READY 0 5f $ wire load

.save v(header_off) v(clamp) v(xdut.state_0) v(xdut.state_1) v(xdut.state_2)

.control
* Each mode runs five coarse points 80 ps apart, leads in ps of SLEEP's
* source edge ahead of CLK's, and then 20 ps steps inside every coarse
* interval whose two ends reached different states. The coarse range covers
* the race at the typical and the slow corner with room on both sides.
let supply = @vpwr[dc]
let half = supply / 2
let worst = 0
let points = 0
let broken = 0
let code0 = 0
let code1 = 0
let code2 = 0
let code3 = 0
let code4 = 0
foreach mode 0 1
  if $mode = 0
    let first = 60
    let edge = 10e-9
    let settled = 1.5e-9
    let stop = 14.5e-9
  else
    let first = 220
    let edge = 14e-9
    let settled = 4e-9
    let stop = 20e-9
  end
  let slot = 0
  while slot < 17
    if slot < 5
      let lead = first + 80 * slot
      let wanted = 1
    else
      let interval = floor((slot - 5) / 3)
      let next = interval + 1
      let lead = first + 80 * interval + 20 * (slot - 4 - 3 * interval)
      let wanted = code$&interval ne code$&next
    end
    if wanted
      let start = edge - lead * 1e-12 - 50e-12
      let finish = start + 100e-12
      if $mode = 0
        alter @vsleep[pwl] = [ 0 0 2.0e-9 0 2.1e-9 $&supply 6.0e-9 $&supply 6.1e-9 0 $&start 0 $&finish $&supply ]
      else
        alter @vsleep[pwl] = [ 0 0 2.0e-9 0 2.1e-9 $&supply $&start $&supply $&finish 0 ]
      end
      tran 500p $&stop
      let points = points + 1

      * A point that stops short gives no figure.
      let end_time = vecmax(time)
      if end_time < stop - 1e-12
        echo "seq_race: mode $mode, lead $&lead ps stopped at $&end_time s"
        let broken = broken + 1
      end

      * time with the header off and the clamps released
      let unsafe = (v(header_off) gt half) and (v(clamp) lt half)
      let unsafe_ps = vecmax(integ(unsafe)) * 1e12
      let worst = max(worst, unsafe_ps)

      * state just ahead of the falling edge after the swept edge, 8 when
      * a bit sits between the rails
      let window = (time ge edge + settled) and (time le edge + settled + 0.4e-9)
      let outside = 1 - window
      let code = 0
      foreach bit 2 1 0
        let high = vecmin(v(xdut.state_$bit) + 9 * outside) gt half
        let low = vecmax(v(xdut.state_$bit) * window) lt half
        if high
          set digit$bit = 1
          let code = code + 2^$bit
        else
          if low
            set digit$bit = 0
          else
            set digit$bit = x
            let code = 8
          end
        end
      end
      if slot < 5
        let code$&slot = code
      end
      echo "sweep mode $mode lead $&lead ps: state $digit2$digit1$digit0, unsafe $&unsafe_ps ps"
    end
    let slot = slot + 1
  end
end

if broken > 0
  echo "seq_race: $&broken of $&points sweep points stopped, no figure"
else
  echo "unsafe_ps = $&worst"
end
rusage all
.endc
.end
