* CHEP sequencer

* ideal pair of stages around the sequencer: each stage samples while its phase is high,
* decides on +-0.25 V when it falls and amplifies with slope 1.95, clipped at +-1.5 V.
* override_a and override_b replace a stage's sampled input by value_a and value_b, and hold_a and
* hold_b keep both outputs of a stage's comparators high, the level that rst precharges them to.
.subckt stage_pair vdda ph1 ph2 rst_s sela_n sela_p sela_z sela_m selb_n selb_p selb_z selb_m
+ ahi alo bhi blo override_a value_a override_b value_b hold_a hold_b
.model track sw vt=0 vh=0.05 ron=100 roff=1e12
* keep the two switches of a stage from conducting together
bhigh high 0 v = 0.75 * v(vdda)
blow low 0 v = 0.25 * v(vdda)

bina ina 0 v = (1 - v(override_a)) * (0.5 * (v(sela_p) - v(sela_m)) + v(sela_n) * v(xb)) / v(vdda) + v(override_a) * v(value_a)
sa1 ina sa1 ph1 high track
ca1 sa1 0 1p
ea1 ba1 0 sa1 0 1
sa2 ba1 sa2 low ph1 track
ca2 sa2 0 1p
bahi ahi_sharp 0 v = v(vdda) * max(v(hold_a), 0.5 + 0.5 * tanh(400 * (v(sa2) - 0.25)))
balo alo_sharp 0 v = v(vdda) * max(v(hold_a), 0.5 + 0.5 * tanh(400 * (-0.25 - v(sa2))))
* give the decisions 0.3 ns edges
rahi ahi_sharp ahi 1k
cahi ahi 0 0.3p
ralo alo_sharp alo 1k
calo alo 0 0.3p
bxa xa 0 v = (1 - v(rst_s) / v(vdda)) * max(-1.5, min(1.5, 1.95 * v(sa2) - 0.95 * (v(ahi) - v(alo)) / v(vdda)))

binb inb 0 v = (1 - v(override_b)) * (0.5 * (v(selb_p) - v(selb_m)) + v(selb_n) * v(xa)) / v(vdda) + v(override_b) * v(value_b)
sb1 inb sb1 ph2 high track
cb1 sb1 0 1p
eb1 bb1 0 sb1 0 1
sb2 bb1 sb2 low ph2 track
cb2 sb2 0 1p
bbhi bhi_sharp 0 v = v(vdda) * max(v(hold_b), 0.5 + 0.5 * tanh(400 * (v(sb2) - 0.25)))
bblo blo_sharp 0 v = v(vdda) * max(v(hold_b), 0.5 + 0.5 * tanh(400 * (-0.25 - v(sb2))))
* give the decisions 0.3 ns edges
rbhi bhi_sharp bhi 1k
cbhi bhi 0 0.3p
rblo blo_sharp blo 1k
cblo blo 0 0.3p
bxb xb 0 v = (1 - v(rst_s) / v(vdda)) * max(-1.5, min(1.5, 1.95 * v(sb2) - 0.95 * (v(bhi) - v(blo)) / v(vdda)))
.ends

vdd vdda 0 {vdd}
vss vss 0 0
vph1 ph1s 0 pulse(0 {vdd} 5n 1n 1n 56n 125n)
vph2 ph2s 0 pulse(0 {vdd} 67.5n 1n 1n 56n 125n)
rph1 ph1s ph1 100
rph2 ph2s ph2 100

* rst stays low until 2610 ns, then is released 30 ns and 0.3 ns before a falling edge of ph2,
* 0.5 ns after one, and in the middle of ph1
vrst rsts 0 pwl(0 0 2610n 0 2610.5n {vdd} 2719.75n {vdd} 2720.25n 0 3235n 0 3235.5n {vdd} 3374.45n {vdd} 3374.95n 0
+ 3985n 0 3985.5n {vdd} 4125.25n {vdd} 4125.75n 0 4735n 0 4735.5n {vdd} 4784.75n {vdd} 4785.25n 0)
rrst rsts rst 100

* forced samples: A+B-, A0B+, A0B0 in periods 5 to 7, then A+B+ in period 8 and B-A- in periods 14 and 15
voverride_a override_a 0 pwl(0 0 626n 0 626.5n 1 941n 1 941.5n 0 1001n 0 1001.5n 1 1066n 1 1066.5n 0
+ 1751n 0 1751.5n 1 1816n 1 1816.5n 0)
vvalue_a value_a 0 pwl(0 0.3 740n 0.3 740.5n 0.2 865n 0.2 865.5n 0 990n 0 990.5n 0.7 1090n 0.7 1090.5n 0)
voverride_b override_b 0 pwl(0 0 1814n 0 1814.5n 1 1878n 1 1878.5n 0)
vvalue_b value_b 0 -0.7

* precharged outputs: through the release 0.05 ns before a falling edge of ph2 at 3375 ns, stage B's
* comparators stay high until 2 ns after the next rise of ph1 and stage A's until the next fall of ph1.
* The guard must not read them as two outer decisions.
vhold_a hold_a 0 pwl(0 0 3370n 0 3370.5n 1 3438n 1 3438.5n 0)
vhold_b hold_b 0 pwl(0 0 3370n 0 3370.5n 1 3382.5n 1 3383n 0)

xseq vdda vss ph1 ph2 rst ahi alo bhi blo rst_s sela_n sela_p sela_z sela_m selb_n selb_p selb_z selb_m run sequencer
xpair vdda ph1 ph2 rst_s sela_n sela_p sela_z sela_m selb_n selb_p selb_z selb_m ahi alo bhi blo
+ override_a value_a override_b value_b hold_a hold_b stage_pair

* power up with rst never asserted, the registers running and both stages beyond the range
.ic v(xseq.q0)={vdd} v(xseq.x10.s1)=0 v(xseq.x10.m2)=0 v(xseq.x10.m1)={vdd}
+ v(xseq.q1)={vdd} v(xseq.x11.s1)=0 v(xseq.x11.m2)=0 v(xseq.x11.m1)={vdd}
+ v(xseq.q2)={vdd} v(xseq.x12.s1)=0 v(xseq.x12.m2)=0 v(xseq.x12.m1)={vdd}
+ v(xseq.q3)={vdd} v(xseq.x13.s1)=0 v(xseq.x13.m2)=0 v(xseq.x13.m1)={vdd}
+ v(xseq.qb1)={vdd} v(xseq.x14.s1)=0 v(xseq.x14.m2)=0 v(xseq.x14.m1)={vdd}
+ v(xseq.qb2)={vdd} v(xseq.x15.s1)=0 v(xseq.x15.m2)=0 v(xseq.x15.m1)={vdd}
+ v(run)={vdd} v(xseq.x16.s1)=0 v(xseq.x16.m2)=0 v(xseq.x16.m1)={vdd}
+ v(xseq.guard)=0 v(xseq.x7.s1)={vdd}
+ v(xpair.sa1)=1.2 v(xpair.sa2)=1.2 v(xpair.sb1)=1.2 v(xpair.sb2)=1.2

* loosen reltol for this logic deck, which halves its run time; every check samples mid-phase levels
.option reltol=1e-3

.control
tran 0.1n 5375n 0 2n
let half = v(vdda)[0] / 2

* find each time that two selects of a stage are on together; only reset entries are expected
let sa = (v(sela_n) gt half) + (v(sela_p) gt half) + (v(sela_z) gt half) + (v(sela_m) gt half)
let sb = (v(selb_n) gt half) + (v(selb_p) gt half) + (v(selb_z) gt half) + (v(selb_m) gt half)
let both = ((sa gt 1) + (sb gt 1)) gt 0
let rises = (both[1, length(both) - 1] - both[0, length(both) - 2]) gt 0.5
let select_overlaps = mean(rises) * (length(both) - 1)
let select_overlap_ns = 0
let select_overlap_max_ns = 0
let n = 1
while n <= select_overlaps
  meas tran width trig both val=0.5 rise=$&n targ both val=0.5 fall=$&n
  let select_overlap_ns = select_overlap_ns + width * 1e9
  if width * 1e9 > select_overlap_max_ns
    let select_overlap_max_ns = width * 1e9
  end
  let n = n + 1
end
echo "select_overlaps = $&select_overlaps"
echo "select_overlap_ns = $&select_overlap_ns"
echo "select_overlap_max_ns = $&select_overlap_max_ns"

* resample on a 0.1 ns grid for the checks
linearize v(vdda) v(rst_s) v(sela_n) v(sela_p) v(sela_z) v(sela_m) v(selb_n) v(selb_p) v(selb_z) v(selb_m) v(run) v(ahi) v(alo) v(bhi) v(blo) v(xseq.guard)
let half = v(vdda)[0] / 2

* segments: each begins with a reset and starts its sequence at a falling edge of ph2,
* one period later where the release was closer than 1 ns to the edge
compose reset_at values 0 1131 1944 2610 3235 3985 4735
compose start_at values 1 10 17 22 27 33 39
compose may_slip values 0 0 0 0 1 1 0
let errors = 0
let slips = 0

* find where each segment really starts
let segment = 0
while segment < length(start_at)
  let k = start_at[segment]
  let idx = floor((34 + 125 * k) / 0.1 + 0.5)
  if may_slip[segment] > 0
    if v(sela_p)[idx] lt half
      let start_at[segment] = k + 1
      let slips = slips + 1
      echo "segment $&segment starts one period late"
    end
  end
  let segment = segment + 1
end
echo "starts slipped by one period: $&slips"

* compare every mid-phase sample with the sequence that its segment expects
echo "checking 86 samples"
let k = 0
while k < 43
  foreach phase 1 2
    let instant = 34 + 62.5 * ($phase - 1) + 125 * k
    let idx = floor(instant / 0.1 + 0.5)
    let segment = 0
    let start = start_at[0]
    while segment < length(reset_at)
      if reset_at[segment] le instant
        let start = start_at[segment]
      end
      let segment = segment + 1
    end
    let offset = k - start
    let offset_b = offset - 2 + $phase
    * selects in the order n, p, z, m
    compose want_a values 0 0 0 0
    compose want_b values 0 0 0 0
    let want_a[2] = (offset lt 0) + (offset eq 2)
    let want_a[1] = offset eq 0
    let want_a[3] = offset eq 1
    let want_a[0] = offset ge 3
    let want_b[2] = offset_b lt 1
    let want_b[1] = offset_b eq 1
    let want_b[3] = offset_b eq 2
    let want_b[0] = offset_b ge 3
    compose got_a values 0 0 0 0
    compose got_b values 0 0 0 0
    let got_a[0] = v(sela_n)[idx] gt half
    let got_a[1] = v(sela_p)[idx] gt half
    let got_a[2] = v(sela_z)[idx] gt half
    let got_a[3] = v(sela_m)[idx] gt half
    let got_b[0] = v(selb_n)[idx] gt half
    let got_b[1] = v(selb_p)[idx] gt half
    let got_b[2] = v(selb_z)[idx] gt half
    let got_b[3] = v(selb_m)[idx] gt half
    let wrong = 4 * mean(abs(want_a - got_a)) + 4 * mean(abs(want_b - got_b))
    let wrong = wrong + abs((offset lt 0) - (v(rst_s)[idx] gt half)) + abs((offset_b ge 3) - (v(run)[idx] gt half))

    * the guard fires exactly at the three planned events
    let guard_want = 0
    foreach when 34 1159 1971.5
      let guard_want = guard_want + (abs(instant - $when) lt 1)
    end
    let wrong = wrong + abs(guard_want - (v(xseq.guard)[idx] gt half))

    * the sequence decides A+, B0, A-, B+, A0, B- and A is seen in ph2, B in the next ph1
    let decision_a = (v(ahi)[idx] gt half) - (v(alo)[idx] gt half)
    let decision_b = (v(bhi)[idx] gt half) - (v(blo)[idx] gt half)
    if $phase eq 2
      if (offset ge 0) & (offset le 2)
        let wrong = wrong + abs(decision_a - (offset eq 0) + (offset eq 1))
      end
    end
    if $phase eq 1
      if (offset ge 1) & (offset le 3)
        let wrong = wrong + abs(decision_b - (offset eq 2) + (offset eq 3))
      end
    end
    if wrong > 0
      echo "mismatch at $&instant ns: segment start $&start, offset $&offset"
    end
    let errors = errors + wrong
  end
  let k = k + 1
end

* the forced pairs really happened: A+B-, A0B+, A+B+ and B-A-
* decisions are stored as d + 1
compose pair_at values 721.5 784 846.5 909 1096.5 1159 1909 1971.5
compose pair_node values 0 1 0 1 0 1 1 0
compose pair_want values 2 0 1 2 2 2 0 0
let n = 0
while n < length(pair_at)
  let idx = floor(pair_at[n] / 0.1 + 0.5)
  let decision_a = (v(ahi)[idx] gt half) - (v(alo)[idx] gt half)
  let decision_b = (v(bhi)[idx] gt half) - (v(blo)[idx] gt half)
  let got = decision_a
  if pair_node[n] > 0
    let got = decision_b
  end
  let errors = errors + abs(got + 1 - pair_want[n])
  let n = n + 1
end
echo "sequencer_errors = $&errors"
.endc
.end
