# niplinebuffer

niplinebuffer is a 256-bit SRAM hard macro for IHP SG13G2, organised as 64
words of 4 bits with one read port and one write port. It is meant for the
line buffers of a vision accelerator, where every cycle reads the pixel of the
previous line and overwrites it with the new one. It is specified for a read
and a write in every cycle at 100 MHz from 1.08 to 1.32 V and 0 to 85 C; the
results below show how far this first cut meets that.

The bit cell is an 8T cell: a 6T latch in sg13_lv MOS and a two-transistor
read stack whose source is a column sourceline. The sourceline of a column is
grounded only while its column group is selected and is otherwise held at
VDDP minus Vth, so unselected read bitlines keep their charge (selective
sourceline drive). A SLEEP pin turns the periphery off through a thick-gate
sg13_hv pMOS header while the array keeps its supply, and always-on nMOS
clamps hold every wordline low while the header is off.

## Block diagram

```
            CLK RE RA[5:0] WE WA[5:0] D[3:0]                 SLEEP RST_N
               |                |                                |
      +--------v--------+  +----v------+                 +-------v-------+
      |   nlb_rowdec    |  | nlb_write |                 | nlb_sleep_seq |-- READY
      | registers, NAND |  | data regs,|                 | (synthesised) |
      | decoders, REN,  |  | word      |                 +---+-------+---+
      | write pulse     |  | selects   |              HDR_OFF|  CLAMP|
      +--+-----------+--+  +----+------+                 +---v-------v---+
     RWL |       WWL |     WD, WSEL                      |   nlb_power   |
    [15:0]    [63:0] |          |                        | hv header,    |
      +--v-----------v----------v--+  PCHB, SLSEL        | VDDP pull-down|
      |         nlb_array          |<------------+       | WL clamps     |
      | 16 x nlb_column: 16 cells, |             |       +-------+-------+
      | precharge, SSD driver,     |   SO[15:0]  |               |
      | sense inverter, write drv  |------->+----+---------+   VDDP to the
      +----------------------------+        | nlb_readout  |   periphery
                                            | group select,|
                                            | sense enable,|
                                            | mux, output  |--> Q[3:0]
                                            | register     |
                                            +--------------+
```

| Port | Direction | Function |
|---|---|---|
| CLK | in | clock, 100 MHz |
| RE, RA[5:0] | in | read enable and address, taken at the rising edge |
| Q[3:0] | out | read data, changes once per read and holds until the next read; low while clamped |
| WE, WA[5:0], D[3:0] | in | write enable, address and data, taken at the rising edge |
| SLEEP | in | high puts the periphery to sleep; launched just after a rising edge |
| RST_N | in | asynchronous reset of the sleep sequencer, low active. Hold it low while VDD comes up, and release it before the first access. |
| READY | out | high while accesses are served |
| VDD, VSS | supply | 1.08 to 1.32 V |

In the netlists the VDD pin is the net `VPWR`. ngspice 45 renames a net
that shares its name with a parameter on long instance lines, and every
deck defines `vdd`, so no net is called that.

An address selects row A[3:0] and word A[5:4]; bit b of word w sits in
column 4b + w. A read and a write of the same word in one cycle return the
old data, and the new data reads back from the next cycle on.

## Getting started

The tools come with the chip machine image: ngspice 45, Yosys, Icarus
Verilog, Magic, Netgen, KLayout, and the project's sign-off command
`signoff`, which this project needs and does not contain. Only a run whose
last line reads `SIGNOFF PASS` is signed off.

Run the whole macro at one corner (both checkerboard halves through both
ports):

    make sim CORNER=tt_1v20_27c

Build everything, draw and check the read column, run the unit tests, check
that every device of the expanded macro sits on the net it was drawn to
(`make nets`), and run the whole sign-off of the column and of the macro
(this is what CI runs):

    make check

`make sim` with an unknown corner stops and lists the valid ones. Other
targets:

| Target | What it does |
|---|---|
| `make column` | draws `nlb_column` with Magic (`layout/nlb_column.tcl`), extracts it with LVS, and runs the kit's DRC |
| `make crossings` | runs the short benches once at the crossed corners of `benches/crossings.toml`, outside CI; the results are in the document Crossed corners |
| `make model` | fits the SystemVerilog model at `CORNER` (tt by default) and its temperature, or at `TEMP` (`make model CORNER=ss_1v08_0c TEMP=85`), runs it in Icarus and against a short run of the macro, and prints its figures; needs `make column` first |
| `make test` | unit tests of the scripts, the waveform checker, the model's fits and the line trace |
| `make stimulus` | rewrites the committed pin sources in `benches/stim/` |
| `make flow` | takes the sleep sequencer through the stock ORFS flow, with every work folder in `build/flow`, and prints its routed figures |
| `make datasheet` | writes `doc/datasheet.md` and its plots from the sign-off run in `build/` (after `make check`); `DATASHEET_BUILD=DIR` takes another run's build folder, whose parent must be the clone that ran it |

`make datasheet` needs matplotlib in `python3` (`pip install matplotlib`),
which CI does not install because CI does not write the datasheet. The
committed `doc/datasheet.md` names the run that it was written from.

## How it works

Every input is taken by a rising-edge register in the periphery. The read
uses the high phase of the clock and the write the low phase, so a read and
a write can share a cycle without a second array port on the write side.

A read starts when the self-timed read enable (REN) rises, after a delay
chain that copies the register and decoder path with margin at the fast
corner. REN opens the addressed read wordline and releases the precharge of
the four columns of the addressed group, whose sourcelines were grounded
as soon as the registered address selected the group. A stored 1 discharges
its read bitline, the skewed sense inverter trips, and the column mux passes
the selected group. The sense enable, a long-channel delay chain from REN,
clocks the output register once, so Q changes once per read. REN falls with
the clock and the precharge restores the bitline in the low phase.

A write drives the write bitlines of the addressed word from the rising
edge, through per-column cross-coupled drivers enabled by the word select,
so only that word's bitlines move and only when its data changes. The local
write wordline of the word is a pulse that starts at the falling edge and
ends before the next rising edge at every corner, so new data can never
reach the last word.

The read enable and the end of the write pulse both come from the falling
edge of the delay chain, so the clock's low phase must outlast the chain.
The macro accepts a clock that is high for 45 % to 55 % of the period at
100 MHz. At ss 1.08 V 0 C the access bench reads every bit right with the
clock high for 45 % and for 55 % of the period (3.74 and 3.75 ns access,
extracted column, direct runs of the access bench before the input delay
was added). With 55 % on the schematic column, the chain had fallen 1.85 ns
before the next rising edge and the write pulse had ended 1.31 ns before it.

Every input pin passes a short delay (`nlb_indelay`, a minimum inverter
into a long-channel inverter) before its register, because a register
master stays open until its first local clock phase falls, three inverters
behind CLK. The inputs may therefore change at the clock edge itself:

| Pin timing, at the pins, from the CLK edge | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| Setup (ps) | 292 | 445 | 257 | 298 | 430 |
| Hold (ps) | -171 | -194 | -174 | -160 | -252 |

Both come from the register bench (`input_setup_ps`, `input_hold_ps`),
which searches them on an address register and the write-enable register
behind the macro's clock buffer and its load; the `input_hold` row holds the
hold time to 50 ps at the five corners. Every whole-macro bench changes its
inputs 50 ps after the clock edge at the pins, so each of their runs checks
the hold too.

Every register of the periphery latches through clocked inverters and makes
three local clock phases, in which each clocked stack pairs a device that
turns off early with one that turns on late. The closing latch is off 15 to
33 ps before the other opens at every corner, so no capture rests on a
ratio between two inverters.

The sleep sequencer is synthesised to sg13g2 standard cells on VDD. Its
clock is held high by one OR gate in both stable states, so a running CLK
costs nothing while asleep. The clock is held only once a rising edge has
seen READY and CLAMP at the values of that state, so a state register
upset into AWAKE or ASLEEP cannot freeze stale outputs. Without a reset at
power-up the sequencer can start in a code that holds its clock, with READY
stuck low, or with READY high while the clamps are on, until SLEEP or RST_N
changes.

HEADER_OFF is high only in the asleep state, with the clamp register set
and SLEEP high. Its last gate is a kit AND2 with SLEEP on one input, so the
header turns on one gate after SLEEP falls. The clamps are on in every
state that could lead to the header turning off (the second entry step,
the asleep state and every unused code). A SLEEP that changes right at an
edge can make the state bits disagree, as can an upset, and the sequencer
then reaches another code than intended. That costs a wake at worst, never
a stored bit.

| Step | Edge (SLEEP launched after E0) | Action |
|---|---|---|
| Entry | E1 | SLEEP seen; the access taken at E1 completes |
| | E1 + half | READY falls, no access is taken from E2 |
| | E2 + half | clamps on: wordlines held low, decoders held off, enable registers and output register cleared, Q low |
| | E3 | header off and VDDP pulled to VSS |
| Wake | SLEEP falls | header on at once, VDDP charges |
| | E1 | SLEEP seen low; the enable registers still take 0 because READY is low |
| | E1 + half | clamps off, READY rises |
| | E2 | first access served |

## Benches

The benches are plain ngspice decks in `benches/`, run by `signoff` at the
corners of the locked limits. Every pin is driven by a standard-cell buffer
from a PWL source with 100 ps edges, launched 50 ps after the rising edge,
and Q and READY each drive a standard-cell input. The pin sources and the
array presets are written by `benches/stimulus.tcl` from the cycle tables
in `benches/cycles.tcl` (`make stimulus`), and `benches/check.tcl` turns the
waveforms into figures. A run whose waveform is missing or cut short gives
no figure. Every run uses Gear integration with the KLU solver, a current
tolerance of 1e-10 A and a maximum step of one hundredth of the clock period
and at most 0.1 ns, and takes its operating
point from a 2 ns transient; the design notes give the reasons. The
parameter `duty` (0.5 by default) sets the share of the period for which
CLK is high.

Every column of the macro, and every column that a bench instantiates, is
simulated from the extraction of the drawn column, so a storage node is
named as in that flat netlist (`xdut.xarray.xcol0.xcell15_q`). The benches
of the whole macro therefore do not run with `--schematic`.

| Bench | Figures | What it runs |
|---|---|---|
| `patterns` | `bit_errors`, `bits_checked`, `clock_mhz` | whole macro, 68 cycles: `pattern` 0 presets the complement of the physical checkerboard and writes the checkerboard to words 0 to 63 while reading word i-1 in the same cycles, `pattern` 1 the reverse, then words of 0011 and 0101; a wordline or precharge release other than the addressed one counts as an error too |
| `access` | `t_clk_q_ns`, `select_lead_ps` | whole macro: reads of row 15 walking the four groups with every Q bit changing, a write toggling every bit in the same cycles, a read and write of one word in one cycle (must return the old word) and its read-back, then an unserved cycle whose address and data point at a victim word, and a step of RE and WE that reads the victim back; Q must hold through the unserved cycle. The select lead is the shortest time from the old group's SLSEL falling to the new read wordline rising, both through VDDP/2, over the seven group changes |
| `droop` | `unselected_mv`, `lead_ps` | one column with its drivers and loads and the header block, first read after deselection about 195 ps ahead of the wordline (shorter than the macro's worst lead), every cell of the read row storing 1 |
| `register` | `errors`, `gap_ps`, `clk_q_ps`, `setup_ps`, `hold_ps`, `input_setup_ps`, `input_hold_ps` | one register with its clock and data buffers and its loads: captures with 0.3 ns of setup, D moved 0.2 ns after the edge, clears at each clock level, and the gap between the clock phases at both edges; then setup and hold searched at the pins of an address register and the write-enable register, with their input delays, behind the macro's clock buffer and load (only when the first run reads every Q and QB right, since a register that fails has no timing to search) |
| `slice` | `read_margin_ps`, `sense_margin_ps`, `write_margin_ps`, `errors` | one column group (four drawn columns) with the row decoders, write block, readout and header: a write flipping a whole word and a row-15 read of 1111 after a group change, for the mismatch rows. The read margin runs from the last column-mux output rising at its output register's D to the sense enable at the registers' clock; the sense margin from the last sense-inverter trip to the same edge |
| `column` | `t_read_ns` | the drawn column alone (in its own configuration): far-cell read from RWL15 to SO |
| `power` | `active_uw`, `wrong_bits` | whole macro, 16 cycles of random addresses and data on both ports after four warm-up cycles, every read checked |
| `sleep` | `i_sleep_ua`, `bits_lost`, `t_wake_ns`, `vddp_sleep_v`, `entry_read_errors` | whole macro: a 0000 read at E0 and a 1111 read at E1, both checked, sleep with CLK running, VDDP's largest distance from VSS over the last 100 ns before release, current over the last 100 ns before release, wake with the read presented every cycle and a write held in the unserved cycle, every storage node compared |
| `sequencer` | `failures`, `reset_unknowns` | self-checking testbench and reset test of the RTL in Icarus, with every code written into the state register in each step of entry, sleep and wake |
| `seq_race` | `unsafe_ps` | the synthesised sequencer alone, driven by kit buffers: SLEEP rising across E3 after an entry aborted at E2, and falling across an edge while asleep, five coarse points 80 ps apart and then 20 ps steps wherever the reached state code changes; prints the code reached at every point and the longest total time with HEADER_OFF high and CLAMP low |
| `flow` | `violations`, `slack_slow_ns`, `slack_fast_ns`, `derate_pct` | the sequencer through the ORFS flow, then static timing of the routed design (see Sequencer layout) |
| `model` | `access_error_pct`, `e_read_pj`, `read_margin_ps`, `sequencer_failures`, line-trace figures, `fit_*` | command bench (`benches/model.tcl`): the block and leakage runs that fit the model, the model in Icarus, the sequencer testbench on the model, and a three-read run of the whole macro; see Model below |

## Model

`model/niplinebuffer.sv` is a real-number model of the macro with the pins
of the top. It stores and returns data, takes accesses only while READY is
high and the clamps are off, and instantiates the sleep sequencer RTL, so
entry and wake follow the sequencer's own edges. A read returns the word as
it stood at the rising edge, and each Q bit changes after

    t_access = t_clock + t_enable + max(t_sense, t_wordline + t_bitline) + t_output

where the output delay is taken for a rising or a falling bit. The output
register is clocked by the sense enable, so the wordline and bitline path
only matters when it comes later than the sense enable, and the register
then takes the old level: the model counts such a read as late and returns
X. A read served while VDDP is still charging waits for it. The clamps
clear the output register, so a read still in flight when they come on
(after a reset) never reaches Q.

Every cycle with the header on costs `e_idle`, plus `e_read` for a read and
`e_write` for a write. A cycle with the header off costs the sleep current
over its length, and every wake costs `e_wake`, mostly the recharge of the
VDDP decoupling. A gap between edges longer than the period costs the awake
leakage.

| Parameter | Meaning | Taken from |
|---|---|---|
| `t_clock` | CLK pin to CKB, both through half their supply | block run, worst read |
| `t_enable` | CKB to REN | block run, worst read |
| `t_sense` | REN to the sense enable | block run, worst read |
| `t_wordline` | REN to RWL15 | block run, worst read |
| `t_bitline` | RWL15 to the last mux output of a 1111 read | block run, worst read |
| `t_output_rise`, `t_output_fall` | sense enable to the last Q bit crossing half of VPWR | block run, worst read |
| `t_vddp` | header gate released to VDDP at 95 % of the supply | leakage run |
| `e_idle` | supply energy of a cycle with no access | block run |
| `e_read`, `e_write` | energy of a read-only or write-only cycle over `e_idle`, mean of a 1111 and a 0000 word, every Q bit changing | block run |
| `e_wake` | energy over the 15 ns after release, less the awake leakage | leakage run |
| `i_awake` | supply current awake with the clock stopped, over 100 ns | leakage run |
| `i_sleep` | supply current asleep with CLK running at 100 MHz, over 100 ns from 65 ns after the header turns off | leakage run |

The model bench runs three ngspice decks at the corner in force, all on the
netlist that signoff gives the bench. The block run (`benches/model_block.sp`)
is one column group of four drawn columns with the row decoders, write
block, readout and header, in the structure of the slice bench, and serves
an idle cycle, reads and writes of word 15 one at a time and then together.
The leakage run (`benches/model_leakage.sp`) holds the same circuit with the
clock stopped for 200 ns, then puts it to sleep for 280 ns as the sequencer
would, with CLK running at 100 MHz through the first 115 ns of it, and
wakes it. It also prints the sleep current over the 100 ns after CLK stops
(`fit_i_sleep_stopped_ua`), which the model does not use. The current is
still falling after the header turns off, so that later window reads lower
mostly because of the settling, while in one window the clock moves the
current by 0.4 % (direct runs at ss 85 C and ff). In both runs the four columns take VPWR from their own
source, and the current of the twelve columns left out is counted at that of
the four present. The third deck (`benches/model_access.sp`) is the whole
macro reading word 15, then 31 (every Q bit rising) and 47 (every bit
falling) while writing word 16. The model plays the same cycles in Icarus,
and `access_error_pct` is the distance of its worst access from that of the
transistors. `read_margin_ps` is `t_sense - t_wordline - t_bitline`.

The model then plays a synthetic image-line trace (`model/trace.tcl`): a
frame of 45 lines of vertical blanking and 1,080 active lines of 64 pixels,
each followed by 16 cycles of horizontal blanking. Every active cycle reads
the pixel of the previous line and writes the new one at the same address,
and the model checks every read of lines 1 to 1079 against the pixel written
one line earlier. Horizontal blanking is spent awake and idle. The trace is
played twice, with the vertical blanking awake and idle and then asleep (SLEEP
is raised for all of it but the last two cycles, which the wake needs). The
bench prints the energy per line, the average power at 100 MHz and the share
of cycles spent asleep for each.

Right after the fit, the bench also runs the sequencer's own testbench
(`tb/nlb_sleep_seq_tb.sv`) at the pins of the model, with the fitted
parameters. Compiled with `MODEL` defined, the same source instantiates the
model in place of the RTL, so we play exactly the scenarios of the
`sequencer` bench: reset, entry and wake with the timing of each step,
aborted entries, SLEEP toggling every cycle, resets at every quarter cycle,
every code written into the state register in each step of entry, sleep
and wake, and 400 cycles of random SLEEP with occasional resets. READY comes from the
model's pin, and HEADER_OFF, CLAMP and the gated clock are taken inside the
model by hierarchical names. On top of the sequencer checks, random reads
and writes are launched with SLEEP in every cycle, and the testbench keeps a
reference memory that takes every served access at the rising edge, read
before write. It checks that:

- Q shows the word of every served read at the next rising edge, and holds
  it through cycles with no read;
- Q reads 0000 while CLAMP is on, and from a clamp until the next read;
- every stored word matches the reference at every falling edge, so a word
  lost in sleep or written in a cycle that was not served counts at once.

A write in a cycle that a reset clamps may be cut short by the transistors,
so its word is left unchecked until it is written again (17 writes of the
run end this way). `sequencer_failures` counts every miss, and
the bench fails if the testbench printed no figure or checked no read.
The clean-clone run of 931e444 gave 0 failures at tt, ss 0 C, ss 85 C and
ff, with 1392 served accesses (as on the RTL) and 981 reads checked at
each, in under a second of CPU each. With the planted fault
`sequencer_hold_from_ready` applied to a copy, the same testbench counts
1625 failures on the model (a direct run with the parameters of the unit
tests), as on the RTL.

The table gives the model bench of the clean-clone run of 931e444 at each
of its corners. The read access and the wake time come from the model, the
transistor access from the whole macro with the extracted column, and every
parameter from block runs with the extracted column and schematic
periphery.

| Figure | tt 1.2 V 27 C | ss 1.08 V 0 C | ss 1.08 V 85 C | ff 1.32 V 85 C |
|---|---|---|---|---|
| Read access, model | 2.551 ns | 3.723 ns | 4.064 ns | 2.061 ns |
| Read access, transistors | 2.550 ns | 3.766 ns | 4.093 ns | 2.062 ns |
| `access_error_pct` | 0.04 % | 1.14 % | 0.70 % | 0.06 % |
| `read_margin_ps` | 634 ps | 468 ps | 832 ps | 776 ps |
| Wake, model (`t_wake_ns`) | 22.46 ns | 23.57 ns | 23.92 ns | 21.99 ns |
| `t_clock`, `t_enable`, `t_sense` | 0.138, 0.596, 1.463 ns | 0.209, 0.942, 1.894 ns | 0.216, 0.954, 2.228 ns | 0.100, 0.437, 1.348 ns |
| `t_wordline`, `t_bitline` | 0.321, 0.509 ns | 0.526, 0.900 ns | 0.521, 0.876 ns | 0.227, 0.345 ns |
| `t_output_rise`, `t_output_fall` | 0.310, 0.355 ns | 0.579, 0.678 ns | 0.573, 0.665 ns | 0.159, 0.177 ns |
| `t_vddp` | 2.35 ns | 4.26 ns | 3.96 ns | 1.65 ns |
| `e_idle`, `e_read`, `e_write` | 0.394, 0.445, 0.324 pJ | 0.305, 0.342, 0.250 pJ | 0.307, 0.352, 0.242 pJ | 0.538, 0.594, 0.409 pJ |
| Read and write in one cycle, over `e_idle` | 0.827 pJ | 0.647 pJ | 0.650 pJ | 1.060 pJ |
| `e_wake` | 8.87 pJ | 7.53 pJ | 7.66 pJ | 10.24 pJ |
| `i_awake` | 0.024 uA | 0.005 uA | 0.018 uA | 1.006 uA |
| `i_sleep`, CLK running | 0.053 uA | 0.043 uA | 0.062 uA | 0.394 uA |
| Sleep current 110 ns later, CLK stopped (not used) | 0.028 uA | 0.021 uA | 0.034 uA | 0.352 uA |
| `e_read_pj` (read-only cycle, clock included) | 0.839 pJ | 0.648 pJ | 0.659 pJ | 1.132 pJ |
| Line energy, vertical blanking idle / asleep | 78.8 / 77.5 pJ | 60.8 / 59.9 pJ | 61.1 / 60.1 pJ | 104.7 / 103.0 pJ |
| Power at 100 MHz, idle / asleep | 98.5 / 96.9 uW | 76.0 / 74.8 uW | 76.3 / 75.1 uW | 130.8 / 128.7 uW |
| Cycles asleep (sleep trace) | 3.99 % | 3.99 % | 3.99 % | 3.99 % |
| CPU minutes of the bench | 8.6 | 8.1 | 8.3 | 8.4 |

At ss the sense enable comes 0.33 ns later at 85 C than at 0 C, while
the wordline and bitline are slightly faster, so the read margin grows and
the access follows the sense enable. The model gives 4.064 ns there, 0.7 %
under the transistors' 4.093 ns, and the access bench 4.086 ns.

Every pixel of lines 1 to 1079 read back right in both traces at every
corner (69,056 reads each). Sleeping through the vertical blanking saves
only 1.6 % at tt. Each idle cycle costs 0.39 pJ, mostly the clock and the
registers, so the 3,594 sleeping cycles save about 1.4 nJ and the wake
costs 8.8 pJ of it back, while the blanking is only 4 % of the frame.

A read and a write in one cycle cost 0.06 to 0.08 pJ more than the sum of
`e_read` and `e_write`, and the model prices them as that sum. The block
run holds the address at word 15, so the model prices none of the energy
that address changes take in the registers, decoders and sourcelines. At tt
it gives 1.16 pJ for a cycle that reads and writes, against the 1.46 pJ a
cycle of the power bench on random addresses and data. The leakage of the
twelve columns left out is counted only on VPWR, the sequencer is not in
the block runs, and the sleep bench takes its current from about 35 ns
after the header turns off while the current is still falling, against
65 ns in the leakage run. So `i_sleep` at ff (0.394 uA) is below the
0.669 uA of the sleep bench, and at ss (0.043 uA) below the 0.32 uA of the
sleep bench there. The wake time of the model at ss (23.57 ns) is close to
the 23.48 ns of the sleep bench.

## Layout

The read column `nlb_column` is drawn by `layout/nlb_column.tcl`, a Magic
script that places the kit's device generators and draws every wire
itself. One bit cell is drawn once and placed 16 times, odd cells mirrored,
over the column periphery (precharge, sourceline driver, sense inverter and
write driver). The cell has two device rows on a 0.55 um pin grid: the
latch pull-downs and pass gates share their diffusion pins in the lower
row, and the pull-ups and read stack sit in the upper row. The storage
nodes run on metal1 between the rows. The wordlines and the VSS and VPWR
rails run across the cell on metal4, the rails on the cell edges where
mirrored neighbours share them with the taps. The column lines run on
metal3 and the supply straps on metal5, so no bitline runs beside a
supply.

The periphery sits under the array at the cell pitch, on the same pin grid,
in four device rows. The precharge device, the sense inverter and the
sourceline driver take the upper pMOS and nMOS rows, and the write driver
the lower pair. Each pair has a channel of metal1 tracks between its rows,
reached through metal2 stubs. Every column line runs straight down to a pin
of its net, so the read bitline ends on the precharge drain right under the
array. PCHB, SLSEL, WD, WSEL, VDDP and VSS run across the full column
width, so abutting columns join them.

![nlb_column](doc/nlb_column.png)

| Item | Value |
|---|---|
| Bit cell | 7.3 x 3.2 um |
| Column | 7.3 x 66.4 um (periphery 15.0 um tall), 485 um2, 143 devices |
| Array of 16 columns | about 117 x 66.4 um at the cell pitch |
| DRC (kit KLayout deck) | clean |
| LVS (Magic and Netgen) | match |
| Extracted wiring | 186 fF in all; read bitline 10.9 fF, sourceline 14.8 fF, write bitlines 13.3 and 15.1 fF, each read wordline 1.5 fF and write wordline 3.0 fF |

`signoff/column.toml` signs the column off on its own (kind analog: DRC,
LVS, extraction and the `column` bench at tt, ss and ff), and every column
of the macro runs from the same extraction. The picture is written by
`layout/plot_column.py` (`make doc/nlb_column.png`).

## Sequencer layout

The sleep sequencer is placed and routed by the stock OpenROAD-flow-scripts
flow of the kit (`$FLOW_HOME`, platform ihp-sg13g2, sg13g2_stdcell).
`scripts/flow_seq.tcl` runs it with the design configuration in `flow/`
and puts every work, result, report and log folder under `build/flow`,
which it empties first, so nothing of the flow is kept in the repository.
Yosys reads the RTL through read_slang and follows the two rules of
`scripts/synth_seq.tcl`: no FSM recoding, and sg13g2_or2_1 kept for the
clock gate alone. The gate is marked dont_touch before the floorplan, and
the script fails unless the final netlist still holds exactly one
sg13g2_or2_1, `clock_gate`, on CLK. The header gate `header_gate`
(sg13g2_and2_1) is kept the same way in synthesis. The routed netlist has
the same seven registers and the same two kept gates as the simulated one,
but its own mapping of the next-state logic, the clock tree, port buffers
and two hold delay cells (on SLEEP and RST_N). In the routed design SLEEP
therefore reaches the header gate through a delay cell and an input
buffer. The SPICE benches simulate the netlist of `scripts/synth_seq.tcl`,
not the routed one.

| Setting | Value |
|---|---|
| Die, core | 100 x 100 um, core 65 x 65 um (the platform grid needs the width) |
| Repair corners | slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries, 0.1 ns setup and hold margin |
| Clock tree | at most 8 sinks a cluster, buffers 100 um apart |
| Tracks | 0.48 um in x and 0.42 um in y on Metal1 to Metal5, layer adjustment 0.3 |
| Clock | 10 ns on CLK, 0.1 ns uncertainty |
| SLEEP, RST_N | 0.05 to 2.0 ns after the rising edge, driven by sg13g2_buf_1 |
| Outputs | 0 to 2.0 ns before the rising edge, 10 fF |

After the flow, `flow/timing.tcl` loads the routed design in one OpenROAD
session with both libraries, the committed `flow/constraint.sdc` and the
parasitics that the flow extracted with OpenRCX. The SDC sets a derate of
5 % early and late on cells and nets, and `derate_pct` is the smallest
margin that the timer writes back (`write_sdc`), not the value in the SDC.
Each slack figure is the worst of setup and hold over every path group at
its corner, so it covers the recovery and removal checks of RST_N and the
clock gating checks on the gate's enable as well. `violations` adds the
detailed router's violations (its log and its DRC report must agree) to the
nets that `check_antennas` finds on the routed design.

Note that OpenSTA takes the hold side of the gating check on the OR gate
against the rising edge one period before the launching edge, so the
gated-clock group reads about 10 ns of hold slack (10.317 ns at the fast
corner). Against the launching edge the same path has 0.317 ns, which is
still above the clk group's 0.1028 ns, so the figure does not change.

## Planted faults

Each fault is a patch in `tests/faults/` that the sign-off applies to a copy
of the project, and each must make a passing check fail there.

| Fault | Slip | Caught by |
|---|---|---|
| `register_qb_from_slave` | the register's QB inverter takes the slave node instead of Q, so QB follows Q | `register_function` at the five corners (macro configuration) |
| `sequencer_hold_from_ready` | the sequencer's clock hold in the awake state is decoded from READY, which changes at the falling edge, instead of from the state register | `sequencer_bench` (macro configuration): a zero-width low pulse of the gated clock at the end of every wake, and an entry aborted after E1 that keeps READY high and the clock held |
| `column_label_mirror` | the wordline ports of the mirrored bit cells are labelled from the wrong cell edge, so the odd wordlines land between the tracks of the cell below | LVS of the drawn column (column configuration) |
| `sense_delay_short` | two of the three long-channel stages of the sense-enable chain are left out, so the sense enable comes before the bitline of a 1 has tripped | `model_read_margin` at tt, ss and ff (the model's read margin goes negative) |

## Results

The figures below come from one `.ci/run` (`make check`) on a clean clone
of commit 37ce979, unless a row says otherwise. Every column of the macro
ran from the extraction of the compact drawn column, and every other block
is a schematic with estimated wire loads. The column configuration ended
SIGNOFF PASS. The macro configuration ended SIGNOFF OPEN: every row passed
but `active_power` (145.8 uW), which is in `signoff/pending`. Every
whole-macro run completed, the tt pattern-0 half included (see the design
notes, Whole-macro runs stop, for why that half no longer stops). The
clean-clone run of 931e444, the same code with the pattern rows still on
the pending list, printed the same figures, to the last digit of
`values.csv`, and failed only on those stale pending rows.

| Row | Limit | Result | Corner | Status |
|---|---|---|---|---|
| `function_tt` | 0 bit errors | 0 of 264 wrong in both halves | tt 1.2 V 27 C | met |
| `patterns` | 0 bit errors | 0 of 264 wrong in all ten halves | all five | met |
| `patterns_bits` | 256 or more | 264 in every half | all five | met |
| `patterns_clock` | 100 MHz or more | 100 MHz in every half | all five | met |
| `patterns_corners`, `patterns_bits_corners`, `patterns_clock_corners` | as the locked rows | 0 wrong, 264 checked, 100 MHz in the eight halves | ss, ff, sf, fs | met, the same runs |
| `patterns_tt_1`, `patterns_bits_tt_1`, `patterns_clock_tt_1` | as the locked rows | 0 wrong, 264 checked, 100 MHz | tt pattern 1 | met, the same run |
| `read_access` | 5 ns | 3.753 ns at 0 C, 4.086 ns at 85 C | ss 1.08 V | met, extracted column |
| `rbl_droop` | 100 mV | 13.01 mV, worst of 30 mismatch samples (12.20 mV the best), with a 191 to 198 ps select lead | ff 1.32 V 85 C | met, extracted column |
| `active_power` | 120 uW | 145.8 uW, 1.46 pJ a cycle, 16 random cycles | tt 1.2 V 27 C | missed, extracted column |
| `sleep_current` | 2 uA | 0.669 uA with CLK running | ff 1.32 V 85 C | met |
| `sleep_retention` | 0 bits | 0 of 256 storage nodes changed | ff 1.32 V 85 C | met |
| `wake_time` | 30 ns | 23.48 ns | ss 1.08 V 0 C | met |
| `select_lead_ps` | 200 ps or more | 256.1 ps, shortest of seven group changes | ff 1.32 V 85 C | met, extracted column |
| `vddp_sleep_v` | 0.1 V | 0.53 mV (ff), 0.39 mV (ss) | ff, ss | met |
| `entry_read_errors` | 0 bits | 0, with 0000 read at E0 and 1111 at E1 | ff, ss | met |
| `power_wrong_bits` | 0 bits | 0 | tt 1.2 V 27 C | met |
| `sleep_retention_sf` | 0 bits | 0 of 256 | sf 1.08 V 0 C | met |
| `register_function` | 0 errors | 0 at every corner | all five | met |
| `register_phase_gap` | 0 ps or more | 15.8 ps (ff) to 32.9 ps (ss) | all five | met |
| `input_hold` | 50 ps or less | -251.7 ps (fs) to -159.7 ps (sf) | all five | met |
| `read_path_margin` | 0 ps or more | 403.9 ps at the column-mux outputs, worst of 60 samples (ss, sample 11); 463.8 ps the worst at sf. At the sense inverters the worst is 614.6 ps (ss, sample 6) | ss, sf 1.08 V 0 C | met, extracted columns |
| `write_path_margin` | 0 ps or more | 1879 ps, worst of 60 samples (sf, sample 16) | ss, sf 1.08 V 0 C | met, extracted columns |
| `read_path_errors` | 0 bits | 0 in all 60 samples | ss, sf 1.08 V 0 C | met |
| `sequencer_bench` | 0 failures | 0 | RTL, Icarus | met |
| `sequencer_reset` | 0 unknowns | 0 | RTL, Icarus | met |
| `sequencer_unsafe_ps` | 0 ps | 0 at both corners; codes reached 111, 110 and 010 across E3 and 111 and 010 across the wake edge | tt, ss | met, synthesised netlist |
| `column_read` (column configuration) | 0.7 ns | 0.349 ns tt, 0.620 ns ss, 0.243 ns ff | drawn column alone | met, SIGNOFF PASS |
| `model_access` | 15 % | 0.04 % tt, 1.14 % ss, 0.06 % ff (3.723 ns model against 3.766 ns at ss) | tt, ss 0 C, ff | met, model against the macro with the extracted column |
| `model_access_hot` | 15 % | 0.70 % (4.064 ns model against 4.093 ns) | ss 1.08 V 85 C | met, model fitted at 85 C |
| `model_read_margin` | 0 ps or more | 634 ps tt, 468 ps ss, 776 ps ff | tt, ss, ff | met, model block run |
| `model_sequencer` | 0 failures | 0 at tt, ss and ff | tt, ss, ff | met, model with the parameters fitted at each corner |
| `flow_violations` | 0 | 0 (0 DRC, 0 antenna) | ORFS flow | met, routed |
| `flow_slack_slow` | 0 ns or more | 0.3655 ns | slow library | met, routed, 5 % derate |
| `flow_slack_fast` | 0 ns or more | 0.1093 ns | fast library | met, routed, 5 % derate |
| `flow_derate` | 5 % or more | 5 % | both libraries | met |
| `patterns_1v0` (stretch) | 0 bit errors | 0 of 264 in both halves | ss 1.0 V 50 MHz | met, printed |
| `read_energy` (stretch) | 0.3 pJ | 0.839 pJ for a cycle that reads and does not write, clock included | tt 1.2 V 27 C | missed, printed, model |

The sleep current at ff rose from 0.588 uA to 0.669 uA with the fail-safe
sequencer, the only change on VDD, which adds nine cells that stay powered
through sleep. The read access at ss 85 C moved from 4.078 to 4.086 ns
with the same netlist change.

The datasheet (`make datasheet`) lists the rows of the same run with their
least, typical and largest values and the netlist behind each figure, and
its plots come from that run's waveform tables.

All four planted faults are [[fault]] entries, and the same run applied
each patch to a copy and reran its row: the column fault was caught by LVS
in the column configuration, the register fault by `register_function` at
the five corners (13 to 15 errors), the sequencer fault by
`sequencer_bench` (1625 failures) and the sense-delay fault by
`model_read_margin` at tt, ss and ff (-159 to -706 ps). The fault reruns
ran after the last pattern half and added 4.0 minutes to the run.

## Simulation cost

The macro has 4,361 devices in its expanded netlist (`make nets`), 72 of
them in the input delays and 328 in the sleep sequencer, and every column
carries 738 extracted capacitors. Every run uses Gear with KLU, a current
tolerance of 1e-10 A, a maximum step of one hundredth of the period and at
most 0.1 ns, and a 2 ns transient for its operating point. The figures
below come from the clean-clone run of 931e444 (ngspice `rusage all` in
each log, or the times of the run files where a deck has no `rusage`),
with up to eight runs side by side and nothing else on the machine. The
last column gives the same runs in the clean-clone run of c3366e3, on the
netlist of 4,265 devices.

| Run | CPU minutes | Timepoints a cycle | Newton iterations a timepoint | c3366e3 |
|---|---|---|---|---|
| pattern halves, 100 MHz (ten, all complete) | 43.6 to 49.9 each, 473.7 in all | 154 to 176 | 4.4 to 4.8 | 44.9 to 49.5 each for nine, 418.3 in all, and 22.7 for the stopped tt pattern-0 half |
| stretch halves, 50 MHz, 0.1 ns step | 55.8 and 55.5 | 249 | 3.6 | 53.7 and 53.8 |
| access, ss 0 and 85 C, ff 85 C, 12 cycles | 7.4, 7.7, 8.0 | 152 to 170 | 4.2 to 4.6 | 7.6, 7.9, 7.7 |
| power, tt, 22 cycles | 15.6 | 173 | 4.6 | 15.9 |
| sleep, ss, ff and sf, 26 cycles | 10.0, 10.9, 12.3 | 132 to 140 | 3.2 to 3.4 | 11.1, 11.2, 11.3 |
| slice, 60 mismatch samples | 57.4 in all | | | 70.1 |
| register, five corners | 17.6 | | | 15.4 |
| droop, 30 samples | 8.3 in all | | | 8.3 |
| model, tt, ss 0 C, ss 85 C and ff (block, leakage and three-read macro runs) | 8.6, 8.1, 8.3, 8.4 | | | 7.4, 7.3, none, 7.2 |
| seq_race, tt and ss (synthesised sequencer alone) | 1.8, 1.5 | | | none |
| flow (ORFS and timing, one core) | 1.6 | | | 1.4 |
| planted faults (register at five corners, sense delay at three, sequencer) | about 9 in all | | | 10.8 |

The runs add up to about 788 CPU-minutes, against about 749 for c3366e3.
Most of the difference is the tt pattern-0 half, which now runs its full
47.9 minutes instead of stopping after 22.7, and the model's fourth run at
ss 85 C. `.ci/run` took 103.8 minutes on eight cores for 931e444 (setup
1.8, the macro's rows 98.1, faults 4.0) and 103.4 minutes for 37ce979
(`make check` 103.3, the macro's rows 97.3, faults 4.2), against 101.4 for
c3366e3, so it is still over the 100 minutes that CI should keep. On
another machine (eight cores, AMD EPYC at 2.0 GHz) `.ci/run` of 076ecb9
took 121.5 minutes, over the 120 at which CI stops. That commit changed
documents only, and every figure of its datasheet equals that of the run
of 37ce979, but its 100 MHz pattern halves ran 46.8 to 63.4 minutes each
and its stretch halves 68.2 and 70.8 (elapsed times in the ngspice logs).
The wall time is set by
two waves of pattern halves: eight runs start together, the first 100 MHz
halves end after 43 to 49 minutes, and the four halves at sf and fs start
only then. The sf pattern-1 half started at 47 minutes and ended at 97. A
profile of eight cycles at tt puts 87 % of the run time in device
evaluation, so the cost follows the device count and the number of Newton
iterations, and the 96 devices of the fail-safe sequencer add about 2 % to
every whole-macro run. The maximum step stays at a hundredth of the period
and at most 0.1 ns, because a longer step leaves more diverging Newton
iterates at the register edges: with 0.25 ns the sf 1.08 V 0 C pattern-0
half stopped at 296.9 ns (design notes, Whole-macro runs stop).

## Files

| Folder | Content |
|---|---|
| `spice/` | one block a file: `nlb_bitcell`, `nlb_column`, `nlb_array`, `nlb_dff`, `nlb_indelay`, `nlb_rowdec` (generated by `scripts/gen_rowdec.tcl`), `nlb_write`, `nlb_readout`, `nlb_power`, and the top `niplinebuffer` |
| `layout/` | the Magic script of the drawn column and the script of its picture |
| `rtl/`, `tb/` | sleep sequencer and its Icarus testbenches |
| `model/` | real-number model of the macro, its cycle player and the line-trace writer |
| `scripts/` | synthesis of the sequencer to a SPICE netlist of kit cells (`make build` writes `build/seq/nlb_sleep_seq.sp`), the expanded-netlist check of `make nets`, the flow script with its report readers, and the datasheet writer of `make datasheet` |
| `flow/` | ORFS design configuration, SDC, track and hook scripts of the sequencer, and its timing script |
| `benches/` | ngspice decks, cycle tables, stimulus writer, waveform checker and the crossed corners |
| `signoff/` | sign-off configurations of the macro and of the drawn column, the locked limits and the pending list |
| `doc/` | design review, design notes, crossed corners, the column picture, and the datasheet with its plots (generated by `scripts/datasheet.py`) |
| `tests/` | unit tests of the scripts (`make test`), their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
