# CHEP entropy source

CORNER ?= tt
CONFIG := signoff/chep.toml
CELLS := tgate ladder bias ota comparator hv_inv hv_nand2 hv_nor2 hv_dffr stage_logic sequencer level_shifter hv_nand3 hv_nor4 hv_oai21
NETLIST := build/netlist
SCHEMATICS := $(wildcard xschem/*.sch xschem/*.sym)
BENCHES := comparator loopgain startup loop

.PHONY: all netlists test signoff $(BENCHES) slopes stage stream crossings layout layout-gds pex plots datasheet clean

all: netlists

# Netlist every leaf cell from its schematic
netlists: $(CELLS:%=$(NETLIST)/%.spice)

$(NETLIST)/%.spice: xschem/%.sch $(SCHEMATICS) scripts/netlist.tcl
	tclsh scripts/netlist.tcl $* $(NETLIST)

# Run one bench at one corner
$(BENCHES): netlists layout-gds
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# Run the stage bench at one corner without mismatch samples
slopes: netlists layout-gds
	signoff sim $(CONFIG) stage --corner $(CORNER) --samples 0

# Fit one stage at one corner with the model bench's own runs, stopped after the fit. signoff exits
# 1 for the rows that the stop leaves unmeasured, so the bench's own last line decides.
STAGE_DIR = build/stage/$(CORNER)
STAGE_RUN = $(STAGE_DIR)/spec/model/$(CORNER)
stage: netlists layout-gds
	rm -rf $(STAGE_DIR)
	CHEP_MODEL_STOP=fit signoff sim $(CONFIG) model --corner $(CORNER) --samples 0 --out $(STAGE_DIR) || true
	@grep -q '^model: stopped after the fit' $(STAGE_RUN)/command.log || \
	    { echo "make stage: the fit did not finish, see $(STAGE_RUN)/command.log" >&2; exit 1; }
	cp $(addprefix $(STAGE_RUN)/,cloud.txt checks.txt trips.txt noise.txt params.txt) $(STAGE_DIR)/
	@grep -E '^[a-z_]+ = ' $(STAGE_RUN)/command.log

# Stream the model with the fit of one corner and print the statistics of its bits
N ?= 1000000
SEED ?= 1
stream:
	@test -f $(STAGE_DIR)/params.txt || $(MAKE) stage CORNER=$(CORNER)
	tclsh scripts/stream.tcl -params $(STAGE_DIR)/params.txt -bits $(N) -seed $(SEED) -out build/stream/$(CORNER)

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

# Plot the main curves of the last sign-off into doc/
plots:
	tclsh scripts/plots.tcl build/signoff/chep doc

# Write doc/datasheet.rst from the tables of the last sign-off, with the Vref of the ladder bench
# at the corners and at the crossings of the ranges
RUN ?= the last sign-off
LADDER_CORNERS := tt,ss_2v7_125,ss_2v7_m40,ff_3v6_m40
datasheet: netlists plots
	signoff sim $(CONFIG) ladder --corner $(LADDER_CORNERS) --samples 0 --out build/ladder-corners
	signoff sim benches/crossings.toml ladder --corner $(CROSSINGS) --out build/ladder-crossings
	tclsh scripts/datasheet.tcl "$(RUN)" build/signoff/chep build/signoff/stage \
		"build/ladder-corners build/ladder-crossings" doc/datasheet.rst

clean:
	rm -rf build

# Check the post-processor around the model in Icarus
.PHONY: logic flow
logic:
	tclsh scripts/logic_bench.tcl

# Route the post-processor with the stock OpenROAD flow and time it at the slow and fast corners
flow:
	tclsh scripts/flow.tcl
