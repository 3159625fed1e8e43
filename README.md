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

## Results

Every figure below comes from the transistor schematics in ngspice 45, since no layout is drawn yet. Corners are tt (1.80 V, 27 C), ss_hot (1.62 V, 105 C, high R and C), ff_hot (1.98 V,
105 C, low R and C), fs_hot (slow NMOS, fast PMOS, 1.62 V, 105 C) and sf_cold (fast NMOS, slow PMOS, 1.62 V,
-40 C).

All figures in this table come from one run, `signoff run -j 5 signoff/bazot.toml` on commit 875e9b8
(2026-12-25, 33 min on 8 cores), except the power-down cycle at tt, ff_hot and fs_hot, which comes from
`signoff sim signoff/bazot.toml sleepcut` at each of those corners (the command of `make sleepcut-corners`) on
the same design. Unmet figures are in bold and stand in `signoff/pending`.

| Row | Limit | tt | ss_hot | ff_hot | fs_hot | sf_cold | Status |
|---|---|---|---|---|---|---|---|
| Read access, CLK to DOUT (ns) | at most 4.0 | 1.41 | 2.09 | 1.10 | 1.78 | 2.01 | met |
| Sense amplifier decision, 50 mV split (ns) | at most 1.0 (stretch 0.5) | 0.304 | 0.451 | 0.257 | 0.389 | 0.345 | met, stretch met |
| Offset after trim, 30 mismatch samples (mV) | within ±5.0 | -3.32 to 3.32 | | | | | met |
| Offset before trim, 30 mismatch samples (mV) | reported | -16.2 to 27.9 | | | | | reported |
| Trim reach, each direction (mV) | at least 40 | 52.1 | 43.6 | 62.7 | 42.8 | 46.7 | met |
| Trim step, largest (mV) | at most 6.0 | **7.03** | 5.86 | **8.59** | 5.86 | **6.25** | open |
| First correct read after wake (ns) | at most 20 | 14.1 | 16.0 | 13.4 | 15.3 | 16.4 | met |
| Power-down leakage, 1.98 V, 105 C (uA) | at most 5.0 | | | 0.103 | | | met |
| Read power, 100 MHz, all outputs toggling (mW) | at most 1.0 | 0.865 | | | | | met |
| Model access time against transistors (%) | within ±10 | | | | | | open: no model yet |
| March, wrong bits | 0 | 0 | 0 | 0 | 0 | 0 | met |
| Trim controller rows (bench, reset, flow) | | | | | | | open: not built yet |

Project rows, set by the plan and its reviews:

| Row | Limit | tt | ss_hot | ff_hot | fs_hot | sf_cold | Status |
|---|---|---|---|---|---|---|---|
| Latch split at sense enable (mV) | at least 100 at ss_hot, fs_hot | 415 | 335 | 465 | 303 | 270 | met |
| Lowest bitline after sense enable (mV) | at least 900 | 1549 | 1476 | 1811 | 1534 | 1120 | met |
| VDDP when wake starts (mV) | at most 100 | 17 | 19 | -1 | -2 | 9 | met |
| Wrong bits after power-down during a write and a read | 0 | 0 | 0 | 0 | 0 | 0 | met |
| Wrong bits of trim firings with the wordlines off | 0 | 0 | 0 | 0 | 0 | 0 | met |

In the wake run at sf_cold the ignored clock edge came 26 ps after READY crossed half supply and was still
ignored, so the first read followed the next edge as in the other corners.

Not run yet: no layout is drawn, so there is no DRC, LVS or extracted simulation of the column slice, and the
rows that the specification sets on the extracted slice are judged on its schematic. The real-number model and
the trim controller are not built, so there is no model comparison, logic bench, reset test or flow run. The
mismatch run of the trim search is made at tt only, as the specification's rows ask.

## Building and testing

```
make          # netlists the schematics, then runs the march and access testbenches at tt
make test     # checks the generated files, runs the Tcl tests, then signoff on each configuration in signoff/
```

`make test` is what CI runs (`.ci/run`). It needs these tools on the machine:

- `signoff`, the project's sign-off command. It runs every testbench at the locked corners and holds each figure
  to the specification. Its last line decides: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
  everything that failed is on the list of open items, `signoff/pending`.
- xschem with the sky130A PDK under `$PDK_ROOT`, ngspice 45, GNU make, and tclsh 8.6 with tcllib.

A whole-macro transient holds about 3.5 GB of memory, so `make signoff` runs signoff with five jobs (`JOBS=N`
changes it).

Longer runs stay out of CI and are make targets:

| Target | Runs |
|---|---|
| `make wake-phases` | wake with the ignored clock edge from 2 ns after to 5 ns before READY |
| `make sleepcut-corners` | power-down during a write and a read at all five corners (CI runs ss_hot) |
| `make crossings` | the decision and access testbenches at the crossings of the ranges beyond the locked corners |

## Repository

| Folder | Contents |
|---|---|
| `cells/` | Leaf cells as xschem schematics (`NAME.sch`): `bitcell` and `colslice` are drawn by hand, the others are typed out from device lists (`NAME.cell`) |
| `spice/` | Levels above the leaf cells: column (hand-written), array, core and macro (typed out by `scripts/levels.tcl`) |
| `benches/` | ngspice testbenches; the whole-macro decks are typed out by `scripts/benches.tcl` |
| `scripts/` | Tcl: schematic and netlist generators, and the offset measurement and trim search (`offset.tcl`) |
| `tests/` | Tcl tests (`tests/all.tcl`), their inputs (`tests/cases/`) and the planted faults (`tests/faults/`) |
| `signoff/` | The signoff configuration, the copy of the locked limits and the open items |
| `doc/` | Design review and design notes |

`bitcell` and `colslice` are hand-drawn schematics, with the reason for each size written beside its device.
The other cells are typed out from device lists by `scripts/schematic.tcl`. A device list holds one entry a
line. The text after `#` on a device line is the reason for its size and is placed beside the device in the
schematic.

```
port in|out|inout NAME ...
M NAME MODEL D G S B W L [NF]            # a PDK MOSFET, sizes in um
X NAME sky130_fd_sc_hd__CELL PIN=NET ... VPWR=NET VGND=NET VPB=NET VNB=NET
```
