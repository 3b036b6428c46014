# CHEP entropy source

CORNER ?= tt
CONFIG := signoff/chep.toml
CELLS := tgate ladder bias ota comparator hv_inv hv_nand2 hv_nor2 hv_dffr stage_logic sequencer level_shifter hv_nand3 hv_nor4 hv_oai21
NETLIST := build/netlist
SCHEMATICS := $(wildcard xschem/*.sch xschem/*.sym)
BENCHES := stage comparator loopgain startup loop

.PHONY: all netlists test signoff $(BENCHES) crossings layout layout-gds pex stream datasheet clean

all: netlists

# Netlist every leaf cell from its schematic
netlists: $(CELLS:%=$(NETLIST)/%.spice)

$(NETLIST)/%.spice: xschem/%.sch $(SCHEMATICS) scripts/netlist.tcl
	tclsh scripts/netlist.tcl $* $(NETLIST)

# Run one bench at one corner
$(BENCHES): netlists layout-gds
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# Run the tests of the project's own scripts
test:
	tclsh tests/all.tcl

# Run each block's bench once at the crossings of the ranges, outside the sign-off
CROSSING_BENCHES := ladder level_shifter stage_logic sequencer comparator loopgain stage
CROSSINGS := ss_wcs_3v6_m40,ff_bcs_2v7_125,ss_bcs_2v7_125,ff_wcs_3v6_m40
crossings: netlists layout-gds
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --out build/crossings

# Run the whole sign-off of the drawn stage and of the whole design
signoff: netlists layout-gds
	signoff run signoff/stage.toml
	signoff run $(CONFIG)

# Draw the stage and check it
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_SOURCES := layout/stage.tcl $(wildcard layout/ota.tcl layout/comparator.tcl layout/cell_engine.tcl)
STAGE_SPICE := spice/stage.spice $(wildcard spice/sc_network.spice)
STAGE_LEAVES := tgate ota comparator stage_logic hv_inv hv_nand2 hv_nor2 hv_nand3 hv_nor4

layout-gds: build/layout/stage.gds build/layout/stage.spice build/layout/bench_leaves.spice build/layout/stage_extracted.spice

build/layout/stage.gds: $(LAYOUT_SOURCES) layout/extblock.py
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/stage.tcl > build/layout/magic.log 2>&1 < /dev/null
	@grep '^stage:' build/layout/magic.log
	@if ! grep -q '^stage: wrote' build/layout/magic.log; then grep -i -A2 'error' build/layout/magic.log | tail -5; rm -f $@; exit 1; fi
	$(PYTHON_EXE) layout/extblock.py $@

# Extract the drawn stage for the benches, each device marked as drawn so that the models leave
# out the overlap and fringe capacitance that the extraction already holds
build/layout/stage_extracted.spice: build/layout/stage.gds layout/extract.tcl
	@mkdir -p build/layout/extract
	cd build/layout/extract && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/extract.tcl > extract.log 2>&1 < /dev/null
	@grep -q '^extract: wrote' build/layout/extract/extract.log || { tail -5 build/layout/extract/extract.log; exit 1; }
	awk 'NR == 1 {print "* stage, extracted by Magic from build/layout/stage.gds (make layout-gds)"; next} \
	     /sg13_hv_[np]mos/ {print $$0 " pre_layout=0"; next} {print}' build/layout/extract/stage_extracted.raw.spice > $@

# One file with the stage and every leaf, each subcircuit once
build/layout/stage.spice: $(STAGE_SPICE) $(STAGE_LEAVES:%=$(NETLIST)/%.spice)
	@mkdir -p build/layout
	awk -f layout/merge_subckts.awk $^ > $@

# Undrawn blocks that the stage bench instantiates beside the stage
BENCH_LEAVES := bias ladder
build/layout/bench_leaves.spice: $(BENCH_LEAVES:%=$(NETLIST)/%.spice)
	@mkdir -p build/layout
	awk -f layout/merge_subckts.awk $^ > $@

layout: netlists layout-gds
	signoff run signoff/stage.toml --only drc,lvs -j 1 --out build/layout/signoff

pex: netlists layout-gds
	signoff sim signoff/stage.toml stage --corner $(CORNER) --samples 0 --out build/layout/pex-$(CORNER)
	tclsh layout/summing_loads.tcl build/layout/pex-$(CORNER)/netlists/stage.spice

# Parts that are not built yet
stream datasheet:
	@echo "make $@: not built yet, see signoff/pending" >&2
	@exit 1

clean:
	rm -rf build
