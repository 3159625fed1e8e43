# BAZOT

BAZOT is a 16-word by 16-bit SRAM hard macro on SKY130 (sky130A, 1.8 V devices) for the packet-descriptor
buffers of a network switch chip. A word is one row of sixteen 6T cells, and the whole row is sensed at once by
sixteen latch-type voltage sense amplifiers, so there is no column mux. Each amplifier uses memory removal: its
latch is reset and equalized during precharge and held apart from the bitlines by PMOS isolation switches, which
close only for the bitline development and open again as the latch fires. A 4-bit binary-weighted imbalance of
the latch load trims each amplifier's offset. PMOS sleep headers switch off the periphery in power-down while the
array keeps its data on the always-on supply.

```
 CLK CE WE ADDR DIN          SLEEP RESET_N               CAL CODE_SHIFT CODE_LOAD CODE_SI
   |                            |                          |      |
 +-v---------------------+   +--v---------------------+  +-v------v---------------+
 | control (VDDP)        |<--| sequencer (VDD)        |->| bazot_trim (VDD, RTL)  |
 | address and data      |   | SLEEP on CLK, wake on  |  | binary search, 64 code |
 | latches, self-timed   |   | SLEEP low, clamps,     |  | bits, serial port,     |
 | chain, replica column |   | headers, READY         |  | clock gate, CAL_FAIL   |
 | ACCEPT report --------+---+------------------------+->|                        |
 +--+--------+-----------+   +---+--------------------+  +--+-----------------^---+
    | AL     | PRE_B ISO_B SAE WEN WLEN    | HDR_B CLAMP     | CODE HALF        | DOUT
 +--v-----+  |   +--------------------+  +-v------+          | CAL_FIRE         |
 | rowdec |==WL=>| array 16 x 16 (VDD) |  | header |          |                  |
 | clamps |  |   +---------+----------+  +--------+          |                  |
 +--------+  |             | BL/BLB x16                      |                  |
             |   +---------v-----------------------------+   |                  |
             +-->| colslice x16 (VDDP): precharge,       |<--+                  |
                 | isolation, latch with trim, write     |                      |
                 +---------+-----------------------------+                      |
                           | Q/QB x16 through isolation cells                   |
                 +---------v----------+                                         |
                 | doutlatch x16 (VDD)|--> DOUT[15:0] --------------------------+
                 +--------------------+
```

ADDR, CE and WE are held by latches that are transparent while CLK is low and close on its rising edge. The data
latches are also closed while WE is low, so reads do not clock them, and DIN must be valid before the rising edge
of a write cycle, like ADDR. The pins, the timing, power-down and the trim procedure are in the
[datasheet](doc/datasheet.rst).

## Trim controller and model

`rtl/bazot_trim.sv` finds each amplifier's code by a binary search, most significant bit first, with HALF high
so that the search rounds. A trial takes three cycles: the code changes on an edge that starts a precharge
cycle, the next edge fires all sixteen amplifiers with the wordlines off, the edge after that samples the
column's DOUT, and the next one decides. A column that ends at 0000 or 1111 is fired once more with HALF low, and
an outward decision sets the sticky CAL_FAIL. The control reports every edge that it accepted (ACCEPT, through
an isolation cell), and the controller decides only after a reported firing, so a clock edge close to READY
rising can only cost a repeated firing. The 64 code bits rotate through CODE_SO for readback and load from
CODE_SI. The clock passes the PDK's clock gate, which is enabled only for CAL, CAL_BUSY, CODE_SHIFT and the
reset release, so normal reads do not clock the code bits.

`flow/` takes the controller through the PDK's stock OpenROAD flow on sky130hd, timed at the slow
(ss, 1.60 V, 100 C) and fast (ff, 1.95 V, 100 C) Liberty views with a 5 % derate and a 6 ns clock: 715 cells
(5,817 um2) on a die of 14,106 um2, routed in about 3 minutes. Yosys writes
the routed netlist as SPICE, and that netlist is part of the macro (`bazot` in `spice/macro.spice`) in the
leakage, power and search testbenches. The other whole-macro testbenches hold every code at 1000 with tie
cells (`bazot_fixed`), because the controller's 6,304 transistors would double their size while its outputs
stay static.

`rtl/bazot_model.sv` is the real-number model for chip simulation. It instantiates the controller's own RTL and
gives DOUT after t_sae + t_0 + tau ln(V_swing / dV_sae) + t_out. Each column has a threshold that rises by one
trim step per code and falls by half a step with HALF, so a search against the model behaves like the
transistors. The model bench (`benches/model.tcl`) takes every parameter from block simulations at the corner
it runs and compares the model's access time with the whole-macro access testbench.

## Column slice

The column slice (precharge and equalizer, write driver, isolation, the latch with its trim units and code
buffers, and the output inverters) is drawn by `layout/colslice.tcl` in Magic with the PDK's device generators.
It is 5.0 um wide and 57.35 um tall, so sixteen slices abut at the pitch of a thin 6T cell, and the tile of
sixteen is checked for DRC and LVS as a cell of its own. The array edge is on the left of the picture below.
The pair and the pull-ups are six-finger devices drawn AABB with dummies at both ends, so both latch nodes own
one drain strip of the same size, and each bit's trim units are the fingers of one device per latch node. SL
and SLB are routed as mirror images and carry 9.48 fF of wiring each, within 0.003 fF of one another.

![Column slice layout](doc/colslice.png)

Every macro testbench simulates the slice as Magic extracts it (capacitance only) in all sixteen columns, with
the parallel fingers of each device merged into one instance by `scripts/merge_fingers.tcl`. That takes the
slice from 132 to 66 kit instances, with the same currents, junctions, wiring and mismatch statistics, and the
access testbench at tt from 4.4 to 3.5 GB (the `signoff sim` runs in the design notes, Simulation set-up).

## Bit cell and array

The 6T cell is drawn by `layout/bitcell.tcl` at logic rules, 5.0 um wide and 2.54 um tall, with the NMOS along
the VSS rail and the hvt pull-ups along the VDD rail. Rows are mirrored in pairs so that neighbours share both
rails and their taps. BL and BLB run straight through on metal 2 at the slice's positions, the wordline is poly
with a metal 3 strap, and the VSS straps of the slice continue on metal 2 at the column edges.
`layout/array.tcl` places the 16 x 16 array (80 um x 41.14 um) and sets it on the slice tile as `columns`, with
the bottom row's VSS side towards the slice and its VDD n-well 2.07 um from the slice's VDDP well.
signoff/bitcell.toml checks the cell, the array and `columns` for DRC and LVS and runs the bit cell rows on the
extracted cell. Every macro testbench simulates the extracted cell in all 256 places of the array.

![Bit cell layout](doc/bitcell.png)

![Corner of the array on the slice tile](doc/array_corner.png)

## Bank

The row decoder, the replica column and the output latch row are drawn at the array's pitch and assembled with
the array on the slice tile as the bank (110 um x 107.5 um), each leaf by its own Magic script in the bank's
frame and the bank by `layout/bank.tcl`:

| Leaf | Script | Size (um) | Content |
|---|---|---|---|
| Row decoder | `layout/rowdec.tcl` | 24.95 x 54.0 | a row NAND3, wordline driver and clamp per 2.54 um row, mirrored in pairs, the predecoders and address inverters below, and the wordline straps across the replica column |
| Replica column | `layout/replica.tcl` | 5.0 x 47.2 | sixteen cells drawn from the bit cell's own drawing (six discharging RBL, ten idle), RWL on a line inside the column with its 32 gates, the precharge PMOS and dummy gates at its foot |
| Output latch row | `layout/doutlatch.tcl` | 80.0 x 8.64 | sixteen latches of kit cells at 5.0 um in three rows, with the gaps filled and a tap in each row, and the code lines and D passing through |

signoff/bank.toml checks the three leaves, the bit cell, the slice and the bank for DRC (the PDK's KLayout deck
and Magic's full rules) and LVS, and holds one row on each leaf at the five corners, with the leaves, the bit
cells and the slice extracted: the wordline from WLEN to 90 % at the far end of a row of sixteen cells, the
bitline split when the replica bitline trips the control's detector, and the output latch from its input to
DOUT. The macro's testbenches simulate the extracted replica column. The decoder and the output latches stay
schematics there, because with their extracted wiring the read power row reads 1.054 mW (design notes, Bank in
the macro), and that item is open in `signoff/pending`.

![The bank: decoder and replica column on the left, array over the slice tile, output latches at the bottom](doc/bank.png)

## Results

Corners are tt (1.80 V, 27 C), ss_hot (1.62 V, 105 C, high R and C), ff_hot (1.98 V, 105 C, low R and C),
fs_hot (slow NMOS, fast PMOS, 1.62 V, 105 C) and sf_cold (fast NMOS, slow PMOS, 1.62 V, -40 C).

Every figure in these tables comes from one run of `.ci/run` in a fresh clone of commit d35a956 (2026-12-27,
54.5 min on 8 cores), which ran `signoff run` on signoff/bazot.toml (four jobs), signoff/bank.toml,
signoff/bitcell.toml and signoff/colslice.toml (two jobs each), except the read power of the macro as drawn,
whose run is named below the tables. Circuit figures are on transistors in ngspice 45. "Extracted" means that
the column slice, the bit cell and the replica column are simulated as Magic extracts them from the layout, in
all sixteen columns and all 256 places of the array, while the decoder, control, sequencer, headers and output
latches are their schematics with estimated wire loads (signoff prints these as "on the schematic"). The kit's
standard cells in those schematics are the kit's SPICE netlists, which leave out each cell's own wiring and
junctions, so access, wake and power read lower here than the drawn periphery will give. "Bank extracted" adds
the drawn decoder and output latches as Magic extracts them. Each DOUT drives the D pin of a kit
sky130_fd_sc_hd__dfxtp_1 and 10 fF of route, and READY a kit sky130_fd_sc_hd__buf_2. Leakage and read power
include the trim controller's gate netlist from the OpenROAD flow. "Model" marks a figure of the real-number
model, and "RTL" and "flow" the trim controller's own checks. Unmet figures are in bold and stand in
`signoff/pending`.

| Row | Limit | tt | ss_hot | ff_hot | fs_hot | sf_cold | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| Read access, CLK to DOUT (ns) | at most 4.0 | 1.73 | 2.62 | 1.32 | 2.21 | 2.32 | extracted | met |
| Decision in the column, 50 mV split (ns) | at most 1.0 (stretch 0.5) | 0.451 | 0.695 | 0.357 | 0.606 | 0.526 | extracted | met, stretch missed |
| Decision of the slice alone, 50 mV split (ns) | at most 1.0 | 0.483 | 0.742 | 0.379 | 0.644 | 0.574 | extracted | met |
| Offset after trim, 30 mismatch samples (mV) | within ±5.0 | -3.32 to 3.32 | | | | | extracted | met |
| Offset before trim, 30 mismatch samples (mV) | reported | -11.9 to 17.0 | | | | | extracted | reported |
| Trim reach, down and up (mV) | at least 40 | 53.2, 53.3 | 44.5, 44.5 | 60.1, 60.2 | 42.0, 42.1 | 49.2, 49.2 | extracted | met |
| Trim step, largest (mV) | at most 6.0 | **7.13** | 5.96 | **8.11** | 5.66 | **6.64** | extracted | out of reach after four attempts |
| First correct read after wake (ns) | at most 20 | 15.1 | 17.7 | 14.4 | 16.9 | 17.9 | extracted | met |
| Power-down leakage, 1.98 V, 105 C (uA) | at most 5.0 | | | 0.336 | | | extracted, with controller | met |
| Read power, 100 MHz, all outputs toggling (mW) | at most 1.0 | **1.054** as drawn; 0.971 with the decoder and output latches as schematics | | | | | bank extracted, with controller | missed (open item macro_extraction) |
| Model access time against transistors (%) | within ±10 | -6.11 | -5.80 | -4.95 | -5.72 | -5.59 | model | met |
| March, wrong bits | 0 | 0 | 0 | 0 | 0 | 0 | extracted | met |
| Logic testbench, failed cases of 17 | 0 | 0 | | | | | RTL with the model | met |
| Reset test, unknown outputs | 0 | 0 | | | | | RTL | met |
| Routing violations | 0 | 0 | | | | | flow | met |
| Setup slack, slow and fast views, 5 % derate (ns) | at least 0 | 0.664 | | | | | flow | met |
| Hold slack, slow and fast views, 5 % derate (ns) | at least 0 | 0.189 | | | | | flow | met |

The trim step is out of reach after four recorded attempts (the records Trim step, attempt 2 to 5). The offset
that a load-imbalance trim cancels per code goes with I/gm of the latch pair at firing, which follows the supply,
the temperature and both device corners by more than the 12.5 % that a step between 5.33 and 6.0 mV allows. A
sense enable level fitted to the five locked corners met the step there but missed at 1.98 V and -40 C, inside
the specified range, so no such circuit is built. The search still leaves every sample within the
specification's 5 mV.

The drawn slice passes DRC (the PDK's KLayout deck and Magic's full rules) and LVS alone and in its tile of
sixteen, and its extraction holds 129 fF of wiring. The bit cell, the array and the array on the slice tile pass
the same DRC and LVS, and the extracted cell holds 5.9 fF of wiring, and so do the decoder, the replica column,
the output latch and the bank. The model's access time is 1.25 to 2.47 ns against 1.32 to 2.62 ns on transistors. The flow's slow view has 0.664 ns of setup and 0.358 ns of hold slack,
the fast view 2.970 ns and 0.189 ns.

Read power was held at 0.95 mW before the array was drawn, 5 % under its limit, for the wire that the layout
adds. The extracted replica column and the retimed RWL driver took it to 0.971 mW, the figure of the run on
commit d35a956 with the decoder and the output latches as schematics. With those two extracted as well, as
drawn, the power testbench read 1.054 mW (`signoff sim` at tt on the layout keys of commit 17a3566 with the
control of commit 4c44695; design notes, Bank in the macro), so the row is missed for the macro as drawn and
stays open as macro_extraction in `signoff/pending`. The design notes (Read energy, and Extracted bit cell in the
macro) give what each earlier change cost or saved, from 0.996 mW in the run on commit 309e300 to 0.942 mW on
commit 5e315c1.

Project rows, set by the plan and its reviews:

| Row | Limit | tt | ss_hot | ff_hot | fs_hot | sf_cold | Status |
|---|---|---|---|---|---|---|---|
| Offset after trim at ff_hot, 30 samples (mV) | within ±5.0 | | | -4.10 to 4.10 | | | met |
| Offset at mid trim, between 0111 and 1000 (mV) | within ±0.6 | -0.05 | 0.00 | -0.05 | 0.00 | 0.00 | met |
| Bit cell read margin, least of 30 samples (mV) | at least 150 | 342 | 316 | 301 | 349 | 259 | met |
| Bit cell write trip, least of 30 samples (mV) | at least 200 | 555 | 411 | 704 | 315 | 591 | met |
| Latch split at sense enable (mV) | 100 to 400 at ss_hot, fs_hot | (321) | 293 | (334) | 236 | (325) | met |
| Latch split at sense enable in the model's block deck (mV) | at least 100 at ss_hot, fs_hot | | 290 | | 233 | | met |
| Lowest bitline after sense enable (mV) | at least 900 | 1594 | 1489 | 1835 | 1533 | 1226 | met |
| Lowest bitline in a read (% of supply) | at least 50 | **26.2** | **42.9** | **30.9** | 51.0 | **-3.0** | out of reach after three attempts |
| VDDP when wake starts (mV) | at most 100 | 16 | 18 | 7 | 5 | 12 | met |
| Wrong bits of the read on a clock edge just after READY at wake | 0 at sf_cold | | | | | 0 | met |
| That edge after READY (ns) | 0.15 to 0.5 at sf_cold | | | | | 0.273 | met |
| Wrong bits after power-down during a write and a read | 0 | | 0 | | | | met |
| Wrong bits of trim firings with the wordlines off | 0 | 0 | 0 | 0 | 0 | 0 | met |

Rows on the bank's leaves, from signoff/bank.toml, with the leaves, the bit cells and the slice extracted:

| Row | Limit | tt | ss_hot | ff_hot | fs_hot | sf_cold | Status |
|---|---|---|---|---|---|---|---|
| Wordline, WLEN to 90 % at the far end of a row (ns) | at most 0.4 | 0.262 | 0.379 | 0.202 | 0.311 | 0.362 | met |
| Wordline fall, WLEN to 10 % at the far end (ns) | printed | 0.186 | 0.270 | 0.140 | 0.222 | 0.251 | printed |
| Bitline split when RBL trips the detector (mV) | 100 to 400 at ss_hot, fs_hot | (231) | 208 | (260) | 161 | (354) | met |
| Output latch, input to DOUT, slower edge (ns) | at most 0.75 | 0.453 | 0.705 | 0.331 | 0.571 | 0.669 | met |

Splits in parentheses come from the stretch row that prints the split at every corner and gates nothing.

The bit cell rows come from signoff/bitcell.toml, the others from signoff/bazot.toml. Splits in parentheses are
printed by the access testbench at corners where the row does not apply. The access testbench also prints the
loads of a bitline, the replica bitline, a wordline's row of sixteen cells and RWL, measured on probes beside the
macro at tt, ss_hot, ff_hot, fs_hot and sf_cold:

| Line | tt | ss_hot | ff_hot | fs_hot | sf_cold |
|---|---|---|---|---|---|
| BL (fF) | 21.5 | 22.4 | 21.1 | 22.5 | 20.6 |
| RBL with its route to the detector (fF) | 15.2 | 15.9 | 14.7 | 16.0 | 14.7 |
| RBL to BL | 0.708 | 0.710 | 0.698 | 0.712 | 0.714 |
| WL, a row of sixteen cells (fF) | 38.5 | 38.2 | 38.8 | 38.4 | 37.1 |
| RWL (fF) | 31.8 | 31.2 | 32.5 | 31.0 | 31.8 |

The ratio of RBL to BL stays within 10 % of the 0.68 to 0.71 that the control was timed with. RWL carries 15 fF
of drawn line on top of the 16 fF that the control was timed with, so the control's RWL driver grew (design
notes, Drawn bank).

The planted faults were all caught in that run: a wordline driver's output left off its metal 3 strap in the
decoder by LVS in signoff/bank.toml, the bit cell drawn and captured with narrow pull-downs by the
read margin row, the sense enable taken one inverter early in the control by the model's split row, HALF left
high in the trim controller's end check by the logic testbench, the layout with a via left out of a trim unit's
code line by LVS, and the two slips in the slice's schematic (the isolation gates on VSS and a long tail) by LVS
against the drawn slice.

Outside CI, on the netlists of the run of commit 5e315c1 (commits b6184d1 and 24515e7 hold the same circuits), and
not run again since the replica column was extracted, the RWL and wordline drivers grew and READY came to wait for
the control:

- `make trim-corners`: all 150 samples decided, none set CAL_FAIL, and every residual after the search lies
  within -4.10 and 4.10 mV, the widest at ff_hot.
- `make sleepcut-corners`: no wrong bit at any of the five corners.
- `make crossings`: access 1.29 to 2.75 ns, decision 0.357 to 0.695 ns and the latch split 176 to 204 mV at
  the five crossings, and wake at ss and -40 C 16.99 ns. Only the lowest bitline in a read (30.0 to 51.4 %) and
  the stretch decision missed.

On the final netlists, once each:

- `make wake-phases` on commit fb358ba, with a read requested on every edge: at every corner the first edge after
  power-down started its read when it came 0.06 to 0.14 ns before READY, within 0.05 ns of it or 0.08 to 0.14 ns
  after it, and was ignored when it came 0.25 to 0.77 ns before READY. The rows of wake_edge miss for the ignored
  edges, as they must, so the target's exit status is not its result.

- `make search-transistors` on commit 4c44695 (the controller's gate netlist, the extracted slice, bit cell and
  replica column): the controller searched column 0 of the whole macro at tt with two mismatch samples. Both
  fired 1000, 0100, 0110 and 0111 with HALF high, decided 0, 1, 1 and 1, and left 0111, where the decision with
  HALF high is 1, and 0 one code up. Neither ended at 0000 or 1111, so the end check did not run on
  transistors. On commit 309e300 the same run had left 1000 and 1001.
- `make flow-check` on the controller's netlist from `make flow` on commit a608ebe, whose RTL and flow have not
  changed since: reset set every code to 1000, and the loading shifts moved the expected bits through the chain and
  out at CODE_SO, with no wrong bit (`flow_check_wrong = 0`).
- `make noise` on the slice of commit a608ebe, which has not changed since: 0.932 mV rms of input noise,
  referred to the bitline split from 1 MHz to 1 GHz, an estimate from `.noise` at the latch's balanced point
  (the datasheet says how it was set up).

Runs from earlier commits, with their results, are in the design notes: the trim search at all five corners on
earlier slices, the march at shorter cycles, and the netgen comparison of each drawn schematic with the netlist
it replaced. The march runs at a 6 ns cycle and passes at every corner with the kit's standard cells as their
SPICE netlists (at 5 ns it fails at sf_cold). With each cell's own wiring and junctions, as extracted from the
kit's layouts, back-to-back reads at 6 ns fail at sf_cold, so no shortest cycle of the macro is stated. The
control, the sequencer, the headers and the trim controller are not drawn, and the drawn decoder and output
latches are simulated as schematics in the macro. The passive corners reach the estimated wire loads through the
PDK's capacitance corner, and the extracted wiring keeps Magic's typical values.

## Building and testing

```
make          # netlists, draws and runs the flow, then every row of the macro at every corner
make layout   # draws the slice, the bit cell, the array, the bank's leaves and the bank into build/layout/
make flow     # takes the trim controller through the OpenROAD flow into build/flow/
make test     # netlists, draws and runs the flow, checks the generated files, runs the Tcl tests, then
              # signoff on each configuration in signoff/
```

`make` runs `signoff run --only spec` on the macro, about 40 minutes on 8 cores. Its status is signoff's
verdict: 0 with SIGNOFF PARTIAL when every row that misses is an open item of `signoff/pending` (today the trim
step and the read bitline rows), and 1 with SIGNOFF FAIL on any other miss, a crash or a missing file.

`make test` is what CI runs (`.ci/run`). It needs these tools on the machine:

- `signoff`, the project's sign-off command. It runs every testbench at the locked corners and holds each figure
  to the specification. Its last line decides: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
  everything that failed is on the list of open items, `signoff/pending`.
- xschem with the sky130A PDK under `$PDK_ROOT`, ngspice 45, Magic, netgen, KLayout, GNU make, and tclsh 8.6
  with tcllib. `make layout-png` also needs Python with the klayout module (`$PYTHON_EXE`).
- OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD and Yosys (read_slang built in), and Icarus Verilog 13
  for the logic testbench, the reset test and the model. `make datasheet-plots` also needs gnuplot.

signoff/bazot.toml judges the macro, with the extracted slice, bit cell and replica column in every testbench and
the trim controller's gate netlist in the leakage and power testbenches, signoff/bank.toml the bank's leaves and
their assembly, and signoff/colslice.toml the
drawn slice alone: DRC in the PDK's KLayout deck and Magic's full rules, LVS with netgen, extraction, and the
decision from a 50 mV split with the bitlines driven through a source impedance. signoff/bitcell.toml judges the
drawn bit cell with the same checks, the array and the array on the slice tile for DRC and LVS, and the cell's
read margin and write trip with 30 mismatch samples at every corner on its extraction.

`make test` runs the four configurations side by side. The macro's takes its number of jobs from the memory
and the cores (`JOBS=N` sets it), because a whole-macro run holds about 3.8 GB and the leakage and power runs
about 7.2 GB each with the trim controller's gate netlist, and both of those can run at once. On the 24 GB
machines here that gives four jobs. The slice, bit cell and bank configurations share the cores that are left, and
they and the flow of the trim controller run while the macro's configuration waits for that flow.

`.ci/run` in a fresh clone of commit d35a956 took 3,272 s (54.5 min) on 8 cores, against 45 minutes held for
this step and the plan's 30: about 4 minutes for the netlists, the layout, the Tcl tests and the flow, and the
macro's sign-off after them, of which the spec check took 2,972 s with four jobs and the faults 57 s.
signoff/bank.toml, signoff/bitcell.toml and signoff/colslice.toml took under 4, 6 and 2 minutes beside the flow.
The memory of the machine, sampled every 5 s, peaked at 21.7 GB of 23.5 GB. Each testbench's time in that run
(signoff's run folders):

| Testbench | Runs | Time of all runs (s) | Longest run (s) |
|---|---|---|---|
| march | 5 | 3759 | 1064 (sf_cold) |
| model | 5 | 1191 | 293 (sf_cold) |
| wake | 5 | 1122 | 279 (sf_cold) |
| trim | 60 | 1100 | 21 |
| trimcurve | 5 | 796 | 201 (sf_cold) |
| access | 5 | 702 | 156 (sf_cold) |
| leakage | 1 | 653 | 653 (ff_hot) |
| firing | 5 | 638 | 165 (sf_cold) |
| sleepcut | 1 | 560 | 560 (ss_hot) |
| power | 1 | 456 | 456 (tt) |
| wake_edge | 1 | 331 | 331 (sf_cold) |
| sense | 2 | 116 | 62 (fs_hot) |
| decision | 5 | 33 | 8 |
| logic, reset, flow | 3 | a few seconds each | |

The runs add up to about 11,460 s, against about 13,200 s in the run of commit 9e3c6c2 and 8,454 s in the run of
commit 5e315c1 (40.6 min). The machine's speed moves these most: on the tree of commit a608ebe the access
testbench at tt alone took 182 s under `signoff sim` against about 115 s a run in the CI run of 5e315c1. The
extracted leaves add about 10 % (203 s with the decoder, replica column and output latches all extracted). A
whole-macro run held 3.6 to 3.8 GB and the power run 7.2 GB (`signoff sim`, resident memory of ngspice). On a
2-core machine of this speed (two macro jobs) the spec check alone would take about 95 minutes, within the
120 minutes of a CI run. The path to the plan's
30 minutes, none of which is built:

- More memory: every further 3.8 GB gives one more macro job, so a 32 GB machine runs six.
- The slice searches (trim, trimcurve and the model's thresholds) start one ngspice run for every decision, and
  about 0.45 s of each 0.75 s run loads the PDK's models. One simulator process for each search, with only its
  sources altered between decisions, would save about 1,100 s of runs at the speed of the run of 5e315c1.
- The march is a third of the runs, and its run at sf_cold (1064 s here) is the floor of any schedule.

Longer runs stay out of CI and are make targets:

| Target | Runs |
|---|---|
| `make wake-phases` | wake with a read on every edge and the first edge from 0.6 ns before to 0.1 ns after READY, at every corner |
| `make sleepcut-corners` | power-down during a write and a read at all five corners (CI runs ss_hot) |
| `make trim-corners` | the trim search with its 30 mismatch samples at all five corners (CI runs ff_hot) |
| `make crossings` | decision and access beyond the locked corners, with passives opposite the transistors, and wake at ss and -40 C |
| `make search-transistors` | the trim search on transistors: the whole macro with the controller's gate netlist, two mismatch samples at tt, through column 0's search and end check |
| `make flow-check` | reset and code shifts of the controller's SPICE netlist at tt |
| `make noise` | the sense amplifier's input-referred noise, an estimate from `.noise` at tt |
| `make layout-png` | the pictures of the slice, the bit cell and the corner of the array on the slice tile |
| `make datasheet-plots` | the datasheet's plots from the last signoff run of the macro |

## Repository

| Folder | Contents |
|---|---|
| `rtl/` | The trim controller `bazot_trim` and the real-number model `bazot_model` (SystemVerilog) |
| `flow/` | The OpenROAD flow of the trim controller: configuration, constraints, retiming and the SPICE writer |
| `layout/` | The Magic scripts of the column slice and its tile, the bit cell, the array with the array on the slice tile, the row decoder, the replica column, the output latch row and the bank, and their drawing procedures (`draw.tcl`) |
| `cells/` | Leaf cells as xschem schematics (`NAME.sch`): `bitcell` and `colslice` are drawn schematics, the others are typed out from device lists (`NAME.cell`) |
| `spice/` | Levels above the leaf cells: column, replica column and the slice tile (hand-written), array, core, macro, the drawn array alone and on the slice tile, and the bank (typed out by `scripts/levels.tcl`) |
| `benches/` | ngspice testbenches (the whole-macro decks are typed out by `scripts/benches.tcl`, and the bank's leaves have `wordline.sp`, `replica.sp` and `doutlatch.sp`), the Icarus testbenches of the logic, reset and model benches, the command benches, and the configurations that run outside CI (`crossings.toml`, `search.toml`, `noise.toml`) |
| `scripts/` | Tcl: schematic, netlist and deck generators, the offset measurement and trim search (`offset.tcl`), the model bench's fit (`model.tcl`), the Icarus runner (`icarus.tcl`), the flow figures (`flowfigures.tcl`), the transistor search check (`search.tcl`), the merge of the extracted slice's fingers (`merge_fingers.tcl`) and the datasheet plots; Python: the pictures of the layout (`slice_png.py`, `layout_png.py`) |
| `tests/` | Tcl tests (`tests/all.tcl`), their inputs (`tests/cases/`) and the planted faults (`tests/faults/`) |
| `signoff/` | The signoff configurations (the macro, the bank, the bit cell and the slice), the copies of the locked limits and the open items |
| `doc/` | Datasheet with its plots, design review, design notes, the records of attempts on rows out of reach (`doc/attempts/`) and the picture of the slice |

`bitcell` and `colslice` are drawn schematics with wires, with the reason for each size written beside its
device.
The other cells are typed out from device lists by `scripts/schematic.tcl`. A device list holds one entry a
line. The text after `#` on a device line is the reason for its size and is placed beside the device in the
schematic.

```
port in|out|inout NAME ...
M NAME MODEL D G S B W L [NF]            # a PDK MOSFET, sizes in um
X NAME sky130_fd_sc_hd__CELL PIN=NET ... VPWR=NET VGND=NET VPB=NET VNB=NET
```
