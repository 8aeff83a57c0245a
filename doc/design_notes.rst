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

Benches and simulation
----------------------

Cells left half-written by a ``uic`` start
   Starting the transient with ``uic`` and ``.ic`` on the storage nodes left
   many cells with Q near 0.57 V for tens of nanoseconds in the whole macro,
   although a lone cell recovered. The benches now start from an operating
   point, in which ngspice holds the ``.ic`` nodes. It takes 2 to 3 minutes
   with dynamic gmin stepping.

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

Open failures
-------------

Runs stopped by "timestep too small"
   In the CI run, five of the ten pattern halves at 100 MHz, both stretch
   halves and the access run at ss 0 C stopped with "timestep too small",
   always in the high phase between 1 and 3 ns after the rising edge, that
   is during the read. ngspice named a node of the clock driver, where
   nothing moves at that time. Loosening ``reltol`` to 2e-3, the gear method,
   a maximum step of 0.5 ns or more and ``rshunt=1e12`` each made it come
   earlier. One direct run of the failing ss half without KLU went past the
   point where the KLU run had stopped, but it was not run to the end, so
   the solver is suspected and not shown to be the cause. The benches keep
   the setting with the fewest failures seen: the default trapezoidal method
   and tolerances, a 0.2 ns maximum step, and pins driven by standard-cell
   buffers instead of 200 ohm resistors, whose picosecond time constant made
   the pin nodes stiff. Until this is solved the rows that these runs feed
   are listed as open.

Writes of 1111 failing at ss
   In the ss half that completed (pattern 0), every word of 1111 from word 47
   on read back as 0000, while words of 0000 read back right and no wrong
   wordline or precharge release was seen. The cause has not been found yet.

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
