Read bitline, attempt 1
=======================

Row: ``read_bitline`` (lowest bitline in a read, at least 50 % of the supply).

Change (commit 81d73b7): reads stop ``WLEN`` from the replica trip through one
NAND2 into the ``WLEN`` NAND3 instead of through the write-hold multiplexer and
a NOR2. The wordline falls 0.13 ns sooner (half supply at 51.12 against
51.25 ns in the access testbench at tt).

Result, run of ``.ci/run`` on commit f2bbe83, extracted slice:

.. list-table::
   :header-rows: 1

   * - tt
     - ss_hot
     - ff_hot
     - fs_hot
     - sf_cold
   * - 6.1 %
     - 18.8 %
     - 5.7 %
     - 30.9 %
     - -3.6 %

The bitline is at 0.97 V at tt when ``ISO_B`` rises, three gates after the
trip, and the wordline needs five more gates to fall.
