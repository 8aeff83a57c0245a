Crossed corners
===============

The locked corners pair slow transistors with a low supply and cold, and
fast transistors with a high supply and heat. The specification's ranges
(1.08 to 1.32 V, 0 to 85 C) also allow the other pairings, and the kit's
passives can be slow while the transistors are fast. ``make crossings``
runs the short bench of each block once, without mismatch, at the eight
crossed corners of ``benches/crossings.toml``:

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_1v32_0c
     - ss
     - 1.32 V
     - 0 C
     - worst case
   * - ss_1v08_85c
     - ss
     - 1.08 V
     - 85 C
     - worst case
   * - ff_1v08_85c
     - ff
     - 1.08 V
     - 85 C
     - best case
   * - ff_1v08_0c
     - ff
     - 1.08 V
     - 0 C
     - best case
   * - sf_1v32_85c
     - sf
     - 1.32 V
     - 85 C
     - typical
   * - fs_1v08_0c
     - fs
     - 1.08 V
     - 0 C
     - typical
   * - ss_1v08_0c_bcs
     - ss
     - 1.08 V
     - 0 C
     - best case
   * - ff_1v32_85c_wcs
     - ff
     - 1.32 V
     - 85 C
     - worst case

The benches are ``register`` (one register and its loads), ``droop`` (one
drawn column on the header block), ``slice`` (one column group of four
drawn columns with the row decoders, write block, readout and header) and
``sleep`` (the whole macro through sleep and wake). The slice stands for
the whole-macro access bench, because it runs the same read and write
paths in a seventh of the time. Nothing here gates CI.

Results
-------

The register and droop figures come from a ``make crossings`` run on the
compact column with the resized registers and wordline drivers, and the
slice and sleep figures from a second run (``CROSS_BENCHES="slice sleep"``)
on the final netlist, after the clock buffer went back to 1.5/3.0 um. Every
column ran from its extraction.

.. list-table::
   :header-rows: 1

   * - Corner
     - Register errors, phase gap
     - Droop
     - Read margin
     - Write margin
     - Slice errors
     - Sleep current, bits lost, wake
   * - ss_1v32_0c
     - 0, 22.0 ps
     - 10.4 mV
     - 634 ps
     - 1732 ps
     - 0
     - 0.092 uA, 0, 22.1 ns
   * - ss_1v08_85c
     - 0, 37.4 ps
     - 6.2 mV
     - 1061 ps
     - 3035 ps
     - 0
     - 0.336 uA, 0, 23.7 ns
   * - ff_1v08_85c
     - 0, 17.4 ps
     - 7.9 mV
     - 1002 ps
     - 2317 ps
     - 0
     - 0.494 uA, 0, 22.5 ns
   * - ff_1v08_0c
     - 0, 13.0 ps
     - 7.8 mV
     - 737 ps
     - 1729 ps
     - 0
     - 0.086 uA, 0, 22.2 ns
   * - sf_1v32_85c
     - 0, 16.8 ps
     - 9.0 mV
     - 888 ps
     - 2053 ps
     - 0
     - 0.046 uA, 0, 22.3 ns (rerun, see below)
   * - fs_1v08_0c
     - 0, 13.1 ps
     - 9.7 mV
     - 768 ps
     - 2053 ps
     - 0
     - 0.323 uA, 0, 22.8 ns
   * - ss_1v08_0c_bcs
     - 0, 32.8 ps
     - 7.4 mV
     - 704 ps
     - 2358 ps
     - 0
     - 0.317 uA, 0, 23.4 ns
   * - ff_1v32_85c_wcs
     - 0, 15.6 ps
     - 8.8 mV
     - 871 ps
     - 1927 ps
     - 0
     - 0.589 uA, 0, 21.8 ns

No block failed a check at the crossed corners. In the run above, the sleep
bench at sf 1.32 V 85 C stopped with "timestep too small" at 26.6 ns, during
the warm-up, naming the bench clock buffer's inner node. It is the same
failure as the stopped pattern halves in the design notes. It was run again
(``signoff sim benches/crossings.toml sleep --corner sf_1v32_85c``) on the
netlist with the input delays, the new sleep table and a current tolerance
of 1e-10 A, and ran to its end: 0.046 uA asleep, no bit lost, 22.3 ns to
wake, VDDP within 0.4 mV of VSS before release and both entry reads right.
The other rows of the table were not run again on that netlist. Every
register captured right, with its phases
apart by 13.0 ps or more (ff 1.08 V 0 C and fs 1.08 V 0 C), the unselected
bitline drooped 10.4 mV at most, the slice read 1111 right everywhere with
the sense enable at least 634 ps after the last sense-inverter trip
(ss 1.32 V 0 C, where the sense chain is fastest against the cells), every
write ended at least 1729 ps after the cell flipped, and no stored bit
changed through sleep and wake in any sleep run. The
worst sleep current there is 0.59 uA and the longest wake 23.7 ns, both
inside the specification's limits.

The smallest phase gap, 13.0 ps, is below the 15.5 ps of the locked
corners, so the crossed corners are where the register's margin is
thinnest. The sleep current at ss 0 C is lower at 1.32 V (0.092 uA) than at
1.08 V (0.317 uA with best-case passives), where leakage alone would make it
higher. The cause has not been traced yet.
