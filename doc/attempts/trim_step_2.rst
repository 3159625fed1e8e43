Trim step, attempt 2
====================

Row: ``trim_step`` (largest offset change between adjacent trim codes, at most
6.0 mV, with a reach of at least 40 mV both ways).

Change: the latch tail was made weak (1/0.15 um) and the pair was widened to
4/0.3 um, so that the pair's overdrive at firing stays low at every corner.
The fixed node load stayed on VSS, as in attempt 1 (tail 4/0.15 um, pair
2/0.3 um), and bootstrapping part of it came only with attempt 4. This step has no commit of its own. The weak tail
and the wider pair are in the first slice of the macro (commit ef78add), which
already carried the bootstrapped load of attempt 4, and the figures below went
into the design notes in commit f38f92c.

Result, trim step in mV (least to largest over the fifteen steps), bisection
of the input split on the slice schematic without mismatch, from the design
notes (section Trim step over the corners):

.. list-table::
   :header-rows: 1

   * - tt
     - ss_hot
     - ff_hot
     - fs_hot
     - sf_cold
     - Spread
   * - 4.10
     - 3.34
     - 5.16-5.21
     - 3.22-3.28
     - 3.52-3.57
     - 1.62

Why it did not close the row: the weak tail lowered the step at every corner
but left the spread at 1.62, against 1.63 for the plain imbalance of attempt 1.
The reach of 40 mV needs a step of at least 5.33 mV and the row allows 6.0 mV,
so the spread must stay within 1.125. No unit size meets both the reach at
fs_hot and the step at ff_hot, because the trim gain still follows the supply.
