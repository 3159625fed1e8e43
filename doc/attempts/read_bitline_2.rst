Read bitline, attempt 2
=======================

Row: ``read_bitline`` (lowest bitline in a read, at least 50 % of the supply).

Change (trial netlist on commit 26b5dab, not kept): the replica detector
``inv_4`` was replaced by a skewed inverter of 6 um PMOS and 1 um NMOS, so
that ``TRIP`` rises while the replica bitline is still near 1.1 V and drives
its fanout faster.

Result, access testbench (``signoff sim``) on the extracted slice:

- tt: 8.6 % (6.1 % before), access 1.59 ns, split at ``SAE`` 301 mV.
- sf_cold: the trip came before ``ISO_B`` had fallen. ``ISO_B`` reached only
  0.46 V, so the isolation switches barely conducted, and the split at
  ``SAE`` fell from 243 to 59 mV.

The gain at tt was small and the read at sf_cold lost its margin, so the
detector was not kept.
