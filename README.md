# BAZOT

BAZOT is a 16-word by 16-bit SRAM hard macro on SKY130 (sky130A, 1.8 V devices) for the packet-descriptor
buffers of a network switch chip. A word is one row of sixteen 6T cells, and the whole row is sensed at once by
sixteen latch-type voltage sense amplifiers, so there is no column mux. Each amplifier uses memory removal: its
latch is reset and equalized during precharge and held apart from the bitlines by PMOS isolation switches, which
close only for the bitline development and open again as the latch fires. A 4-bit binary-weighted imbalance of
the latch load trims each amplifier's offset. PMOS sleep headers switch off the periphery in power-down while the
array keeps its data on the always-on supply.

```
 CLK CE WE ADDR DIN          SLEEP RESET_N               CODE[63:0] HALF CAL_BUSY CAL_FIRE
   |                            |                          (tied at the macro until the trim
 +-v---------------------+   +--v---------------------+     controller exists)
 | control (VDDP)        |<--| sequencer (VDD)        |          |
 | address and data      |   | SLEEP on CLK, wake on  |          |
 | latches, self-timed   |   | SLEEP low, clamps,     |          |
 | chain, replica column |   | headers, READY         |          |
 +--+--------+-----------+   +---+--------------------+          |
    | AL     | PRE_B ISO_B SAE WEN WLEN    | HDR_B CLAMP          |
 +--v-----+  |   +--------------------+  +-v------+               |
 | rowdec |==WL=>| array 16 x 16 (VDD) |  | header |  VDD -> VDDP |
 | clamps |  |   +---------+----------+  +--------+               |
 +--------+  |             | BL/BLB x16                           |
             |   +---------v-----------------------------------+  |
             +-->| colslice x16 (VDDP): precharge, isolation,  |<-+
                 | latch with trim, write driver               |
                 +---------+-----------------------------------+
                           | Q/QB x16 through isolation cells
                 +---------v----------+
                 | doutlatch x16 (VDD)|--> DOUT[15:0]
                 +--------------------+
```

## Column slice

The column slice (precharge and equalizer, write driver, isolation, the latch with its trim units and code
buffers, and the output inverters) is drawn by `layout/colslice.tcl` in Magic with the PDK's device generators.
It is 5.0 um wide and 57.35 um tall, so sixteen slices abut at the pitch of a thin 6T cell, and the tile of
sixteen is checked for DRC and LVS as a cell of its own. The array edge is on the left of the picture below.
The pair and the pull-ups are six-finger devices drawn AABB with dummies at both ends, so both latch nodes own
one drain strip of the same size, and each bit's trim units are the fingers of one device per latch node. SL
and SLB are routed as mirror images and carry 9.49 fF of wiring each, within 0.003 fF of one another.

![Column slice layout](doc/colslice.png)

Every macro testbench simulates the slice as Magic extracts it (capacitance only) in all sixteen columns.

## Results

RESULTS_TABLES

## Building and testing

```
make          # netlists the schematics, then runs the march and access testbenches at tt
make layout   # draws the column slice and its tile of sixteen into build/layout/
make test     # netlists and draws, checks the generated files, runs the Tcl tests, then signoff on each
              # configuration in signoff/
```

`make test` is what CI runs (`.ci/run`). It needs these tools on the machine:

- `signoff`, the project's sign-off command. It runs every testbench at the locked corners and holds each figure
  to the specification. Its last line decides: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
  everything that failed is on the list of open items, `signoff/pending`.
- xschem with the sky130A PDK under `$PDK_ROOT`, ngspice 45, Magic, netgen, KLayout, GNU make, and tclsh 8.6
  with tcllib. `make layout-png` also needs Python with the klayout module (`$PYTHON_EXE`).

signoff/bazot.toml judges the macro, with the extracted slice in every testbench, and signoff/colslice.toml the
drawn slice alone: DRC in the PDK's KLayout deck and Magic's full rules, LVS with netgen, extraction, and the
decision from a 50 mV split with the bitlines driven through a source impedance.

A whole-macro transient holds about 3.5 GB of memory, so `make signoff` runs signoff with five jobs (`JOBS=N`
changes it).

Longer runs stay out of CI and are make targets:

| Target | Runs |
|---|---|
| `make wake-phases` | wake with the ignored clock edge from 2 ns after to 5 ns before READY |
| `make sleepcut-corners` | power-down during a write and a read at all five corners (CI runs ss_hot) |
| `make trim-corners` | the trim search with its 30 mismatch samples at all five corners (CI runs ff_hot) |
| `make crossings` | decision and access beyond the locked corners, with passives opposite the transistors, and wake at ss and -40 C |
| `make layout-png` | the picture of the slice, doc/colslice.png |

## Repository

| Folder | Contents |
|---|---|
| `layout/` | The Magic script of the column slice and its tile |
| `cells/` | Leaf cells as xschem schematics (`NAME.sch`): `bitcell` and `colslice` are drawn schematics, the others are typed out from device lists (`NAME.cell`) |
| `spice/` | Levels above the leaf cells: column and the slice tile (hand-written), array, core and macro (typed out by `scripts/levels.tcl`) |
| `benches/` | ngspice testbenches; the whole-macro decks are typed out by `scripts/benches.tcl`; the corners of the crossings (`crossings.toml`) |
| `scripts/` | Tcl: schematic and netlist generators, and the offset measurement and trim search (`offset.tcl`); Python: the picture of the slice (`slice_png.py`) |
| `tests/` | Tcl tests (`tests/all.tcl`), their inputs (`tests/cases/`) and the planted faults (`tests/faults/`) |
| `signoff/` | The signoff configuration, the copy of the locked limits and the open items |
| `doc/` | Design review, design notes and the picture of the slice |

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
