DRAWN := bitcell colslice
TYPED := replica rowdec control sequencer header doutlatch
CELLS := $(DRAWN) $(TYPED)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)
LEVELS := spice/array.spice spice/core.spice spice/macro.spice spice/bitarray.spice spice/columns.spice spice/bank.spice
DECKS := march access wake wake_edge leakage power sleepcut firing search
CONFIG := signoff/bazot.toml
MERGED := build/extracted/colslice_merged.spice

# JOBS
# A whole-macro run holds about 3.5 GB, and the leakage and power runs hold about 7.4 GB each with the trim
# controller's gate netlist. Both of those can run at once, so the macro gets two jobs for them and one more
# for each further 3.7 GB, never more than the cores. Slice and bit cell runs hold under 0.2 GB, so the
# other configurations share the cores that the macro leaves.
MEMORY_GB := $(shell awk '/^MemTotal/ {print $$2 / 1048576}' /proc/meminfo)
CORES := $(shell nproc)
ifndef JOBS
JOBS := $(shell awk -v memory=$(MEMORY_GB) -v cores=$(CORES) 'BEGIN { \
    jobs = 2 + int((memory - 2 * 7.6) / 3.7); if (jobs > cores) jobs = cores; if (jobs < 1) jobs = 1; print jobs }')
endif
SLICE_JOBS := $(shell awk -v macro=$(JOBS) -v cores=$(CORES) 'BEGIN { \
    jobs = int((cores - macro) / 2); print (jobs < 1 ? 1 : jobs) }')
CONFIGS := $(basename $(notdir $(filter-out %.limits.toml,$(wildcard signoff/*.toml))))

.PHONY: all netlist $(CONFIGS:%=signoff-%) schematics generated check-generated layout layout-png datasheet-plots flow flow-check test tcltest signoff wake-phases sleepcut-corners trim-corners crossings search-transistors noise clean
.DELETE_ON_ERROR:

# The macro's rows at every corner. signoff's verdict sets the status: SIGNOFF PARTIAL (0) when every row
# that misses is an open item of signoff/pending, SIGNOFF FAIL (1) on any other miss, a crash or a missing file.
all: netlist layout $(MERGED) build/flow/bazot_trim.spice
	signoff run -j $(JOBS) --only spec --out build/signoff/make $(CONFIG)

# SCHEMATICS AND NETLISTS
# The bit cell and the column slice are drawn schematics, the other cells are typed out from their device lists.
schematics: $(TYPED:%=cells/%.sch)

$(TYPED:%=cells/%.sch): cells/%.sch: cells/%.cell scripts/schematic.tcl
	tclsh scripts/schematic.tcl $< $@

# The decoder and the control block are regular enough to be typed out by a script.
cells/rowdec.cell: scripts/rowdec.tcl
	tclsh $< $@

cells/control.cell: scripts/control.tcl
	tclsh $< $@

netlist: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder.
build/netlist/%.spice: cells/%.sch | build/netlist
	mkdir -p $(HOME)/.xschem
	cd build/netlist && xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	    --tcl 'set undo_type memory; set top_is_subckt 1' -o . $(abspath $<)
	test -s $@

build/netlist:
	mkdir -p $@

# GENERATED LEVELS AND DECKS
generated: $(LEVELS) $(DECKS:%=benches/%.sp)

$(LEVELS): scripts/levels.tcl
	tclsh scripts/levels.tcl

$(DECKS:%=benches/%.sp): scripts/benches.tcl
	tclsh scripts/benches.tcl

# Committed schematics, levels and decks must equal what their scripts type out now.
check-generated:
	rm -rf build/generated && mkdir -p build/generated/cells build/generated/spice build/generated/benches
	for cell in rowdec control; do tclsh scripts/$$cell.tcl build/generated/cells/$$cell.cell || exit 1; done
	for cell in $(TYPED); do tclsh scripts/schematic.tcl cells/$$cell.cell build/generated/cells/$$cell.sch || exit 1; done
	tclsh scripts/levels.tcl build/generated/spice
	tclsh scripts/benches.tcl build/generated/benches
	for cell in rowdec control; do diff -q cells/$$cell.cell build/generated/cells/$$cell.cell || exit 1; done
	for cell in $(TYPED); do diff -q cells/$$cell.sch build/generated/cells/$$cell.sch || exit 1; done
	for level in $(LEVELS); do diff -q $$level build/generated/$$level || exit 1; done
	for deck in $(DECKS); do diff -q benches/$$deck.sp build/generated/benches/$$deck.sp || exit 1; done

# LAYOUT
# Magic draws every leaf and assembly in about ten seconds, so the layout is always redrawn. Each assembly places
# its parts as written, so the slice comes before the array and the leaves before the bank.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := colslice colslice_tile bitcell bitarray columns rowdec replica doutlatch doutlatch_row bank
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)

layout:
	$(MAGIC) layout/colslice.tcl
	$(MAGIC) layout/array.tcl
	$(MAGIC) layout/rowdec.tcl
	$(MAGIC) layout/replica.tcl
	$(MAGIC) layout/doutlatch.tcl
	$(MAGIC) layout/bank.tcl
	for gds in $(LAYOUTS:%=build/layout/%.gds); do test -s $$gds || exit 1; done

# MERGED SLICE
# The macro testbenches simulate the slice with the parallel fingers of its devices merged, which halves its
# kit instances. The merge starts from signoff's own extraction of the slice.
$(MERGED): layout build/netlist/colslice.spice scripts/merge_fingers.tcl
	signoff extract signoff/colslice.toml colslice
	tclsh scripts/merge_fingers.tcl build/extracted/colslice.spice $@

# The corner of the array on the slice tile (the two lowest rows of columns 0 and 1 over the slice's precharge),
# and the whole bank.
layout-png: layout
	$(PYTHON_EXE) scripts/slice_png.py build/layout/colslice.gds doc/colslice.png
	$(PYTHON_EXE) scripts/layout_png.py build/layout/bitcell.gds doc/bitcell.png 900
	$(PYTHON_EXE) scripts/layout_png.py build/layout/columns.gds doc/array_corner.png 640 -0.5 52.5 10.5 63.5
	$(PYTHON_EXE) scripts/layout_png.py build/layout/bank.gds doc/bank.png 600

# The datasheet's plots from the last signoff run of the macro: trim curve, read waveform, access and decision.
datasheet-plots:
	tclsh scripts/datasheet_plots.tcl build/signoff/bazot doc

# TRIM CONTROLLER
# The stock OpenROAD flow takes the RTL to a routed block under build/flow; the SPICE netlist of its final
# netlist goes into the leakage and power benches.
FLOW_WORK := build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/sky130hd/bazot_trim/base
FLOW_SOURCES := rtl/bazot_trim.sv flow/config.mk flow/bazot_trim.sdc flow/padding.tcl
FLOW_CORES ?= 2
# The stock flow's Makefile breaks when its steps run side by side, so it runs serially even when make test
# builds it beside the other configurations' sign-off runs.
ORFS := $(MAKE) -j 1 -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(abspath flow/config.mk) \
    WORK_HOME=$(abspath $(FLOW_WORK)) NUM_CORES=$(FLOW_CORES)

flow:
	rm -rf $(FLOW_WORK)
	$(MAKE) $(FLOW_RESULTS)/6_final.odb

$(FLOW_RESULTS)/6_final.odb $(FLOW_RESULTS)/6_final.v &: $(FLOW_SOURCES)
	rm -rf $(FLOW_WORK)/logs $(FLOW_WORK)/objects $(FLOW_WORK)/reports $(FLOW_WORK)/results
	$(ORFS) finish

build/flow/bazot_trim.spice: $(FLOW_RESULTS)/6_final.v flow/spice.tcl
	yosys -q -c flow/spice.tcl

# Reset and four loading shifts on the routed netlist at tt, outside CI. It takes minutes and gigabytes,
# since the kit's device models cost about 0.6 MB for each transistor.
flow-check: build/flow/bazot_trim.spice
	mkdir -p build/flow-check
	printf '%s\n' 'set num_threads=1' 'set ng_nomodcheck' 'set ngbehavior=hsa' > build/flow-check/.spiceinit
	SPICE_USERINIT_DIR=build/flow-check ngspice -b flow/check.sp > build/flow-check/check.log 2>&1
	grep '^failed_measures\|^wrong_' build/flow-check/check.log
	grep -q '^flow_check_wrong = 0$$' build/flow-check/check.log

# TESTS
test: netlist layout check-generated tcltest
	$(MAKE) --output-sync=target -j $(words $(CONFIGS)) signoff

tcltest:
	tclsh tests/all.tcl

# Each configuration in signoff/ is judged by its own signoff run, side by side with the others.
signoff: $(CONFIGS:%=signoff-%)

$(CONFIGS:%=signoff-%): signoff-%: netlist layout
	signoff run -j $(if $(filter bazot,$*),$(JOBS),$(SLICE_JOBS)) signoff/$*.toml

signoff-bazot: build/flow/bazot_trim.spice $(MERGED)

# LONGER RUNS, NOT IN CI
# Wake with a read requested on every edge and the first edge after power-down at several leads before READY,
# at every locked corner; a negative lead puts the edge after READY. Edges well before READY are ignored, so
# wake_edge's rows miss there and the printed figures, not the exit status, are the result.
wake-phases: netlist $(MERGED)
	-signoff sim $(CONFIG) wake_edge -j $(JOBS) --corner tt,ss_hot,ff_hot,fs_hot,sf_cold \
	    --at edge_lead=0.6n,0.3n,0.1n,0n,-0.1n --out build/signoff/make-wake-phases

# Power-down during a cycle at every locked corner; CI runs it at ss_hot.
sleepcut-corners: netlist $(MERGED)
	signoff sim $(CONFIG) sleepcut -j $(JOBS) --corner tt,ss_hot,ff_hot,fs_hot,sf_cold --out build/signoff/make-sleepcut

# The trim search with its 30 mismatch samples at every locked corner; CI runs ff_hot, where the step is largest.
trim-corners: netlist $(MERGED)
	signoff sim $(CONFIG) trim -j $(JOBS) --samples 30 --corner tt,ss_hot,ff_hot,fs_hot,sf_cold --out build/signoff/make-trim-corners

# The shortest slice and macro benches at the crossings that the ranges allow beyond the locked corners,
# and wake at ss and -40 C, where the hvt headers are weakest. The corners with passives opposite the
# transistors are in benches/crossings.toml, outside signoff/ so that CI does not run them. Every run is
# made even when an earlier one misses a row, so that all of them are on record.
crossings: netlist $(MERGED)
	-signoff sim $(CONFIG) decision access -j 3 --corner ss_hot,fs_hot --at temp=-40 --out build/signoff/make-crossings-cold
	-signoff sim $(CONFIG) decision access -j 3 --corner ff_hot --at vdd=1.62 --out build/signoff/make-crossings-low
	-signoff sim benches/crossings.toml decision access -j 2 --corner ss_hot_rc_low,ff_hot_rc_high \
	    --out build/signoff/make-crossings-passives
	-signoff sim $(CONFIG) wake --corner ss_hot --at temp=-40 --out build/signoff/make-crossings-wake

# The trim search on transistors: the whole macro with the controller's gate netlist, at tt with two mismatch
# samples, through column 0's four bits and end check. It takes longer than CI can spare.
search-transistors: netlist $(MERGED) build/flow/bazot_trim.spice
	signoff sim benches/search.toml search -j 2 --corner tt --out build/signoff/make-search

# The sense amplifier's input-referred noise, an estimate from .noise at the latch's balanced point at tt.
noise: netlist layout $(MERGED)
	signoff sim benches/noise.toml noise --corner tt --out build/signoff/make-noise

clean:
	rm -rf build
