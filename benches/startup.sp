* CHEP start-up, one start case a run

.include chep_fixture.inc

* start case: 1 shorted capacitors, 2 positive rail, 3 negative rail, 4 common-mode rail,
* 5 beyond the range after a normal start
* Each release point sits at its own place in the period: mid-ph1, 1.5 ns before and after a falling
* edge of ph2, and mid-ph2. Every run stops about 31 periods after the loop closes, and case 5 about
* 31 periods after the loop closes again behind its guard event.
.param vcm0=1.2
.param rstlevel={vdd}
.param trel={case == 1 || case == 5 ? 405n : case == 2 ? 495n : case == 3 ? 498n : 470n}
.param tstop={case == 3 ? 4.875u : case == 5 ? 5.75u : 4.75u}
.param icap={case == 2 || case == 4 ? vdd : case == 3 ? 0 : vcm0}
.param icam={case == 3 || case == 4 ? vdd : case == 2 ? 0 : vcm0}
.csparam tstop={tstop}
.ic v(xchep.ap)={icap} v(xchep.am)={icam} v(xchep.bp)={icap} v(xchep.bm)={icam}

* beyond the range: after the loop has closed, stage B's outputs are forced to 1.5 Vref for
* one sampling phase of stage A, and rst is never asserted again
.param tinject={case == 5 ? 1135n : 1}
.model inject sw vt=0.5 vh=0.1 ron=10 roff=1e12
vinject inject 0 pwl(0 0 {tinject} 0 {tinject + 1n} 1 {tinject + 40n} 1 {tinject + 41n} 0)
einjp injp 0 xchep.vcm 0 1
vinjp injp2 injp 0.75
einjm injm 0 xchep.vcm 0 1
vinjm injm2 injm -0.75
sinjp xchep.bp injp2 inject 0 inject
sinjm xchep.bm injm2 inject 0 inject

.control
tran 1n $&tstop 0 2n uic
rusage totiter traniter tranpoints trancuriters time
let ph1 = v(ph1)
let ph2 = v(ph2)
let rst = v(rst)
let rsts = v(xchep.rst_s)
let ahi = v(xchep.ahi)
let alo = v(xchep.alo)
let bhi = v(xchep.bhi)
let blo = v(xchep.blo)
let xa = v(xchep.ap) - v(xchep.am)
let xb = v(xchep.bp) - v(xchep.bm)
let cma = (v(xchep.ap) + v(xchep.am)) / 2 - v(xchep.vcm)
let cmb = (v(xchep.bp) + v(xchep.bm)) / 2 - v(xchep.vcm)
let vref = v(xchep.dacp) - v(xchep.dacm)
let rawa = v(raw_a)
let rawb = v(raw_b)
let clk = v(clk_core)
let run = v(run)
let runa = v(xchep.runa)
let thp = v(xchep.thp)
let thm = v(xchep.thm)
let dacp = v(xchep.dacp)
let dacm = v(xchep.dacm)
let vdda = v(vdda)
let vddd = v(vddd)
linearize ph1 ph2 rst rsts ahi alo bhi blo xa xb cma cmb vref rawa rawb clk run runa thp thm dacp dacm vdda vddd
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata start.txt ph1 ph2 rst rsts ahi alo bhi blo xa xb cma cmb vref rawa rawb clk run runa thp thm dacp dacm vdda vddd
.endc
.end
