Read bitline, attempt 3
=======================

Row: ``read_bitline`` (lowest bitline in a read, at least 50 % of the supply).

Change (commit 6820622): the replica bitline drives the ``WLEN_B`` gate
itself. The pull-down stack holds ``RBL`` in parallel with ``WR``, and a
PMOS pair of 4 um on ``RBL`` and ``WR`` lifts ``WLEN_B`` as the replica
bitline falls in a read, two gates ahead of the trip inverter. Writes keep
the delayed trip through ``TRIPW``.

Result, run of ``.ci/run`` on commit 6820622, extracted slice (that run's
only failure was the read power row, still listed in the open items though
met):

.. list-table::
   :header-rows: 1

   * - tt
     - ss_hot
     - ff_hot
     - fs_hot
     - sf_cold
   * - 14.5 %
     - 33.6 %
     - 21.9 %
     - 43.4 %
     - -3.4 %

The read power at tt fell by 17 uW with the shorter swing.

Why the row stays out of reach: in the access testbench at sf_cold (word 10)
the bitline crosses half supply 195 ps after its wordline rises. The replica
bitline crosses half supply 150 ps after the wordline, and the ``WLEN_B``
gate, ``WLEN``, the row NAND and the wordline driver then take another
540 ps, each rising edge on a slow PMOS at -40 C. The wordline stays up
690 ps in all.
