* CHEP loop, 200 periods from reset

.include chep_fixture.inc

* core register as ideal flip-flops (XSPICE), switching at vddd/2. The start-up bench runs the
* kit's flip-flops at every corner and start. Here their 70 transistors would add about 8% to the
* devices evaluated at every Newton iteration of the longest run, and their small nodes gave the
* last Newton iterates outside the rails in 4.5 us of the loop (design notes). Each input is loaded
* like the kit's flip-flop: about 2 fF on D, and 5 fF on clk_core with the inverter for raw_b
cqa raw_a vss 2f
cqb raw_b vss 2f
cclk clk_core vss 5f
acore_in [raw_a raw_b clk_core rstb] [d_rawa d_rawb d_clk d_rstb] core_in
.model core_in adc_bridge(in_low={vddd/2} in_high={vddd/2})
aclkn d_clk d_clkn core_inv
arstn d_rstb d_rst core_inv
.model core_inv d_inverter(rise_delay=10p fall_delay=10p)
aqa d_rawa d_clk NULL d_rst d_qa NULL core_dff
aqb d_rawb d_clkn NULL d_rst d_qb NULL core_dff
.model core_dff d_dff(clk_delay=100p reset_delay=100p)
acore_out [d_qa d_qb] [qa qb] core_out
.model core_out dac_bridge(out_low=0 out_high={vddd} t_rise=100p t_fall=100p)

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
let qa = v(qa)
let qb = v(qb)
let run = v(run)
let runa = v(xchep.runa)
let thp = v(xchep.thp)
let thm = v(xchep.thm)
let dacp = v(xchep.dacp)
let dacm = v(xchep.dacm)
let vdda = v(vdda)
let vddd = v(vddd)
linearize ph1 ph2 rst rsts ahi alo bhi blo xa xb cma cmb vref qa qb run runa thp thm dacp dacm vdda vddd
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata loop.txt ph1 ph2 rst rsts ahi alo bhi blo xa xb cma cmb vref qa qb run runa thp thm dacp dacm vdda vddd
.endc
.end
