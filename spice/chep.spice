* CHEP entropy source

.subckt chep vdda vddd vss ibias ph1 ph2 rst raw_a raw_b clk_core run

* bias and reference ladder
xbias vss ibias iladder iota_a iota_b bias
xladder vdda_ladder vss iladder dacp startp thp vcm thm startm dacm ladder

* stage A samples B in ph1, stage B samples A in ph2. rst_s parks the stages; the external rst
* also holds their comparators precharged, so that none decides while the supply rises
xa vdda_a vss iota_a ph1 ph2 rst_s rst sela_n sela_p sela_z sela_m bp bm ap am
+ dacp startp thp vcm thm startm dacm ahi alo rawa stage
xb vdda_b vss iota_b ph2 ph1 rst_s rst selb_n selb_p selb_z selb_m ap am bp bm
+ dacp startp thp vcm thm startm dacm bhi blo rawb stage

* reset, start sequence and range guard for both stages
xseq vdda_seq vss ph1 ph2 rst ahi alo bhi blo rst_s sela_n sela_p sela_z sela_m
+ selb_n selb_p selb_z selb_m runa sequencer

* vdda straps from the pin to each block, estimated. The loop bench reads each block's supply current
* from its strap.
rsupa vdda vdda_a 0.5
rsupb vdda vdda_b 0.5
rsupl vdda vdda_ladder 1
rsups vdda vdda_seq 1

* into the core domain
xlsa vddd vss rawa raw_a level_shifter
xlsb vddd vss rawb raw_b level_shifter
xlsc vddd vss ph1 clk_core level_shifter
xlsr vddd vss runa run level_shifter

* estimated wire loads between the blocks
cwap ap vss 60f
cwam am vss 60f
cwbp bp vss 60f
cwbm bm vss 60f
cwdp dacp vss 80f
cwdm dacm vss 80f
cwcm vcm vss 100f
cwtp thp vss 50f
cwtm thm vss 50f
cwsp startp vss 40f
cwsm startm vss 40f
.ends
