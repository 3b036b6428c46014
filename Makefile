# CHEP entropy source

CORNER ?= tt
CONFIG := signoff/chep.toml
CELLS := tgate ladder bias ota comparator hv_inv hv_nand2 hv_nor2 hv_dffr stage_logic sequencer level_shifter hv_nand3 hv_nor4 hv_oai21
NETLIST := build/netlist
SCHEMATICS := $(wildcard xschem/*.sch xschem/*.sym)
BENCHES := stage comparator loopgain startup loop

.PHONY: all netlists test signoff $(BENCHES) layout pex stream datasheet clean

all: netlists

# Netlist every leaf cell from its schematic
netlists: $(CELLS:%=$(NETLIST)/%.spice)

$(NETLIST)/%.spice: xschem/%.sch $(SCHEMATICS) scripts/netlist.tcl
	tclsh scripts/netlist.tcl $* $(NETLIST)

# Run one bench at one corner
$(BENCHES): netlists
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# Run the tests of the project's own scripts
test:
	tclsh tests/all.tcl

# Run the whole sign-off
signoff: netlists
	signoff run $(CONFIG)

# Parts that are not built yet
layout pex stream datasheet:
	@echo "make $@: not built yet, see signoff/pending" >&2
	@exit 1

clean:
	rm -rf build
