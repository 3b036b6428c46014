* CHEP start-up from shorted capacitors, both rails, common-mode rail and beyond the range

.include chep_fixture.inc

* A reltol of 3e-4 ran through the start that stopped at 1e-3 with a time step too small, in 70%
* of the CPU time that 1e-4 takes, which keeps the sign-off within its time.
.option reltol=3e-4

* start cases, each with its own release point in the period
.param case=1 vcm0=1.2
.param rstlevel={case == 5 ? 0 : vdd}
.param trel={case == 1 ? 405n : case == 2 ? 495n : case == 3 ? 498n : 470n}
.param icap={case == 2 || case == 4 ? vdd : case == 3 ? 0 : case == 5 ? vcm0 + 0.75 : vcm0}
.param icam={case == 3 || case == 4 ? vdd : case == 2 ? 0 : case == 5 ? vcm0 - 0.75 : vcm0}
.ic v(xchep.ap)={icap} v(xchep.am)={icam} v(xchep.bp)={icap} v(xchep.bm)={icam}

* a free-running sequencer for the start beyond the range, where rst is never asserted
.param icrun={case == 5 ? vdd : 0}
.ic v(xchep.xseq.q0)={icrun} v(xchep.xseq.q1)={icrun} v(xchep.xseq.q2)={icrun} v(xchep.xseq.q3)={icrun}
.ic v(xchep.xseq.qb1)={icrun} v(xchep.xseq.qb2)={icrun} v(xchep.runa)={icrun}

.control
compose stops values 9.05u 4.75u 4.75u 4.75u 4.5u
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
