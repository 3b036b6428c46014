* CHEP whole-loop fixture

.include ../spice/sc_network.spice
.include ../spice/stage.spice
.include ../spice/chep.spice

* Start-up and loop runs integrate with gear at reltol 1e-3, trtol 10 and chgtol 1e-15. The kit's
* PSP devices have no Newton voltage limiting, and each time point starts from a prediction out of
* the last points. A step across a fast logic edge then starts Newton up to a few volts outside the
* rails, and now and then the iterations run away to NaN. The retries at smaller steps start from
* that NaN, so the run stops with "timestep too small" (design notes). The default chgtol lets the
* charge error of a node reach 1e-14 C, more than a small logic node holds, so their edges were
* not resolved; at 1e-15 C they are, and trtol 10 takes back part of the cost on the analog nodes.
* KLU halves the matrix time of this transient.
.option method=gear reltol=1e-3 trtol=10 chgtol=1e-15 klu

* supplies, bench bias kept off vdda
* The bias source has 10 MOhm of output resistance and the pin 1 pF of pad and routing. An ideal
* current source alone stops the transient with "timestep too small" at node ibias.
vdd vdda 0 pwl(0 0 20n {vdd})
vcore vddd 0 pwl(0 0 20n {vddd})
vbias vbias 0 pwl(0 0 20n {vdd})
ibias vbias ibias 10u
rout ibias vss 10meg
cpin ibias vss 1p
vss vss 0 0

* phases through 100 ohm, from the second period after power-up
vph1 ph1s 0 pulse(0 {vdd} 127n 1n 1n 56n 125n)
rph1 ph1s ph1 100
vph2 ph2s 0 pulse(0 {vdd} 189.5n 1n 1n 56n 125n)
rph2 ph2s ph2 100

* reset through 100 ohm, released at trel
vrst rsts 0 pwl(0 0 20n {rstlevel} {trel} {rstlevel} {trel + 1n} 0)
rrst rsts rst 100

xchep vdda vddd vss ibias ph1 ph2 rst raw_a raw_b clk_core run chep

* The core's inputs as loads: the run flag's wiring, and the pins of the core register that takes
* the raw bits, D of sg13g2_dfrbp_1 on raw_a and raw_b and CLK with the sg13g2_inv_1 that inverts it
* for raw_b on clk_core (pin capacitances of the typical library). The register captures raw_a on
* the rising and raw_b on the falling edge of clk_core, and scripts/loop_figures.tcl reads each bit
* across its capture edge. The register itself, 70 transistors, took 12% of the CPU time of the
* loop's first 2 us (verification notes), and XSPICE flip-flops would lower trtol to 1 for the whole
* circuit (design notes).
crun run vss 10f
cla raw_a vss 1.55f
clb raw_b vss 1.55f
clc clk_core vss 5.67f

* saved nodes
.save v(ph1) v(ph2) v(rst) v(xchep.rst_s) v(xchep.ahi) v(xchep.alo) v(xchep.bhi) v(xchep.blo)
.save v(xchep.ap) v(xchep.am) v(xchep.bp) v(xchep.bm) v(xchep.vcm) v(xchep.dacp) v(xchep.dacm)
.save v(xchep.thp) v(xchep.thm) v(raw_a) v(raw_b) v(clk_core) v(run) v(xchep.runa) v(vdda) v(vddd) i(vdd)
