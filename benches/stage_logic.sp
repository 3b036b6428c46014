* CHEP stage logic

vdd vdda 0 {vdd}
vss vss 0 0

* stage A phases: 125 ns period, 57 ns high, 5.5 ns gaps, 1 ns edges through 100 ohm
vph1 ph1s 0 pulse(0 {vdd} 5n 1n 1n 56n 125n)
vph2 ph2s 0 pulse(0 {vdd} 67.5n 1n 1n 56n 125n)
rph1 ph1s phs 100
rph2 ph2s pha 100

* reset for the first period and again from inside an amplify phase
vrst rsts 0 pwl(0 {vdd} 126.5n {vdd} 127n 0 1085n 0 1085.5n {vdd} 1126.5n {vdd} 1127n 0)
rrst rsts rst 100

* decisions: early ones 1.5 ns after phs falls, late ones 5 ns into the amplify phase (periods 4 to 7)
vhi his 0 pwl(0 0 189n 0 189.5n {vdd} 314n {vdd} 314.5n 0 573n 0 573.5n {vdd} 698n {vdd} 698.5n 0 1064n 0 1064.5n {vdd} 1189n {vdd} 1189.5n 0)
vlo los 0 pwl(0 0 314n 0 314.5n {vdd} 439n {vdd} 439.5n 0 823n 0 823.5n {vdd} 948n {vdd} 948.5n 0 1189n 0 1189.5n {vdd})
rhi his hi 100
rlo los lo 100

* each new select rises 0.5 ns before the old one falls, more than the sequencer ever overlaps them
vselz selzs 0 pwl(0 {vdd} 126.5n {vdd} 127n 0 376n 0 376.5n {vdd} 501.5n {vdd} 502n 0 1084.5n 0 1085n {vdd} 1126.5n {vdd} 1127n 0)
vselp selps 0 pwl(0 0 126n 0 126.5n {vdd} 251.5n {vdd} 252n 0 1126n 0 1126.5n {vdd})
vselm selms 0 pwl(0 0 251n 0 251.5n {vdd} 376.5n {vdd} 377n 0)
vseln selns 0 pwl(0 0 501n 0 501.5n {vdd} 1085n {vdd} 1085.5n 0)
rselz selzs selz 100
rselp selps selp 100
rselm selms selm 100
rseln selns seln 100

xlogic vdda vss phs pha rst rst hi lo seln selp selz selm ts tsb bs bsb fa fab dp dpb dz dzb dm dmb
+ mn mnb mp mpb mz mzb mm mmb ro rob clk raw stage_logic

* load every pair with the tgates that it drives in the stage and the OTA, plus 10 fF of wire a line
vmid mid 0 1.2
xload_ts1 mid mid ts tsb vdda vss tgate wn=2u wp=4u
xload_ts2 mid mid ts tsb vdda vss tgate wn=2u wp=4u
xload_ts3 mid mid ts tsb vdda vss tgate wn=2u wp=4u
xload_ts4 mid mid ts tsb vdda vss tgate wn=0.5u wp=0.5u
xload_ts5 mid mid ts tsb vdda vss tgate wn=0.5u wp=0.5u
xload_ts6 mid mid ts tsb vdda vss tgate wn=0.5u wp=0.5u
xload_ts7 mid mid ts tsb vdda vss tgate wn=0.5u wp=0.5u
xload_bs1 mid mid bs bsb vdda vss tgate wn=4u wp=8u
xload_bs2 mid mid bs bsb vdda vss tgate wn=4u wp=8u
xload_bs3 mid mid bs bsb vdda vss tgate wn=4u wp=8u
xload_bs4 mid mid bs bsb vdda vss tgate wn=4u wp=8u
xload_fa1 mid mid fa fab vdda vss tgate wn=4u wp=8u
xload_fa2 mid mid fa fab vdda vss tgate wn=4u wp=8u
xload_fa3 mid mid fa fab vdda vss tgate wn=0.5u wp=0.5u
xload_fa4 mid mid fa fab vdda vss tgate wn=0.5u wp=0.5u
xload_fa5 mid mid fa fab vdda vss tgate wn=0.5u wp=0.5u
xload_fa6 mid mid fa fab vdda vss tgate wn=0.5u wp=0.5u
xload_dp1 mid mid dp dpb vdda vss tgate wn=4u wp=8u
xload_dp2 mid mid dp dpb vdda vss tgate wn=4u wp=8u
xload_dz1 mid mid dz dzb vdda vss tgate wn=4u wp=8u
xload_dz2 mid mid dz dzb vdda vss tgate wn=4u wp=8u
xload_dm1 mid mid dm dmb vdda vss tgate wn=4u wp=8u
xload_dm2 mid mid dm dmb vdda vss tgate wn=4u wp=8u
xload_mn1 mid mid mn mnb vdda vss tgate wn=4u wp=8u
xload_mn2 mid mid mn mnb vdda vss tgate wn=4u wp=8u
xload_mp1 mid mid mp mpb vdda vss tgate wn=1u wp=2u
xload_mp2 mid mid mp mpb vdda vss tgate wn=1u wp=2u
xload_mz1 mid mid mz mzb vdda vss tgate wn=1u wp=2u
xload_mz2 mid mid mz mzb vdda vss tgate wn=1u wp=2u
xload_mm1 mid mid mm mmb vdda vss tgate wn=1u wp=2u
xload_mm2 mid mid mm mmb vdda vss tgate wn=1u wp=2u
xload_ro1 mid mid ro rob vdda vss tgate wn=2u wp=4u
xload_ro2 mid mid ro rob vdda vss tgate wn=2u wp=4u
xload_ro3 mid mid ro rob vdda vss tgate wn=0.5u wp=0.5u

* wire on every line, two comparator clocks and one level shifter input
cwire_ts ts 0 10f
cwire_tsb tsb 0 10f
cwire_bs bs 0 10f
cwire_bsb bsb 0 10f
cwire_fa fa 0 10f
cwire_fab fab 0 10f
cwire_dp dp 0 10f
cwire_dpb dpb 0 10f
cwire_dz dz 0 10f
cwire_dzb dzb 0 10f
cwire_dm dm 0 10f
cwire_dmb dmb 0 10f
cwire_mn mn 0 10f
cwire_mnb mnb 0 10f
cwire_mp mp 0 10f
cwire_mpb mpb 0 10f
cwire_mz mz 0 10f
cwire_mzb mzb 0 10f
cwire_mm mm 0 10f
cwire_mmb mmb 0 10f
cwire_ro ro 0 10f
cwire_rob rob 0 10f
cclk clk 0 40f
craw raw 0 10f

.control
tran 0.1n 1250n 0 1n
linearize v(vdda) v(phs) v(pha) v(rst) v(hi) v(lo) v(seln) v(selp) v(selz) v(selm) v(ts) v(tsb) v(bs) v(bsb) v(fa) v(fab) v(dp) v(dpb) v(dz) v(dzb) v(dm) v(dmb) v(mn) v(mnb) v(mp) v(mpb) v(mz) v(mzb) v(mm) v(mmb) v(ro) v(rob) v(clk) v(raw)
let half = v(vdda)[0] / 2
let high = 0.9 * v(vdda)[0]
let low = 0.1 * v(vdda)[0]

* check every output in the middle of each phase
echo "checking 24 outputs at 20 instants"
let errors = 0
let k = 0
while k < 10
  foreach offset 34 96.5
    let instant = $offset + 125 * k
    let idx = floor(instant / 0.1 + 0.5)
    let in_phs = v(phs)[idx] gt half
    let in_pha = v(pha)[idx] gt half
    let in_rst = v(rst)[idx] gt half
    let in_hi = v(hi)[idx] gt half
    let in_lo = v(lo)[idx] gt half
    let want_ts = in_phs + in_rst - in_phs * in_rst
    let want_bs = want_ts
    let want_fa = in_pha * (1 - in_rst)
    let want_dp = want_fa * in_hi
    let want_dm = want_fa * in_lo
    let want_dz = want_fa * (1 - in_hi) * (1 - in_lo)
    let want_mn = v(seln)[idx] gt half
    let want_mp = v(selp)[idx] gt half
    let want_mz = v(selz)[idx] gt half
    let want_mm = v(selm)[idx] gt half
    let want_ro = in_rst
    let want_clk = (1 - in_phs) * (1 - in_rst)
    let want_raw = in_hi + in_lo
    foreach name ts bs fa dp dz dm mn mp mz mm ro
      let want_{$name}b = 1 - want_$name
    end
    foreach out ts tsb bs bsb fa fab dp dpb dz dzb dm dmb mn mnb mp mpb mz mzb mm mmb ro rob clk raw
      let wrong = want_$out * (v($out)[idx] lt high) + (1 - want_$out) * (v($out)[idx] gt low)
      if wrong > 0
        echo "wrong $out at $&instant ns"
      end
      let errors = errors + wrong
    end
  end
  let k = k + 1
end
echo "stage_logic_errors = $&errors"

* a switch counts as on while en is above vdda/2 or enb below it, so on_ is positive then
foreach name ts bs fa dp dz dm mn mp mz mm
  let a = v($name) - half
  let b = half - v({$name}b)
  let on_$name = (a + b + abs(a - b)) / 2
end

* add up the time that any two switches of a group are on together
let span = 1250
foreach name ts bs fa dp dz dm mn mp mz mm
  let is_$name = on_$name gt 0
end
let dac = is_dp * is_dz + is_dp * is_dm + is_dz * is_dm
let mux = is_mn * is_mp + is_mn * is_mz + is_mn * is_mm + is_mp * is_mz + is_mp * is_mm + is_mz * is_mm
let plates = is_bs * (is_fa + is_dp + is_dz + is_dm)
let dac_overlap_ns = mean(dac) * span
let mux_overlap_ns = mean(mux) * span
let bs_fa_overlap_ns = mean(plates) * span
echo "dac_overlap_ns = $&dac_overlap_ns"
echo "mux_overlap_ns = $&mux_overlap_ns"
echo "bs_fa_overlap_ns = $&bs_fa_overlap_ns"

* delay of bs behind ts on both edges
meas tran ts_off when on_ts=0 fall=1 td=186n
meas tran bs_off when on_bs=0 fall=1 td=186n
meas tran ts_on when on_ts=0 rise=1 td=250n
meas tran bs_on when on_bs=0 rise=1 td=250n
let delay_off_ns = (bs_off - ts_off) * 1e9
let delay_on_ns = (bs_on - ts_on) * 1e9
echo "delay_off_ns = $&delay_off_ns"
echo "delay_on_ns = $&delay_on_ns"

* find the smallest gap between bs and fa in the free periods
echo "measuring gaps between bs and fa"
let gap_bs_fa_ns = 100
foreach period 1 2 3 4 5 6 7 9
  let start = (61.5 + 125 * $period) * 1e-9
  meas tran off_time when on_bs=0 fall=1 td=$&start
  meas tran on_time when on_fa=0 rise=1 td=$&start
  let gap = (on_time - off_time) * 1e9
  if gap < gap_bs_fa_ns
    let gap_bs_fa_ns = gap
  end
end
foreach period 1 2 3 4 5 6 7
  let start = (123.5 + 125 * $period) * 1e-9
  meas tran off_time when on_fa=0 fall=1 td=$&start
  meas tran on_time when on_bs=0 rise=1 td=$&start
  let gap = (on_time - off_time) * 1e9
  if gap < gap_bs_fa_ns
    let gap_bs_fa_ns = gap
  end
end
echo "gap_bs_fa_ns = $&gap_bs_fa_ns"

* reset from inside the amplify phase: fa and dp must be off before bs turns on
meas tran fa_reset when on_fa=0 fall=1 td=1084n
meas tran dp_reset when on_dp=0 fall=1 td=1084n
meas tran bs_reset when on_bs=0 rise=1 td=1084n
let reset_gap_ns = (bs_reset - fa_reset) * 1e9
if dp_reset > fa_reset
  let reset_gap_ns = (bs_reset - dp_reset) * 1e9
end
echo "reset_gap_ns = $&reset_gap_ns"

* late decisions hand over from one DAC switch to the next
echo "measuring DAC and mux handovers"
set starts = ( 572 697 822 947 )
set olds = ( dz dp dz dm )
set news = ( dp dz dm dz )
let dac_break_ns = 100
let k = 1
while k <= 4
  set i = "$&k"
  let start = $starts[$i] * 1e-9
  meas tran off_time when on_$olds[$i]=0 fall=1 td=$&start
  meas tran on_time when on_$news[$i]=0 rise=1 td=$&start
  let gap = (on_time - off_time) * 1e9
  if gap < dac_break_ns
    let dac_break_ns = gap
  end
  let k = k + 1
end
echo "dac_break_ns = $&dac_break_ns"

* select changes
set starts = ( 125 250 375 500 1083.5 1125 )
set olds = ( mz mp mm mz mn mz )
set news = ( mp mm mz mn mz mp )
let mux_break_ns = 100
let k = 1
while k <= 6
  set i = "$&k"
  let start = $starts[$i] * 1e-9
  meas tran off_time when on_$olds[$i]=0 fall=1 td=$&start
  meas tran on_time when on_$news[$i]=0 rise=1 td=$&start
  let gap = (on_time - off_time) * 1e9
  if gap < mux_break_ns
    let mux_break_ns = gap
  end
  let k = k + 1
end
echo "mux_break_ns = $&mux_break_ns"
.endc
.end
