* CHEP loop, 200 periods from reset

.include chep_fixture.inc

* rst held from power-up until the bias has settled, released mid-ph1
.param rstlevel={vdd} trel=405n

.control
tran 1n 25.7u 0 2n uic
rusage totiter traniter tranpoints trancuriters time
meas tran iavg avg i(vdd) from=2.8u to=25.55u
let idd_ma = -1e3 * iavg
echo "idd_ma = $&idd_ma"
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
wrdata loop.txt ph1 ph2 rst rsts ahi alo bhi blo xa xb cma cmb vref rawa rawb clk run runa thp thm dacp dacm vdda vddd
.endc
.end
