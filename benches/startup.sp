* CHEP start-up from shorted capacitors, both rails, common-mode rail and beyond the range

.include chep_fixture.inc

* A reltol of 3e-4 ran through the start that stopped at 1e-3 with a time step too small, in 70%
* of the CPU time that 1e-4 takes, which keeps the sign-off within its time.
.option reltol=3e-4

* start cases, each with its own release point in the period
.param case=1 vcm0=1.2
.param rstlevel={vdd}
.param trel={case == 1 || case == 5 ? 405n : case == 2 ? 495n : case == 3 ? 498n : 470n}
.param icap={case == 2 || case == 4 ? vdd : case == 3 ? 0 : vcm0}
.param icam={case == 3 || case == 4 ? vdd : case == 2 ? 0 : vcm0}
.ic v(xchep.ap)={icap} v(xchep.am)={icam} v(xchep.bp)={icap} v(xchep.bm)={icam}

* beyond the range: after the loop has closed, stage B's outputs are forced to 1.5 Vref for
* one sampling phase of stage A, and rst is never asserted again
.param tinject={case == 5 ? 1635n : 1}
.model inject sw vt=0.5 vh=0.1 ron=10 roff=1e12
vinject inject 0 pwl(0 0 {tinject} 0 {tinject + 1n} 1 {tinject + 40n} 1 {tinject + 41n} 0)
einjp injp 0 xchep.vcm 0 1
vinjp injp2 injp 0.75
einjm injm 0 xchep.vcm 0 1
vinjm injm2 injm -0.75
sinjp xchep.bp injp2 inject 0 inject
sinjm xchep.bm injm2 inject 0 inject

.control
compose stops values 9.05u 4.75u 4.75u 4.75u 5.75u
set index = 0
foreach name short rail_p rail_n rail_cm beyond
  let index = $index + 1
  set index = "$&index"
  alterparam case = $index
  reset
  setplot const
  let stop = stops[$index - 1]
  tran 1n $&stop uic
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
  set file = {$name}.txt
  wrdata $file ph1 ph2 rst rsts ahi alo bhi blo xa xb cma cmb vref qa qb run runa thp thm dacp dacm vdda vddd
  destroy all
end
.endc
.end
