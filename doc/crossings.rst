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
paths in a twentieth of the time. Nothing here gates CI.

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
     - SLEEP_ss_1v32_0c
   * - ss_1v08_85c
     - 0, 91.6 ps
     - 6.1 mV
     - 1082 ps
     - 2743 ps
     - 0
     - SLEEP_ss_1v08_85c
   * - ff_1v08_85c
     - 0, 38.4 ps
     - 11.2 mV
     - 1054 ps
     - 2157 ps
     - 0
     - SLEEP_ff_1v08_85c
   * - ff_1v08_0c
     - 0, 30.4 ps
     - 10.9 mV
     - 760 ps
     - 1571 ps
     - 0
     - SLEEP_ff_1v08_0c
   * - sf_1v32_85c
     - 0, 43.7 ps
     - 11.8 mV
     - 922 ps
     - 1897 ps
     - 0
     - SLEEP_sf_1v32_85c
   * - fs_1v08_0c
     - 0, 75.7 ps
     - 8.9 mV
     - 771 ps
     - 1848 ps
     - 0
     - SLEEP_fs_1v08_0c
   * - ss_1v08_0c_bcs
     - 0, 83.9 ps
     - 6.6 mV
     - 700 ps
     - 2066 ps
     - 0
     - SLEEP_ss_1v08_0c_bcs
   * - ff_1v32_85c_wcs
     - 0, 31.9 ps
     - 10.1 mV
     - 885 ps
     - 1821 ps
     - 0
     - SLEEP_ff_1v32_85c_wcs

SUMMARY_PLACEHOLDER
