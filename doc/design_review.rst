Design review
=============

The plan was reviewed before any design work by reviewers who saw only the
requirements and the plan. Each finding below was worked out by hand for a
concrete case. A second reading of the plan added findings S1 to S4, and a
review of the first whole-macro netlists and their failing runs, rerun node
by node, added R11 to R14. A review after the corners and the drawn column
had landed measured the stops, the hold time, the select lead and the
simulation cost on the landed netlist, and added R15 to R18. A review
after the model, flow and faults had landed read the netlists, benches,
model and documents, simulated the synthesised sequencer alone with SLEEP
swept across an edge, and estimated the charge of every block per cycle,
which added R19 to R23. The table gives the failing case, its severity, the
fix that is in the circuit and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The previous row's read wordline opens for a few hundred ps at each
       rising edge, with precharge off and the sourceline grounded, so a read
       of row r after row r-1 returns the old row's 1.
     - fatal
     - A self-timed read enable (``REN``) that copies the register and
       decoder path gates the read wordlines and the precharge release. The
       sourceline select follows the registered group and only moves on a
       group change.
     - ``patterns`` (adjacent rows hold opposite data, and every read
       wordline other than the addressed one is counted as an error from the
       rising edge on); ``droop`` across a group change
   * - R2
     - The write wordline closes at the rising edge while new data launches
       from the same edge, so word i-1 takes word i's data at ff and fs.
     - serious
     - The local write wordline is a pulse from the falling edge that ends
       before the next rising edge, also at 1.0 V and 50 MHz.
     - ``patterns`` at every corner (a write wordline still high at the next
       rising edge counts as an error); stretch row ``patterns_1v0``
   * - R3
     - Q forced low from READY zeroes the read taken at E1 of entry.
     - fatal
     - Q is forced low from the clamp net, which turns on after the E1 read
       has been captured, and the output latch is cleared while clamped.
     - ``sleep`` (``entry_read_errors``: a 1111 read at E1 checked at E2;
       wake time taken on a 1111 word); sequencer testbench toggling SLEEP
       every cycle
   * - R4
     - Periphery registers powering up at random raise a write wordline
       against the clamps after a real collapse.
     - serious
     - The clamp net holds every decoder off (read enable and write pulse
       gated), clears the enable registers, and the clamps hold every
       wordline.
     - ``sleep`` (``bits_lost`` over every storage node)
   * - R5
     - VDDP never collapses in a 100 ns sleep, so wake and retention were
       judged on a live periphery.
     - serious
     - An always-on nMOS pull-down on VDDP, driven with the header gate.
     - ``sleep`` prints ``vddp_sleep_v`` just before release
   * - R6
     - Sleep current with CLK running is several times the limit, because of
       the sequencer's flip-flops.
     - serious
     - The sequencer clock is held high by one OR gate in both stable
       states.
     - ``sleep`` at ff with CLK at 100 MHz throughout
   * - R7
     - The active power budget did not add up (125 uW against 120 uW).
     - serious
     - Budget of 1.0 pJ a cycle with compact transmission-gate registers,
       gated sequencer clock and word-selected write drivers.
     - ``power`` at tt: met on the schematic (103.8 uW), missed on the
       one-row drawn column with the clocked-inverter registers
       (196.8 uW), and still missed after the compact column, the resized
       registers and drivers (140.4 uW, open in the design notes)
   * - R8
     - The 129-cycle pattern run exceeds the run limit and CI time.
     - fatal for CI
     - Two halves of 68 cycles, each preset by ``.ic`` to the opposite
       pattern, run side by side; inputs switch at one instant.
     - CPU time of each half and of the whole sign-off, in the README
   * - R9
     - Stretch read energy is about twice its 0.3 pJ target.
     - minor
     - None yet; the model reports the row with its figure.
     - ``e_read_pj`` of the model bench at tt, the energy of a cycle that
       reads and does not write, clock included (0.84 pJ, printed unmet)
   * - R10
     - Sequencer outputs could change inside the hold window of the
       periphery registers, and a pin landing on a diffusion would power a
       collapsed VDDP.
     - minor
     - The sequencer acts on falling edges, half a cycle from the periphery's
       sampling edge; every pin enters at a gate; periphery n-wells sit on
       VDD.
     - ``sleep``; sequencer testbench
   * - S1
     - On wake the clamps release on the falling edge that starts a write
       pulse, so a write presented at E1 (or a power-up 1 in the write-enable
       register) hits the array before the first served edge.
     - serious
     - The read and write enable registers load only while READY is high
       and are cleared while the clamp net is on.
     - ``sleep`` holds WE high in the unserved cycle of wake with the
       complement of another word; ``bits_lost``
   * - S2
     - The pattern data is the same in all four bits of a word, and each word
       is read right after it is written, so address aliasing or swapped data
       bits pass.
     - serious
     - The pattern bench counts as an error every wordline or precharge
       release other than the addressed one, and adds 0011 and 0101 words.
     - ``patterns`` (``select_errors`` is part of ``bit_errors``)
   * - S3
     - The sequencer clock gate could close in the low phase at the end of
       wake, giving a runt pulse or a lock-up.
     - serious
     - The clock hold is decoded only from rising-edge states entered one
       edge after the last falling-edge action, on wake, abort and reset.
     - sequencer testbench checks every low phase of the gated clock; the
       planted fault ``sequencer_hold_from_ready`` decodes the hold from
       READY and must fail it
   * - S4
     - The self-timed read is never simulated under mismatch, so a weak cell
       at sf could trip after the sense enable.
     - serious
     - The sense-enable chain keeps its length. A slice of the macro (one
       column group of four drawn columns with the row decoders, write
       block, readout and header) is run with 30 fixed-seed mismatch
       samples at ss and sf 1.08 V 0 C. In the clean-clone run of 931e444
       the sense enable comes at least 404 ps after the last column-mux
       output reaches its output register (615 ps after the last
       sense-inverter trip), and the write pulse ends at least 1879 ps after
       the last cell flips.
     - ``read_path_margin``, ``write_path_margin`` and ``read_path_errors``
       of the ``slice`` bench
   * - R11
     - On instance lines of about 100 nodes, ngspice renames a node that
       shares its name with a parameter. ``Xarray`` and ``Xrowdec`` passed
       ``VDD`` while the decks define ``vdd``, so every bit cell and every
       row-decoder n-well sat on a floating net fed through forward-biased
       junctions from VDDP, and stored 1s decayed at ss.
     - fatal
     - The always-on supply is the net ``VPWR`` in every netlist and bench,
       and the sequencer netlist maps the kit's ``VDD`` pins onto it.
       ``make nets`` expands the macro with ``listing e`` and fails on any
       device node holding a brace.
     - ``make nets`` in ``make check`` before sign-off; its tests run a
       100-port deck with and without the fault; every whole-macro bench
       rerun on the renamed netlist
   * - R12
     - Stiff stack nodes ring under the trapezoidal rule, and whole-macro
       runs stop with "timestep too small" during the read phase.
     - serious
     - Gear integration with KLU for every run, set once in the sign-off
       configuration, a maximum step of one hundredth of the clock period,
       and a wire load on every bench output left open.
     - every whole-macro run completes at the five corners at 100 MHz
       (the 50 MHz stretch halves at 1.0 V still stop, see the design
       notes)
   * - R13
     - The read enable and the end of the write pulse hang on one slow
       falling edge of the delay chain, so a clock with a short low phase
       opens the old row at the rising edge or ends the write pulse on it.
     - serious
     - None needed in the specified range. At ss 1.08 V 0 C with the clock
       high for 55 % of the period, the slow edge is through the chain
       1.85 ns before the next rising edge and the write pulse ends 1.31 ns
       before it. The README states the accepted duty range.
     - ``access`` at ss 1.08 V 0 C with 45 % and 55 % duty (``--at
       duty=0.45,0.55``), both reading every bit right on the extracted
       column (3.74 and 3.75 ns with the compact column and the resized
       registers)
   * - R14
     - Each register makes its own inverted clock, so master, slave and hold
       gates conduct together for an inverter delay at each edge, and the
       capture of a 1 rests on a ratio between two inverters. At ff 1.32 V
       85 C pattern 0 loses bits.
     - fatal at ff
     - A register with clocked-inverter latches and three local clock
       phases, in which every clocked stack pairs a device that turns off
       early with one that turns on late, so the closing latch is off
       before the other opens (15.5 to 32.9 ps of gap over the five
       corners with the clocked devices near minimum).
     - ``register_function`` and ``register_phase_gap`` at the five
       corners; ``patterns`` at ff pattern 0
   * - R15
     - RA, WA and D reach the register masters directly, and RE and WE
       through two small gates, while a master stays open until its phase
       c1 falls three inverters behind CLK. At ss 1.08 V 0 C the access
       bench reads 12 of 32 bits wrong with the inputs changing 0.05 to
       0.15 ns after the clock edge, and the 1.0 V stretch failure is the
       same race.
     - serious
     - Every input passes ``nlb_indelay`` (a minimum inverter into a
       long-channel inverter) before its register, so the hold time at the
       pins is negative at every corner and setup stays under 0.5 ns.
     - ``input_hold`` at the five corners (register bench, address and
       write-enable registers behind the macro's clock buffer); every
       whole-macro bench launches its inputs 50 ps after the clock edge;
       the access table steps WE beside a victim word and steps RE, and Q
       must hold through the unserved cycle; the 1.0 V stretch halves read
       all 264 bits right
   * - R16
     - The droop bench deselects the group's sourceline 0.3 ns before the
       read wordline opens, while the macro gives 252 to 310 ps at ff
       1.32 V 85 C, so the droop row was judged on a lead the macro never
       shows.
     - serious
     - The droop bench now deselects about 195 ps ahead of the wordline,
       shorter than the macro's worst lead, and prints the lead it used.
     - ``select_lead_ps`` at ff 1.32 V 85 C, the worst over the access
       bench's seven group changes, with a minimum of 200 ps; ``rbl_droop``
       with 30 samples at that lead
   * - R17
     - Figures that guard R3, R4 and R5 gate nothing: without the VDDP
       pull-down every gated row passes, a READY falling half a cycle early
       is not seen because E0 and E1 read the same word, and the power
       bench's wrong bits are only printed. Retention is judged only at ff.
     - serious
     - Project rows on those figures, and an E0 read of 0000 ahead of the
       E1 read of 1111 in the sleep table. VDDP is taken as its largest
       distance from VSS over the last 100 ns before release.
     - ``vddp_sleep_v`` and ``entry_read_errors`` at ff and ss,
       ``power_wrong_bits`` at tt, ``sleep_retention_sf`` at sf 1.08 V 0 C;
       copies of the macro without the pull-down (1.22 V) and with READY
       falling at E0.5 (4 errors) fail them
   * - R18
     - Whole-macro runs stop with "timestep too small" at instants that
       repeat exactly (the sf 1.32 V 85 C sleep run at 26.55 ns, the ff
       pattern-0 half at 622.0 ns, the 1.0 V pattern-0 half at 411.9 ns).
     - serious for sign-off
     - A current tolerance of 1e-10 A for every run, which moves no tt
       figure of the access, power, register and slice benches by more
       than 0.2 %. The stop itself is a Newton iteration that diverges across
       register clock edges taken in one step (the PSP model has no voltage
       limiting), and whose NaN iterate every retry then starts from. No
       circuit or bench change removes it, so no maximum step longer than
       a hundredth of the period or than 0.1 ns is taken (with 0.25 ns the
       sf pattern-0 half stopped at 296.9 ns).
     - every whole-macro run of ``make check`` must complete. With the
       fail-safe sequencer of R19 every run completes, the tt pattern-0 half
       included, but only because the changed netlist moved every step: the
       cause, ngspice retrying an OSDI device from its diverged iterate,
       stays (design notes, Whole-macro runs stop, with the traced stop and
       three attempts). A charge tolerance of 3e-15 C ran the earlier stop
       through at 30 % more Newton iterations, more than CI can carry; the
       stretch halves run through with their maximum step held to 0.1 ns;
       ``patterns_corners`` and ``patterns_tt_1`` keep every other half
       gating if a half stops again (R23)
   * - R19
     - With SLEEP high at E1 and E2, low after E2 and rising again about
       120 ps ahead of E3, next-state bit 2 (one gate from SLEEP) takes the
       new value while bit 0 keeps the old one, and the sequencer reaches
       the unused code 110. ``HEADER_OFF = state[2] & SLEEP`` is then high
       while the clamp register takes 0, so VDDP is pulled to VSS with no
       wordline clamped, and the wake that follows releases the enable
       registers on a VDDP ramping from 0 V (R4).
     - serious
     - HEADER_OFF is decoded from ASLEEP alone and gated by the clamp
       register, with a kit AND2 taking SLEEP as the last gate, so the
       header still turns on one gate after SLEEP falls. Every unused code
       and every code with bit 2 set keeps the clamps on. The clock is held
       only once a rising edge has seen READY and CLAMP at the values of
       the stable state, so a code written into the state register cannot
       freeze stale outputs.
     - ``sequencer_bench``: every code written into the state register
       awake, in each entry step, asleep and in the wake step, in both clock
       phases, with HEADER_OFF implying CLAMP at every edge and service back
       within three edges (the landed RTL gives 377 failures, 26 of them the
       header off with the clamps released); ``model_sequencer`` runs the
       same testbench at the pins of the model; ``sequencer_unsafe_ps`` at
       tt and ss sweeps SLEEP across E3 and across an edge while asleep on
       the synthesised netlist (the landed netlist reaches 110 with 1961 ps
       at tt and 1685 ps at ss, the fixed one reaches 110 with 0 ps)
   * - R20
     - The changes proposed for active power cannot close the row. 145.8 uW
       is 1.215 pC a cycle against 1.0 pC, and an estimate from the
       netlists places about 1.02 pC of it, so even removing the whole
       register clock and the clock buffer would leave about 122 uW.
     - serious
     - Not built yet. The supply current is to be split by block on the
       power bench's 16 cycles, and the periphery made lighter in the order
       of the measured savings (pulsed input latches on one shared pulse,
       the write pulse on the row lines, an output latch, a narrower
       sense-enable chain), with its own design review first.
     - open: ``active_power`` stands pending at 145.8 uW
   * - R21
     - The slice took its read margin from the last sense-inverter rise,
       but the data then passes the NAND2 and NAND4 of the column mux before
       the output register's D, so the figure counted about 200 ps that the
       register never gets (705 ps at ss without mismatch, against 468 ps
       from the model's block run measured at the mux).
     - minor
     - The margin is taken from the last column-mux output rising at its
       register's D to the sense enable at the registers' clock. The old
       figure is still printed as ``sense_margin_ps``.
     - ``read_path_margin`` of the ``slice`` bench at ss and sf 1.08 V 0 C
       with 60 samples; ``sense_margin_ps`` beside it; the unit tests of the
       slice's measures
   * - R22
     - The model was fitted and checked at ss 0 C only, while the macro's
       worst read is at ss 85 C, and it priced sleep with a current taken
       with CLK stopped while the macro sleeps with CLK running.
     - minor
     - The model is fitted at ss 1.08 V 85 C as well, and its sleep current
       is taken with CLK running at 100 MHz. The CLK-stopped figure is
       printed beside it and shown in the datasheet.
     - ``model_access`` at tt, ss 0 C and ff; ``model_access_hot`` at ss
       1.08 V 85 C; ``fit_i_sleep_ua`` and ``fit_i_sleep_stopped_ua`` of the
       model bench; every model deck checked to run at the corner's
       temperature
   * - R23
     - A spec row is one item of the sign-off, so the pending row
       ``patterns`` excused the pattern bench at all five corners although
       only the tt pattern-0 half stops, and a real bit error at ff or sf
       would have passed as open.
     - serious for sign-off
     - Project rows on the same figures gate every half that completes,
       and name the same runs, so no run is added.
     - ``patterns_corners``, ``patterns_bits_corners`` and
       ``patterns_clock_corners`` at ss, ff, sf and fs with both halves;
       ``patterns_tt_1``, ``patterns_bits_tt_1`` and
       ``patterns_clock_tt_1`` on the tt pattern-1 half
