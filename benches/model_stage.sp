* CHEP stage staircase for the model fit

* corner header, extracted stage, bias and ladder, and the input levels of this run
.include netlist.spice
.include stimulus.spice
.csparam tstop={tstop}

.option reltol=3e-4 klu

* supplies and bench bias
* The bias source has 10 MOhm of output resistance and the pin 1 pF of pad and routing, as in the
* stage bench, because an ideal current source stops the transient at node ibias.
vdd vdda 0 pwl(0 0 20n {vdd})
vcore vddd 0 pwl(0 0 20n {vddd})
rcore vddd 0 100k
vbias vbias 0 pwl(0 0 20n {vdd})
ibias vbias ibias 10u
rout ibias vss 10meg
cpin ibias vss 1p
vss vss 0 0

* bias, ladder and stage A with stage B as its load
xbias vss ibias iladder iota_a iota_b bias
xladder vdda vss iladder dacp startp thp vcm thm startm dacm ladder
xa vdda vss iota_a ph1 ph2 rst rst vdda vss vss vss inp inm ap am
+ dacp startp thp vcm thm startm dacm ahi alo rawa stage
xb vdda vss iota_b ph2 ph1 rst rst vdda vss vss vss ap am bp bm
+ dacp startp thp vcm thm startm dacm bhi blo rawb stage
cbp bp vss 60f
cbm bm vss 60f

* phases and reset through 100 ohm
vph1 ph1s 0 pulse(0 {vdd} 2n 1n 1n 56n 125n)
rph1 ph1s ph1 100
vph2 ph2s 0 pulse(0 {vdd} 64.5n 1n 1n 56n 125n)
rph2 ph2s ph2 100
vrst rsts 0 pwl(0 0 20n {vdd} 373n {vdd} 374n 0)
rrst rsts rst 100

* input around the ladder's VCM through 500 ohm, the levels of vx in the middle of each ph2
ecm cm 0 vcm 0 1
ep inps cm x 0 0.5
em inms cm x 0 -0.5
rip inps inp 500
rim inms inm 500

.save v(ph1) v(ph2) v(inp) v(inm) v(ap) v(am) v(ahi) v(alo) v(dacp) v(dacm) v(vdda)

.control
set num_threads=1
tran 0.5n $&tstop 0 2n uic
let xin = v(inp) - v(inm)
let xa = v(ap) - v(am)
let vref = v(dacp) - v(dacm)
let ph1 = v(ph1)
let ph2 = v(ph2)
let ahi = v(ahi)
let alo = v(alo)
let vdda = v(vdda)
linearize ph1 ph2 xin xa ahi alo vref vdda
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata stage.txt ph1 ph2 xin xa ahi alo vref vdda
rusage all
.endc
.end
