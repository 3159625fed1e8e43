Trim step, attempt 5
====================

Row: ``trim_step`` (largest offset change between adjacent trim codes, at most
6.0 mV, with a reach of at least 40 mV both ways).

Change (bench trial on commit fecf539, not kept): the trim gain goes with I/gm
of the latch pair, and the gate of the latch tail is ``SAE``. If the high
level of ``SAE`` followed a law that cancels the pair's drift over supply,
temperature and process, the step could hold still. To test this, the slice's
``sae`` buffers in the trimcurve deck were fed from an ideal behavioural
source instead of VDD::

   V(sae) = V_TN + A - B (Tk / 378.15 K)^P (VDD - 1.8 V) + T (temperature - 27 C)

V_TN is the gate voltage of a diode-connected copy of the latch tail
(1/0.15 um) at 100 nA, and Tk is the absolute temperature. The level and the
charge of the ``sae`` buffers come from that ideal source. No circuit of the
macro makes this level, and the change to the deck was never committed. Every
other part of the deck, the extracted slice included, is that of commit
fecf539.

Each law was run with ``signoff sim signoff/bazot.toml trimcurve`` (bisection
to 0.1 mV) at the five locked corners and at five crossings inside the
specified range (1.62 to 1.98 V, -40 to 105 C). Every run decided at all
sixteen codes.

Result, largest step in mV with the least reach in parentheses, misses in
bold. The law is given as A (V), B, T (V/K), P, with P 0 when left out:

.. list-table:: Locked corners
   :header-rows: 1

   * - Law
     - tt
     - ss_hot
     - ff_hot
     - fs_hot
     - sf_cold
   * - VDD (as built)
     - **7.13** (53.2)
     - 5.96 (44.5)
     - **8.11** (60.1)
     - 5.66 (42.0)
     - **6.64** (49.2)
   * - 0.7, 0, 0
     - 5.86 (43.1)
     - 5.18 (**38.6**)
     - 5.96 (44.0)
     - 4.98 (**36.6**)
     - 5.86 (43.2)
   * - 0.8, 0, 0
     - **6.15** (45.8)
     - 5.47 (40.6)
     - **6.35** (47.0)
     - 5.18 (**38.5**)
     - **6.15** (45.5)
   * - 0.7, 0.8, 0
     - 5.86 (43.1)
     - 5.57 (41.3)
     - 5.27 (**39.1**)
     - 5.27 (**39.3**)
     - **6.25** (46.2)
   * - 0.7, 0.4, 0.002
     - 5.86 (43.1)
     - 5.76 (42.5)
     - **6.25** (46.5)
     - 5.47 (40.5)
     - 5.57 (41.0)
   * - 0.7, 0.6, 0.002
     - 5.86 (43.1)
     - 5.76 (43.0)
     - **6.15** (45.5)
     - 5.57 (41.0)
     - 5.76 (42.4)
   * - 0.7, 0.8, 0.002
     - 5.86 (43.1)
     - 5.86 (43.4)
     - 5.96 (44.4)
     - 5.57 (41.4)
     - 5.86 (43.5)
   * - 0.7, 0.8, 0.002, 2
     - 5.86 (43.1)
     - 5.86 (43.4)
     - 5.96 (44.4)
     - 5.57 (41.4)
     - 5.37 (40.1)

.. list-table:: Crossings (corner, supply, temperature)
   :header-rows: 1

   * - Law
     - tt, 1.98 V, -40 C
     - ff, 1.62 V, -40 C
     - ss, 1.98 V, 105 C
     - fs, 1.98 V, -40 C
     - sf, 1.98 V, 105 C
   * - VDD (as built)
     - **8.01** (59.2)
     - **6.35** (47.2)
     - **7.62** (56.8)
     - **7.42** (55.3)
     - **8.59** (63.8)
   * - 0.7, 0, 0
     - **6.15** (45.6)
     - 5.66 (41.9)
     - 5.66 (42.0)
     - 5.76 (43.1)
     - **6.25** (46.5)
   * - 0.7, 0.8, 0.002
     - 4.69 (**34.8**)
     - 5.66 (42.1)
     - 5.76 (42.4)
     - 4.49 (**33.4**)
     - **6.35** (47.0)
   * - 0.7, 0.8, 0.002, 2
     - 5.27 (**38.8**)
     - 5.37 (**39.99**)
     - 5.76 (42.4)
     - 4.98 (**36.9**)
     - **6.35** (47.0)

The crossings are ``--corner tt --at vdd=1.98 --at temp=-40``, ``--corner
ff_hot --at vdd=1.62 --at temp=-40``, ``--corner ss_hot --at vdd=1.98``,
``--corner fs_hot --at vdd=1.98 --at temp=-40`` and ``--corner sf_cold --at
vdd=1.98 --at temp=105``. The as-built figures at the locked corners equal
those of the run of ``.ci/run`` on commit 309e300.

Why the row stays out of reach:

- Two laws meet the step and the reach at all five locked corners: 0.7, 0.8,
  0.002 (5.57 to 5.96 mV) and the same law with P = 2 (5.37 to 5.96 mV). Both
  miss inside the specified range. The first leaves 33.4 mV of reach at fs,
  1.98 V and -40 C and gives a step of 6.35 mV at sf, 1.98 V and 105 C. The
  second misses at four of the five crossings. A level fitted to the locked
  corners would pass sign-off and fail where the chip runs.
- The supply term that the hot corners need (B = 0.8) takes the level too low
  at 1.98 V and -40 C. Scaling it with the square of absolute temperature
  (B about 0.30 at -40 C) lifted the reach there only to 38.8 mV (tt) and
  36.9 mV (fs), and took ff at 1.62 V and -40 C below 40 mV.
- The step also follows the PMOS corner, which V_TN, an NMOS copy, does not
  see. At 1.98 V and 105 C both laws give 5.96 mV at ff and 6.35 mV at sf,
  and 5.76 mV at ss, a spread of 1.10 from process alone against the 1.125
  that the row allows for everything.
- A law that holds over the whole range would have to follow supply,
  temperature and both device corners, from a reference that the macro does
  not have, and a real source would also have to drive the ``SAE`` line of
  all sixteen columns. The read power row leaves 4 uW for all of it
  (0.996 mW against 1.0 mW at tt, in the run of ``.ci/run`` on commit
  309e300).

The sense enable level is therefore not pursued in the macro, and the row
stays unmet with the as-built figures.
