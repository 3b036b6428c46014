* CHEP comparator noise estimate

* This deck gives estimates from small-signal .noise runs of the comparator schematic, not noise
* seen in a transient. It takes the noise that each comparator's hold capacitors freeze when its
* clock rises, and the noise of its input devices while they discharge the precharged middle
* nodes, integrated up to the bandwidth of that phase. The sparse solver is kept because KLU
* breaks .noise.

* corner header, comparator, bias and ladder
.include netlist.spice

* 1 puts the comparators in their preamplification phase, 0 lets them track their inputs
.param preamp=0
.param rforce={1 + 1e15*(1 - preamp)}
* middle nodes held 0.3 V below the supply, halfway to where the latch pair conducts
.param middrop=0.3
* trip levels, set from the taps by the first operating point
.param xhi=0.25 xlo=-0.25 cm=1.2

* ladder taps and bias
xbias vss ibias iladder nc_a nc_b bias
xlad vdda vss iladder dacp startp thp vcm thm startm dacm ladder
vdd vdda 0 {vdd}
vss vss 0 0
ib vdda ibias 10u
ra nc_a vdda 100k
rb nc_b vdda 100k

* core supply, unused here
vcore vddd 0 {vddd}
rcore vddd 0 100k

* clock held at one level, or one rising edge at 2 ns in the transient
vclk clk 0 dc {vdd*preamp} pulse(0 {vdd} 2n 0.5n 0.5n 10n 20n)

* each comparator at its trip level, signal through 500 ohm as from the stage input
vin xd 0 dc 0 ac 1
ehp hpd 0 xd 0 0.5
ehn hnd 0 xd 0 -0.5
vhp hps hpd {cm + xhi/2}
vhn hns hnd {cm - xhi/2}
rhp hps hp 500
rhn hns hn 500
xhi vdda vss hp hn thp thm clk qhi comparator
chi qhi 0 20f

vlp lps hpd {cm + xlo/2}
vln lns hnd {cm - xlo/2}
rlp lps lp 500
rln lns ln 500
xlo vdda vss ln lp thp thm clk qlo comparator
clo qlo 0 20f

* decision differences on the hold capacitors
ehi1 dhi1 0 xhi.held_inp xhi.held_inm 1
ehi dhi dhi1 xhi.held_refm xhi.held_refp 1
elo1 dlo1 0 xlo.held_inp xlo.held_inm 1
elo dlo dlo1 xlo.held_refm xlo.held_refp 1

* Bench-only paths, open while tracking. In the preamplification phase they hold the hold
* capacitors at the tracked levels, the outputs at the supply and the middle nodes below it, and
* sense the difference of the middle-node currents.
rhhp hp xhi.held_inp {rforce}
rhhn hn xhi.held_inm {rforce}
rhrp thp xhi.held_refp {rforce}
rhrm thm xhi.held_refm {rforce}
rhop vdda xhi.outp {rforce}
rhon vdda xhi.outn {rforce}
vhmn hmn 0 {vdd - middrop}
vhmp hmp 0 {vdd - middrop}
rhmn hmn xhi.midn {rforce}
rhmp hmp xhi.midp {rforce}
hhi1 ihi1 0 vhmn 1k
hhi ihi ihi1 vhmp -1k

rlhp ln xlo.held_inp {rforce}
rlhn lp xlo.held_inm {rforce}
rlrp thp xlo.held_refp {rforce}
rlrm thm xlo.held_refm {rforce}
rlop vdda xlo.outp {rforce}
rlon vdda xlo.outn {rforce}
vlmn lmn 0 {vdd - middrop}
vlmp lmp 0 {vdd - middrop}
rlmn lmn xlo.midn {rforce}
rlmp lmp xlo.midp {rforce}
hlo1 ilo1 0 vlmn 1k
hlo ilo ilo1 vlmp -1k

.control
set num_threads=1
set sqrnoise
set wr_vecnames
set wr_singlescale
option numdgt=7

* read the taps and put each comparator on its trip level
op
let taps = v(thp) - v(thm)
let middle = v(vcm)
let reference = v(dacp) - v(dacm)
setplot const
let tap = op1.taps
let mid = op1.middle
let vref = op1.reference
echo "noise: vref $&vref V, threshold taps $&tap V apart"
let high_level = tap
let low_level = -tap
alterparam xhi = $&high_level
alterparam xlo = $&low_level
alterparam cm = $&mid
reset

* tracking: noise frozen on the hold capacitors, over all frequencies
op
let hi_offset = v(dhi)
let lo_offset = v(dlo)
echo "noise: decision differences at the trip levels $&hi_offset and $&lo_offset V"
noise v(dhi) vin dec 20 1k 100G 1
print all > track_hi.txt
destroy all
noise v(dlo) vin dec 20 1k 100G 1
print all > track_lo.txt
destroy all

* preamplification: input-referred density of the middle-node currents
alterparam preamp = 1
reset
op
let hi_current = (i(vhmn) + i(vhmp))/2
let lo_current = (i(vlmn) + i(vlmp))/2
echo "noise: middle-node currents $&hi_current and $&lo_current A"
noise v(ihi) vin dec 20 1k 100G 1
setplot noise1
wrdata preamp_hi.txt inoise_spectrum
destroy all
noise v(ilo) vin dec 20 1k 100G 1
setplot noise1
wrdata preamp_lo.txt inoise_spectrum
destroy all

* length of the phase: one clock edge with each comparator 1 mV past its trip level
alterparam preamp = 0
let high_level = tap + 1e-3
let low_level = -tap - 1e-3
alterparam xhi = $&high_level
alterparam xlo = $&low_level
reset
tran 10p 6n
let clock = v(clk)
let hi_outp = v(xhi.outp)
let hi_outn = v(xhi.outn)
let lo_outp = v(xlo.outp)
let lo_outn = v(xlo.outn)
wrdata preamp_edge.txt clock hi_outp hi_outn lo_outp lo_outn
.endc

.end
