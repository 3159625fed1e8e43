Trim step, attempt 3
====================

Row: ``trim_step`` (largest offset change between adjacent trim codes, at most
6.0 mV, with a reach of at least 40 mV both ways).

Change (trial on the slice schematic, not kept): the trim units were used as
overlap capacitors whose far plates are driven by NOR2(SAE_B, code), so that a
selected unit kicks its latch node as the sense enable rises instead of
loading it. No commit holds this circuit. It is known from its row in the
design notes, written in commit f38f92c.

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
   * - 2.17-2.87
     - 1.58-2.23
     - 5.16-5.86
     - 2.52-3.05
     - 0.47-0.82
     - over 7

Why it did not close the row: at sf_cold the kick came late through the
NOR's series PMOS, and the step fell to 0.47 to 0.82 mV. The spread over the
corners grew to more than 7, and the steps within one corner were uneven as
well (2.17 to 2.87 mV at tt).
