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
access testbench at tt from 4.4 to 3.5 GB (`signoff sim` runs in doc/design_notes.rst, Simulation set-up).

## Bit cell and array

The 6T cell is drawn by `layout/bitcell.tcl` at logic rules, 5.0 um wide and 2.54 um tall, with the NMOS along
the VSS rail and the hvt pull-ups along the VDD rail. Rows are mirrored in pairs so that neighbours share both
rails and their taps. BL and BLB run straight through on metal 2 at the slice's positions, the wordline is poly
with a metal 3 strap, and the VSS straps of the slice continue on metal 2 at the column edges.
`layout/array.tcl` places the 16 x 16 array (80 um x 41.14 um) and sets it on the slice tile as `columns`, with
the bottom row's VSS side towards the slice and its VDD n-well 2.07 um from the slice's VDDP well.
signoff/bitcell.toml checks the cell, the array and `columns` for DRC and LVS and runs the bit cell rows on the
extracted cell. The macro testbenches still use the cell's schematic.

![Bit cell layout](doc/bitcell.png)

![Corner of the array on the slice tile](doc/array_corner.png)

## Results

Corners are tt (1.80 V, 27 C), ss_hot (1.62 V, 105 C, high R and C), ff_hot (1.98 V, 105 C, low R and C),
fs_hot (slow NMOS, fast PMOS, 1.62 V, 105 C) and sf_cold (fast NMOS, slow PMOS, 1.62 V, -40 C).

Every figure in these tables comes from one run of `.ci/run` in a fresh clone of commit 309e300 (2026-12-26,
62.5 min on 8 cores), which ran `signoff run -j 3` on signoff/bazot.toml and signoff/colslice.toml. Circuit
figures are on transistors in ngspice 45. "Extracted" means that the column slice is simulated as Magic extracts
it from the layout, in all sixteen columns, while the array, decoder, control, sequencer, headers and output
latches are their schematics with estimated wire loads. Leakage and read power include the trim controller's
gate netlist from the OpenROAD flow. "Model" marks a figure of the real-number model, and "RTL" and "flow" the
trim controller's own checks. Unmet figures are in bold and stand in `signoff/pending`.

| Row | Limit | tt | ss_hot | ff_hot | fs_hot | sf_cold | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| Read access, CLK to DOUT (ns) | at most 4.0 | 1.61 | 2.46 | 1.25 | 2.11 | 2.29 | extracted | met |
| Decision in the column, 50 mV split (ns) | at most 1.0 (stretch 0.5) | 0.452 | 0.694 | 0.359 | 0.609 | 0.523 | extracted | met, stretch missed |
| Decision of the slice alone, 50 mV split (ns) | at most 1.0 | 0.483 | 0.742 | 0.379 | 0.644 | 0.574 | extracted | met |
| Offset after trim, 30 mismatch samples (mV) | within ±5.0 | -3.32 to 2.93 | | | | | extracted | met |
| Offset before trim, 30 mismatch samples (mV) | reported | -12.3 to 18.9 | | | | | extracted | reported |
| Trim reach, down and up (mV) | at least 40 | 53.2, 53.3 | 44.5, 44.5 | 60.1, 60.2 | 42.0, 42.1 | 49.2, 49.2 | extracted | met |
| Trim step, largest (mV) | at most 6.0 | **7.13** | 5.96 | **8.11** | 5.66 | **6.64** | extracted | out of reach after four attempts |
| First correct read after wake (ns) | at most 20 | 14.6 | 16.7 | 14.0 | 16.0 | 16.8 | extracted | met |
| Power-down leakage, 1.98 V, 105 C (uA) | at most 5.0 | | | 0.370 | | | extracted, with controller | met |
| Read power, 100 MHz, all outputs toggling (mW) | at most 1.0 | 0.996 | | | | | extracted, with controller | met |
| Model access time against transistors (%) | within ±10 | -2.81 | -3.88 | -6.17 | -6.10 | -7.01 | model | met |
| March, wrong bits | 0 | 0 | 0 | 0 | 0 | 0 | extracted | met |
| Logic testbench, failed cases of 10 | 0 | 0 | | | | | RTL with the model | met |
| Reset test, unknown outputs | 0 | 0 | | | | | RTL | met |
| Routing violations | 0 | 0 | | | | | flow | met |
| Setup slack, slow and fast views, 5 % derate (ns) | at least 0 | 0.251 | | | | | flow | met |
| Hold slack, slow and fast views, 5 % derate (ns) | at least 0 | 0.149 | | | | | flow | met |

The drawn slice passes DRC (the PDK's KLayout deck and Magic's full rules) and LVS alone and in its tile of
sixteen, and its extraction holds 129 fF of wiring. The model's access time is 1.17 to 2.36 ns against 1.25 to
2.46 ns on transistors, and its decisions at codes 0, 8 and 15 at zero split agree with the slice's at every
corner. The flow's slow view has 0.251 ns of setup and 0.296 ns of hold slack, the fast view 2.804 ns and
0.149 ns. The read power was 0.989 mW before the controller was in the macro. Its clock gate, the control's
ACCEPT latch and DOUT's gates at its inputs add the rest, and the design notes say what each step cost.

The read power row is held at 0.95 mW, 5 % under its limit, for the wire that the layout adds. The DOUT gates
that stay closed outside a search now sit beside the output latches, so DOUT's branch to the controller stays
still in reads, and the levels carry estimated wire on that branch and on the replica bitline. With those
loads and the control and output latch changes in the design notes (Read energy), the power testbench gives
0.943 mW at tt (`signoff sim` on commit 486a39a).

Project rows, set by the plan and its reviews:

| Row | Limit | tt | ss_hot | ff_hot | fs_hot | sf_cold | Status |
|---|---|---|---|---|---|---|---|
| Offset after trim at ff_hot, 30 samples (mV) | within ±5.0 | | | -3.71 to 4.10 | | | met |
| Offset at mid trim, between 0111 and 1000 (mV) | within ±0.6 | -0.05 | 0.00 | -0.05 | 0.00 | 0.00 | met |
| Bit cell read margin, least of 30 samples (mV) | at least 150 | | | | | 244 (least) | met |
| Bit cell write trip, least of 30 samples (mV) | at least 200 | | | | 368 (least) | | met |
| Latch split at sense enable (mV) | at least 100 at ss_hot, fs_hot | | 319 | | 284 | | met |
| Latch split at sense enable in the model's block deck (mV) | at least 100 at ss_hot, fs_hot | | 320 | | 284 | | met |
| Lowest bitline after sense enable (mV) | at least 900 | 1582 | 1488 | 1831 | 1540 | 1180 | met |
| Lowest bitline in a read (% of supply) | at least 50 | **14.4** | **33.4** | **21.8** | **43.4** | **-3.5** | out of reach after three attempts |
| VDDP when wake starts (mV) | at most 100 | 16 | 18 | 5 | 3 | 9 | met |
| Wrong bits after power-down during a write and a read | 0 | | 0 | | | | met |
| Wrong bits of trim firings with the wordlines off | 0 | 0 | 0 | 0 | 0 | 0 | met |

The planted faults were all caught in that run: the bit cell with narrow pull-downs by the read margin row,
the sense enable taken one inverter early in the control by the model's split row, HALF left high in the
trim controller's end check by the logic testbench, the layout with a via left out of a trim unit's code line
by LVS, and the two slips in the slice's schematic (the isolation gates on VSS and a long tail) by LVS against
the drawn slice.

Outside CI, on the same netlists:

- `make search-transistors` on commit 309e300 (run as `signoff sim` with one job): the controller's gate netlist
  searched column 0 of the whole macro at tt with two mismatch samples. Sample 1 fired 1000, 1100, 1010 and
  1001 with HALF high, decided 1, 0, 0, 0 and left 1000; sample 2 decided 1, 0, 0, 1 and left 1001. In both
  the decision with HALF high is 1 at the code left and 0 one code up, and column 1's first firings repeat it at
  the code left. Neither sample ended at 0000 or 1111, so the end check did not run on transistors.
- `make flow-check` on commit 309e300: the controller's SPICE netlist at tt set every code to 1000 on
  reset, and loading shifts with CODE_LOAD moved the expected bits through the chain and out at CODE_SO, with
  no wrong bit.
- `make noise` on commit 309e300: 0.93 mV rms of input noise, referred to the bitline split from 1 MHz to 1 GHz,
  an estimate from `.noise` at the latch's balanced point (the datasheet says how it was set up).
- `make trim-corners` on the extracted slice of commit f2bbe83 left every one of the 150 samples within -3.71
  and 4.10 mV after the search, the widest at ff_hot. The slice has not changed since.

Runs outside CI from earlier commits, with their results, are in the design notes: the trim search at all five
corners, the crossings beyond the locked corners (with passives opposite the transistors, and wake at ss and
-40 C), the march at shorter cycles, and the netgen comparison of each drawn schematic with the netlist it
replaced. The march runs at a 6 ns cycle, which is also the shortest cycle that every corner reads back with
margin (5 ns fails at sf_cold).

Not run on the final netlists: `make wake-phases`, `make sleepcut-corners`, `make crossings` and
`make trim-corners` since the control gained the ACCEPT latch. The rest of the macro is not drawn, so only the slice is
extracted. The passive corners reach the estimated wire loads through the PDK's capacitance corner, and the
extracted slice's own wiring keeps Magic's typical values.

## Building and testing

```
make          # netlists the schematics, then runs the march and access testbenches at tt
make layout   # draws the column slice, the bit cell, the array and both tiles into build/layout/
make flow     # takes the trim controller through the OpenROAD flow into build/flow/
make test     # netlists, draws and runs the flow, checks the generated files, runs the Tcl tests, then
              # signoff on each configuration in signoff/
```

`make test` is what CI runs (`.ci/run`). It needs these tools on the machine:

- `signoff`, the project's sign-off command. It runs every testbench at the locked corners and holds each figure
  to the specification. Its last line decides: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
  everything that failed is on the list of open items, `signoff/pending`.
- xschem with the sky130A PDK under `$PDK_ROOT`, ngspice 45, Magic, netgen, KLayout, GNU make, and tclsh 8.6
  with tcllib. `make layout-png` also needs Python with the klayout module (`$PYTHON_EXE`).
- OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD and Yosys (read_slang built in), and Icarus Verilog 13
  for the logic testbench, the reset test and the model. `make datasheet-plots` also needs gnuplot.

signoff/bazot.toml judges the macro, with the extracted slice in every testbench and the trim controller's gate
netlist in the leakage and power testbenches, and signoff/colslice.toml the
drawn slice alone: DRC in the PDK's KLayout deck and Magic's full rules, LVS with netgen, extraction, and the
decision from a 50 mV split with the bitlines driven through a source impedance. signoff/bitcell.toml judges the
drawn bit cell with the same checks, the array and the array on the slice tile for DRC and LVS, and the cell's
read margin and write trip with 30 mismatch samples at every corner on its extraction.

A whole-macro transient holds about 4 GB of memory, and 8 GB with the trim controller's gate netlist, so
`make signoff` runs signoff with three jobs (`JOBS=N` changes it); four jobs ran out of memory.
`.ci/run` in a fresh clone took 3747 s (62.5 min) on 8 cores for commit 309e300; the flow of the trim
controller took about 3 minutes of that. Its longest run is the march at sf_cold, which took 935 s inside that
run against the 15 min budget, and 849 to 943 s in earlier runs.

Longer runs stay out of CI and are make targets:

| Target | Runs |
|---|---|
| `make wake-phases` | wake with the ignored clock edge from 2 ns after to 5 ns before READY |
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
| `layout/` | The Magic scripts of the column slice and its tile, the bit cell, and the array with the array on the slice tile, and their drawing procedures (`draw.tcl`) |
| `cells/` | Leaf cells as xschem schematics (`NAME.sch`): `bitcell` and `colslice` are drawn schematics, the others are typed out from device lists (`NAME.cell`) |
| `spice/` | Levels above the leaf cells: column and the slice tile (hand-written), array, core, macro, and the drawn array alone and on the slice tile (typed out by `scripts/levels.tcl`) |
| `benches/` | ngspice testbenches (the whole-macro decks are typed out by `scripts/benches.tcl`), the Icarus testbenches of the logic, reset and model benches, the command benches, and the configurations that run outside CI (`crossings.toml`, `search.toml`, `noise.toml`) |
| `scripts/` | Tcl: schematic, netlist and deck generators, the offset measurement and trim search (`offset.tcl`), the model bench's fit (`model.tcl`), the Icarus runner (`icarus.tcl`), the flow figures (`flowfigures.tcl`), the transistor search check (`search.tcl`) and the datasheet plots; Python: the pictures of the layout (`slice_png.py`, `layout_png.py`) |
| `tests/` | Tcl tests (`tests/all.tcl`), their inputs (`tests/cases/`) and the planted faults (`tests/faults/`) |
| `signoff/` | The signoff configuration, the copy of the locked limits and the open items |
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
