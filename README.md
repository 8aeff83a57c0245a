# niplinebuffer

niplinebuffer is a 256-bit SRAM hard macro for IHP SG13G2, organised as 64
words of 4 bits with one read port and one write port. It is meant for the
line buffers of a vision accelerator, where every cycle reads the pixel of the
previous line and overwrites it with the new one. Both ports work in the same
cycle at 100 MHz from 1.08 to 1.32 V and 0 to 85 C.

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
      | sense inverter, write drv  |------->+----+--------+    VDDP to the
      +----------------------------+        | nlb_readout |    periphery
                                            | group select,|
                                            | sense enable,|
                                            | mux, latch   |--> Q[3:0]
                                            +--------------+
```

| Port | Direction | Function |
|---|---|---|
| CLK | in | clock, 100 MHz |
| RE, RA[5:0] | in | read enable and address, taken at the rising edge |
| Q[3:0] | out | read data, changes once per read and holds until the next read; low while clamped |
| WE, WA[5:0], D[3:0] | in | write enable, address and data, taken at the rising edge |
| SLEEP | in | high puts the periphery to sleep; launched just after a rising edge |
| RST_N | in | asynchronous reset of the sleep sequencer, low active |
| READY | out | high while accesses are served |
| VDD, VSS | supply | 1.08 to 1.32 V |

An address selects row A[3:0] and word A[5:4]; bit b of word w sits in
column 4b + w. A read and a write of the same word in one cycle return the
old data, and the new data reads back from the next cycle on.

## Getting started

The tools come with the chip machine image: ngspice 45, Yosys, Icarus
Verilog, and the project's sign-off command `signoff`, which this project
needs and does not contain. Only a run whose last line reads `SIGNOFF PASS`
is signed off.

Run the whole macro at one corner (both checkerboard halves through both
ports):

    make sim CORNER=tt_1v20_27c

Build everything, run the unit tests and the whole sign-off (this is what CI
runs):

    make check

`make sim` with an unknown corner stops and lists the valid ones.
