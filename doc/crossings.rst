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

All figures come from one ``make crossings`` run on the revision that added
this document, with every column run from its extraction. The droop column
was rerun after VDDP was preset in the droop bench (see the design notes).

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
     - 0, 43.0 ps
     - 14.4 mV
     - 638 ps
     - 1567 ps
     - 0
     - 0.076 uA, 0, 22.3 ns
   * - ss_1v08_85c
     - 0, 91.6 ps
     - 6.1 mV
     - 1082 ps
     - 2743 ps
     - 0
     - 0.357 uA, 0, 24.1 ns
   * - ff_1v08_85c
     - 0, 38.4 ps
     - 11.2 mV
     - 1054 ps
     - 2157 ps
     - 0
     - 0.528 uA, 0, 22.8 ns
   * - ff_1v08_0c
     - 0, 30.4 ps
     - 10.9 mV
     - 760 ps
     - 1571 ps
     - 0
     - 0.089 uA, 0, 22.5 ns
   * - sf_1v32_85c
     - 0, 43.7 ps
     - 11.8 mV
     - 922 ps
     - 1897 ps
     - 0
     - 0.064 uA, 0, 22.3 ns
   * - fs_1v08_0c
     - 0, 75.7 ps
     - 8.9 mV
     - 771 ps
     - 1848 ps
     - 0
     - 0.234 uA, 0, 23.1 ns
   * - ss_1v08_0c_bcs
     - 0, 83.9 ps
     - 6.6 mV
     - 700 ps
     - 2066 ps
     - 0
     - 0.327 uA, 0, 23.7 ns
   * - ff_1v32_85c_wcs
     - 0, 31.9 ps
     - 10.1 mV
     - 885 ps
     - 1821 ps
     - 0
     - 0.606 uA, 0, 22.0 ns

Nothing failed at the crossed corners. Every register captured right with
its phases apart by 30 ps or more, the unselected bitline drooped 14.4 mV at
most, the slice read 1111 right everywhere with the sense enable at least
638 ps after the last sense-inverter trip (ss 1.32 V 0 C, where the sense
chain is fastest against the cells), every write ended at least 1567 ps
after the cell flipped, and no stored bit changed through sleep and wake.
The worst sleep current is 0.61 uA and the longest wake 24.1 ns, both inside
the specification's limits.

Two figures are worth a note. The droop bench at first printed 0 mV at
ss 1.08 V 85 C and at ss with best-case passives, because VDDP was still
charging through the window; the design notes give the fix, and the table
holds the rerun. The sleep current at ss 0 C is lower at 1.32 V (0.076 uA)
than at 1.08 V (0.33 uA at the locked corner), where leakage alone would
make it higher. The cause has not been traced yet.
