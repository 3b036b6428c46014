* CHEP loop, 200 periods from reset

.include chep_fixture.inc

* rst held from power-up until the bias has settled, released mid-ph1
.param rstlevel={vdd} trel=405n

* supply current of each block, from its vdda strap, and the core supply of the level shifters
.save @r.xchep.rsupa[i] @r.xchep.rsupb[i] @r.xchep.rsupl[i] @r.xchep.rsups[i] i(vcore)

.control
tran 1n 25.7u 0 2n uic
rusage totiter traniter tranpoints trancuriters time
meas tran iavg avg i(vdd) from=2.8u to=25.55u
let idd_ma = -1e3 * iavg
echo "idd_ma = $&idd_ma"

* split the supply current by block over the same stretch
meas tran istage_a avg @r.xchep.rsupa[i] from=2.8u to=25.55u
meas tran istage_b avg @r.xchep.rsupb[i] from=2.8u to=25.55u
meas tran iladder avg @r.xchep.rsupl[i] from=2.8u to=25.55u
meas tran isequencer avg @r.xchep.rsups[i] from=2.8u to=25.55u
meas tran icore avg i(vcore) from=2.8u to=25.55u
let idd_stage_a_ua = 1e6 * istage_a
let idd_stage_b_ua = 1e6 * istage_b
let idd_ladder_ua = 1e6 * iladder
let idd_sequencer_ua = 1e6 * isequencer
let idd_blocks_ma = 1e-3 * (idd_stage_a_ua + idd_stage_b_ua + idd_ladder_ua + idd_sequencer_ua)
let iddd_level_shifters_ua = -1e6 * icore
echo "idd_stage_a_ua = $&idd_stage_a_ua"
echo "idd_stage_b_ua = $&idd_stage_b_ua"
echo "idd_ladder_ua = $&idd_ladder_ua"
echo "idd_sequencer_ua = $&idd_sequencer_ua"
echo "idd_blocks_ma = $&idd_blocks_ma"
echo "iddd_level_shifters_ua = $&iddd_level_shifters_ua"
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
