CELLS := mixer_core lo_buffer if_ota bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)
TCLSH ?= tclsh
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlists chain test unit signoff boost lo_tail settle lo_halved passives timing crossings oppoint record schematic_table plots layout layout_png

all: chain

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch scripts/netlist.tcl
	$(TCLSH) scripts/netlist.tcl build/xschem $*

chain: netlists extracted
	$(TCLSH) scripts/sim.tcl chain tt

unit:
	$(TCLSH) tests/all.tcl

signoff: netlists extracted
	$(TCLSH) scripts/signoff.tcl

record: signoff
	$(TCLSH) scripts/keep_table.tcl

test: netlists extracted
	$(TCLSH) scripts/test.tcl

boost lo_tail settle lo_halved passives: netlists
	$(TCLSH) scripts/record.tcl $@

timing: netlists extracted
	$(TCLSH) scripts/timing.tcl

# the bench table from the run folders of a kept sign-off, such as KEPT=/path/to/clean/clone
.PHONY: timing_kept
timing_kept:
	$(TCLSH) scripts/timing.tcl --kept $(KEPT)

schematic_table: netlists extracted
	$(TCLSH) scripts/schematic_table.tcl

crossings: netlists extracted
	$(TCLSH) scripts/crossings.tcl

MARGIN_LABEL ?= as_designed
MARGIN_NOTE ?= the schematics of this tree

.PHONY: margin
margin: netlists extracted
	$(TCLSH) scripts/margin.tcl $(MARGIN_LABEL) "$(MARGIN_NOTE)"

oppoint: netlists extracted
	$(TCLSH) scripts/oppoint.tcl

.PHONY: lo_power compression
lo_power compression: netlists extracted
	$(TCLSH) scripts/$@.tcl

.PHONY: im3_sweep
im3_sweep: netlists extracted
	$(TCLSH) scripts/im3_sweep.tcl

.PHONY: model_sweep
model_sweep:
	$(TCLSH) scripts/model_sweep.tcl

.PHONY: noise modes
noise modes: netlists extracted
	$(TCLSH) scripts/$@.tcl

.PHONY: supply_split datasheet
supply_split: netlists extracted
	$(TCLSH) scripts/supply_split.tcl

datasheet:
	$(TCLSH) scripts/datasheet.tcl

plots:
	$(TCLSH) scripts/plots.tcl

# Magic reads a stale cell back from disk and exits 0 on a script error, so the folder is cleared
# first and the GDS, written last, must be there afterwards
layout:
	rm -rf build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/rf_core.tcl </dev/null
	test -s build/layout/rf_core.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/if_amp.tcl </dev/null
	test -s build/layout/if_amp.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/bias.tcl </dev/null
	test -s build/layout/bias.gds

# Each cell's own configuration extracts it from its layout alone; the chain simulates that netlist
# with the parallel fingers of each transistor merged.
.PHONY: extracted
extracted: netlists layout
	rm -rf build/extracted build/merged
	signoff extract signoff/rf_core.toml rf_core
	signoff extract signoff/if_amp.toml if_amp
	signoff extract signoff/bias.toml bias
	mkdir -p build/merged
	$(TCLSH) scripts/merge_fingers.tcl build/extracted/rf_core.spice build/merged/rf_core.spice
	$(TCLSH) scripts/merge_fingers.tcl build/extracted/if_amp.spice build/merged/if_amp.spice
	$(TCLSH) scripts/merge_fingers.tcl build/extracted/bias.spice build/merged/bias.spice

layout_png: layout
	$(PYTHON_EXE) scripts/layout_png.py build/layout/rf_core.gds doc/plots/rf_core_layout.png
	$(PYTHON_EXE) scripts/layout_png.py build/layout/if_amp.gds doc/plots/if_amp_layout.png
	$(PYTHON_EXE) scripts/layout_png.py build/layout/bias.gds doc/plots/bias_layout.png
