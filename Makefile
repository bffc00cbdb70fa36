# BAUM build and test flow. Every target stops with a message naming what is missing.
SHELL      := /bin/bash
.SHELLFLAGS := -eo pipefail -c
PDK_ROOT   ?= /opt/pdk
KIT        := $(PDK_ROOT)/sky130A
XSCHEMRC   := $(KIT)/libs.tech/xschem/xschemrc
HD_SPICE   := $(KIT)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
HD_LIB     := $(KIT)/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELLS      := bitcell blpre wdrv sense predec wldrv ctl rcell rtap rdet
NETLISTS   := $(CELLS:%=build/%.spice)
# xschem wants a ~/.xschem; CI runs with an empty HOME, so it gets one of its own under build/.
XSCHEM     := HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory'

.PHONY: all tools netlists synth layout layout-png stim sim test tcltest rtlcheck sizing curves-sigma crossings \
        curve-access curve-energy energy-split min-cycle clean
all: netlists synth layout

tools:
	@for t in xschem ngspice yosys tclsh iverilog vvp magic signoff; do \
	  command -v $$t >/dev/null || { echo "missing tool: $$t" >&2; exit 1; }; done
	@test -f $(XSCHEMRC) || { echo "missing kit file: $(XSCHEMRC) (is PDK_ROOT set?)" >&2; exit 1; }
	@test -f $(HD_SPICE) || { echo "missing kit file: $(HD_SPICE)" >&2; exit 1; }
	@test -f $(HD_LIB)   || { echo "missing kit file: $(HD_LIB)" >&2; exit 1; }

build build/home/.xschem build/xs:
	mkdir -p $@

# Leaf cells: xschem schematic -> SPICE subcircuit (xschem comments out its top .subckt; it is restored here).
build/%.spice: xschem/%.sch | tools build build/home/.xschem build/xs
	$(XSCHEM) -o build/xs $< > build/xs/$*.log 2>&1 || { cat build/xs/$*.log >&2; echo "xschem failed on $<" >&2; exit 1; }
	test -s build/xs/$*.spice || { echo "xschem wrote no netlist for $<" >&2; exit 1; }
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/xs/$*.spice > $@

netlists: $(NETLISTS)

# The sequencer: Yosys to sky130_fd_sc_hd, then one SPICE netlist of its subcircuit and the kit cells it uses
# (build/baum_seq.spice). The kit's SPICE library gives its cells with no junction areas and none of their wiring, so
# each cell is taken as signoff extracts it from the kit's layout (capacitance only).
synth: build/baum_seq.spice
build/baum_seq.spice: rtl/baum_seq.sv rtl/synth.tcl rtl/v2spice.tcl | tools build
	cd build && TMPDIR=/tmp yosys -q -c ../rtl/synth.tcl -l baum_seq.synth.log
	tclsh rtl/v2spice.tcl build/baum_seq.synth.v $(HD_SPICE) > build/baum_seq.cells.spice
	kit=$$(grep -oE 'sky130_fd_sc_hd__[a-z0-9_]+' build/baum_seq.cells.spice | sort -u); \
	signoff extract signoff/baum.toml $$kit > build/baum_seq.extract.log 2>&1 || { cat build/baum_seq.extract.log >&2; exit 1; }; \
	{ cat build/baum_seq.cells.spice; echo "* its kit cells, extracted from the kit's layouts by signoff extract"; \
	  for c in $$kit; do cat build/extracted/$$c.spice; done; } > $@

# The critical column drawn in Magic (build/layout/column.mag, its leaf cells beside it, and column.gds).
MAGICRC := $(KIT)/libs.tech/magic/sky130A.magicrc
layout: build/layout/column.mag
build/layout/column.mag: layout/column.tcl | build
	@command -v magic >/dev/null || { echo "missing tool: magic" >&2; exit 1; }
	@test -f $(MAGICRC) || { echo "missing kit file: $(MAGICRC)" >&2; exit 1; }
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/column.tcl > magic.log 2>&1 || { cat magic.log >&2; exit 1; }
	@if grep -q '^Error' build/layout/magic.log; then grep '^Error' build/layout/magic.log >&2; rm -f $@; exit 1; fi
	test -s $@ || { echo "Magic wrote no column.mag" >&2; exit 1; }

# The layout plot of the datasheet (not run by CI): doc/column_layout.png from the GDS that Magic writes.
layout-png: layout
	klayout -zz -r layout/plot.py -rd gds=build/layout/column.gds -rd png=doc/column_layout.png

# Bench stimulus and pin files, typed out by benches/stim.tcl and committed (tests/stim.test checks they are current).
STIMS := pattern_fast:checker:7.6:1 pattern_low:checker:20:0 address_fast:address:10:1 access_fast:access:10:1 \
         access_low:access:20:0 standby:standby:20:0 energy:energy:20:0
stim:
	tclsh benches/stim.tcl pins > benches/pins.spice
	tclsh benches/stim.tcl modechange > benches/stim/mode_change.spice
	tclsh benches/stim.tcl short checker > benches/stim/column_rw.spice
	for s in $(STIMS); do IFS=: read n sch per mode <<< "$$s"; tclsh benches/stim.tcl $$sch $$per $$mode > benches/stim/$$n.spice; done

# The sequencer's own quick self-checking bench, on the RTL and on the synthesised kit-cell netlist (its
# reset test and the stock flow are the command benches seq_reset and seq_flow of signoff/baum.toml).
HD_VLOG := $(KIT)/libs.ref/sky130_fd_sc_hd/verilog
rtlcheck: synth
	iverilog -g2012 -o build/tb_rtl rtl/tb_baum_seq.sv rtl/baum_seq.sv
	vvp -n build/tb_rtl | tee build/tb_rtl.log; grep -q 'tb_baum_seq: PASS' build/tb_rtl.log
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.01 -o build/tb_gate rtl/tb_baum_seq.sv build/baum_seq.synth.v \
	  $(HD_VLOG)/primitives.v $(HD_VLOG)/sky130_fd_sc_hd.v
	vvp -n build/tb_gate | tee build/tb_gate.log; grep -q 'tb_baum_seq: PASS' build/tb_gate.log

# Measurement scripts' own tests; tests/devices.test reads the netlisted bitcell.
tcltest: netlists
	tclsh tests/all.tcl

# The main job: the pattern in both modes at typical. Four whole-macro runs, as many at once as JOBS allows.
sim: netlists synth
	signoff sim -j $(JOBS) signoff/baum.toml pattern_fast pattern_low access_fast access_low --corner tt

# The read-stack sizing sweep (model), with its plot, at the read current the bitcell was sized for.
IREAD_UA := 20
sizing: netlists
	tclsh model/stack_sizing.tcl --sweep --iread $(IREAD_UA) --png doc/stack_sigma.png

# The datasheet's sigma curve (not run by CI): the model's line and the model_vs_mc row's Monte Carlo points.
MC_RUN := build/curves-sigma
curves-sigma: netlists
	rm -rf $(MC_RUN)
	signoff sim -j 1 signoff/baum.toml model_vs_mc --corner tt --out $(MC_RUN) | tee build/curves-sigma.log
	tclsh model/stack_sizing.tcl --sweep --iread $(IREAD_UA) --mc $(MC_RUN)/spec/model_vs_mc/tt_vlow_1.3_sample_1/model_vs_mc.dat \
	  --mc-png doc/stack_sigma_mc.png

# signoff's parallel runs: one a core, but no more than memory holds. A whole-macro transient holds about 3.3 GB in
# ngspice (seen in pattern, access and standby runs here), so the count is the available memory over 3.6 GB, at least 1.
JOBS ?= $(shell awk -v n=$$(nproc) '/^MemAvailable:/ { m = int($$2 / 1024 / 1024 / 3.6) } END { if (m < n) n = m; if (n < 1) n = 1; print n }' /proc/meminfo)

# What CI runs: every configuration of signoff/ (the locked limits files are included by them, not run). The macro's
# configuration takes JOBS runs, which memory limits below the core count; the others, whose runs hold under 0.8 GB,
# run one after the other beside it on the cores left over, and their output is printed after the macro's.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MACRO_CONFIG := signoff/baum.toml
SIDE_CONFIGS := $(filter-out $(MACRO_CONFIG),$(CONFIGS))
SIDE_JOBS ?= $(shell n=$$(( $$(nproc) - $(JOBS) )); [ $$n -ge 1 ] || n=1; echo $$n)
test: netlists synth layout tcltest rtlcheck
	@echo "signoff run with -j $(JOBS) on $(MACRO_CONFIG), beside it -j $(SIDE_JOBS) on $(SIDE_CONFIGS)"
	rm -rf build/side && mkdir -p build/side
	( for c in $(SIDE_CONFIGS); do signoff run -j $(SIDE_JOBS) $$c > build/side/$$(basename $$c .toml).log 2>&1 \
	    || echo "$$c" >> build/side/failed; done; touch build/side/done ) & \
	status=0; signoff run -j $(JOBS) $(MACRO_CONFIG) || status=1; \
	wait; \
	for c in $(SIDE_CONFIGS); do cat build/side/$$(basename $$c .toml).log; done; \
	[ -f build/side/done ] || { echo "CI: the configurations beside the macro's did not finish" >&2; status=1; }; \
	[ ! -s build/side/failed ] || { echo "CI: failed: $$(cat build/side/failed)" >&2; status=1; }; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

# Each block's shortest bench once at the crossings of the ranges that the locked corners leave out (outside CI).
# Every run's rows and figures go to build/crossings/, and the note on the crossings keeps the table.
CROSSINGS := x_ss_cold_caplow x_ss_hot x_ff_hot_low x_ff_hot_low_caphigh x_ff_cold_high x_snfp_hot x_fnsp_cold
XBENCHES  := unit_rowdec unit_column unit_replica read_4sigma write_release
crossings: netlists synth
	mkdir -p build/crossings
	for c in $(CROSSINGS); do \
	  signoff sim benches/crossings.toml $(XBENCHES) --corner $$c --out build/crossings/$$c > build/crossings/$$c.log 2>&1 || echo "$$c: a run failed" >> build/crossings/failed.txt; \
	  signoff sim benches/crossings.toml hold --corner $$c --at vdd=1.25 --samples 30 --out build/crossings/$$c.hold > build/crossings/$$c.hold.log 2>&1 || echo "$$c: hold failed" >> build/crossings/failed.txt; \
	done
	grep -h "^row " build/crossings/*.log | tee build/crossings/rows.txt

# Datasheet curves against supply (outside CI): the signoff runs go to build/curves/, their points to doc/curves/ and
# the plots to doc/. Whole-macro runs hold about 3.1 GB each, so two at a time.
CURVE_JOBS ?= 2
curve-access: netlists synth layout
	tclsh meas/curves.tcl access -j $(CURVE_JOBS)

curve-energy: netlists synth layout
	tclsh meas/curves.tcl energy -j $(CURVE_JOBS)

# The read charge by block (outside CI): the energy bench through signoff at tt and 1.3 V, then a copy of its deck with
# every block on a supply of its own in plain ngspice. Two whole-macro runs, one after the other; the table goes to
# build/energy-split/table.md.
energy-split: netlists synth layout
	tclsh meas/esplit.tcl --corner tt --at vlow=1.3 build/energy-split

# The pattern benches' shortest clock period in each mode at ss and snfp (outside CI): a bisection of signoff runs on
# a grid below the bench cycle, at most two whole-macro runs at once and fewer if memory is short. Runs go to
# build/min-cycle/, the runs and their answers to doc/curves/min_cycle.csv. The drawn column is the default;
# MINCYCLE_FLAGS=--schematic runs the schematic column, and --resume keeps the CSV's runs on the same netlist.
MINCYCLE_FLAGS ?=
min-cycle: netlists synth layout
	tclsh meas/mincycle.tcl $(MINCYCLE_FLAGS)

clean:
	rm -rf build
