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

Every figure below comes from the transistor schematics in ngspice 45 (no layout is drawn yet), from the run
named in the last column. Corners are tt (1.80 V, 27 C), ss_hot (1.62 V, 105 C, high R and C), ff_hot (1.98 V,
105 C, low R and C), fs_hot (slow NMOS, fast PMOS, 1.62 V, 105 C) and sf_cold (fast NMOS, slow PMOS, 1.62 V,
-40 C).

RESULTS_TABLE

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

A whole-macro transient holds about 4 GB of memory, so `make signoff` runs signoff with five jobs (`JOBS=N`
changes it).

## Repository

| Folder | Contents |
|---|---|
| `cells/` | Leaf cells: device lists (`NAME.cell`) and the xschem schematics typed out from them (`NAME.sch`) |
| `spice/` | Levels above the leaf cells: column (hand-written), array, core and macro (typed out by `scripts/levels.tcl`) |
| `benches/` | ngspice testbenches; the whole-macro decks are typed out by `scripts/benches.tcl` |
| `scripts/` | Tcl: schematic and netlist generators, and the offset measurement and trim search (`offset.tcl`) |
| `tests/` | Tcl tests (`tests/all.tcl`), their inputs (`tests/cases/`) and the planted faults (`tests/faults/`) |
| `signoff/` | The signoff configuration, the copy of the locked limits and the open items |
| `doc/` | Design review and design notes |

A device list holds one entry a line. The text after `#` on a device line is the reason for its size and is
placed beside the device in the schematic.

```
port in|out|inout NAME ...
M NAME MODEL D G S B W L [NF]            # a PDK MOSFET, sizes in um
X NAME sky130_fd_sc_hd__CELL PIN=NET ... VPWR=NET VGND=NET VPB=NET VNB=NET
```
