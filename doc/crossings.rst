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

The register and droop figures come from ``make crossings`` with
``CROSS_BENCHES="register droop"`` on the netlist with the input delays,
the droop bench's 191 to 198 ps select lead and a current tolerance of
1e-10 A. The slice figures come from ``make crossings`` with
``CROSS_BENCHES=slice`` on the same netlist (cfe7207), after the read margin
was moved to the column-mux outputs where the output registers take their
data; the old figure at the sense inverters is given in parentheses. The sleep
figures come from ``make crossings`` with ``CROSS_BENCHES=sleep`` on the
same netlist (be8a03f), all eight runs complete. Every column ran from its
extraction.

.. list-table::
   :header-rows: 1

   * - Corner
     - Register errors, phase gap, hold at the pins
     - Droop
     - Read margin at the mux (at the sense inverter)
     - Write margin
     - Slice errors
     - Sleep current, bits lost, wake
   * - ss_1v32_0c
     - 0, 22.1 ps, -146 ps
     - 9.8 mV
     - 522 ps (635 ps)
     - 1732 ps
     - 0
     - 0.094 uA, 0, 22.3 ns
   * - ss_1v08_85c
     - 0, 37.3 ps, -277 ps
     - 4.8 mV
     - 868 ps (1062 ps)
     - 3034 ps
     - 0
     - 0.338 uA, 0, 23.8 ns
   * - ff_1v08_85c
     - 0, 17.3 ps, -223 ps
     - 8.3 mV
     - 897 ps (1002 ps)
     - 2317 ps
     - 0
     - 0.497 uA, 0, 22.7 ns
   * - ff_1v08_0c
     - 0, 12.8 ps, -161 ps
     - 8.1 mV
     - 617 ps (737 ps)
     - 1729 ps
     - 0
     - 0.088 uA, 0, 22.4 ns
   * - sf_1v32_85c
     - 0, 16.6 ps, -181 ps
     - 11.4 mV
     - 804 ps (888 ps)
     - 2053 ps
     - 0
     - 0.046 uA, 0, 22.3 ns
   * - fs_1v08_0c
     - 0, 13.0 ps, -173 ps
     - 7.4 mV
     - 613 ps (772 ps)
     - 2046 ps
     - 0
     - 0.325 uA, 0, 22.9 ns
   * - ss_1v08_0c_bcs
     - 0, 32.8 ps, -194 ps
     - 5.2 mV
     - 504 ps (704 ps)
     - 2358 ps
     - 0
     - 0.319 uA, 0, 23.5 ns
   * - ff_1v32_85c_wcs
     - 0, 15.9 ps, -174 ps
     - 12.7 mV
     - 804 ps (871 ps)
     - 1927 ps
     - 0
     - 0.592 uA, 0, 22.0 ns

On the current netlist no block failed a check at the crossed corners. Every register captured
right, with its phases apart by 12.8 ps or more (ff 1.08 V 0 C) and a hold
time at the pins of -146 ps or less (ss 1.32 V 0 C), the unselected bitline
drooped 12.7 mV at most, the slice read 1111 right everywhere with the
sense enable at least 504 ps after the last column-mux output reached its
register (ss 1.08 V 0 C with best-case passives) and at least 635 ps after
the last sense-inverter trip (ss 1.32 V 0 C, where the sense chain is
fastest against the cells), and every write
ended at least 1729 ps after the cell flipped. No stored bit changed through
sleep and wake in any sleep run, VDDP was within 0.55 mV of VSS before each
release, and both entry reads were right everywhere. The worst sleep
current there is 0.59 uA (ff 1.32 V 85 C, worst-case passives) and the
longest wake 23.8 ns (ss 1.08 V 85 C), both inside the specification's
limits.

One run failed at a crossed corner. On the netlist before the input delays
the sleep bench at sf 1.32 V 85 C stopped with "timestep too small" at
26.6 ns, during the warm-up. It is the same failure as the stopped pattern
halves in the design notes (Whole-macro runs stop). With the 1e-10 A current
tolerance it runs to its end at every crossed corner.

The smallest phase gap, 12.8 ps, is below the 15.8 ps of the locked
corners, so the crossed corners are where the register's margin is
thinnest. The sleep current at ss 0 C is lower at 1.32 V (0.094 uA) than at
1.08 V (0.319 uA with best-case passives), where leakage alone would make it
higher. The cause has not been traced yet.
