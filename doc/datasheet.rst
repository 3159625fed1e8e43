BAZOT datasheet
===============

BAZOT is a 16-word by 16-bit synchronous SRAM hard macro on SKY130 (sky130A, 1.8 V devices) for the
packet-descriptor buffers of a network switch chip. A read senses a whole row of sixteen 6T cells at once with
sixteen latch-type voltage sense amplifiers, so there is no column mux. Each amplifier uses memory removal: its
latch is reset and equalized during precharge and held apart from the bitlines by PMOS isolation switches, which
close only while the bitlines develop and open again as the latch fires. Each amplifier's offset is trimmed by a
4-bit binary-weighted imbalance of its latch load, and an on-macro controller finds the codes by a binary search.
PMOS sleep headers switch off the periphery in power-down while the array keeps its data on VDD.

Block diagram
-------------

::

   CLK CE WE ADDR DIN          SLEEP RESET_N              CAL CODE_SHIFT CODE_LOAD CODE_SI
     |                            |                         |      |
   +-v---------------------+   +--v---------------------+  +v------v----------------+
   | control (VDDP)        |<--| sequencer (VDD)        |->| bazot_trim (VDD)       |
   | input latches, cycle  |   | SLEEP on CLK, wake on  |  | binary search, 64 code |
   | chain, replica column |   | SLEEP low, clamps,     |  | bits, serial port,     |
   | ACCEPT report --------+---+-- headers, READY ------+->| clock gate, CAL_FAIL   |
   +--+--------+-----------+   +---+--------------------+  +--+-----------------^--+
      | AL     | PRE_B ISO_B SAE WEN WLEN    | HDR_B CLAMP    | CODE[63:0] HALF  |
   +--v-----+  |   +--------------------+  +-v------+         | CAL_FIRE         |
   | rowdec |==WL=>| array 16 x 16 (VDD) |  | header |         |                  |
   | clamps |  |   +---------+----------+  +--------+         |                  |
   +--------+  |             | BL/BLB x16                     |                  |
               |   +---------v-----------------------------+  |                  |
               +-->| colslice x16 (VDDP): precharge,       |<-+                  |
                   | isolation, latch with trim, write     |                     |
                   +---------+-----------------------------+                     |
                             | Q/QB x16 through isolation cells                  |
                   +---------v----------+                                        |
                   | doutlatch x16 (VDD)|---> DOUT[15:0] -------------------------+
                   +--------------------+

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 8 74

   * - Pin
     - Dir
     - Function
   * - CLK
     - in
     - A rising edge starts a cycle and samples CE, WE, ADDR, DIN, SLEEP, CAL and CODE_SHIFT
   * - CE
     - in
     - Cycle enable, high for a read or a write
   * - WE
     - in
     - High for a write, low for a read
   * - ADDR[3:0]
     - in
     - Word address, held by latches that are transparent while CLK is low
   * - DIN[15:0]
     - in
     - Write data, held by latches that are open only in write cycles
   * - DOUT[15:0]
     - out
     - Read data, held until the next read and through power-down
   * - SLEEP
     - in
     - High requests power-down, taken at a CLK edge. The array keeps its data
   * - READY
     - out
     - High once the periphery is powered and precharged and the control can take an edge. Every edge after it
       rises can start a cycle
   * - RESET_N
     - in
     - Low puts the sequencer and the trim controller in idle and sets every code to 1000
   * - CAL
     - in
     - High at a CLK edge starts the trim search
   * - CAL_BUSY
     - out
     - High while the search runs. Read and write cycles are ignored
   * - CAL_FAIL
     - out
     - High if a column's offset lies beyond the trim range. Cleared by RESET_N or the next CAL
   * - CODE_SHIFT
     - in
     - Rotates the 64 code bits by one on each CLK edge, column 0 bit 0 first out at CODE_SO
   * - CODE_LOAD
     - in
     - With CODE_SHIFT, the chain takes CODE_SI in place of CODE_SO
   * - CODE_SI
     - in
     - Serial code input
   * - CODE_SO
     - out
     - Serial code output
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V, -40 to 105 C

Timing
------

Every figure below is on transistors with the extracted slice in all sixteen columns, the extracted bit cell in
all 256 places and the extracted replica column, from the signoff run named under Results. The row decoder and
the output latches, though drawn, and the control, sequencer and headers, not drawn yet, are simulated as
schematics with estimated wire loads. The kit's standard cells in them are the kit's SPICE netlists, which leave
out each cell's own wiring and junctions, so access and wake read lower here than the drawn periphery will give.
Each DOUT drives the D pin of a kit sky130_fd_sc_hd__dfxtp_1 and 10 fF of route, and READY a kit
sky130_fd_sc_hd__buf_2.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Parameter
     - tt
     - ss_hot
     - ff_hot
     - fs_hot
     - sf_cold
   * - CLK to DOUT, slowest bit and edge (ns)
     - 1.73
     - 2.62
     - 1.32
     - 2.21
     - 2.32
   * - SLEEP low to READY (ns)
     - 3.38
     - 5.01
     - 3.07
     - 4.63
     - 5.56
   * - SLEEP low to the first correct DOUT (ns)
     - 15.1
     - 17.7
     - 14.4
     - 16.9
     - 17.9

- No shortest cycle is stated. The march testbench writes and reads both patterns at a 6 ns cycle at every
  corner with the kit's standard cells as their SPICE netlists, and at 5 ns it read wrong bits at sf_cold. With
  each cell's own wiring and junctions, as extracted from the kit's layouts, back-to-back reads at 6 ns fail at
  sf_cold.
- CE, WE, ADDR, DIN and SLEEP are applied 3 ns before and held 3 ns after the rising edge in the march
  testbench, and 5 ns in the others. Tighter setup and hold times have not been characterized.
- CAL, CODE_SHIFT, CODE_LOAD and CODE_SI must be valid 4.0 ns before the rising edge and held 0.2 ns after it.
  These are the budgets that the trim controller's flow times at the slow and fast Liberty views with a 5 %
  derate, where it meets setup with 0.664 ns and hold with 0.189 ns to spare.
- The wake figure has its first read requested a full period after READY rises, which is the latest that the
  first taken edge of a 100 MHz clock can come, since every edge after READY is taken.
- While CAL_BUSY is high, the trim controller's flow meets its timing at a 6 ns clock, and the firings of the
  search are simulated on transistors at a 10 ns cycle.

Normal operation
----------------

A cycle starts on the rising edge of CLK when CE is high and READY is high. ADDR and CE are held by latches
that are transparent while CLK is low and close on its rising edge, so the row is predecoded during the low
phase. In a write (WE high) the data latches open while CLK is low and close on the edge. A read discharges one
bitline of every column from the precharge level, fires the sixteen amplifiers from a replica bitline that
tracks the cell current, and returns to precharge on its own, so the cycle does not depend on the clock's duty.
DOUT changes once per read and holds its value until the next read, through writes, idle cycles and
power-down. Inputs that change while CLK is high do not disturb a running cycle.

Simulation model
----------------

``rtl/bazot_model.sv`` is a real-number model with the macro's pins for chip simulation. It contains the trim
controller's own RTL and gives DOUT after the access time of the corner that its parameters come from. Its
READY rises 5.6 ns after SLEEP falls, about the wake of the slowest corner, and it starts a cycle on every edge
that finds READY high and on none before. An
unknown CE, WE or ADDR at an edge where the macro could start a cycle prints a warning and makes unknown every
word that the cycle could have written (all sixteen for an unknown address in a write), and DOUT after the
access time if the cycle could have been a read. Unknown DIN bits are stored as unknown bits. An unknown SLEEP
or CAL at an edge with READY high prints a warning, and an unknown SLEEP leaves READY unknown until SLEEP is
driven low.

Power-down
----------

Power-down is requested by SLEEP high at a CLK edge. The cycle started on that edge, if any, runs to its end,
then the sequencer clamps the wordlines, isolates the output latches and turns the sleep headers off. READY
falls on the sampling edge, and every later edge is ignored until the macro has woken up. The array, the output
latches, the sequencer and the trim controller stay on VDD, so the data, DOUT and the 64 code bits are kept.

Wake-up starts when SLEEP falls and needs no clock edge. The headers charge the periphery, the sequencer holds
the control in reset with the wordlines clamped until the periphery is sensed up and one precharge has run, and
then raises READY. READY rises only once the control's own copy of its start path has seen the wake, so the
first edge that finds READY high starts a normal cycle at every corner. An edge a little before READY may start
one as well. In the runs of ``make wake-phases`` on commit fb358ba, edges up to 0.14 ns before READY started a
cycle and edges 0.25 ns or more before it were ignored, at every corner.

Trim procedure
--------------

The codes are found once after power-up, at the operating conditions of the chip, and can be stored off-chip
and loaded back later.

1. Hold RESET_N low while the supply comes up. Every code is set to 1000 (mid trim) at once, and CAL_BUSY and
   CAL_FAIL are low. Release RESET_N with CLK running; the release is synchronized and takes two CLK edges.
2. Wait for READY.
3. Hold CAL high for one rising edge of CLK. CAL_BUSY rises after that edge.
4. Keep CLK running until CAL_BUSY falls. For each column from 0 to 15 the controller sets the column's code
   to 1000 with HALF high, then tries the bits most significant first. Each trial takes three cycles: the
   code changes on the edge that starts a precharge cycle, the next edge fires every amplifier with the
   wordlines off and the bitlines equalized, and the edge after that samples the column's DOUT, which is
   decided on the following edge. A column that ends at 0000 or 1111 is fired once more at that code with
   HALF low. The search takes at most 257 cycles, 2.57 us at 100 MHz, plus any firing that has to be
   repeated.
5. Read CAL_FAIL. It is high if any column's offset lies beyond the trim range, and stays high until RESET_N or
   the next CAL. Such a column is left at its end code.

While CAL_BUSY is high, CE and WE are ignored and DOUT shows the firings' decisions, not stored data. A
firing counts only if the control reports that it accepted the edge, so a firing refused on an edge before
READY rose is repeated. SLEEP during a search pauses it with every code
kept, and the firing that was running is repeated after wake.

The largest trim step exceeds its 6.0 mV limit at tt, ff_hot and sf_cold (7.13, 8.11 and 6.64 mV in the run of
``.ci/run`` on commit 309e300), while the reach is at least 42.0 mV both ways at every corner. A step within
6.0 mV is out of reach for a load-imbalance trim over the specified range of 1.62 to 1.98 V and -40 to 105 C.
Its gain follows the supply, and a sense enable level that would hold it still needs a reference that the macro
does not have (the records Trim step, attempt 2 to 5).

**Readback.** With CAL_BUSY low, hold CODE_SHIFT high and CODE_LOAD low for 64 rising edges. CODE_SO shows
column 0 bit 0 before the first edge, and each edge rotates the chain by one bit (column 0 bit 1 next, column
15 bit 3 last). After 64 edges every code is back in place.

**Reload.** Hold CODE_SHIFT and CODE_LOAD high for 64 rising edges and present the stored bits on CODE_SI in
the order in which they were read, column 0 bit 0 first.

Reads during a shift see codes that move under them, so no read should be run until the 64th edge. A shift is
ignored while CAL_BUSY is high.

Sense amplifier noise
---------------------

ngspice has no periodic noise analysis and its devices are silent in a transient, so the amplifier's noise is
an estimate from a ``.noise`` analysis, not a simulation of the firing. The extracted slice is held at the
balanced operating point where its latch starts to integrate: precharge off, SAE high, the isolation switches
still closed and both bitlines at the read common mode through 1 kohm each. Referred to the bitline split and
integrated from 1 MHz to 1 GHz, the band of a 0.5 ns integration window, the input noise is 0.93 mV rms at tt
(``make noise`` on commit 309e300). The bitline source resistors are part of that figure. It is small against
the 5 mV offset limit after trim and the 3 mV half step that the search leaves.

Results
-------

Every figure comes from the run of ``.ci/run`` in a fresh clone of commit d35a956 on 2026-12-27, which ran
signoff on the macro, the drawn bank, the drawn bit cell and the drawn slice, except the read power of the
macro as drawn, whose run is named below the table. "Extracted" marks a transistor figure with the column slice,
the bit cell and the replica column as Magic extracts them, in all sixteen columns and all 256 places of the
array, and the other blocks as schematics with estimated wire loads; "bank extracted" adds the drawn row
decoder and output latches as Magic extracts them, and "model" marks a figure of the real-number model. The
kit's standard cells in the schematics are the kit's SPICE netlists, which leave out each cell's own wiring and
junctions, so access, wake and power read lower here than the drawn periphery will give.

.. list-table::
   :header-rows: 1
   :widths: 34 14 8 8 8 8 8 12

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ff_hot
     - fs_hot
     - sf_cold
     - From
   * - Read access (ns)
     - at most 4.0
     - 1.73
     - 2.62
     - 1.32
     - 2.21
     - 2.32
     - extracted
   * - Decision from a 50 mV split (ns)
     - at most 1.0
     - 0.451
     - 0.695
     - 0.357
     - 0.606
     - 0.526
     - extracted
   * - Offset after trim, 30 samples (mV)
     - within 5.0
     - -3.32 to 3.32
     -
     - -4.10 to 4.10
     -
     -
     - extracted
   * - Trim reach, down and up (mV)
     - at least 40
     - 53.2, 53.3
     - 44.5, 44.5
     - 60.1, 60.2
     - 42.0, 42.1
     - 49.2, 49.2
     - extracted
   * - Largest trim step (mV)
     - at most 6.0
     - 7.13 (missed)
     - 5.96
     - 8.11 (missed)
     - 5.66
     - 6.64 (missed)
     - extracted
   * - First correct read after wake (ns)
     - at most 20
     - 15.1
     - 17.7
     - 14.4
     - 16.9
     - 17.9
     - extracted
   * - Power-down leakage, 1.98 V (uA)
     - at most 5.0
     -
     -
     - 0.336
     -
     -
     - extracted
   * - Read power at 100 MHz, each DOUT into a dfxtp_1 D pin and 10 fF (mW)
     - at most 1.0
     - 1.054 (missed); 0.971 with the decoder and output latches as schematics
     -
     -
     -
     -
     - bank extracted
   * - Model access against transistors (%)
     - within 10
     - -6.11
     - -5.80
     - -4.95
     - -5.72
     - -5.59
     - model

Leakage and read power include the trim controller's gate netlist. Read power misses its limit for the macro
as drawn: with the row decoder and the output latches extracted, the power testbench read 1.054 mW
(``signoff sim`` at tt on the layout of commit 17a3566 with the control of commit 4c44695), and the row stays
open as the item macro_extraction. The other figures, and the 0.971 mW, simulate those two blocks as schematics,
because their extracted wiring takes read power over its limit. The largest trim step misses its limit at
three corners, because the gain of a load-imbalance trim follows the supply. The row is out of reach after
four recorded attempts (the records Trim step, attempt 2 to 5). The search still leaves every one of 30 mismatch samples within 5 mV at tt
and at ff_hot, where the step is largest.

Plots
-----

The plots are drawn by ``make datasheet-plots`` from the run of ``.ci/run`` on commit 5e315c1, before the replica
column was extracted, and were not drawn again from the run above, because gnuplot was not on the machine: the
trim curves from the trimcurve testbench at each corner (unchanged since), the read waveform written by the
access testbench at tt, and the access and decision rows.

.. image:: trim_curve.png
   :alt: Offset against trim code at the five corners

.. image:: read_waveform.png
   :alt: CLK, SAE, BL0, BLB0 and DOUT0 through two reads of opposite data at tt

.. image:: by_corner.png
   :alt: Read access and decision by corner against their limits

.. image:: colslice.png
   :alt: Layout of the column slice
