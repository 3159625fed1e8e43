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
- **The march ran 27 min at sf_cold.** About nine Newton iterations per
  time point at -40 C (six at tt) and 15 to 19 ms per iteration, nearly all of
  it device evaluation, made the march 16 min at tt and 27 min at sf_cold with
  five runs side by side. An 80 ns slice at sf_cold took 155 s of analysis.
  ngspice's device bypass (``.option bypass=1``), which keeps the last
  evaluation of a device whose terminals have not moved, cut that to 129 s,
  and a 60-stage kit inverter chain gave the same edges within 1 ps with it.
  Every whole-macro deck now sets it. Twice the default ``reltol`` with steps
  of up to 1 ns cut the slice to 105 s, but the march then lost whole cycles
  at tt, because single 0.2 ns steps crossed the clock edge and the start
  pulse. The macro decks therefore keep the default tolerances. With bypass
  the march took 926 s of one core alone at sf_cold (``signoff sim`` on commit
  875e9b8), still above the 15 min budget, and 618 to 688 s at the other
  corners in the full signoff run.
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
- **A compatibility mode did not save memory here.** A deck of 400 kit NMOS
  instances held 419 MB in plain ngspice and 331 MB with
  ``set ngbehavior=hs`` or ``hsa``. signoff's own start-up file already sets
  ``ngbehavior=hsa``, so an extra ``set ngbehavior=hs`` in ``[spice] init``
  left the access testbench at tt at 4.17 GB and every figure to the last
  digit (``signoff sim`` of the access testbench at tt with and without the
  line, commit fecf539). We do not set it.
- **Sixteen slices in one deck ran slower than sixteen decks.** trimcurve
  fires the sixteen codes of a bisection step one deck each. Putting all
  sixteen in one deck took trimcurve at tt from 179 s to 214 s and from
  0.15 to 2.1 GB, because loading sixteen extracted slices took 8 s and the
  common time step slowed the analysis from 0.28 s a slice to 11 s a deck.
  trimcurve keeps one slice a deck.
- **``make`` failed on a fresh clone.** The default target netlisted the
  schematics and ran the march, but the macro testbenches extract the drawn
  slice, and nothing drew it (``signoff sim`` stopped on the missing
  ``build/layout/colslice.gds``). The default target now depends on the
  layout, and ``tests/make.test`` checks in a dry run that every layout a
  configuration names is drawn before the first testbench.
- **The flow stopped when make test ran in parallel.** With the three sign-off
  configurations side by side (``make -j``), the stock flow's own Makefile
  inherited the job server and stopped on a missing
  ``2_1_floorplan.sdc`` after 17 s of the first fresh-clone ``.ci/run`` on
  commit 4adbb50. The flow is now started with ``-j 1``, and the slice and bit
  cell configurations still run beside it.
- **A waveform appeared at the project's root.** The model testbench runs the
  access deck, whose waveform for the datasheet is written to the working
  folder, and it started ngspice from the root. The model testbench now
  starts ngspice in its run folder, and files of run output at the root are
  ignored by git.
- **The slice's fingers were over a third of a macro run's devices.** Magic
  writes each finger of a multi-finger device as an instance of its own, and
  every instance of the kit's transistor subcircuit costs about 0.75 MB in
  ngspice. The extracted slice had 132 instances for the 56 devices of its
  schematic. The access testbench, whose bitline load probe is a seventeenth
  column, held 2,244 of them among its 6,078 kit instances. The macro
  testbenches now simulate ``build/extracted/colslice_merged.spice``, which
  ``scripts/merge_fingers.tcl`` writes from signoff's own extraction of the
  slice and which signoff/bazot.toml gives as the slice's ``extracted``
  netlist. signoff/colslice.toml still judges Magic's netlist. The merged
  slice has 66 instances, which takes the access testbench to 4,956 kit
  instances and its peak memory from 4.38 to 3.49 GB.

Fingers of one model with the same gate, bulk, w and l, whose drain and source
are the same two nets in either order, become one instance with ``m=n`` and
``mult=n`` for n fingers. Net names are kept, and capacitors and all other
lines are copied unchanged.

- ``m`` multiplies the current, the capacitances and the junctions of the
  device inside the kit's subcircuit. In ngspice 45 an ``m=3`` instance of
  nfet_01v8, pfet_01v8 and pfet_01v8_hvt drew exactly three times the drain
  current and junction capacitance of ``m=1``. Its copies share one mismatch
  draw, however, with the sigma of a single finger.
- The kit's subcircuits use ``mult`` for nothing but their threshold
  mismatch, which they divide by sqrt(l w mult). With both, the one draw has
  the sigma of the mean of n independent fingers. For 300 instances of a
  0.42/0.15 nfet_01v8 at tt_mm the threshold shift had a sigma of 52.8 mV with
  ``m=1``, 56.0 mV with ``m=3`` alone and 30.0 mV with ``m=3 mult=3``.
- ad, as, pd and ps are the fingers' means, taken after a finger that faces
  the other way is turned, so m times each is the junction on each net.
- BSIM4 subtracts the gate edge from each finger's perimeter and sets a
  negative rest to zero. Magic gives a diffusion strip that several fingers
  share to one of them, and zero area and perimeter to the others, so a plain
  mean would have taken 2.9 um of sidewall off CT3 and CB3 and 2.0 um off
  TAIL. A finger with a side shorter than w is therefore merged only with
  fingers that have the same short side. That leaves 66 instances instead of
  58, and every net keeps its sidewall.

The script stops with an error on a netlist without a subcircuit, a device
line it can't read, a model whose use of ``mult`` was not checked, or fingers
that disagree on a size. tests/merge.test also simulates merged and unmerged
fingers side by side, whose currents and admittance at 100 MHz agree within a
millionth.

Every figure that we compared came out the same, apart from the mismatch
samples, which draw differently. Before is commit 6bbc5dd, after is the same
commit with the merged slice, each run as ``/usr/bin/time -f "%e s %M KB"
signoff sim signoff/bazot.toml BENCH -j 1 --corner C --out
build/signoff/NAME``, with ``--samples 4`` or ``--samples 30`` for trim. The
sigma of the untrimmed offset differed by a quarter over 30 samples, so we
ran 100 (``-j 2 --samples 100``), where it agrees within 2 %.

.. list-table:: Figures before and after the merge
   :header-rows: 1

   * - Bench and corner
     - Figure
     - Before
     - After
   * - access, tt
     - access_ns, split_mv, read_bitline_pct, bl_cap_ff
     - 1.648504, 321.726, 20.286, 21.515
     - 1.648532, 321.750, 20.297, 21.514
   * - trimcurve, tt
     - offset per code, reach down and up, step_max_mv, offset_mid_mv
     - -53.271 to 53.174, 53.174 and 53.271, 7.129, -0.049
     - the same at every code
   * - trimcurve, fs_hot
     - offset per code, reach down and up, step_max_mv, offset_mid_mv
     - -42.139 to 42.041, 42.041 and 42.139, 5.664, 0.000
     - the same at every code
   * - decision, tt
     - decision_ns, split_mv, bitline_least_mv
     - 0.45117, 52.488, 1593.6
     - the same
   * - decision, sf_cold
     - decision_ns, split_mv, bitline_least_mv
     - 0.52633, 51.17, 1225.7
     - the same
   * - trim, tt, samples 1 to 4
     - offset_untrimmed_mv
     - 2.930, 2.930, 13.477, -8.398
     - 2.930, -11.523, 2.539, -3.711
   * - trim, tt, samples 1 to 4
     - offset_trimmed_mv
     - 2.930, 2.930, -0.586, -1.367
     - 2.930, 2.539, 2.539, 3.320
   * - trim, tt, 30 samples
     - offset_untrimmed_mv, sigma and range
     - 8.59, -12.305 to 18.945
     - 6.62, -11.914 to 16.992
   * - trim, tt, 30 samples
     - offset_trimmed_mv, range
     - -3.320 to 2.930
     - -3.320 to 3.320
   * - trim, tt, 100 samples
     - offset_untrimmed_mv, sigma and range
     - 7.69, -16.211 to 18.945
     - 7.79, -16.992 to 21.680
   * - trim, tt, 100 samples
     - offset_trimmed_mv, range
     - -3.320 to 3.320
     - -3.320 to 3.320

.. list-table:: Wall time and peak memory of the same runs (shared 8-core machine, other work running)
   :header-rows: 1

   * - Run
     - Before
     - After
   * - access, tt
     - 145 s, 4.38 GB
     - 126 s, 3.49 GB
   * - trimcurve, tt
     - 169 s, 151 MB
     - 100 s, 110 MB
   * - trimcurve, fs_hot
     - 163 s, 151 MB
     - 103 s, 110 MB
   * - decision, tt
     - 11.1 s, 228 MB
     - 9.6 s, 176 MB
   * - decision, sf_cold
     - 8.6 s, 228 MB
     - 7.1 s, 176 MB
   * - trim, tt, 4 samples
     - 91 s, 151 MB
     - 49 s, 110 MB
   * - trim, tt, 30 samples
     - 597 s, 151 MB
     - 467 s, 110 MB
   * - trim, tt, 100 samples, two jobs
     - 1139 s, 151 MB
     - 741 s, 111 MB

Column slice
------------

- **Trim steps were uneven.** With one kit inv_1 on every code line, the most
  significant line bounced as the latch fired, and the step from 0111 to 1000
  was 3.0 mV against 7.2 mV elsewhere. The code line drivers now scale with the
  bit weight.
- **The latch nodes reset slowly.** With reset devices of 1 um the latch node
  took 0.77 ns at ss_hot to come within 20 mV of VDDP. They are 2 um now, and
  the fixed node load was cut to keep the trim step.
- **The decision testbench found 33 mV instead of 50 mV.** Moving ``ISO_B`` to
  the time at which the split reached 50 mV in a first run also moved the
  wordline drop, which changed how the bitlines developed. The testbench now
  takes at most six secant steps on the enable time and accepts a split of 50
  to 53 mV at ``SAE``.
- **The slice was a quarter of the macro's devices.** Its kit inverters on the
  code lines held 124 transistors a slice. They are single devices of the same
  drive now. The reach at fs_hot then fell to 39.6 mV, and the fixed node load
  was shortened from 0.83 um to 0.72 um, which gives 42.8 mV (trimcurve at
  fs_hot).
- **Near its switching point the latch stays balanced for over a nanosecond.**
  Within about 0.1 mV of the offset both latch nodes sit near 0.7 V at tt and
  both outputs rise towards 1.7 V. The offset search samples the outputs 3 ns
  after ``SAE`` and retries once at 12 ns, and a firing that is still undecided
  fails the testbench rather than counting as either value.

- **The latch took 18 ns to decide at sf_cold.** ``make trim-corners`` on
  commit 6b4a742 lost 2 of the 30 samples at sf_cold, and trimcurve with its
  0.1 mV bisection lost the nominal slice at code 0100. Within a fraction of a
  millivolt of the switching point both latch nodes fell to about 0.58 V in
  0.5 ns and stayed there, both outputs rose, and the latch separated only
  18 ns after ``SAE``. At that common mode the slow PMOS at -40 C barely
  conducts and the NMOS pair is in weak inversion, so the regeneration time
  constant on the 60 to 90 fF nodes is several nanoseconds. Pull-ups of
  2/0.3 um did not cure it and cost 2.4 mV of reach at fs_hot. Pull-ups of
  1/0.15 um have twice the gain for half the gate load. With them trimcurve
  decides at every code at sf_cold (reach 46.7 mV, step 6.35 mV), the reach at
  fs_hot is 42.4 mV, and the trim testbench decides in all 60 samples at
  sf_cold and tt (after the search -3.32 to 2.93 mV).

Drawn slice
-----------

The slice is 5.0 um wide and 57.35 um tall. From the array edge it holds the
precharge and equalizer, the write driver, the isolation pair with the latch
node reset, the latch (equalizer, tail reset, pull-ups, pair, tail node load,
tail), the fixed load, the trim units and the code buffers. The pair and the
pull-ups are each one six-finger device, drawn AABB with a dummy at each end,
so SL and SLB each own one drain strip of the same size. A common-centroid
ABBA row would give one node an extra strip, and a two-row common centroid
made SL and SLB cross inside the latch, which did not fit the 0.59 um finger
pitch. Each bit's trim units are one device per latch node, the SLB side a
mirror image of the SL side. BL and BLB run straight through on metal 2, the
control lines are full-width metal 3 lines, and D, Q and QB leave at the far
edge on metal 4.

- **The extracted wiring took the trim reach at fs_hot to 32.5 mV.** About
  9.5 fF of wiring landed on each latch node, half of it fringe at the gate
  contacts of the generated devices and most of the rest the SL and SLB
  lines, which diluted the trim gain by about a quarter (trimcurve at fs_hot on
  the extracted slice, fixed load 2/0.72 um). The fixed load now has a length
  of 0.3 um, which gives 42.0 mV at fs_hot. A length of 0.15 um gave 46.0 mV
  but a step of 6.25 mV at fs_hot and a DRC error.
- **The extracted slice had -0.78 mV of systematic offset.** Device by device
  both halves were identical, and replacing every SL and SLB coupling by the
  mean of it and its mirror gave 0.000 mV, so the wiring was the cause. The
  largest part (0.55 mV) was the cross-coupling run of SLB, which passed
  0.17 um above the pair's middle tail strip while SL did not; TAIL swings by
  the full supply as the latch fires. The cross-coupling now runs above the
  pull-ups, where only supply lines are near, and the SL-side code exits
  mirror the SLB side. SL and SLB couple to TAIL within 0.0004 fF, to SAE
  within 0.0003 fF, and their totals are 9.495 and 9.492 fF. The offset at mid
  trim is -0.039 mV at tt.
- **Read power rose from 0.865 to 1.032 mW.** The power testbench at tt on
  the extracted slice missed the 1.0 mW row. Taking the wiring of one net at a
  time out of the extracted netlist showed what it costs: SL and SLB 51 uW,
  Q and QB 39 uW, PRE_B 36 uW and TAIL 19 uW. Q and QB run 43 um on metal 4
  from the output inverters in the latch rows to the far edge, and PRE_B joins
  three rows. Shortening the two lower PRE_B lines to local pieces took PRE_B
  from 9.4 to 8.3 fF and the read power to 1.030 mW. Even with all of the
  PRE_B, Q and QB wiring removed the testbench gives about 0.957 mW.
  A copy of the power testbench at tt with a 0 V source in each block's supply
  (commit 26b5dab) split the 1.030 mW into 514 uW in the slices, 373 uW in the
  control block, 102 uW in the output latches with their loads, 29 uW in the
  decoder and 12 uW in the rest. Most of the control block's share is the
  PRE_B, ISO_B and SAE lines, but it also clocked the 16 data latches in every
  cycle. They now stay closed while WE is low, which saved 24 uW, and the
  wordline stop below saved another 17 uW. The power testbench now gives
  0.989 mW (signoff run on commit 6820622).

Trim step over the corners
--------------------------

The specification needs a step of at most 6.0 mV and a reach of 40 mV, so the
step may move by only 12.5 % over the corners. A load-imbalance trim changes
the offset by roughly (dC/C)(I/gm) of the latch pair, and I/gm follows the
supply much more than process or temperature (5.8, 7.2 and 9.0 mV at 1.62,
1.80 and 1.98 V in attempt 1). The attempts, each measured by bisection of the
input split on the slice schematic without mismatch:

.. list-table:: Trim step in mV (least to largest over the fifteen steps)
   :header-rows: 1

   * - Attempt
     - tt
     - ss_hot
     - ff_hot
     - fs_hot
     - sf_cold
     - Spread
   * - 1. Plain imbalance, tail 4/0.15, pair 2/0.3, load to VSS
     - 7.03-7.32
     - 5.74-5.98
     - 8.79-9.08
     - 5.68-5.86
     - 5.57-5.74
     - 1.63
   * - 2. Pair overdrive held low by a weak tail (1/0.15, pair 4/0.3)
     - 4.10
     - 3.34
     - 5.16-5.21
     - 3.22-3.28
     - 3.52-3.57
     - 1.62
   * - 3. Units as overlap capacitors kicked by NOR2(SAE_B, code)
     - 2.17-2.87
     - 1.58-2.23
     - 5.16-5.86
     - 2.52-3.05
     - 0.47-0.82
     - over 7
   * - 4. Weak tail, part of the node load bootstrapped to the tail
     - 6.62-6.68
     - 5.57-5.63
     - 8.03-8.09
     - 5.45-5.51
     - 5.92-5.98
     - 1.48

Attempt 4 is kept, with a larger fixed load on both latch nodes that lifts
the reach at fs_hot above 40 mV. As built, the trimcurve testbench (bisection
resolution 0.39 mV) gives a largest step of 7.03, 5.86, 8.59, 5.86 and
6.25 mV at tt, ss_hot, ff_hot, fs_hot and sf_cold, a spread of 1.47, in the
signoff run on commit 875e9b8. On the extracted slice, with the bisection at
0.1 mV, the run of ``.ci/run`` on commit f2bbe83 gives 7.13, 5.96, 8.11, 5.66
and 6.64 mV, a spread of 1.43. In attempt 3 the kick came late through the NOR's series
PMOS at sf_cold. Every attempt leaves the spread near the supply ratio, so we
expect the row to need a tail current that does not follow the supply, such as
a bias from a replica of the latch pair. That block would be gated by ``SAE``
and would need its own start-up row. The trim step row stays open with its best
figure.

The row is out of reach after four recorded attempts, the records Trim step,
attempt 2 to 5. Attempts 2 to 4 are the rows above. Attempt 5 fed the slice's
``sae`` buffers in the trimcurve deck from an ideal level that follows supply,
temperature and an NMOS copy of the tail. The laws that met the row at the
five locked corners missed it at crossings inside the specified range, such as
fs at 1.98 V and -40 C, and no such level was built into the macro.

Offset measurement and trim search
----------------------------------

- **A 20 ps step moved the offset by 1.3 mV.** At the default ``reltol`` the
  switching point at code 4 (tt) came out at -23.24 mV against -21.90 mV with a
  5 ps or 2 ps step. The slice decks of the offset search run with
  ``reltol=1e-4``, which gives -21.85 mV at 20 ps.
- **The end-of-range check flagged every column at 1111.** With ``HALF`` high
  the refire at 1111 repeats the last trial. The refire runs with ``HALF`` low,
  so ``CAL_FAIL`` means an offset beyond that of the end code, the same
  definition as the reach figures. The trim controller must drop ``HALF`` for
  this refire.
- **The log reader let a plain error line through.** In a Tcl regular
  expression ``\b`` is a backspace. The reader uses ``\y``, and a test case
  holds such a line.
- **Both latch nodes settled low at sf_cold.** With the first slice, at code
  1111 and a 40.6 mV split, both latch nodes settled near 0.58 V and the outputs
  never separated, so trimcurve gave no figures there. With the slice of
  attempt 4, trimcurve at sf_cold decides at every code.

Periphery
---------

- **No cycle started.** A start pulse of five inverters (about 0.1 ns) was
  shorter than the set time of the cycle latch with its fanout. The pulse is an
  inverter and a kit delay cell now, and the slow fanout hangs on a buffer
  (``RUNX``) instead of the latch node.
- **The isolation switches closed for only about 60 ps.** The replica
  wordline rose 260 ps before the array wordline, the replica tripped within
  150 ps, and ``ISO_B`` came from a slow three-input NOR. The replica wordline
  now has as many stages as the wordline path and carries 32 gates like a
  wordline, and ``ISO_B`` comes from the cycle latch through a NAND2 and NOR2.
- **CLK to WLEN took 0.45 ns at ss_hot.** A NAND3 and a kit inv_4 drove about
  100 fF. The firing mode was folded into the trip, and a NAND2 drives an own
  P 8 / N 4 stage, which gives 0.38 ns.
- **Kit inv_12 drivers gave 300 ps edges on ISO_B at ss_hot.** The slice
  lines are driven by own standard-threshold stages.
- **The replica load made a 500 mV split.** With 33 to 50 fF added on the
  replica bitline, the latch split at ``SAE`` was 450 to 550 mV and the trip
  0.68 ns at ss_hot. The load was removed and the replica has six cells. The
  split is now set mostly by the gate delay from trip to ``SAE``, 222 to 444 mV
  over the corners in the control testbench, so the replica tracks the cell
  current only weakly. It stays above the 100 mV target.
- **The write wordline had 150 ps of margin at fs_hot, and WEN fell before
  the wordline.** Writes now hold the wordline one delay cell past the trip,
  and ``WEN`` then followed ``WLEN`` two gates late, which left 0.31 ns or more.
- **Writes of a 0 over a 1 failed at sf_cold.** The march testbench read 120
  bits wrong at sf_cold, every one a 1 that should have been overwritten by a
  0. ``WEN`` followed ``WLEN`` and rose 0.3 ns after the wordline. In that
  time the cell, with fast NMOS at -40 C, pulled the bitline on its 0 side
  from 1.62 V to 0.25 V. When ``WEN`` opened, that bitline dragged the write
  driver's high side (held by a 1 um PMOS) down, the second driver inverter
  flipped, and the driver wrote a 1. ``WEN`` now starts from the cycle latch
  with as many stages as the wordline, so both bitlines are driven when the
  row opens, and a delay cell on the trip holds it until after the wordline
  falls. A short write-over sequence at sf_cold then read back without error.
- **Larger ISO_B and SAE drivers broke the read.** At 28/14 um their gates
  starved the NOR2 pre-driver, ``ISO_B`` closed late and the split fell to
  85 mV at ss_hot. Only ``PRE_B`` (about 290 fF) got a tapered stage.
- **A clamp cannot hold a driven row.** With ``CLAMP`` high and the decoder
  driving a row, the wordline sits at 0.84 to 1.10 V. The sequencer therefore
  holds control in reset (``RST_B`` low, so ``WLEN`` stays low) until VDDP is
  sensed up.

- **The wordline outlived the sensing.** In a read the wordline stayed up
  0.36 to 0.53 ns after ``ISO_B`` rose, and one bitline of every column fell
  to 0 V (the access testbench at tt printed ``read_bitline_pct`` -1.1 %). The
  trip reached ``WLEN`` through the write-hold multiplexer, a NOR2 and a
  NAND2. Reads now stop ``WLEN`` from the trip through one NAND2 into a NAND3,
  which drops the wordline 0.13 ns earlier (half supply at 51.12 against
  51.25 ns in the access testbench at tt). That is still far from the half-supply target.
  With 16 cells and about 20 fF a bitline falls at about 3 V/ns at tt, it is
  already at 0.97 V when ``ISO_B`` rises three gates after the trip, and the
  wordline needs at least five more gates (``WLEN``, the row NAND and the
  wordline driver) to fall. The lowest bitline in a read was 2.7 % of the
  supply at tt.

  Two more attempts followed, each with its own record (Read bitline,
  attempt 2 and 3). A skewed replica detector, meant to trip earlier, failed
  at sf_cold: the trip came before ``ISO_B`` had fallen, ``ISO_B`` reached
  only 0.46 V and the split at ``SAE`` fell from 243 to 59 mV, so it was not
  kept. In the third attempt the replica bitline drives the gate of
  ``WLEN_B`` itself, in parallel with ``WR`` so that writes keep the delayed
  trip through ``TRIPW``. The lowest bitline rose to between -3.4 %
  (sf_cold) and 43.4 % (fs_hot) of the supply. At sf_cold a bitline crosses
  half supply 195 ps after its wordline rises, while the wordline stays up
  690 ps, so the row is out of reach for this control path and stays open
  with its best figures.
- **The march failed at a 5 ns cycle.** Run at 5 ns to shorten it, the march
  read 64 bits wrong at sf_cold (0 at ss_hot): in every odd word bits 0, 4, 8
  and 12, exactly those that differ from the word before, kept the previous
  word's value. The inputs change half a cycle before the edge, and at sf_cold
  the cycle before still holds the input latches closed. The march at 5.5 and
  6 ns read back without error at sf_cold. It now runs at 6 ns and took
  11.5 min at sf_cold on the schematic slice with four other whole-macro runs
  on the machine. With the extracted slice it took 895 s on one core
  (``signoff sim`` on commit f2bbe83) and 903 s inside CI, on the 15 min
  budget. On commit 6820622 it took 849 s inside CI and 901 s in a signoff run
  with five jobs, and 891 s inside CI on commit 8651de7.
- **The passive corners did not reach the wire loads.** signoff's res and
  cap corners select the PDK's resistor and capacitor model parameters, and
  every estimated wire load was a plain capacitor, so ss devices with low R and
  C gave the same figures as ss_hot to every digit. The estimated loads now
  scale with the PDK's metal capacitor corner factor ``cvpp_cor`` (0.862,
  1.0 and 1.136 at low, typical and high), in CI's corners too.
- **The first edge after READY was refused at sf_cold.** READY at the pin
  was the net that the control ANDs with the request into its go latch, so an
  edge started a cycle only once READY had passed that gate and the latch
  before the latch closed. At sf_cold an edge 0.25 ns after READY was refused
  and DOUT kept the word read before power-down (``wake_edge``, 16 wrong bits,
  ``signoff sim`` on commit a5e442e), although the datasheet and the model
  promise a cycle on every edge that finds READY high. Edges 0.41 and 0.46 ns
  after READY were taken. The wake-phase runs had been made only at tt, where
  an edge 0.15 ns after READY was taken. The sequencer's grant now drives the
  control alone, and READY at the pin is an always-open copy of the go gate
  and latch in the control (``ARMED``), brought to VDD through an isolation
  cell and blocked with the grant on the sampling edge. On commit fb358ba the
  same testbench read the word at all five corners with the edge 0.26 to
  0.27 ns after READY. READY now comes 0.4 to 0.9 ns later, 5.57 ns after
  SLEEP at sf_cold. The control also takes edges up to 0.14 ns before READY,
  so the wake testbench's edge 0.1 ns before READY no longer gave the worst
  phase. That testbench now requests its read a full period after READY,
  17.9 ns after SLEEP at sf_cold in the run of ``.ci/run`` on commit d35a956.
- **Moving SLEEP moved READY.** The wake testbench placed its clock edge
  after a first run had found READY by moving SLEEP. READY then came up to
  0.18 ns earlier or later, because the clock's edges during wake fell
  elsewhere, and edges aimed 0.35 ns after READY came 0.17 to 0.41 ns after
  it at sf_cold. The wake testbenches now keep SLEEP where it was and move
  only the first rising edge after it, so nothing changes before that edge.

Bit cell
--------

The bitcell testbench measures one cell instance, so each mismatch sample
draws its own six devices. The read margin is the smaller lobe of the
butterfly with the wordline and both bitlines at VDD. One cell node is forced
through 1 mOhm to the other node plus a swept skew, which puts both half-cell
curves on one grid along the diagonal, and half the largest difference of
T + TB inside a lobe is the side of its largest square. The write trip is the
highest bitline level at which the cell still flips with the other bitline at
VDD, the lower of the BL and BLB sides. On three trial cells the read margin
agreed within 0.01 mV with a direct search for the largest square on
separately swept curves, and a cell with a single crossing stopped the
testbench with an error.

.. list-table:: Bit cell margins in mV (``signoff sim`` of the bitcell testbench, 30 samples at each corner, on the redrawn cell)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_hot
     - fs_hot
     - sf_cold
   * - Read margin, least of 30 samples
     - 318.5
     - 293.9
     - 273.5
     - 324.3
     - 244.3
   * - Read margin, no mismatch
     - 399.4
     - 374.8
     - 356.6
     - 411.2
     - 312.0
   * - Write trip, least of 30 samples
     - 616.3
     - 469.3
     - 760.1
     - 367.6
     - 646.7
   * - Write trip, no mismatch
     - 690.1
     - 540.9
     - 837.3
     - 445.8
     - 727.4

- **A DC sweep lost the stored state.** With a 1 on T and BLB swept up from
  0 V, ngspice's DC sweep left the stored state at 0.69 V and settled on the
  metastable point. A transient ramp over the same range held the 1, so the
  testbench measures the write trip in a transient, with each bitline ramped
  from VDD to 0 V over 10 us. At tt it gives 690.5 mV against a static trip
  between 690.5 and 691.0 mV found from butterflies at fixed bitline levels.
- **The read butterfly has a stable middle point at sf_cold.** Without
  mismatch the half-cell curves cross five times, at T = 0.157, 0.623, 0.747,
  0.864 and 1.620 V, with two inner lobes of about 2 mV. The testbench takes
  the lobes next to the stored states (312.0 mV) and prints a note. None of
  the 150 mismatch samples showed the middle state.
- **Writes stopped half-way at sf_cold.** In two of the 30 mismatch samples
  the write first fell into an intermediate state (T 0.70 V and TB 0.68 V with
  BL at 0.73 V in one of them) and flipped only at 0.659 V. Counting the first
  crossing of T and TB would have given 732 mV. A write now counts once T and
  TB are half the supply apart the other way.

Drawn bit cell and array
------------------------

The bit cell is 5.0 um wide and 2.54 um tall, drawn by painting diffusion,
poly, contacts and wires in Magic. The NMOS sit along the VSS rail and the
pull-ups along the VDD rail, and rows are mirrored in pairs so that each rail
and its taps serve two rows. Each half has its pull-down and access device in
one diffusion under its bitline, with the storage node contacted between the
two gates. All gates are horizontal poly. The pull-down and pull-up gates of
each inverter are contacted near the middle of the cell and joined by local
interconnect, and each storage node reaches the other inverter's gate line on
metal 1. The wordline poly runs the full width with one contact to its metal 3
strap in every cell. Substrate and well taps sit at the column edges on both
rails, so no diffusion is more than 1.5 um from a tap. BL and BLB run
straight through on metal 2 at x = 1.54 and 3.46 um, VSS straps on metal 2 at
the column edges continue those of the slice tile, and a VDD strap on metal 2
in the middle of the column joins the VDD rails. The array has no metal 4.

The height is set by the pull-ups' HVT implant, which must keep 0.38 um from
the mirrored row's. Contacts on the shared rails stay 0.18 um inside the cell,
because a contact split over the cell boundary is written without its cut in
the cell alone. The array of 16 x 16 cells is 80 um x 41.14 um, including a
0.5 um gap towards the slice tile in which only the metal 2 lines continue. The
bottom row faces the tile with its VSS rail, and its n-well starts 2.07 um
above the tile's edge, where the tile's VDDP well ends.

.. list-table:: Wiring capacitance of the drawn cell and array (Magic, capacitance only, ``signoff extract signoff/bitcell.toml bitcell`` and the pex netlists of ``signoff run signoff/bitcell.toml`` on commit 4c89f39)
   :header-rows: 1

   * - Net
     - One cell (fF)
     - Whole array (fF)
     - Estimate in the levels (fF)
   * - BL, BLB
     - 0.585, 0.589
     - 9.1 (16 cells), 12.5 with the slice's part
     - 6 over the array
   * - WL
     - 1.65
     - 25.4 to 26.3 (16 cells)
     - 9
   * - T, TB
     - 1.45, 1.37
     -
     -

The access device's bitline junction is 0.111 um2 with 1.37 um of perimeter,
against 0.122 um2 and 1.42 um that the schematic's symbols write for it. The
wordline load is nearly three times the estimate in the array level, and most
of it is to VSS (1.09 fF of the 1.65 fF per cell).

.. list-table:: Bit cell margins in mV on the extracted cell (``signoff run -j 2 signoff/bitcell.toml`` on commit 4c89f39 for 30 samples, ``signoff sim`` with ``--samples 0`` for the nominal cell)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_hot
     - fs_hot
     - sf_cold
   * - Read margin, least of 30 samples
     - 341.6
     - 315.5
     - 300.7
     - 348.7
     - 259.0
   * - Read margin, no mismatch
     - 403.3
     - 376.0
     - 366.5
     - 412.0
     - 316.5
   * - Write trip, least of 30 samples
     - 555.2
     - 410.8
     - 703.7
     - 314.5
     - 591.2
   * - Write trip, no mismatch
     - 684.7
     - 536.8
     - 827.6
     - 438.6
     - 724.2

The extracted cell's devices are numbered in another order than the
schematic's, so each sample draws its mismatch differently, and the least of
30 moves by more than the nominal figures do.

- **Magic found 12 errors in the taps of the cell alone (licon.7).** Taps
  0.5 um wide left their contacts 0.065 um from one side, and Magic's rules
  need 0.12 um on two opposite sides. The taps are 0.6 um wide, still 0.31 um
  from the nearest transistor diffusion.
- **The cell passed DRC alone, the array did not.** ``signoff run
  signoff/bitcell.toml --only drc,lvs,pex`` gave 240 via.2 and 480 m2.2
  errors in the KLayout deck and 1920 met2.2 errors in Magic's rules on the
  array. The VSS strap vias sat 0.13 um from each column edge, which put the
  cuts of neighbouring columns 0.11 um apart, and the via pads of mirrored
  rows left 0.03 um notches beside the straps. The vias now sit 0.175 um in,
  and their pads reach the rail's centre line, where they merge with the
  mirrored row's.
- **Via pads notched the VSS rail.** The same run then gave 240 m1.2 errors
  (KLayout) and 960 met1.2 (Magic): the via pads stood 0.045 um above rails of
  0.3 um half-width, 0.09 um apart across the column boundary. The rails are
  0.35 um on each side of the boundary now.
- **The planted fault voided a run instead of failing the row.** With the
  pull-downs at 0.42 um, sample 28 at ff_hot flipped T at BL = 0.868 V and
  flipped back 3.6 ns later while BL was still falling. The bitcell testbench
  took that second flip for the write of TB and stopped with an error, so the
  row had no value there and the fault did not count as caught
  (``signoff run -j 2 signoff/bitcell.toml`` on commit 855b85d). The testbench
  now looks for the flip of TB from the start of the BLB sweep. The drawn
  cell's figures did not change (write trip 555.2 mV at tt before and after).
  With the fault every run now gives its figures, and the read margin row
  misses in 14 of 150 samples, down to 118.1 mV at ff_hot (the fault run of
  ``signoff run -j 2 signoff/bitcell.toml`` on commit 4c89f39).

Extracted bit cell in the macro
-------------------------------

Every macro testbench now simulates the extracted bit cell in all 256 places,
and the estimated bitline and wordline wire loads are gone from the levels.
The access testbench measures the load on a bitline and on the replica
bitline with a probe column beside the macro: a source steps the line 0.5 V
down with every row off and the slice idle, and the charge it delivers gives
the capacitance.

.. list-table:: Bitline, replica bitline and wordline loads (access testbench at tt, ``signoff sim``, commits db5fe2b and fcf84bb)
   :header-rows: 1

   * - Line
     - Estimated
     - Extracted
   * - BL wiring over sixteen cells
     - 6 fF
     - 9.36 fF (0.585 fF a cell)
   * - BL, whole load
     - 18.3 fF
     - 21.5 fF
   * - WL wiring over sixteen cells
     - 9 fF
     - 26.4 fF (1.65 fF a cell)
   * - RBL wiring
     - none
     - 9.36 fF, the BL wiring of sixteen extracted cells
   * - RBL, whole load
     - 5.2 fF
     - 14.6 fF

RBL had no wire at all before, so its load was 0.28 of a bitline's. It now
carries the wiring of sixteen extracted cells, without the PDK's capacitance
corner factor, like the extracted cells themselves, and stays at 0.68 to 0.70 of a
bitline at every corner (14.0 to 15.4 fF against 19.8 to 22.5 fF from
sf_cold to fs_hot in the run of ``.ci/run`` on commit 5e315c1).

- **The heavier wordline cost access time and read energy.** With the
  extracted cells the access testbench at tt went from 1.611 to 1.649 ns, the
  latch split at SAE from 387 to 322 mV and the lowest bitline from 14.4 to
  20.3 % of the supply. At ss_hot access went from 2.46 to 2.52 ns and the
  split from 319 to 296 mV. Read power at tt rose by about 15 uW, to
  0.9585 mW with the read energy changes below, against the 0.95 mW target.
  The wordline drivers were sized for 10 fF of wire. Their NMOS is now 3.5 um
  (was 1.5 um) and the WLB pull-up that starts the wordline's fall 1.68 um
  (was 0.84 um), so the wordline falls sooner after ``ISO_B`` and the bitline
  swings less. The lowest bitline in a read is then 41.7 % of the supply at
  tt and 50.8 % at ss_hot, read power 0.9418 mW, and access 1.70 ns at tt and
  2.62 ns at ss_hot (``signoff sim`` of the power and access testbenches on
  the circuit of commit 24515e7).
The rows moved as below between the run of ``.ci/run`` on commit 309e300 and
the one on commit 5e315c1, with the worst corner of each. The second run also
holds the read energy changes and the merged slice, so the moves are not the
bit cell's alone.

.. list-table:: Worst figure of each row, runs of .ci/run on commits 309e300 and 5e315c1
   :header-rows: 1

   * - Row
     - 309e300
     - 5e315c1
   * - Read access (ns)
     - 2.46 (ss_hot)
     - 2.62 (ss_hot)
   * - Decision in the column (ns)
     - 0.694 (ss_hot)
     - 0.695 (ss_hot)
   * - First correct read after wake (ns)
     - 16.8 (sf_cold)
     - 17.0 (sf_cold)
   * - Power-down leakage (uA)
     - 0.370
     - 0.337
   * - Read power (mW)
     - 0.996
     - 0.942
   * - Model access error (%)
     - -7.01 (sf_cold)
     - -5.56 (ss_hot)
   * - Latch split at SAE (mV)
     - 284 (fs_hot)
     - 154 (fs_hot)
   * - Latch split in the model's block deck (mV)
     - 284 (fs_hot)
     - 152 (fs_hot)
   * - Lowest bitline in a read (%)
     - -3.5 (sf_cold), 14.4 at tt
     - 1.7 (sf_cold), 41.7 at tt
   * - Lowest bitline after SAE (mV)
     - 1180 (sf_cold)
     - 1226 (sf_cold)
   * - Bit cell read margin, least of 30 (mV)
     - 244 (sf_cold, schematic)
     - 259 (sf_cold, extracted)
   * - Bit cell write trip, least of 30 (mV)
     - 368 (fs_hot, schematic)
     - 315 (fs_hot, extracted)
   * - Offset after trim at tt and ff_hot (mV)
     - -3.32 to 2.93, -3.71 to 4.10
     - -3.32 to 3.32, -4.10 to 4.10

The march, the firings, sleepcut, VDDP at wake, the trim reach and step and the
mid-trim offset did not move. The split at SAE fell most, because the
extracted wordline rises later against the replica wordline, which still
carries no wire. It keeps 54 mV above its minimum at fs_hot.

- **The slice's control lines were counted twice.** The levels carried 9 fF
  of estimated wire on PRE_B, ISO_B, SAE, WEN and HALF for their run across
  the sixteen columns, which the extracted slices already hold (8.3, 1.9, 1.6,
  1.9 and 2.6 fF a slice). The estimate now covers only the route from the
  control block to the tile's edge, about 25 um of metal 3 (5 fF).

Drawn bank
----------

The row decoder, the replica column and the output latch row are drawn in
the bank's own frame, whose origin is the slice tile's lower-left corner, so
``layout/bank.tcl`` places each at the origin, draws the code lines and D
through the latch row, joins the replica's precharge gate to the tile's
``PRE_B`` line and labels the ports. signoff/bank.toml checks the three
leaves, the bit cell, the slice and the bank for DRC and LVS, and runs one row
on each leaf at the five corners with extracted bit cells and slice.

- **Row decoder** (``layout/rowdec.tcl``, x -29.95 to -5 with its straps to
  x = 0). Painted devices, one row NAND3, driver and clamp per 2.54 um row,
  mirrored in pairs like the array. The NAND's NMOS stack keeps its 1.26 um
  gates along the row, because fingers of that width do not fit under the
  row's well and a folded stack would leave its inner nodes apart. The
  predecoders and address inverters sit in five rows below the array. The
  driver's output runs on metal 3 across the replica column into the array's
  strap.
- **Replica column** (``layout/replica.tcl``, x -5 to 0). Each replica cell
  is a flattened copy of the bit cell with the pull-ups, the well and the BLB
  pull-down erased, so RBL keeps the bit cell's junction (0.111 um2 a cell)
  and neighbours. RBL carries 0.560 fF of wire a cell against 0.585 fF on a
  bitline, because the BLB node that a bitline couples to is gone. The old VDD
  strap track carries RWL, with a poly contact in every cell, and the
  precharge PMOS sits at the foot in a VDDP well that joins the tile's.
- **Output latch row** (``layout/doutlatch.tcl``, 5.0 x 8.64 um a latch).
  Three flipped rows of kit cells with a tap in each. Magic 8.3.629 kept only
  the first rectangle of an implant drawn as a multi-rectangle mask hint, and
  which layer lost its rectangles changed between runs, so each edge gap is a
  small cell of one rectangle per layer.

The drawn RWL line added 15 fF to the 16 fF that the control was timed with
(the access testbench's probes: RWL 31.0 to 32.4 fF, WL 37.1 to 38.8 fF), which
fired the trip later and raised the split at ``SAE``. The control's RWL driver
went from inv_4 to inv_8 with an inv_2 ahead of it. The ratio of RBL to BL
stayed at 0.70 to 0.73 (0.68 to 0.71 timed), so no further retiming was needed.

The first cut of the decoder kept the schematic's 3.0 um driver PMOS and missed
the wordline row at ss_hot (0.453 ns) and sf_cold (0.466 ns), and already missed
it as a schematic with extracted bit cells (0.419 and 0.413 ns). The extracted
row of cells is 38.5 fF, about 2.3 fF of strap and the driver's own junctions.
Moving the NAND PMOS beside the driver cut WLEN's wire from 42.9 to 29.5 fF
(0.483 to 0.466 ns at sf_cold). The driver PMOS went to 4.8 um in eight fingers
(4.2 um gave 0.358 and 0.335 ns as a schematic, 4.8 um 0.341 and 0.313 ns),
and the row now reads 0.379 ns at ss_hot. A wider driver NMOS (5.0 um) did not
help the fall (0.153 against 0.160 ns at tt), which the NAND's WLEN pull-up sets.

Bank in the macro
-----------------

With all three leaves extracted in every macro testbench, the power testbench
at tt read 1.054 mW against the 1.0 mW row (signoff sim, control of commit
4c44695, layout keys of commit 17a3566). A copy of the power testbench with a
0 V source in each block's supply (not kept) gave the split below in uW,
against the run on commit 486a39a.

.. list-table::
   :header-rows: 1

   * - Block
     - 486a39a
     - all three extracted
   * - Column slices
     - 480.7
     - 492.4
   * - Control
     - 329.1
     - 353.6
   * - Output latches with their loads
     - 92.7
     - 136.6
   * - Row decoder
     - 24.1
     - 52.2
   * - Replica column
     - 11.0
     - 13.8
   * - Total with sequencer and trim controller
     - 943.0
     - 1053.8

The output latch alone, in the bank's testbench, draws 246 fJ over its three
events extracted against 163 fJ as a schematic. Its 19.8 fF of wiring includes
the kit cells' own internal wiring, which their SPICE models leave out. The
decoder's predecode lines carry 13.5 to 18.8 fF each and WLEN 29.5 fF, and the
power testbench flips all four address bits on every read. Two attempts went at
the bitline swing, which is where the control's timing can act:

- The RWL driver above (inv_8) brought the trip earlier. Access at tt went
  from 1.945 to 1.903 ns and the split at ``SAE`` at fs_hot from 234 to
  201 mV, and the power testbench then gave the 1.054 mW above.
- WLEN's pull-down at 8 um (it was 4 um) made WLEN fall as fast as it rises
  into its 30 fF of drawn line. The lowest bitline at tt rose from 21.3 to
  27.1 % of the supply and the power fell by 7.6 uW to 1.046 mW.

In the access testbench at tt the isolation switches open at 50.98 ns with
the bitline at 1.08 V, and the cell then drives the bare 21 fF bitline down to
0.51 V before the wordline falls 0.2 ns later. Even a wordline that fell the
moment the switches open would save at most about 35 uW there, short of the
54 uW needed. The macro testbenches therefore simulate the extracted replica
column, which sets the timing, and keep the decoder and the output latches as
schematics with the WLEN pull-down at 4 um, which gives 0.971 mW (commit
4c44695). The open item ``macro_extraction`` in signoff/pending holds this.

The rows moved as below between the run of ``.ci/run`` on commit a608ebe (the
circuits of commit 5e315c1) and the run on commit 9e3c6c2, with the extracted
replica column, the RWL driver at inv_8 and the 4.8 um wordline driver PMOS
in the decoder's schematic. Figures are given at tt, ss_hot, ff_hot, fs_hot
and sf_cold.

.. list-table::
   :header-rows: 1

   * - Row
     - a608ebe
     - 9e3c6c2
   * - Read access (ns)
     - 1.70, 2.62, 1.29, 2.23, 2.29
     - 1.73, 2.62, 1.32, 2.21, 2.32
   * - Latch split at ``SAE`` (mV)
     - 207, 204, 202, 154, 221
     - 321, 293, 334, 236, 325
   * - Lowest bitline in a read (%)
     - 41.7, 50.8, 48.5, 60.6, 1.7
     - 26.2, 42.9, 30.9, 51.0, -3.0
   * - First correct read after wake (ns)
     - 14.7, 16.9, 13.9, 16.2, 17.0
     - 14.6, 16.8, 14.1, 16.2, 17.0
   * - Model access against transistors (%)
     - -4.84, -5.56, -3.36, -5.35, -5.45
     - -6.15, -5.81, -4.88, -5.73, -5.64
   * - Read power at tt (mW)
     - 0.942
     - 0.971
   * - RBL load (fF)
     - 14.6, 15.1, 14.1, 15.4, 14.0
     - 15.2, 15.9, 14.7, 16.0, 14.7

The split at ``SAE`` grew because the drawn RWL still rises later than the
16 fF line that the control was timed with, while the wordline driver now
rises faster. The bitlines then fall further in a read, and read power rose
by 29 uW (the split by block was not run again). Leakage (0.337 uA), the decision, the trim rows, the
march, the firings and power-down during a cycle did not move.

Drawn schematics
----------------

The column slice and the bit cell are drawn schematics with wires and are the
sources of those cells. Before their device lists were retired, the xschem
netlist of each drawing was compared with the netlist typed out from its
device list by one netgen run (``netgen -batch lvs`` with the PDK's
sky130A_setup.tcl). Both gave "Circuits match uniquely": 56 devices and
30 nets for colslice, 6 devices and 7 nets for bitcell. After sorting, the
instance lines of the two netlists, with their sizes and junction areas, were
the same, and so were the device order and the port lists. The slice drawn
then still had pull-ups of 1/0.3 um and a fixed load of 2/0.72 um. Both were
changed later on the drawing itself.

Trim controller
---------------

- The first cut of ``bazot_trim`` selected each column's code with a
  variable part-select in three places, so every code bit had its own copy of
  the search logic. Yosys gave 807 cells against a plan of 64 flip-flops and
  100 to 150 gates, and the gate netlist would have doubled the device count
  of the power and leakage testbenches. Fix: at most one column's code is
  written on an edge, through one column decoder and one multiplexer for each
  bit, and the next column's code is set to 1000 in a cycle of its own (LOAD).
  The same Yosys run then gave 475 cells.
- The decision was taken on the edge after the firing, straight from DOUT.
  DOUT settles up to 3 ns after the firing edge, and the column select, the
  end-code test and the write into the code flops took 4.7 ns more at the slow
  Liberty corner (ss, 1.60 V, 100 C), so a 6 ns cycle missed setup by 2.07 ns
  in OpenSTA on a Yosys netlist. Fix: the edge after the firing only samples
  the column's DOUT and the control's report into two flip-flops, and the
  next edge decides. A trial takes three cycles, and a whole search at most
  257 cycles (2.57 us at 100 MHz, against 2 us in the plan).
- The control's report first left the control on a core net named
  ``accept``, beside the core's port ``ACCEPT``. ngspice ignores case, so the
  two were one node, which shorted the isolation cell's input to its output,
  and ACCEPT never rose in a firing testbench at ff_hot. Fix: the net inside
  the core is ``accepted``. The same run measured ACCEPT falling 0.36 ns after
  the next edge, which the flow's constraints take as 0.2 ns at the least.
- The search deck on transistors first ran 16 cycles, enough for the four
  trials of two cycles each but not for three-cycle trials and the end check.
  It now runs 22 cycles, so the end check and the first firing of column 1
  are inside it.
- The model bench's testbench waits for the controller's end-check flag of
  column 1. That flag is cleared only in the LOAD cycle of the next column, so
  the wait ended one column early and the bench moved column 1's offset before
  its search. Fix: the wait also requires that the controller is past LOAD.
- A first transistor run of the search used a netlist that Yosys had mapped
  without a clock tree or hold repair. One clock gate drove all 81 flip-flops,
  and the third trial left column 0 at 0110 where the RTL and the gate-level
  Icarus run of the same netlist give 1001. The netlist of the OpenROAD flow,
  with its clock tree and hold buffers, replaced it in the testbenches, and
  ``make search-transistors`` on commit 309e300 then left 1000 and 1001 in
  its two samples, each at the code where the decision with HALF high
  changes.
- The first flow mapped the controller for speed and buffered every port:
  1,210 cells and 6,865 transistors. Mapped for area with unbuffered ports
  (the macro's own wires drive them) it had 715 cells and 6,304 transistors,
  and it met setup and hold at both Liberty views. With the DOUT gates below
  it had 731 cells and 6,377 transistors. Since the gates moved beside the
  output latches it has 715 cells and 6,304 transistors again (flow run on
  commit 2ee82f8).
- Every transistor of the PDK's models holds about 0.6 MB in ngspice, so the
  leakage and power testbenches grew from 4 GB to 8 GB with the controller in
  the macro. A signoff run with four jobs put both of them beside two other
  whole-macro runs, the machine ran out of its 23 GB and the kernel killed the
  power run. Fix: ``make signoff`` runs three jobs.
- With the controller in the macro, read power at tt rose from 0.989 to
  1.004 mW (``signoff sim`` of the power testbench). DOUT toggles in every read
  and reached the column select's gates and its inner nodes. Fix: DOUT enters
  the controller through sixteen AND gates held closed while CAL_BUSY is low,
  which gave 0.996 mW. The rest of the rise is the clock gate and the control's
  ACCEPT latch, both clocked in every cycle. The gates have since moved beside
  the output latches (see Read energy).

- A chip-level testbench written from the datasheet alone passed its 71
  checks against the model, but a write with an unknown ADDR changed no word
  and printed nothing, and a cycle with an unknown WE ran as a read, because
  Verilog drops a write to an unknown index and takes an unknown condition as
  false. Fix: the model tests CE, WE and ADDR for unknown bits at every edge
  that it could accept, prints a warning, and makes unknown every word that
  the cycle could have written, or DOUT after the access time for a read. An
  unknown SLEEP or CAL is reported as well, and an unknown SLEEP leaves READY
  unknown until SLEEP falls. The model counts its warnings, so the logic
  testbench's seven cases of unknown inputs check the count as well as the
  data. With the model of commit a608ebe six of those cases fail (the case of
  unknown DIN bits passed already).

Read energy
-----------

The power testbench must stay at or below 0.95 mW at tt, 5 % under its row,
because the layout will add wire. To see where the energy goes, a copy of the
power testbench (not kept) has a 0 V source in the supply of each block, and
inside the control block and the slice one in the supply of each group of
devices. Its total agrees with the power testbench to within 0.01 uW. The
table gives the split in uW on three commits: fecf539 with the DOUT gates at
the controller's inputs, 2ee82f8 with the gates beside the output latches and
the estimated wire in the levels, and 486a39a with the changes below.

.. list-table::
   :header-rows: 1

   * - Part
     - fecf539
     - 2ee82f8
     - 486a39a
   * - Column slices
     - 503.8
     - 510.0
     - 480.7
   * - Slices: latch node reset
     - 290.6
     - 295.2
     - 265.9
   * - Slices: latch pull-ups
     - 83.7
     - 84.2
     - 83.6
   * - Slices: bitline precharge
     - 79.3
     - 80.4
     - 80.2
   * - Slices: output inverters
     - 50.0
     - 50.0
     - 50.8
   * - Control
     - 346.2
     - 347.4
     - 329.1
   * - Control: PRE_B and its first stage
     - 138.9
     - 138.6
     - 139.2
   * - Control: ISO_B and its gates
     - 50.3
     - 50.0
     - 50.8
   * - Control: SAE and its gate
     - 34.0
     - 34.7
     - 27.8
   * - Control: cycle latch, trip and end chain
     - 53.5
     - 53.9
     - 45.0
   * - Control: input latches
     - 34.4
     - 34.8
     - 34.7
   * - Control: WLEN
     - 20.6
     - 20.9
     - 20.8
   * - Control: RWL
     - 10.7
     - 10.7
     - 10.8
   * - Control: WEN and its gate
     - 3.8
     - 3.8
     - 0.0
   * - Output latches with their loads
     - 107.7
     - 105.2
     - 92.7
   * - Row decoder
     - 24.1
     - 24.1
     - 24.1
   * - Replica column
     - 8.8
     - 11.0
     - 11.0
   * - Sequencer and trim controller
     - 5.1
     - 5.1
     - 5.4
   * - Total
     - 995.8
     - 1003.0
     - 943.0

What remains is set by the slice: the latch node that is discharged fully and
reset in every read, the pull-ups that restore the other node after the
common-mode dip at firing, the bitlines, and PRE_B, which carries 11 um of
slice gates and 8.3 fF of slice wire in each column. The slice is unchanged,
so its trim figures stand.

- **The estimated wire took the read power to 1.003 mW.** DOUT's branch to
  the trim controller (about 640 um, 110 fF over sixteen bits) would toggle in
  every read with the gates at the controller's inputs. The sixteen AND gates
  on CAL_BUSY moved into the output latch cell, so the branch stays low in
  reads, and the controller's gate netlist lost them. The levels now carry
  6.9 fF on each bit of the branch and 6 fF on the replica bitline, both
  scaled with ``cvpp_cor``. The replica bitline then falls later, which cost
  2 uW in the replica column and 6 uW in the slices.
- **The latch reset met a tail that was still on.** At the end of a cycle
  PRE_B fell two gates after RUN and SAE four gates after it, so for about
  0.1 ns at tt the reset devices pulled the latch nodes up against the tail.
  Of the 101 fC that each column's reset devices drew per read, 48 fC flowed
  while SAE was still above 0.2 V. SAE now falls with DONE_B, two gates ahead
  of PRE_B. On 2ee82f8 that change alone saved only 21 uW (0.982 mW),
  because most of that charge was the discharged node's own reset.
- **The write path switched in every read.** The trip passed the write delay
  cell, the trip multiplexer, the TRIPW gate and WEN's delay cell in reads,
  although reads stop WLEN from the replica bitline. The trip is now gated
  with WR ahead of the delay cell, so TRIPW stays high in reads, and the
  WLEN and WEN gates keep their function in writes and firings. This saved
  about 14 uW.
- **The SAE driver was sized for 250 fF.** SAE carries one tail of 1 um and
  1.6 fF of wire in each slice, about 65 fF with the array wire. The driver
  is 8/4 um now, on a NAND4 of drive 2, and the SAE group fell from 34.7 to
  27.8 uW.
- **The output latch drove DOUT with twice the drive it needs.** An inv_1
  drives the flip-flop pin, 10 fF of route and the gate of the controller
  branch, and saved 12.5 uW in the output latches.
- **The planted fault patches no longer applied.** The logic fault patch's
  hunk moved with the removed gates, and the sense enable fault patch named
  the old gate. Both were taken again against the current files.

The power testbench gives 0.943 mW at tt on commit 486a39a. The other
whole-macro and column rows on that commit (``signoff sim``, one testbench at
a time) are below. Access at ss_hot is 2.55 ns against 2.46 ns in the run of
``.ci/run`` on commit 309e300. The decision testbench does not contain the
control block and gives the same figures as in that run. The lowest bitline
in a read stays out of reach.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_hot
     - fs_hot
     - sf_cold
   * - Access, CLK to DOUT (ns)
     - 1.668
     - 2.554
     - 1.274
     - 2.156
     - 2.261
   * - Latch split at SAE (mV)
     - 371
     - 322
     - 373
     - 277
     - 272
   * - Lowest bitline in a read (% of supply)
     - 16.9
     - 31.2
     - 22.0
     - 42.9
     - -3.6
   * - Decision from a 50 mV split (ns)
     - 0.452
     - 0.694
     - 0.359
     - 0.609
     - 0.523
   * - Lowest bitline after SAE (mV)
     - 1582
     - 1488
     - 1831
     - 1540
     - 1180
   * - First correct read after wake (ns)
     - 14.64
     - 16.79
     - 13.92
     - 16.10
     - 16.87
   * - VDDP when wake starts (mV)
     - 16
     - 18
     - 5
     - 3
     - 9
   * - Wrong bits of trim firings
     - 0
     - 0
     - 0
     - 0
     - 0
   * - March, wrong bits
     - 0
     -
     -
     - 0
     - 0
   * - Model access time against transistors (%)
     - -6.30
     - -6.09
     - -6.54
     - -6.19
     - -6.42

Power-down leakage at ff_hot is 0.367 uA, power-down during a write and a read
leaves no wrong bit at ss_hot, and the latch split at SAE in the model's block
deck is 322 mV at ss_hot. The logic testbench fails none of its
10 cases, the reset test leaves no unknown output, and the flow has no routing
violation, 0.664 ns of setup slack and 0.189 ns of hold slack. Both planted
faults that the changes touched are still caught: with the logic fault the
logic testbench fails 5 of its 10 cases, and with the early sense enable the
model's block deck gives a split of 47 mV at ss_hot.

Runs outside CI
---------------

The runs below were made once, outside CI, with the make target named.

- ``make trim-corners`` on commit b6184d1 (the merged extraction of the
  slice, which has not changed since f2bbe83): all 150 samples decided, no
  column set ``CAL_FAIL``, and every residual lies within the
  specification's 5 mV.

  .. list-table::
     :header-rows: 1

     * - Corner
       - Before the search (mV)
       - Sigma before (mV)
       - After the search (mV)
     * - tt
       - -11.9 to 17.0
       - 6.62
       - -3.32 to 3.32
     * - ss_hot
       - -11.9 to 15.8
       - 6.48
       - -2.54 to 2.93
     * - ff_hot
       - -11.1 to 16.6
       - 6.34
       - -4.10 to 4.10
     * - fs_hot
       - -11.9 to 15.4
       - 6.24
       - -2.54 to 2.93
     * - sf_cold
       - -11.9 to 16.6
       - 6.60
       - -2.93 to 3.32

- ``make wake-phases`` at tt on commit 24515e7, with the control's ACCEPT
  latch and the extracted bit cell: the first correct read came 9.75, 12.75,
  14.25, 14.66 and 14.85 ns after ``SLEEP`` fell with the clock edge 5.05,
  1.93, 0.65, 0.24 and 0.06 ns before ``READY``, and 5.22 and 6.75 ns with
  the edge 0.39 and 1.84 ns after it. An edge just before ``READY`` is the
  worst phase, as the wake testbench assumes. VDDP at wake stayed at or below
  30 mV. The leads asked for were 5, 2, 0.5, 0.1, -0.1, -0.5 and -2 ns; the
  -0.1 ns lead put the edge 0.06 ns ahead of ``READY``, because ``READY``
  came later in the second run than in the first.
- ``make sleepcut-corners`` on commit 24515e7: no wrong bit at any of the five
  corners after ``SLEEP`` rose during a write and during a read.
- ``make crossings`` on commit 24515e7, with the passive corners of
  ``benches/crossings.toml``. Every row was met except the lowest bitline in a
  read, which is out of reach (30.0 to 51.4 % of the supply), and the stretch
  decision at ss at -40 C and with low R and C.

  .. list-table::
     :header-rows: 1

     * - Crossing
       - Access (ns)
       - Decision (ns)
       - Latch split at SAE (mV)
       - Lowest bitline after SAE (mV)
     * - ss, 1.62 V, -40 C
       - 2.75
       - 0.657
       - 201
       - 1345
     * - fs, 1.62 V, -40 C
       - 2.18
       - 0.566
       - 176
       - 1476
     * - ff, 1.62 V, 105 C
       - 1.77
       - 0.467
       - 188
       - 1474
     * - ss, 1.62 V, 105 C, low R and C
       - 2.62
       - 0.695
       - 204
       - 1489
     * - ff, 1.98 V, 105 C, high R and C
       - 1.29
       - 0.357
       - 203
       - 1835

  Wake at ss, 1.62 V and -40 C gave the first correct read 16.99 ns after
  ``SLEEP`` fell, with READY after 4.15 ns and VDDP at 12 mV when wake began.
- ``make trim-corners`` on the extracted slice of commit f2bbe83: all 150
  samples decided, no column set ``CAL_FAIL``, and every residual lies within
  the specification's 5 mV.

  .. list-table::
     :header-rows: 1

     * - Corner
       - Before the search (mV)
       - Sigma before (mV)
       - After the search (mV)
     * - tt
       - -12.3 to 18.9
       - 8.59
       - -3.32 to 2.93
     * - ss_hot
       - -12.7 to 17.8
       - 8.42
       - -2.93 to 2.93
     * - ff_hot
       - -11.1 to 18.2
       - 8.20
       - -3.71 to 4.10
     * - fs_hot
       - -12.3 to 16.6
       - 8.08
       - -2.54 to 2.93
     * - sf_cold
       - -12.7 to 18.9
       - 8.62
       - -3.32 to 2.93

- ``make trim-corners`` on the schematic slice of commit 6b4a742 with the
  trim units as multi-finger devices (pull-ups still 1/0.3 um): 30 samples at
  each corner. Two of the 30 samples at sf_cold stopped on a firing that had
  not decided after 15 ns, the failure that led to the 1/0.15 um pull-ups
  (see the column slice notes).

  .. list-table::
     :header-rows: 1

     * - Corner
       - Before the search (mV)
       - After the search (mV)
     * - tt
       - -16.2 to 27.9
       - -3.32 to 3.32
     * - ss_hot
       - -16.6 to 26.8
       - -2.54 to 2.54
     * - ff_hot
       - -15.8 to 28.7
       - -4.10 to 3.71
     * - fs_hot
       - -16.6 to 26.8
       - -2.15 to 2.93
     * - sf_cold (28 samples)
       - -16.2 to 26.8
       - -2.54 to 2.93

- ``make crossings`` on the schematic slice of commit 81d73b7, with the
  passive corners of ``benches/crossings.toml`` and the wake testbench added.
  Every row was met except the open ``read_bitline`` row, which read -1.0 %
  to 9.7 % of the supply.

  .. list-table::
     :header-rows: 1

     * - Crossing
       - Access (ns)
       - Decision (ns)
       - Latch split at SAE (mV)
       - Lowest bitline after SAE (mV)
     * - ss, 1.62 V, -40 C
       - 2.30
       - 0.411
       - 330
       - 1319
     * - fs, 1.62 V, -40 C
       - 1.79
       - 0.358
       - 267
       - 1468
     * - ff, 1.62 V, 105 C
       - 1.50
       - 0.319
       - 376
       - 1455
     * - ss, 1.62 V, 105 C, low R and C
       - 2.14
       - 0.449
       - 317
       - 1475
     * - ff, 1.98 V, 105 C, high R and C
       - 1.10
       - 0.258
       - 423
       - 1813

  Wake at ss, 1.62 V and -40 C gave the first correct read 16.18 ns after
  ``SLEEP`` fell, with READY after 3.75 ns and VDDP at 12 mV when wake began.
- ``make crossings`` on commit 875e9b8: the decision and access testbenches
  at ss and fs at -40 C and at ff, 105 C and 1.62 V. Access was 2.28, 1.75 and 1.47 ns,
  decision 0.41, 0.36 and 0.32 ns, the latch split at ``SAE`` at least
  307 mV and the lowest bitline at least 1310 mV.
- ``make sleepcut-corners`` on commit 875e9b8 (run as ``signoff sim`` at tt, ff_hot and fs_hot,
  with ss_hot and sf_cold from the full signoff run): no wrong bit at any of
  the five corners.
- ``make wake-phases`` at tt on commit 875e9b8: the first correct read came 6.19, 4.70 and
  4.30 ns after ``SLEEP`` fell with the clock edge 1.97, 0.55 and 0.15 ns
  after ``READY``, and 14.10, 13.70, 12.20 and 9.20 ns with the edge 0.10,
  0.55, 2.12 and 5.03 ns before it. The edge 0.1 ns before ``READY`` is the
  worst phase, as the wake testbench assumes. VDDP at wake stayed at or
  below 35 mV.
- ``make search-transistors`` on commit 4c44695, with the extracted replica
  column and the RWL driver at inv_8: both mismatch samples fired 1000,
  0100, 0110 and 0111 with HALF high, decided 0, 1, 1 and 1 and left 0111,
  where the decision with HALF high changes. The run of commit 309e300 had
  left 1000 and 1001. Neither run reached 0000 or 1111, so the end check has
  not run on transistors.
- ``make flow-check`` on the flow of commit a608ebe, whose controller has not
  changed since: no wrong bit after reset, shifts and loads.
- ``make noise`` on the slice of commit a608ebe, unchanged since: 0.932 mV rms
  of input noise (0.93 mV on commit 309e300).
