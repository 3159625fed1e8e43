Design review
=============

The plan was reviewed before any design work by reviewers who saw only the
requirements and the plan, and again later by a reviewer who read the revised
plan and the specification. Each fault below came with a failing case. The
plan was fixed for every one, and no limit was eased. The last column names the
testbench or run that covers the case; the results are in the README.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A sign-only MSB-first search truncates: an amplifier at +31 mV ends at
       1100 and keeps 5.6 mV, so a 30-sample run fails almost surely, and an
       amplifier at -50 mV ends at 0000 without any flag.
     - serious
     - A half-step unit on one latch node, switched by ``HALF`` during the
       search, makes the search round. A column that ends at 0000 or 1111 is
       fired once more and an outward decision sets ``CAL_FAIL``.
     - trim bench (30 samples, search with ``HALF``); logic bench cases
       ``spread``, ``range_ends`` and ``beyond_range`` on the trim controller
       and the model
   * - 2
     - The gain of a load-imbalance trim follows the latch pair's overdrive at
       firing and spreads by 1.4 to 1.6 over the corners, against the 1.125
       that a 5.33 mV minimum and 6.0 mV maximum step allow.
     - serious
     - The trimcurve bench runs at all five corners from the first slice on,
       and the recorded attempts to narrow the spread are kept in the design
       notes.
     - trimcurve bench at every corner
   * - 3
     - In this PDK ``fs`` is slow NMOS with fast PMOS. A cell sized for write
       at the wrong skewed corner fails the march when cold.
     - moderate
     - Corners locked as fs_hot (write, smallest split) and sf_cold (PMOS
       headroom).
     - march and decision at fs_hot and sf_cold in every CI run
   * - 4
     - An inverter chain for ``SAE`` runs faster at fs than at ss for the same
       cell current, so a chain set for 100 mV at ss_hot gives 75 to 80 mV at
       fs_hot.
     - moderate
     - ``SAE`` fires from a replica bitline that tracks the cell current.
     - access bench prints the smallest split at ``SAE`` at every corner; the
       project row ``sae_split`` holds it to 100 mV at ss_hot and fs_hot
   * - 5
     - A trim step of 1 % to 2 % with 0.5 fF units needs 60 to 90 fF on each
       latch node, which raises the read energy and loads the bitlines.
     - moderate
     - Latch node carried into the decision and power budgets; the wordline
       drops as ``ISO_B`` rises and the switches stay open through writes.
     - power bench at tt; march at fs_hot
   * - 6
     - Registering the address with kit flip-flops costs about 0.85 ns at
       ss_hot, and the output latch about 0.75 ns.
     - minor
     - Address latches transparent while ``CLK`` is low, so predecoding runs
       in the setup time; the output step is budgeted at 0.75 ns.
     - access bench at ss_hot and fs_hot
   * - 7
     - ``READY`` made on VDDP releases the clamps before any precharge, and
       ``SLEEP`` raised during a write clamps the wordline mid-write.
     - serious
     - An always-on sequencer samples ``SLEEP`` on ``CLK``, lets the cycle
       finish, then clamps and turns the headers off. On wake it holds the
       clamps until VDDP is sensed up and one precharge has run.
     - wake bench; sleepcut bench (``SLEEP`` raised during a write and a
       read, then every word read back)
   * - 8
     - With ``READY`` at 10 ns and an unfavourable clock phase, the first
       read completes at 22.7 to 23.9 ns.
     - serious
     - ``READY`` within 6 ns, and edges while ``READY`` is low are ignored.
     - wake bench with a clock edge placed 0.1 ns before ``READY`` rises
   * - 9
     - Off hvt PMOS leaks about 9.2 nA/um at ff_hot, so 100 um of header and
       64 code bits reach 5.2 to 5.3 uA.
     - serious
     - hvt pull-ups in the cell, at most 50 um of header (48 um drawn), and a
       2.3 uA budget for the trim controller.
     - leakage bench at ff_hot with the trim controller's gate netlist in
       the macro
   * - 10
     - The trim controller had no reset, so its outputs start unknown and it
       can wake inside a search.
     - serious
     - ``RESET_N`` puts it in idle with every code at 1000; the search pauses
       while ``READY`` is low.
     - reset test; logic bench cases ``sleep_search`` and ``reset_search``

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The replica bitline discharges only through cells on the wordline
       enable, so with the wordlines held off for a trim firing ``SAE`` never
       fires and the search reads a stale DOUT.
     - serious
     - The replica wordline ``RWL`` rises in every read, write and firing
       cycle. Only the array wordlines are gated.
     - firing bench: the core fires sixteen amplifiers with codes at both ends
       of the range and DOUT must change accordingly
   * - 2
     - Control is on VDDP and powers up in a random state, which can start a
       write or open a row onto discharged bitlines as the clamps release.
     - serious
     - The sequencer holds control in reset from the always-on domain
       (``RST_B`` low: no wordline, write or sense enable, precharge on) from
       power-down until the wake precharge is done.
     - wake and sleepcut benches
   * - 3
     - The trim codes change during the firing that they are meant to set, and
       the injected charge is ten times a trim step.
     - serious
     - The trim controller updates the codes and ``HALF`` on the edge that
       starts a precharge cycle and fires on the next edge.
     - logic bench case ``firing_codes``, which watches codes and ``HALF``
       from the falling edge ahead of every accepted firing to the falling
       edge after it
   * - 4
     - With the headers off, VDDP falls only by leakage, so a wake bench of
       practical length never ramps VDDP from 0 V.
     - serious
     - The wake bench empties VDDP and every bitline through bench-only kit
       NMOS devices before ``SLEEP`` falls.
     - wake bench prints VDDP at wake; the project row ``wake_from_zero``
       holds it under 100 mV
   * - 5
     - Sampling ``SLEEP`` on the clock delays wake by up to one period, so the
       worst first read lands at 22.6 ns.
     - serious
     - Wake starts as soon as ``SLEEP`` falls, with no clock edge. Cycles are
       gated by ``READY``.
     - wake bench with the edge just before ``READY``; a phase sweep as a
       make target

Review of the layout, trim controller and model sections
--------------------------------------------------------

Once the first circuit had run, the sections of the plan on the slice layout, the trim controller, the model
and the datasheet were reviewed by one reviewer with the specification, the plan and the measured results. The
numbers follow the plan's own review table.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - ``READY`` rises at wake without reference to ``CLK``, so the control's
       go latch and the trim controller's flip-flops can disagree on one
       edge. The controller then decides on the DOUT of the previous firing
       and leaves a column two to four steps off with ``CAL_FAIL`` low.
     - serious
     - The control reports every edge that it accepted (``ACCEPT`` holds the
       go latch of the last edge and reaches VDD through an isolation cell).
       The controller decides only after a reported firing and fires again
       otherwise. Its own sample of ``READY`` only pauses the firings. The
       model accepts edges by the same rule.
     - logic bench case ``ready_window``, which counts edges refused by the
       control and counted by the controller and the other way round;
       ``make search-transistors``
   * - 12
     - Sixty-four code flip-flops clocked in every cycle cost about 0.33 mW
       at 100 MHz, which would take the read power over 1 mW.
     - serious
     - The controller's clock passes the PDK's clock gate
       (``sky130_fd_sc_hd__dlclkp_1``), enabled only for ``CAL``,
       ``CAL_BUSY``, ``CODE_SHIFT`` and the reset release.
     - power bench at tt with the controller's gate netlist in the macro
   * - 13
     - The trim reach at fs_hot has one trim unit of margin, and an extra
       drain strip or wire on one latch node takes one direction under
       40 mV.
     - serious
     - Equal drain strips on both latch nodes, code buffers beyond the trim
       units, the fixed latch load cut by the extracted wiring, and a
       project row on the systematic offset at mid trim.
     - trimcurve on the extracted slice at every corner; project row
       ``offset_mid_trim``
   * - 14
     - The search never runs against the transistor macro, so a code order
       or DOUT sense that the RTL and the model share but the transistors do
       not passes every bench and sends every column to 0000 or 1111.
     - serious
     - One whole-macro transistor run of the search with the controller's
       gate netlist, and the model bench compares the model's decisions at
       codes 0, 8 and 15 with the slice's.
     - ``make search-transistors``; model bench at every corner
   * - 15
     - The code bits are both the shift chain and the live trim, so reading
       them out with ``CODE_SI`` low leaves every column at 0000.
     - moderate
     - ``CODE_SHIFT`` rotates the chain, so 64 shifts read the codes and leave
       them in place. ``CODE_LOAD`` selects ``CODE_SI`` to load stored
       codes.
     - logic bench case ``readback``

Review of the first circuit
---------------------------

After the whole macro ran on transistors, the schematics, testbenches and
results were reviewed once more. Each finding came with its failing case.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The leaf schematics were grids of unconnected devices joined by
       labels, typed out from device lists, so the slice schematic showed no
       latch and no trim structure to a reader.
     - moderate
     - ``colslice`` and ``bitcell`` are drawn schematics with wires and are
       the sources of those cells. Their device lists are retired.
     - one netgen comparison each of the old and new netlists (design notes)
   * - 2
     - The offset after the search was checked with mismatch at tt only,
       where the step is 7.03 mV. At ff_hot the step is 8.59 mV, and a chip
       calibrates at whatever corner it runs.
     - serious
     - The trim testbench runs its 30 samples at every corner outside CI, and
       at ff_hot in CI.
     - ``make trim-corners``; project row ``offset_trimmed_fast``
   * - 3
     - No check covered the bit cell with mismatch. The march uses nominal
       devices, so a cell that flips on read in one sample of thirty passes
       every row.
     - moderate
     - A bitcell testbench of one instance prints the read noise margin and
       the write trip.
     - project rows ``bitcell_read_margin`` and ``bitcell_write_trip``, 30
       samples at every corner
   * - 4
     - The crossings left out passives against transistors.
     - minor
     - Two corners with the passives opposite the transistors run outside CI.
       The estimated wire loads were plain capacitors that no res or cap
       corner reached, so they now follow the PDK's capacitance corner.
     - ``make crossings``
   * - 5
     - The trim reach at fs_hot had one trim unit of margin, and an
       asymmetric drain strip or wire on one latch node takes one direction
       under 40 mV.
     - serious
     - The slice is drawn with equal drain strips and symmetric latch nodes,
       and the extracted slice replaces the schematic in every testbench.
     - trimcurve on the extracted slice at every corner; project row
       ``offset_mid_trim`` (systematic offset within 0.6 mV)
   * - 6
     - In a read the wordline outlived the sensing by 0.36 to 0.53 ns, so one
       bitline of every column swung to 0 V in every read.
     - moderate
     - Reads stop the wordline on the replica bitline itself, two gates
       ahead of the trip, which also took the read power under its limit.
       After three recorded attempts the bitline still falls below half
       supply, because it discharges at about 3 V/ns at tt and 4 V/ns at
       sf_cold while the stop takes four stages after the replica.
     - project row ``read_bitline``, open with its best figures; power
       testbench
   * - 7
     - The march took 893 to 985 s at sf_cold, and CI took 26 to 33 minutes.
     - moderate
     - The march runs at 6 ns (5 ns fails at sf_cold). With the extracted
       slice the march at sf_cold still takes 903 s inside CI, so the run
       time stays on the open list.
     - march at every corner in CI; CI's wall time in the README

Review of the macro layout plan
-------------------------------

Once the specification was built, the plan's sections on the macro layout, the trim step's conclusion, read
power, simulation cost and build order were reviewed by one reviewer with the specification, the plan, the
trial records and the project as built. The numbers follow the plan's own review table.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - signoff stops at the first cell that it lists, and the access, march,
       wake, sleepcut, firing and model decks reach ``bazot_fixed`` or
       ``core``, so a layout key on the whole macro would reach only the
       leakage, power and search decks.
     - serious
     - Until the last layout step the listed cells are leaves, so every
       deck reaches them. At the last step the key goes to ``core``, which
       every macro deck instantiates.
     - signoff's notes on each macro row name the cells still simulated as
       schematics; the bit cell and the slice are extracted in every macro
       testbench now
   * - 17
     - With the trim controller's routed block inside every macro run, each
       run would hold about 12,000 MOSFETs and the spec check would pass the
       120 minutes of a CI run.
     - serious
     - The controller stays a gate netlist in the leakage, power and search
       decks only, and the number of jobs follows the machine's memory.
     - ``make signoff`` job count; CI wall time and peak memory per testbench
       in the README
   * - 18
     - Read power stood at 0.996 mW against 1.0 mW, and the DOUT branch to
       the trim controller (about 110 fF) would cost about 18 uW if it
       toggled in reads, while a drawn replica column adds wire to RBL.
     - serious
     - The DOUT gates closed outside a search sit beside the output
       latches, the branch and RBL carry estimated loads, and the read
       energy was lowered to bring the row under 0.95 mW.
     - power testbench at tt with the estimated loads
   * - 19
     - The trim controller's stock flow routes on metal 4 and metal 5, where
       the slice's VDDP straps run, and a VDD strap over a VDDP strap
       bypasses the headers.
     - serious
     - A layer map: the controller on metal 1 to 4, array straps only
       mid-column on metal 4 and stopping 0.3 um short of the slice tile,
       the macro's grid on metal 5. The drawn array uses no metal 4.
     - DRC and LVS of the array on the slice tile (``columns``); the
       assembled macro later
   * - 20
     - The trim step's conclusion was not shown, and the records that the
       locked row names did not exist.
     - serious
     - The sense enable level trial was run again at the five corners and
       the five crossings, and the four attempts have their records.
     - the records Trim step, attempt 2 to 5; the trim step row printed as
       out of reach with its best figure
   * - 21
     - The array's bottom row could face the slice with NMOS only, but the
       slice's precharge PMOS sit in a VDDP well drawn to its top edge, so a
       VDD well of the array could merge with it and bypass the headers.
     - minor
     - The bottom row faces the slice with its VSS side and keeps the whole
       n-well spacing (1.27 um) on its own side.
     - DRC and LVS of ``columns``; leakage and wake rows
   * - 22
     - ``sae_split`` has a minimum only, so a replica that fires late after
       the bit cell is extracted would pass while the read costs more
       energy and time.
     - minor
     - The access testbench prints the BL and RBL capacitances, and the
       split has a maximum as well.
     - access testbench (``bl_cap_ff``, ``rbl_cap_ff``); project row
       ``sae_split``
   * - 23
     - The trim controller's 64 code pins are spread over its four sides, so
       straight wires cannot join them to the slice tile's ordered code
       pins.
     - minor
     - The flow is to place the code pins in column order on the edge that
       faces the slice tile when the controller is placed in the macro.
     - open until the macro is assembled; DRC and LVS of the assembled
       macro

Review of the built specification
---------------------------------

After the specification was built, the project as it stood was reviewed against the specification and the
plan once more.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The trim step misses at three of the five corners and at every
       crossing. Four attempts on the slice and four sense enable laws show
       it out of reach for a load-imbalance trim over the specified range,
       and a law fitted to the five sign-off corners misses at 1.98 V and
       -40 C.
     - serious
     - No circuit is built for a law that holds at the sign-off corners
       only. The row stays printed as out of reach with its best figure.
     - the records Trim step, attempt 2 to 5; trimcurve at every corner in
       CI
   * - 2
     - Read power was 0.996 mW against 1.0 mW, 0.4 % of margin, and the
       layout adds wire that the levels did not carry.
     - serious
     - Estimated loads for the DOUT branch and RBL, the DOUT gates beside
       the output latches, and a lower read energy: 0.942 mW with the
       extracted bit cell in the run of ``.ci/run`` on commit 5e315c1.
     - power testbench at tt
   * - 3
     - CI took 62 minutes on 8 cores in a clean clone, twice its aim, with
       three jobs because of memory, so a machine with fewer cores would
       come near the 120-minute limit.
     - serious
     - The bit cell rows moved to their own configuration, the slice and bit
       cell configurations run beside the macro's, the macro's job count
       follows the memory and the cores, and the slice's parallel fingers
       are merged in the macro testbenches, which cut a macro run from 4.4 to
       3.5 GB and allowed four jobs. CI took 40.6 min on commit 5e315c1. The
       plan's 30 minutes stays open.
     - CI wall time and the time and peak memory of each testbench in the
       README
   * - 4
     - ``make``, the README's first command, failed on a fresh clone because
       it did not draw the slice that its testbenches extract, and no check
       ran it.
     - serious
     - The default target depends on the layout.
     - ``tests/make.test`` (a dry run of the default target as from a clean
       tree draws every configured layout before its first testbench)
   * - 5
     - A waveform file was committed at the project's root. The model bench
       ran the access deck from the root, where the deck wrote it.
     - minor
     - The file is removed, the model bench runs ngspice in its run folder,
       and run output at the root is ignored.
     - ``git status`` of the clone after the run of ``.ci/run`` on commit
       5e315c1 showed no new file
   * - 6
     - ``make wake-phases``, ``sleepcut-corners``, ``crossings`` and
       ``trim-corners`` were not run again after the control gained the
       ACCEPT latch.
     - moderate
     - Each was run once on the final netlists, and the results are in the
       design notes, failures too.
     - the make targets named

Review of the bank plan
-----------------------

Once the bit cell and the array were drawn on the slice tile, the plan for the blocks at the array's pitch
(row decoder, replica column, output latch row) and their assembly as the bank was reviewed by one reviewer
with the specification, the plan, the device lists and the drawn cells' scripts. The numbers follow the plan's
own review table.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - The levels gave RBL only the wire of sixteen cells. With the replica
       column at the array's far edge, its route to the detector below the
       decoder is at least 83 um, 13 to 19 fF, which nearly doubles RBL and
       breaks the ratio of RBL to BL that the control was timed with. The
       bank holds no control, so its own check would pass.
     - serious
     - The replica column sits between the decoder and the array, with its
       foot beside the slice tile, and the route from the foot to the
       detector (about 5 um) is estimated in the replica level.
     - access testbench (RBL, BL, RWL and WL loads and their ratio);
       ``sae_split`` at 100 to 400 mV on the macro
   * - 25
     - A dummy row across the array for RWL adds about 37 fF and a row of
       devices that no level holds, so the trip moves late, read power rises
       and the bank fails LVS.
     - serious
     - RWL is a vertical line inside the column with the 32 gates of the
       replica's device list and no dummy row. The drawn line still adds
       about 15 fF, so the control's RWL driver went from inv_4 to inv_8.
     - LVS of the bank; ``replica_split``, ``sae_split`` and power rows
   * - 26
     - A replica row of RWL to RBL on the leaf alone misses the detector's
       load, passes an RBL two to three times too heavy and never fails a
       light one.
     - moderate
     - The replica row is the bitline split of one extracted cell on an
       extracted column with the slice, at the moment RBL, loaded with the
       detector stage, trips the detector: 100 to 400 mV at ss_hot and
       fs_hot, printed at every corner.
     - ``replica_split`` and ``replica_split_corners`` in
       signoff/bank.toml
   * - 27
     - With layouts for the three leaves alone, the bit cell stays a
       schematic without wordline wire, so the wordline row would drive
       about 16 fF instead of about 42 fF and pass.
     - moderate
     - signoff/bank.toml lists the bit cell and the slice with their layouts,
       and the wordline testbench loads the decoder with a row of sixteen
       extracted cells.
     - ``wordline_rise`` in signoff/bank.toml
   * - 28
     - Q and QB dropped straight down on metal 2 would land on the code lines
       C0 and C3, which run on metal 2 at nearly the same x.
     - moderate
     - Q and QB come down on metal 4 and step on metal 3 to free tracks
       beside the isolation cells. C0 to C3 and D pass straight through the
       row on their own tracks, drawn by the bank script.
     - DRC and LVS of the bank
   * - 29
     - The kit's cells do not tile at 5.0 um, so the gaps between columns
       leave n-wells apart and the rails open in every row.
     - minor
     - Each latch fills its n-well, rails and implants to its edges and has a
       tap in each of its three rows.
     - DRC and LVS of ``doutlatch`` and the bank

Review of the drawn array
-------------------------

After the array was drawn on the slice tile, the project as built was reviewed once more, with a chip-level
testbench written from the datasheet alone and a fresh clone run as a new user would.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A write with an unknown ADDR changed no word and printed nothing in
       the model, and a cycle with an unknown WE ran as a read, so a chip
       simulation did not see an X driven into the macro.
     - moderate
     - An unknown CE, WE or ADDR at an edge that the model samples prints a
       warning and makes every word that the cycle could have written, or
       DOUT for a read, unknown. An unknown SLEEP or CAL prints a warning,
       and an unknown SLEEP leaves READY unknown until SLEEP falls.
     - logic testbench cases ``unknown_write_address``,
       ``unknown_write_enable``, ``unknown_cycle_enable``,
       ``unknown_read_address``, ``unknown_data_bits``, ``unknown_sleep``
       and ``unknown_cal``
   * - 2
     - ``make search-transistors``, ``flow-check`` and ``noise`` were not run
       again after the DOUT gates moved and the wordline drivers grew.
     - moderate
     - Each was run once on the final netlists, and the README records the
       results.
     - the make targets named
   * - 3
     - CI used 3.6 of 8 cores on average, because the memory of a whole-macro
       run capped the jobs at four, and the machine's memory peaked at 21.3
       of 23.5 GB.
     - moderate
     - The wall time, the job count and the peak memory of the run are in
       the README, and the path to 30 minutes stays open.
     - CI wall time and peak memory in the README
   * - 4
     - ``make``, the README's main command, exited with status 2 on a fresh
       clone after 10 min 45 s of correct runs, because the read bitline row,
       out of reach and listed as open, made ``signoff sim`` fail.
     - moderate
     - The default target runs the macro's rows through ``signoff run
       --only spec``, whose verdict counts the open items: SIGNOFF PARTIAL
       (status 0) when every miss is listed, SIGNOFF FAIL (status 1)
       otherwise.
     - ``tests/make.test`` (the default target's commands)
   * - 5
     - At sf_cold the bitline fell to 1.7 % of the supply in a read, because
       the wordline stays up 690 ps after sense enable while a bitline
       reaches half supply in 195 ps. The drawn decoder is where the
       wordline's fall is set.
     - moderate
     - The row stays out of reach after three attempts. The bank's wordline
       testbench prints the fall from WLEN to 10 % at the far end of the
       row, the lever of that row.
     - ``wordline.fall_ns`` in signoff/bank.toml; ``read_bitline`` in
       signoff/pending

Wake-up on transistors
----------------------

A whole-macro simulation at sf_cold, clocked as the datasheet allows, found one more fault.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At sf_cold the control refused a clock edge 0.25 ns after READY rose,
       so the read requested on it never ran.
     - minor
     - READY rises only after the control's copy of its go path.
     - ``wake_first_edge`` at sf_cold
