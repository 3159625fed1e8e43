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
     - High once the periphery is powered and precharged. Edges while it is low are ignored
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

Normal operation
----------------

A cycle starts on the rising edge of CLK when CE is high and READY is high. ADDR and CE are held by latches
that are transparent while CLK is low and close on its rising edge, so the row is predecoded during the low
phase. In a write (WE high) the data latches open while CLK is low and close on the edge. A read discharges one
bitline of every column from the precharge level, fires the sixteen amplifiers from a replica bitline that
tracks the cell current, and returns to precharge on its own, so the cycle does not depend on the clock's duty.
DOUT changes once per read and holds its value until the next read, through writes, idle cycles and
power-down. Inputs that change while CLK is high do not disturb a running cycle.

Power-down
----------

Power-down is requested by SLEEP high at a CLK edge. The cycle started on that edge, if any, runs to its end,
then the sequencer clamps the wordlines, isolates the output latches and turns the sleep headers off. READY
falls on the sampling edge, and every later edge is ignored until READY is high again. The array, the output
latches, the sequencer and the trim controller stay on VDD, so the data, DOUT and the 64 code bits are kept.

Wake-up starts when SLEEP falls and needs no clock edge. The headers charge the periphery, the sequencer holds
the control in reset with the wordlines clamped until the periphery is sensed up and one precharge has run, and
then raises READY. The first edge that finds READY high starts a normal cycle.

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
firing counts only if the control reports that it accepted the edge. A firing refused because READY was low,
or because READY rose too close to the edge, is repeated. SLEEP during a search pauses it with every code
kept, and the firing that was running is repeated after wake.

**Readback.** With CAL_BUSY low, hold CODE_SHIFT high and CODE_LOAD low for 64 rising edges. CODE_SO shows
column 0 bit 0 before the first edge, and each edge rotates the chain by one bit (column 0 bit 1 next, column
15 bit 3 last). After 64 edges every code is back in place.

**Reload.** Hold CODE_SHIFT and CODE_LOAD high for 64 rising edges and present the stored bits on CODE_SI in
the order in which they were read, column 0 bit 0 first.

Reads during a shift see codes that move under them, so no read should be run until the 64th edge. A shift is
ignored while CAL_BUSY is high.
