Design notes
============

Each entry is a failure met while building the macro, with its cause and the
fix that is now in the design or the benches.

Array
-----

Unselected read-bitline droop over the limit in the first column
   With the sourceline select and the read wordline launched at the same
   instant, the unselected bitline dropped 108 mV at ff 1.32 V 85 C. For
   about 100 ps the read stack of the new row sank into a sourceline that
   was still grounded, and a 0.8 um precharge pMOS could not keep up. We
   widened the precharge to 1.2 um, the sourceline pull-up M1 to 1.0 um and
   its inverter pMOS to 0.5 um, which gives 87 mV in that case. In the macro
   the sourceline select follows the registered address and leads the read
   wordline by the read-enable delay (0.5 ns or more), and with a 0.3 ns lead
   the column bench gives 33 mV.

Bit-cell leakage at ff 85 C
   Minimum-width nMOS off-current hardly falls with width and rises with
   length, so the cell nMOS stay at 0.13 um. Only the pull-up pMOS get
   L = 0.3 um, which cuts their leakage from 0.71 nA to 0.24 nA.

Periphery
---------

Write-enable register fired in a clamped cycle at ss
   The clear released at the same instant as the clock fell while the
   master held a 1, and the output won against the slave hold path, so a
   write pulse fired as the clamps let go. The clear now acts on the master
   as well, so Q stays low whichever edge the clear is released on.

Write pulse too short and read enable too early
   The first delay chain gave a 2.06 ns write pulse at ss and only 0.10 ns
   of read-enable margin over the decoders at ff. The slow devices of the
   chain went from L = 0.9 um to 1.1 um and the fast ones were made smaller.

Write pulse started 1.22 ns after the falling edge at ss
   The pulse and word-pulse NAND gates were widened, which brings the start
   to 1.0 ns.

Sense enable of the wrong polarity
   The first sense-enable chain had an odd number of inverters, so the
   output registers captured on the falling edge of the read enable, after
   the wordline had closed, and Q stayed low. One delay stage was removed.

Output register capture decided by the time step (R14)
   At ff 1.32 V 85 C with a 0.2 ns maximum step, the pattern-0 half read 8
   of 264 bits wrong, and with a 0.1 ns step it read all of them right.
   Each register made its own inverted clock with one inverter, so at every
   edge the master, slave and hold gates conducted together for 40 to 81 ps
   (the register bench, five corners), and the capture of a new 1 rested on
   a ratio between two inverters that the integration error could tip. The
   register now takes data into both latches through clocked inverters and
   makes three local clock phases. Every clocked stack pairs a device that
   turns off early with one that turns on late, so the closing latch is off
   28 to 55 ps before the other one opens. It costs 12 more devices and
   about 15 % of clock-to-Q.

Falling-edge gap of the new register only 18 ps at tt
   In the first cut the slow phase c2 started to fall as soon as c1 passed
   the nMOS threshold. A 0.5 um channel on the c2 nMOS gives 37 ps at tt
   and 28 ps at ff.

Register Q fall too slow at ss
   With a 0.3 um nMOS in the output NOR, Q took 745 ps to fall into 15 fF
   at ss, because the NOR's own drains add to the load. The nMOS is now
   0.6 um (678 ps), and the QB pMOS 0.6 um, so QB is high within 0.4 ns of
   a clear at ss.

Address register lost its hold time with a lighter clock buffer
   After the clock buffer was cut to 1.0/2.0 um for the lighter register
   clock inputs, the access bench at ss with the clock high for 55 % of the
   period read word 47 as word 63. The RA4 register took the next address,
   which the bench launches 0.2 ns after the clock edge: the master's nMOS
   path closes only when c1 falls, one inverter after CKB, and CKB now rose
   in about 0.3 ns. The clock buffer is back at 1.5/3.0 um, where it now
   drives a lighter load than before the register was resized.

Address registers take the next address at tt and ff
   With every input launched 50 ps after the clock edge, the access bench
   reads 14 of 36 bits wrong at tt 1.2 V 27 C and at ff 1.32 V 85 C, and
   Q is wrong in 2 bits of the cycle that serves no read (direct runs,
   extracted column). The group selects show why. The RA4 register took
   the next cycle's address at edges 1 and 9, and the RA5 register at
   edge 2. Each time the input was rising, while the inputs that fell in
   the same cycles were taken on time. The RE and WE steps of the last
   cycle were taken on time, so Q did not move in the unserved cycle and
   the victim word read back right. With the inputs launched 0.2 ns after
   the edge the same bench reads every bit right at ff (2.09 ns) and at
   ss 1.08 V 0 C (3.75 ns). So the address registers have almost no hold
   time at tt and ff either, not only at ss, and the access and select-lead
   figures in these notes came from the 0.2 ns runs until they got it.
   The input delays of the next note fixed it. In the clean-clone run of
   f867a84 the access bench, with every input launched 50 ps after the
   edge, read every bit right at ss 1.08 V 0 and 85 C and at ff 1.32 V
   85 C.

No input hold time at the pins
   Once the benches changed every input 50 ps after the clock edge, the
   access bench at ss 1.08 V 0 C read 12 of 32 bits wrong on d4ab2da, while
   the old 0.2 ns launch read all of them right. RA, WA and D went straight
   to the register masters, and RE and WE only through the READY NAND and
   its inverter, but a master stays open until its phase c1 falls, three
   inverters behind CLK. The register bench now also searches setup and hold
   at the pins of an address register and of the write-enable register,
   behind the macro's clock buffer with its CKB load. With the input delay
   replaced by a 1 ohm resistor it gives a hold time of +161 ps at ss (a
   direct run of the ss deck that ``signoff sim`` wrote). Every input now
   passes ``nlb_indelay`` before its register: a minimum inverter, which is
   the only pin load, and an inverter of 0.7 um pMOS and 1.4 um nMOS
   channels. That is four devices an input, 72 in all, and the expanded
   macro grows from 4,193 to 4,265 devices. The register bench at the five
   corners (``signoff sim ... register``, schematic blocks) then gives
   ``input_hold_ps`` of -160 ps (sf) to -252 ps (fs) and ``input_setup_ps``
   of 257 ps (ff) to 445 ps (ss):

   .. list-table::
      :header-rows: 1

      * - Corner
        - Hold at the pins
        - Setup at the pins
      * - tt 1.2 V 27 C
        - -171 ps
        - 292 ps
      * - ss 1.08 V 0 C
        - -194 ps
        - 445 ps
      * - ff 1.32 V 85 C
        - -174 ps
        - 257 ps
      * - sf 1.08 V 0 C
        - -160 ps
        - 298 ps
      * - fs 1.08 V 85 C
        - -252 ps
        - 430 ps

   A first cut with 1.0 and 2.0 um channels gave -289 to -473 ps, but took
   4.2 fC from VDDP for every input edge at tt against 3.2 fC now (a small
   deck of one delay and its register). At eight input edges a cycle, as with
   random addresses and data, that is about 3 uW at 100 MHz, estimated from
   that charge and not taken from the power bench. The access bench at ss
   1.08 V 0 C (extracted column) now reads all 32 bits right with 3.75 ns
   access, and one slice run at ss without mismatch gives 705 ps of read
   margin, 2358 ps of write margin and no wrong bit.

Sleep sequencer
---------------

Lock-up after a reset released in the low phase
   The wake state went to awake at the next rising edge even when no falling
   edge had yet turned the clamps off, so the clock was held and CLAMP stayed
   high for good. The wake state now moves on only after its own falling-edge
   action has been taken.

Buffers inserted behind the header gate
   Running ``insbuf`` before ``opt_clean -purge`` in synthesis added 18
   buffers, one of them after the HEADER_OFF gate. The two steps were
   swapped.

Header off with the clamps released after a late SLEEP
   With SLEEP high at E1 and E2, low after E2 and rising again about 120 ps
   ahead of E3, state bit 2 (one gate from SLEEP) took the new value while
   bit 0 (two gates) kept the old one, so the sequencer reached the unused
   code 110. HEADER_OFF was ``state[2] & SLEEP``, so it went high there
   while the clamp register took 0 at the falling edge. The ``seq_race``
   bench sweeps this race on the synthesised netlist: the landed netlist
   reached 110 at tt with SLEEP 120 ps ahead and at ss with 180 to 220 ps,
   and held the header off with the clamps released for 1961 ps (tt) and
   1685 ps (ss) of the bench's 2 ns window. HEADER_OFF is now decoded from
   ASLEEP alone and gated by the clamp register, and the clamp register is
   set in every unused code and every code with bit 2 set. The fixed netlist
   still reaches 110 (SLEEP 160 ps ahead at tt, 280 ps at ss), which now
   costs one wake and leaves the header on.

HEADER_OFF three gates from SLEEP
   With the clamp term in the decode, abc built HEADER_OFF from the
   next-state product, three gates behind SLEEP, so the header would have
   turned on later after SLEEP fell. The last gate is now a kit AND2
   (``header_gate``) with SLEEP on one input, kept out of abc like the
   clock gate.

Clock held with stale outputs after a state upset
   Writing AWAKE into the state register while CLAMP was still on held the
   sequencer clock at once, so the falling-edge registers never updated and
   READY stayed low for as long as SLEEP stayed low. The testbench found it
   when it started to write every code into the state register. The hold
   now also needs a flag that the rising edge sets when it enters AWAKE with
   READY high and CLAMP low, or ASLEEP with CLAMP high and READY low. Both
   flags are rising-edge registers, so the hold still changes only while
   CLK is high. In ordinary operation the flags are set on entry, so no
   cycle is added. The two flags and the header gate add 96 devices to the
   expanded macro (4,361 in all).

State bit renamed by synthesis
   Yosys stored state[1], which resets to 1, inverted in a reset-only flop
   and dropped its name, so the sweep bench could not probe it. The
   synthesis script now sets ``keep`` on ``state``. The logic is the same,
   but one unloaded inverter drives ``state_1``.

Sequencer flow
--------------

Clock gate left off the supplies
   With the gate marked dont_touch before the floorplan, as it must be to
   keep the resizer from swapping it, the platform's power grid step warned
   that ``clock_gate`` was skipped in global connections (ODB-0383). OpenROAD
   does not connect the supply pins of a dont_touch instance, so the gate
   would have had no VDD or VSS in the layout. The hook script now connects
   VDD and VSS first and only then marks the gate, and its pins land on both
   nets in the final database.

Power grid wider than the core
   With a core utilisation of 30 % the core was 34.56 um wide, and the
   platform's grid stopped the floorplan with PDN-0185, because its TopMetal1
   straps need more width. The die is now fixed at 100 x 100 um with a
   65 um core, which holds the rings and one strap in each direction at 13 %
   utilisation.

Layout
------

Far-cell read slow in the first drawn column
   The first layout put every signal of the cell on metal1 in one row, with
   a 4.9 um cell pitch. The read of the far cell (RWL15 to SO) took 0.96 to
   0.98 ns at ss against 0.43 ns on the schematic, with 17.7 fF on the read
   bitline. The bitline coupled to the SO and VDDP tracks of the periphery
   and to the VPWR line 0.55 um away, and the q and qb tracks crossed it in
   every cell. Supplies and wordlines moved to metal4 (2.65 um pitch), the
   read stack went to the end of the cell row, the VPWR line moved 1.85 um
   away from the bitline, and the periphery was placed so that the bitline
   track is short and lies between static nets. The read now takes 0.665 ns
   at ss with 11.5 fF on the bitline. Moving the bitline to metal5 did not
   help (17.8 fF, more to the substrate).

Read wordlines too slow on the drawn column
   With every column running from its extraction, the access bench at ss
   1.08 V read 16 of 32 bits wrong at 0 C and 14 at 85 C, every one a 1
   read as 0. The drawn read wordline carries about 6.3 fF in each column
   (2.9 fF of it to the mirrored neighbour), so 16 columns load the driver
   with about 100 fF against the 8 fF estimate. RWL15 took 1.2 ns to rise,
   and the sense enable came before the bitline had fallen. The wordline
   driver went from 0.5/1.0 um to 2.0/4.0 um, its NAND from 0.4/0.3 um to
   0.8/0.6 um and the predecode inverter from 0.5/1.0 um to 1.0/2.0 um.
   The local write wordline, which now spans four drawn columns, got a
   1.2 um pass pMOS and a 0.6 um pulse-end nMOS. The access bench then
   gives 4.06 ns at 0 C and 4.40 ns at 85 C with every bit right. With the
   compact column below, the read wordline load fell to about 35 fF and
   the write wordline to about 15 fF, so the drivers came down again: the
   read wordline driver to 1.0/2.0 um and its NAND to 0.4/0.3 um, the local
   write pMOS to 0.8 um, the pulse-end nMOS to 0.4 um and the word-pulse
   inverter to 0.8/1.6 um. The clock buffer (now 1.0/2.0 um) and the
   sense-enable driver (now 0.5/1.0 um) came down with the lighter register
   clock input. The access bench at ss then gives 3.77 ns at 0 C and
   4.13 ns at 85 C with every bit right.

Wordlines and storage nodes long in the one-row cell
   The first drawn cell put its eight devices in one row 2.2 um apart, so
   the column was 22 um wide and every horizontal net crossed 22 um in every
   column: 6.3 fF on each read wordline, 7.2 fF on each write wordline and
   up to 7.8 fF on a storage node, and sixteen columns hang on each read
   wordline. The cell now has two device rows on a 0.55 um pin grid (7.3 x 3.2 um), with
   the pull-downs and pass gates sharing diffusion pins in the lower row
   and the supply straps on metal5. Each read wordline now carries 1.5 fF a
   column and each write wordline 3.0 fF. With the old 22 um periphery left
   under the narrow array, the bitlines had to jog down to it: the read
   bitline grew to 13.0 fF and the far-cell read at ss took 0.698 ns
   against the column's 0.7 ns budget. The periphery was then redrawn at
   the cell pitch in four device rows, with the precharge device right
   under the array, so every column line runs straight down. The read
   bitline is now 10.9 fF, the sourceline 14.8 fF, the write bitlines 13.3
   and 15.1 fF, and the far-cell read takes 0.620 ns at ss. In 14-cycle
   runs of the power bench at tt (extracted column, otherwise the same
   macro), the supply current fell from 164.6 uA with the one-row column to
   151.4 uA with the new cell alone and 139.8 uA with the new periphery.

Schematic wire loads refused by LVS
   The estimated loads ``Cw_*`` of the schematic column are ideal
   capacitors, which LVS cannot match to anything drawn. They were removed,
   because every column of the macro now runs from its extraction, which
   carries the real wiring capacitance (11.5 to 16.2 fF on the column lines
   against the 5 fF estimates).

DRC faults between same-net stubs
   Two metal2 stubs of wblb 0.15 um apart left a notch, and two bridged
   stubs of one net on one track put two via1 cuts too close. The script
   now fills the gap and leaves the second via out.

Magic script faults
   A Tcl procedure named ``port`` hid Magic's own command, a reused device
   instance name edited the earlier device, and ``cellname list self``
   returned the wrong cell, so the periphery was drawn into the bit cell.
   The procedure was renamed, every device gets its own name, and the
   script tracks the cell it edits itself.

Benches and simulation
----------------------

Array and row-decoder n-wells on a floating net
   Every whole-macro figure of the first landing was taken with the bit
   cells and the row-decoder pMOS bulks on a net called ``xdut.{vdd}``.
   ngspice 45 renames a node that shares its name with a parameter when the
   instance line has about 100 nodes or more, and ``Xarray`` and
   ``Xrowdec`` passed ``VDD`` while every deck defines ``vdd``. The net was
   fed only through forward-biased junctions from VDDP, sat at 0.92 V at tt
   and sank from 1.08 V to 0.68 V over 68 cycles at ss, which is why every
   stored 1 of the ss pattern-0 half read back as 0 from word 47 on. The
   always-on supply is now ``VPWR`` in every netlist and bench (the pin is
   still called VDD in the documents), and ``make nets`` fails on any device
   node of the expanded macro that holds a brace.

Net check misread the listing
   ngspice prints "output of command 'listing' will be truncated" on stderr
   for each long model line, and with both streams on one pipe the warning
   landed inside device lines, so 11 of the 512 cell pull-ups went missing
   from a device list drawn from it. The listing is now read from stdout
   alone.

Cells left half-written by a ``uic`` start
   Starting the transient with ``uic`` and ``.ic`` on the storage nodes left
   many cells with Q near 0.57 V for tens of nanoseconds in the whole macro,
   although a lone cell recovered. The benches now start from an operating
   point, in which ngspice holds the ``.ic`` nodes. Dynamic gmin stepping
   took 144 s of it at tt, so the operating point now comes from a 2 ns
   transient (``optran``), which takes 16 s and leaves VDDP at 1.08 V and
   rising at time zero. It settles well before the first rising edge at one
   period.

Timestep too small during power-up
   With a 0.5 ns or 1 ns maximum step ngspice stopped at about 1.6 ns. A
   maximum step of 0.2 ns runs through and still costs fewer timepoints than
   the 50 ps step that the first run used.

Time column written twice
   ``wrdata ... all`` after ``linearize`` writes the time vector as a second
   column, and the reader appended both into one, so every sample appeared
   twice. The decks now list their vectors, and the reader rejects a table
   that names a column twice.

Output register lost its data at the sense-enable edge
   With random traffic at tt, a few reads returned 0 for a stored 1. The
   output register's slave transmission gate opens while its hold gate is
   still on, so the output inverter, loaded by the output NOR gate, fought
   the master's forward inverter through the slave node. The master's
   forward inverter lost, the master flipped back through its own hold
   gate, and the register kept the old value. The forward inverter is now
   0.6/0.4 um, twice the output inverter, and the sense-enable driver is
   1.0/2.0 um for a sharp edge into the four registers.

Runs stopped by "timestep too small" at the sense-enable edge
   Whole-macro runs stopped 2 to 3 ns after a rising edge, and ngspice named
   the bench's clock-buffer node, which is only the first free node that it
   checks. A run of the tt pattern-0 half that saved every node stopped at
   342.4 ns, one step after the sense-enable chain had switched and the four
   output registers had started to capture in a single 0.165 ns step. The
   same half ran to the end with the Sparse solver, and with KLU and a
   0.1 ns maximum step. KLU refactors with the pivots of its last full
   factorization and re-pivots only on an exact zero, so a large step across
   a sharp edge can leave it with unstable pivots and a wrong solution from
   which Newton does not recover. The trapezoidal rule made it worse by
   ringing the stack nodes. The benches now run Gear with KLU and a maximum
   step of one hundredth of the period (0.1 ns at 100 MHz), and all ten
   pattern halves run through. Sparse took about 1.5 times as long as KLU
   and the smaller step 1.1 to 1.2 times. Earlier attempts that did not help
   were a ``reltol`` of 2e-3, ``rshunt`` and a larger maximum step (0.4 ns
   at 50 MHz stopped the stretch halves before 140 ns). A ``trtol`` of 1 with
   the 0.2 ns step had not reached 360 ns of the tt half after 35 minutes,
   slower than the smaller step, and was stopped.

Droop figure set by the stand-in header
   The droop bench fed VDDP through a 60 ohm resistor in place of the
   header. Its minimum came when the reference column restored its bitline
   and pulled VDDP down through the resistor, so 28 to 29 mV of the figure
   at ff (extracted column, 30 samples) was the resistor. With the header
   block and its 4.8 pF of decoupling, VDDP moves by 3 to 5 mV and the
   unselected bitline droops 9.9 to 11.3 mV.

Droop read as zero at ss
   At the crossed corners ss 1.08 V 85 C and ss with best-case passives the
   droop bench printed 0 mV. The header charges the decoupling slowly at
   ss, and the 2 ns operating-point transient ended with VDDP 45 to 62 mV
   low, so the bitline was still rising through the window and its minimum
   was its first value. VDDP is now preset to the supply, as after a long
   awake period, and the same corners give 6.1 and 6.6 mV.

Register phase gap of -5.9 ns at ss
   Once the register bench ran on the header block, the clean-clone run
   printed a phase gap of -5912 ps at ss 1.08 V 0 C. VDDP was still
   charging after the operating-point transient, so the local clock nodes
   crossed their thresholds once more during power-up, and the bench, which
   counted crossings from the start, timed the wrong ones. VDDP is now
   preset to the supply, and each phase edge is taken as the first
   crossing after 7.5 ns (rising clock edge at 8 ns) or 10.5 ns (falling
   edge at 11 ns). The gap is then 31.8 to 58.0 ps over the five corners.

Bench pin shorted to its source by the case of a name
   ngspice folds the case of node names, so a source node ``clamp_in``
   was the pin ``CLAMP_IN`` and drove the header block with no buffer
   between. Every bench source node is now named ``*_source``.

Droop bench lead longer than the macro's
   The droop bench deselected the sourceline 0.3 ns before RWL0 opened,
   which no run of the macro had shown. The access bench now times the lead
   at every read that follows a group change, from the old group's SLSEL
   falling through VDDP/2 to the read row's RWL rising through it. At ff
   1.32 V 85 C it gives 254 to 312 ps over seven group changes (direct run,
   extracted column, inputs launched 0.2 ns after the edge), so the bench
   assumed up to 46 ps more than the macro gives. The droop bench now
   deselects the sourceline 191 to 198 ps before RWL0 opens, taken the same
   way at its nets, and the ``select_lead_ps`` row holds the macro to at
   least 200 ps at ff. Over the 30 mismatch samples at ff the droop is
   now 12.20 to 13.01 mV, against 8.74 to 9.36 mV with the old lead.

Entry read checked on an unchanged word
   The sleep bench read the 1111 word at E0 as well as at E1, so a READY
   that fell half a cycle early and dropped the E1 read left Q at 1111 and
   ``entry_read_errors`` at 0. The read at E0 now takes word 23, which holds
   0000, and both entry reads are checked, so a dropped E1 read shows in
   every bit. The wake figure is still taken on the 1111 word. On a copy of
   the macro whose sequencer drops READY at E0.5, the sleep bench at ff
   1.32 V 85 C now gives 4 entry read errors, and every other sleep figure
   still passes.

VDDP in sleep read below VSS
   At sf 1.08 V 0 C the sleep bench printed a VDDP of -52 uV 5 ns before
   release, and a row with a maximum fails a figure that meets it only by
   being negative. The figure is now the largest distance of VDDP from VSS
   over the last 100 ns before release, so it is never negative and never
   smaller than the old one. Direct runs of the sleep bench (extracted
   column) give 0.30 mV at sf, 0.52 mV at ff and 0.38 mV at ss, the last
   with the inputs launched 0.2 ns after the edge, against the 0.1 V of
   the ``vddp_sleep_v`` row. On a copy of the macro without the VDDP
   pull-down, the sleep bench at ff gives 1.22 V, while the sleep current
   (1.47 uA), retention and wake time still meet their rows.

Cells half-written at ss (void)
   In the first ss pattern-0 half every 1111 word from word 47 on read back
   as 0000. That run had the array on the floating net described above.
   With the supply renamed the same half reads all 264 bits right.

Stretch half at 1.0 V and 50 MHz stops
   At ss 1.0 V and a 20 ns period, with the same hundredth-of-a-period step
   (0.2 ns), the pattern-0 half reads every bit right but the pattern-1 half
   stops with "timestep too small" at 683 ns, 3.5 ns after a rising edge,
   which is again at the sense enable. A 0.4 ns step stopped both halves
   before 140 ns. The stretch row has no figure for that half until it runs
   through. In the clean-clone run of e2d8d0d (compact column) the pattern-0
   half stops at 411.9 ns, and the pattern-1 half runs through but reads
   113 bits wrong and opens 130 wrong lines (243 bit errors in all). The
   stretch row gates nothing.
   The 1.0 V bit errors came from the input hold race (No input hold time
   at the pins): with
   the input delays and the pattern deck's maximum step held to 0.1 ns,
   both halves ran to their ends and read all 264 bits right (direct
   ``signoff sim`` runs, see Whole-macro runs stop).

Current tolerance of the whole-macro runs
   Three whole-macro runs stopped with "timestep too small" at instants
   that repeat exactly, and each ran through with ``abstol`` at 1e-10 A
   (see the open failure below for what the stop is). That tolerance is
   now set for every run, 1e7 below the macro's largest currents. Before
   taking it, the tt benches were run with both tolerances on one netlist
   each (``signoff sim`` on copies of the configuration that differ only in
   ``[spice] options``):

   ====================================== =============== ===============
   Figure at tt 1.2 V 27 C                 1e-12 A         1e-10 A
   ====================================== =============== ===============
   access, 0 C, ``t_clk_q_ns``             2.4699          2.4699
   access, 85 C, ``t_clk_q_ns``            2.8027          2.8027
   power, ``active_uw`` (32 cycles)        140.38          140.38
   register, ``gap_ps``                    18.25           18.25
   register, ``setup_ps``                  139.011         139.012
   slice, ``read_margin_ps``               769.83          771.33
   slice, ``write_margin_ps``              1893.4          1890.5
   ====================================== =============== ===============

   The access, power and register runs used the netlist of fd756cb with the
   old 0.2 ns input launch, the slice run the netlist with the input
   delays. The largest change is 0.19 %, in the slice's read margin, and
   the access runs took 7,491 and 7,470 Newton iterations, so the setting
   costs nothing.

Power bench shortened to 16 cycles
   The power bench ran 32 random cycles after four warm-up accesses, 38
   cycles in all, and needed more than the 30 minutes it was given in CI.
   On the tt run above the power of single cycles spreads with a standard
   deviation of 14.8 uW about the mean of 140.38 uW, so a mean of 16 cycles
   is good to about 3.7 uW (2.6 %), against a figure 20 uW over its limit.
   The bench now runs the first 20 cycles of the same random sequence and
   measures the last 16 of them, which gives 142.39 uW on that run
   (+1.4 % against the 32-cycle figure), in 22.25 clock periods instead of
   38.25.

Read margin taken ahead of the column mux
   The slice took its read margin from the last sense-inverter rise, but
   the data then passes the NAND2 and NAND4 of the column mux before the
   output register's D, so the figure counted about 200 ps that the
   register never gets: 705 ps at ss 1.08 V 0 C without mismatch, while the
   model's block run, measured at the mux output, gave 468 ps. The margin is
   now taken from the last of the four mux outputs rising through VDDP/2 to
   the sense enable rising at the registers' clock. Direct runs of the slice
   give 508 ps at ss and 529 ps at sf without mismatch, and 406 ps at worst
   over eight samples at ss, against a register setup of 228 ps there. The
   old figure is still printed as ``sense_margin_ps``.

Cost of the race sweep
   A ``reset`` at every point of the sequencer sweep parsed the deck again
   (about 2 s a point), and a fixed 20 ps grid wide enough for both corners
   cost 150 s of CPU a corner. The deck now rewrites the SLEEP source with
   ``alter`` and runs five coarse points 80 ps apart, then 20 ps steps
   inside every coarse interval whose ends reached different codes, in
   about 70 s a corner. Note that vectors made with ``let`` after a
   ``tran`` are gone at the next one, so the loop's vectors are made first.

Model
-----

Leakage taken before it had settled
   The first block run of the model bench took the awake and sleep
   currents over 5 ns windows a few periods after the clock stopped and
   after the header turned off. At tt it gave 0.385 uA asleep against
   0.040 uA awake, and the sleep current was still falling as about one
   over time. The leakage now comes from its own run of the same circuit
   with the clock stopped and a 1 ns maximum step, with windows of 100 ns
   placed as in the sleep bench.

Leakage run stopped at ss
   With a 1 ns maximum step and VDDP left as the 2 ns operating-point
   transient had it, the leakage run at ss 1.08 V 0 C stopped with
   "timestep too small" at 0.94 ns, while VDDP was still settling. VDDP is
   now preset to the supply, as in the droop and register benches, and the
   maximum step is 0.5 ns. A direct run of the ss deck then ran through in
   57 s of CPU.

Model reads drifting off the trace
   Played on the idle line trace, the model read 49,745 of 69,056 pixels
   wrong. The testbench clock waited half a fitted period at a time, which
   the 1 ps time precision rounded, while the cycle player placed each cycle
   from time zero, so over 90,000 cycles the two drifted apart by several
   periods. Every clock edge is now placed from time zero as well, and the
   fitted period is rounded to 10 ps.

Model decks started outside their run folder
   The first model bench started ngspice in the project root, so the decks
   wrote their tables there and did not read the run folder's ``.spiceinit``
   (one thread, the kit's compiled models and the 2 ns operating-point
   transient). ngspice is now started in the run folder.

Stale word on Q after a reset cut a read
   Played at the pins of the model with the tt fit, the sequencer testbench
   counted five failures in its random run, each a word on Q after a reset
   where 0000 was due. A reset that came within the access time of a served
   read turned the clamps on and cleared the output register, but the
   read's delayed update of that register still landed, so the aborted read
   showed on Q when the clamps let go. In the macro the clamps clear the
   output register and hold the decoders off, so Q stays 0000 until the
   next read. Each output bit of the model now lands with the number of its
   read, and a bit of a read taken before the clamps last came on is
   dropped. The model's cycle files of the clean-clone run of 438d1d2,
   replayed at tt, ss and ff with that run's fitted parameters, print the
   same figures as before.

Leakage run stopped at tt with the clock running
   With CLK running through the first part of sleep, the leakage run at tt
   1.2 V 27 C stopped with "timestep too small" 1.5 ns after release. The
   bench only said that ngspice had exited abnormally, because it tested
   the exit status before reading the log. The leakage deck now sets a
   charge tolerance of 3e-15 C, which ran every corner through at 18 % more
   iterations and also moved the sleep current by 3.4 %, because each clock
   edge carries far more charge than the sleep current over a period. The
   bench now reports the log line that stopped ngspice.

Sleep current with the clock running
   The model took its sleep current with CLK stopped, while the macro
   sleeps with CLK running. Running the clock moves it by only 0.4 % at ss
   85 C and ff in the same window, so the clock is not why the model gave
   0.042 uA at ss against the 0.32 uA of the sleep bench. The current is
   still falling roughly as one over time after the header turns off
   (158 nA 220 to 240 ns into the leakage run at ss, 21 nA at 330 to 370 ns
   and 12 nA at 460 to 500 ns), and the sleep bench takes its window about
   35 ns after the header turns off, against 65 ns in the model. The model
   now takes its window with CLK running and prints the CLK-stopped figure
   from the 100 ns after it.

A row at 85 C doubled the model runs of signoff sim
   ``signoff sim ... model --corner tt_1v20_27c`` also ran tt at 85 C once
   the ``model_access_hot`` row existed, because a row's setting applies to
   any corner given on the command line. ``make model`` now passes the
   corner's own temperature, or ``TEMP``.

Open failures
-------------

Clamps released soon after a late wake
   SLEEP falling late in a low phase, or an upset into AWAKE or WAKE while
   asleep, turns the header on at once, and the clamps then let go at the
   next falling edge of the sequencer clock. That can come a few ns after
   the header turns on, instead of the 14.5 ns of an ordinary wake, while
   VDDP takes 4.3 ns to reach 95 % at ss. The enable registers are cleared
   while the clamps are on, so they should hold 0 as VDDP charges, but no
   bench runs this case yet.

Whole-macro runs stop with "timestep too small"
   With every column extracted, the ss 1.08 V 0 C pattern-0 half stops with
   "timestep too small", naming the bench clock buffer's inner node, while
   the other halves at 100 MHz read all 264 bits right. On the one-row
   column it stopped at 277.8 ns, just as the write wordline of word 37 fell
   and its four cells finished flipping. A rerun stopped at the same step
   with the same iteration count, and so did a run with the Sparse solver
   in place of KLU (1.45 times slower), so pivoting is not the cause. The
   step was cut to about 1e-22 s and Newton still failed, for the reason
   given below. With a 0.05 ns maximum step the half ran past 285 ns, at 1.6
   times the CPU time, and with a 0.2 ns step it stopped later, at
   543.6 ns. Putting back any one old block (schematic columns, the old
   registers or the old wordline drivers) let the half run past 300 ns. On
   the compact column the half stops at 200.5 ns, 0.5 ns after a rising
   edge. Runs of the same deck that end at 202 ns, or at 220 ns with
   ``gmin`` raised to 1e-10, pass that instant, because a different end
   time changes the first steps and the whole step history after them.
   So the stop depends on where the steps happen to fall, and not on one
   state of the circuit. With the clock buffer put back to 1.5/3.0 um the
   ss pattern-0 half reads all 264 bits right, and the ff 1.32 V 85 C
   pattern-0 half, which had passed with the lighter buffer, stops at
   622.0 ns instead. The stretch pattern-0 half at 1.0 V stops at 411.9 ns.
   The sleep bench at the crossed corner sf 1.32 V 85 C stops the same way
   at 26.55 ns (schematic periphery, extracted column, ``method=gear klu``,
   2.4 CPU minutes), which makes it the cheapest case to study. A debugger
   breakpoint on ngspice's convergence test listed every unknown that
   failed it, with its value and tolerance, and showed how the stop comes
   about.

   #. The last accepted point, 26.5517 ns, is the fall of the sense enable
      into the four output registers (sae at 0.84 V and falling). The next
      step is 0.1 ns. Its first linear solve puts sae at -1.17 V and the
      master stack node mp2 of each output register at 4.66 V, and the
      third puts the master node at 5.21 V. At the first convergence test
      4,525 of the 14,620 unknowns fail, the worst by a factor of 1,400 to
      1,800 (mn2 of each output register moves from -0.126 to 0.318 V
      against a tolerance of 0.32 mV). For 14 iterations 20 to 44 register
      nodes stay between 2 and 6 V, and the nodes that follow VDDP fail
      with them.
   #. The 18th solve sends Q0 to Q3 to 9.3 kV, and five iterations later
      10,373 unknowns are NaN: every node not held by a source and every
      internal gate and noise node of the PSP devices.
   #. ngspice cuts the step, but every retry, from 12.5 ps down to
      1.25e-22 s, starts from the NaN iterate, because the OSDI devices are
      evaluated at the previous iterate and nothing puts the last accepted
      solution back. ``xclk_driver.net1`` is named only because it is the
      first NaN in the node order.

   With the debugger putting the last converged solution back in place of
   the NaN iterate, once, the same deck ran to its end at 262.5 ns (10 CPU
   minutes) and read every bit back (0.0436 uA asleep, 22.07 ns to wake).
   That run was patched in memory and gives no sign-off figure, but it
   shows that nothing else in the circuit stops the run. The ff 1.32 V
   85 C pattern-0 half stops at 621.99 ns in the same way (38 CPU minutes).
   The first test of its 0.1 ns step finds output register nodes at 10.6 V
   and -7.8 V, and by the fourth iteration sn1 of one register is at
   -1,768 V.

   Iterates far outside the rails are common at register clock and data
   edges, and nearly all of them converge. Before the stop, 13 timepoints
   had an iterate above 2 V or below -0.6 V, all but two of them on nodes of
   nlb_dff instances (the read-enable register at 15.46 ns took its D node
   to 6.33 V and mn2 to -7.55 V), and each converged in 7 to 19 iterations. The readout block
   alone (schematic, self-timed sense enable, the same options and 0.1 ns
   maximum step, 200 ns, about 2,900 timepoints) shows the same at every
   corner:

   ================ ========================= ================
   Corner           Timepoints with such an   Iterates (V)
                    iterate
   ================ ========================= ================
   sf 1.32 V 85 C   130                       -5.2 to 10.8
   ff 1.32 V 85 C   153                       -102 to 94
   tt 1.2 V 27 C    119                       -10.4 to 11.3
   ss 1.08 V 0 C    47                        -1.0 to 2.1
   ================ ========================= ================

   The first solve of a step that holds a sense-enable edge puts the local
   clock phases one to three volts beyond the rails (sf, 52.95 ns: sae
   2.06 V, c1 -0.91 V, c2 2.28 V, c3 -1.95 V). Both latch stacks then
   conduct at once, and the slave and its stack nodes go to 6 to 9 V. The
   kit's PSP model has no voltage limiting, so nothing holds such an
   iterate back as a built-in MOSFET model would. At sf the count falls to
   65 with a 0.05 ns maximum step and to none with 0.02 ns, at 3.5 times
   the timepoints. It hardly moves with 1 fF on every stack node of the
   register (103), 2 fF on each clock phase (111) or backward Euler (109).
   In the whole macro a sense-enable driver at one half or 0.3 of its
   width left 14 such timepoints before 26.55 ns against 13, and passed
   26.55 ns only because its steps fell elsewhere. The overshoots of the
   long-channel sense-delay nodes (sd2 up to 1.6 V, sd3 down to -0.19 V)
   and of the register stack nodes (about 0.2 V past the rails) are the
   same with the 0.02 ns step, so they are real coupling through the gate
   capacitance and not the cause.

   So the stop does not come from one device, one node or the bench. It is
   a Newton iteration that diverges across register edges
   taken in one 0.1 ns step, followed by retries that start from its NaN.
   A changed tolerance or end time only moves the steps, which is why each
   of them moved or removed one stop. No fix in the circuit or the bench
   has been found.

   On the netlist with the input delays and with ``abstol`` at 1e-10 A for
   every run, the ff 1.32 V 85 C pattern-0 half reads all 264 bits right,
   but both 1.0 V, 50 MHz stretch halves stop the same way, pattern 1 at
   623.9 ns and pattern 0 at 1311.9 ns (direct ``signoff sim`` runs, and
   the same instants in the clean-clone run of f867a84). In that clean-clone
   run the tt 1.2 V 27 C pattern-0 half stopped too, at 342.3 ns, close to
   the 342.4 ns at which the same half had stopped at a sense-enable edge
   before the benches took Gear and a 0.1 ns step (see Runs stopped by
   "timestep too small" at the sense-enable edge); the other nine halves at
   100 MHz read every bit right. So the pattern rows stay listed with that
   stop.

   The pattern deck's maximum step is now a hundredth of the period and at
   most 0.1 ns, so the stretch halves take the step of the 100 MHz halves.
   Both then ran to their ends and read all 264 bits right at 1.0 V and
   50 MHz (direct ``signoff sim`` runs, 60 CPU-minutes each against about 40
   for the stopped runs). The 100 MHz decks are unchanged by it: the tt
   pattern-0 half on the new deck stops at the same 342.3 ns after the same
   53,436 Newton iterations. The 1.0 V failures of earlier runs (243 and
   244 wrong bits) were the input hold race, which the input delays
   remove. With
   ``itl4=8`` added, pattern 1 stops at the same 623.904 ns, so the
   iteration limit does not reach the divergence. The stretch halves took a
   maximum step of a hundredth of their 20 ns period, twice that of the
   100 MHz halves, which fits the finding above that a longer step leaves
   more diverging iterates. For the same reason the maximum step of the
   100 MHz runs stays at 0.1 ns, although ten-cycle runs of the tt
   pattern-0 half on the netlist of d4ab2da put the saving of a 0.25 or
   0.5 ns step at 5 and 8 %. A 0.25 ns step was then tried on the eight
   100 MHz halves at tt, ss, ff and sf (``signoff sim`` on the deck of
   6bafdf7 with only the step changed, eight runs side by side). The sf
   1.08 V 0 C pattern-0 half, which runs through with 0.1 ns, stopped at
   296.9 ns after 23 minutes, and the tt pattern-0 half stopped at
   442.2 ns instead of 342.3 ns. The other six were ended at 42 minutes
   with the step rejected, so the 0.1 ns step stays.

   A tighter charge tolerance was tried last, because the default
   ``chgtol`` of 1e-14 C is several times the charge that a register node
   swings (a few femtofarads at 1.2 V), so the truncation-error test hardly
   limits the step on those nodes. Each run below took the tt 1.2 V 27 C
   pattern-0 half of the clean-clone run of f867a84 unchanged, run directly
   with ngspice up to 346 ns (``stop when``), which does not move its steps:
   the run with the project's options stopped at the same 342.3195 ns.

   ================== ================ ============ =================
   ``chgtol``         342.3 ns         Timepoints   Newton iterations
   ================== ================ ============ =================
   1e-14 (default)    stops            5,860        26,997
   3e-15              passes           8,333        35,144
   1e-15              passes           11,059       42,025
   ================== ================ ============ =================

   The tighter tolerance takes more and shorter steps, and Newton then
   needs 4.2 and 3.8 iterations a timepoint against 4.6, but the first
   346 ns cost 30 and 56 % more iterations (the default run's count ends at
   its stop and includes the retries there). With 1e-15 C and a 0.25 ns
   maximum step the same 346 ns took 41,810 iterations, so a longer step in
   the quiet part of the cycle does not win the cost back. Since device evaluation
   is 87 % of the run time, that puts 150 to 280 CPU-minutes on the twelve
   pattern halves and takes ``.ci/run`` past its 120 minutes, so neither
   setting was taken. Both runs were stopped at 346 ns, so neither shows that
   the rest of the half would run through.

   That makes three recorded attempts on the stop: the current tolerance
   (which removed the ff and sf stops but not this one), the input delays
   with the 0.1 ns step of the stretch halves (which removed the two 1.0 V
   stops), and the charge tolerance (which removes this stop, at a cost that
   CI cannot carry). The tt pattern-0 half therefore stayed listed with its
   stop, and the tt pattern-1 half, which read 264 of 264 bits right,
   stayed the best figure at that corner.

   With the fail-safe sequencer (96 devices more in the expanded macro) the
   tt pattern-0 half runs to its end and reads 0 of 264 bits wrong, with
   the project's options, in the clean-clone runs of 931e444 and 37ce979.
   A different netlist changes every step of the run, so the stop has gone
   with the step history and not with its cause, which stays in ngspice's
   handling of OSDI devices after a rejected step. The pattern rows are off
   the pending list, and the project rows ``patterns_corners`` and
   ``patterns_tt_1`` (with their bits and clock twins) stay in the
   configuration, so that if a half stops again and its locked rows go back
   on the list, every other half still gates.

Active power over the limit on the drawn column
   The clean-clone run of 95d60bf gave 196.8 uW at tt against the 120 uW
   limit (1.97 pJ a cycle), where the last schematic run gave 103.8 uW.
   Runs of 14 cycles at tt with one block put back at a time put about
   55 uW on the wiring of the one-row column, 27 uW on the three clock
   phases of the 22 registers and 6 uW on the larger wordline drivers.
   Zero-volt sources in each block's VDDP and in every register then split
   the 164.6 uA of a 14-cycle run: 46.7 uA in the registers (their outputs
   included), 57.5 uA in the rest of the row decoder (16 uA on the read
   wordlines, 13 uA on the word pulses, 9 uA on the clock buffer), 30.5 uA
   in the columns, 22.4 uA in the rest of the readout and 3.8 uA in the
   rest of the write block. Three attempts followed, each measured on the
   same 14-cycle run:

   #. the column drawn at a 7.3 um pitch (see Layout), 164.6 to 139.8 uA;
   #. the register's clocked devices near minimum (see below), to
      121.9 uA;
   #. the wordline drivers, the clock buffer and the sense-enable driver
      sized for the lighter loads, to 116.1 uA.

   The full power bench then gave 140.2 uW (1.40 pJ a cycle). In that
   split the registers take 29.9 uA, the 16 columns 24.5 uA, the rest of
   the row decoder 38.5 uA and the rest of the readout 17.3 uA, so no
   single block holds the 17 uA still to be cut. The clock buffer was
   later put back to its old size for the input hold time (see Periphery),
   and the power bench on that final netlist gives 140.4 uW. The input
   delays added for the hold time cost about 3 uW more: the 16-cycle bench
   gives 145.8 uW with them (a direct ``signoff sim ... power`` run on the
   merged netlist), against 142.4 uW over the same 16 cycles without them.
   Meeting the row needs structural changes, such as fewer registers
   clocked every cycle or a lighter clock to them, and these are not made
   yet.

Register clock energy
   With D held, one register took 10.7 fC a cycle from VDDP at tt 1.2 V and
   100 MHz, almost all of it in the three phase nodes, and CK saw 2.5 fF.
   The phase inverters, the master stacks and the master loop are now at or
   near minimum width, and only the slave stack and the output stage keep
   wider devices for the 15 fF on Q. A register now takes 6.1 fC a cycle with
   D held and 14.1 fC with D toggling every cycle (23.5 fC before), not
   counting the 17.5 fC that its Q and QB loads take, and CK sees 1.1 fF.
   The register bench gives 632 ps clock-to-Q at ss 1.08 V 0 C (683 ps
   before). The lighter phase nodes switch sooner, so the phase gap is now
   15.5 ps at ff and 32.9 ps at ss.

Block split of the active power from device currents
   We tried to split the active power by block by adding up, for each block,
   the PSP channel current ``ids`` of every device with its drain or source
   on a supply. At tt the periphery devices added up to about 102 uA against
   84.3 uA through the header, and the bench's own consistency check stopped
   the run. A lone inverter shows why: its pMOS ``ids`` averages 2.4 % above
   the current of an ammeter in its source with 1 ps steps, and 18 % above
   it with Gear and a 0.2 ns maximum step, because the sampled channel
   current does not resolve the edges that the charge integration does. Only
   a current that the solver conserves can be split this way, so the split
   is not built and the power bench prints the total, the header share and
   the rest.

Departures from the plan
------------------------

Sourceline select follows the registered group
   The sourceline of a group is grounded as soon as the registered read
   address selects it, not with the read enable. The sourcelines then move
   only when the group changes, which is the point of selective sourceline
   drive, and a grounded sourceline draws nothing while every read wordline
   is closed. The read enable still gates every read wordline and the
   precharge release, which is what removes the hazard of an old row
   opening at the rising edge.

Three-transistor local write wordline gate
   Each local write wordline is a pMOS that passes one of four word-pulse
   lines when its row is selected, with two nMOS pull-downs, instead of an
   AND gate with an inverter driver. This saves about 200 devices, which
   matters for simulation time, and still gives wordline = pulse AND row AND
   word.

Edge-triggered output register
   The output is a register clocked by the sense enable rather than a latch
   opened by it, so Q changes exactly once per read, at the sense-enable
   edge, and cannot follow a late bitline.

Clocked-inverter registers
   The plan budgets compact transmission-gate registers. They overlapped
   their clock phases by up to 81 ps (R14), so every register now latches
   through clocked inverters with three local clock phases. Each has 36
   devices instead of 24, which adds 264 devices (7 %) to the macro.
