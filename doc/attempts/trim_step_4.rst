Trim step, attempt 4
====================

Row: ``trim_step`` (largest offset change between adjacent trim codes, at most
6.0 mV, with a reach of at least 40 mV both ways).

Change (commit ef78add, the first slice of the macro): the weak tail of
attempt 2 stays, and part of the node load is bootstrapped to the tail. The
first load pair (``load_l`` and ``load_r``, 2/1 um) has its channel on the
tail node rather than on VSS, so its share of the node load grows with the
pair's overdrive at firing. A fixed load pair to VSS (``fix_l`` and
``fix_r``) sets the step. Its length was later set for the reach at fs_hot:
0.72 um in commit adc0d7c, and 0.3 um on the extracted slice in commit
9697d4e. This is the circuit that the macro keeps.

Result, largest trim step in mV:

.. list-table::
   :header-rows: 1

   * - Run
     - tt
     - ss_hot
     - ff_hot
     - fs_hot
     - sf_cold
     - Spread
   * - Slice schematic without mismatch, least to largest step (design notes)
     - 6.62-6.68
     - 5.57-5.63
     - 8.03-8.09
     - 5.45-5.51
     - 5.92-5.98
     - 1.48
   * - trimcurve on the schematic, signoff run on commit 875e9b8
     - 7.03
     - 5.86
     - 8.59
     - 5.86
     - 6.25
     - 1.47
   * - trimcurve on the extracted slice, run of ``.ci/run`` on commit 309e300
     - 7.13
     - 5.96
     - 8.11
     - 5.66
     - 6.64
     - 1.43

In the run on commit 309e300 the least reach was 42.0 mV, at fs_hot.

Why it did not close the row: the bootstrapped load narrowed the spread from
1.63 to 1.48 on the schematic, and the extracted slice gives 1.43, still far
from the 1.125 that the row allows. With the reach at fs_hot held just above
40 mV, the step misses at tt, ff_hot and sf_cold. Like attempts 1 and 2, the
spread stays near the supply ratio, because the trim gain of a load imbalance
goes with I/gm of the latch pair, and that follows the supply much more than
process or temperature.
