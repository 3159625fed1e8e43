Design notes
============

Each entry is a failure met while designing BAZOT, with its cause and the fix.
Figures name the testbench and corner that gave them.

Simulation set-up
-----------------

- **The march took over an hour.** A 60 ns slice of the march testbench took
  5.7 min at tt. The transient step of 20 ps capped every time step, and the
  default sparse solver spent a third of the time factoring a matrix of about
  26,000 equations. We run KLU (``[spice] options`` in the configuration) and
  let the macro decks take 0.1 ns or 0.2 ns steps, with ngspice's own error
  control placing the edges. The same 60 ns then took 55 s.
- **Every macro deck ran its transient twice.** Under ``ngspice -b`` a dot
  analysis runs in batch and a ``run`` in the control block runs it again. The
  macro decks start the transient from the control block and hold no dot
  analysis.
- **Measures outside the control block were not vectors.** ``.meas`` results
  printed in batch could not be used by ``let`` in the control block, so the
  whole-macro decks measure inside the control block. In that language ``<``
  and ``>`` redirect output, so comparisons use ``lt`` and ``gt``.
- **The array and the core ran without supply.** ngspice 45 replaced the node
  ``VDD`` on instance lines of 100 nodes or more by the parameter ``{vdd}``, so
  the array and core instances got a floating local node as supply and every
  output stayed near 0 V. A 120-port test subcircuit shows the same. The
  hand-written levels name the always-on supply ``VPWR``.
- **Whole-macro runs were killed for memory.** One whole-macro transient holds
  about 3.9 GB, because each instance gets its own copy of the binned model.
  Six runs side by side with other work exhausted 24 GB. ``make signoff`` runs
  signoff with five jobs.
