CELLS := mixer_core lo_buffer if_ota bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)
TCLSH ?= tclsh

.PHONY: all netlists chain test unit signoff boost lo_tail settle lo_halved passives timing crossings oppoint record plots

all: chain

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch scripts/netlist.tcl
	$(TCLSH) scripts/netlist.tcl build/xschem $*

chain: netlists
	$(TCLSH) scripts/sim.tcl chain tt

unit:
	$(TCLSH) tests/all.tcl

signoff: netlists
	$(TCLSH) scripts/signoff.tcl

record: netlists
	$(TCLSH) scripts/signoff.tcl
	$(TCLSH) scripts/keep_table.tcl

test: netlists
	$(TCLSH) scripts/test.tcl

boost lo_tail settle lo_halved passives: netlists
	$(TCLSH) scripts/record.tcl $@

timing: netlists
	$(TCLSH) scripts/timing.tcl

crossings: netlists
	$(TCLSH) scripts/crossings.tcl

oppoint: netlists
	$(TCLSH) scripts/oppoint.tcl

plots:
	$(TCLSH) scripts/plots.tcl
