* CHEP comparator trip points

.param xha=0.25 xhb=0.25 xla=-0.25 xlb=-0.25

* Keep reltol at 1e-4, because at 1e-3 the latch regeneration takes 0.1 ns steps and can stall.
* Gear integration, because with trapezoidal integration 2 of 50 samples with narrow input devices
* stopped at the first decision with a time step too small.
.option reltol=1e-4 method=gear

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

* comparator supply, kept apart to read its current
vcmp vddc 0 {vdd}

* clock edges at 5 ns, 130 ns and 255 ns, through the driver resistance
vclk clock_drive 0 pulse(0 {vdd} 4.5n 1n 1n 67n 125n)
rclk clock_drive clk 100

* common mode copied from the vcm tap and held by a slow filter
evcm vcmb 0 vcm 0 1
rvcm vcmb vcmf 1meg
cvcm vcmf 0 1n

* high comparator, input changed in the middle of the reset phase
vxh xh 0 pwl(0 {xha} 100n {xha} 101n {xhb})
bhp hpd 0 v = v(vcmf) + v(xh)/2
bhn hnd 0 v = v(vcmf) - v(xh)/2
rhp hpd hp 2k
rhn hnd hn 2k
xhi vddc vss hp hn thp thm clk qhi comparator
chi qhi 0 20f

* low comparator, signal inputs swapped
vxl xl 0 pwl(0 {xla} 100n {xla} 101n {xlb})
blp lpd 0 v = v(vcmf) + v(xl)/2
bln lnd 0 v = v(vcmf) - v(xl)/2
rlp lpd lp 2k
rln lnd ln 2k
xlo vddc vss ln lp thp thm clk qlo comparator
clo qlo 0 20f

.control
set num_threads=1
save v(qhi) v(qlo) v(clk) v(thp) v(thm) v(dacp) v(dacm) v(vddc) i(vcmp)

* read the reference and the static taps
op
let taps = v(dacp) - v(dacm)
let high_tap = v(thp)
let low_tap = v(thm)
setplot const
let vref = op1.taps
let thp_static = op1.high_tap
let thm_static = op1.low_tap
destroy all

* bracket both trip points 51.2 mV either side of the ideal one
let high_low = vref/4 - 0.0512
let high_high = vref/4 + 0.0512
let low_low = -vref/4 - 0.0512
let low_high = -vref/4 + 0.0512

* halve both brackets together, ten steps to 0.1 mV
* Each step reads q at the last point of the run, which always exists. A 2 ns print step leaves
* the time step to the latch edges and gave the same trip points as 0.5 ns in 70% of the time.
let step = 0
repeat 10
  let high_mid = (high_low + high_high)/2
  let low_mid = (low_low + low_high)/2
  alterparam xha = $&high_mid
  alterparam xhb = $&high_mid
  alterparam xla = $&low_mid
  alterparam xlb = $&low_mid
  reset
  tran 2n 150n
  let last = length(time) - 1
  let q_high = v(qhi)[last]
  let q_low = v(qlo)[last]
  let supply = v(vddc)[last]
  if q_high > supply/2
    let high_high = high_mid
  else
    let high_low = high_mid
  end
  if q_low > supply/2
    let low_low = low_mid
  else
    let low_high = low_mid
  end
  let step = step + 1
  echo "step $&step: high comparator at $&high_mid V, low comparator at $&low_mid V"
  destroy all
end

let trip_hi = (high_low + high_high)/2
let trip_lo = (low_low + low_high)/2
let offset_hi = 1000*(trip_hi - vref/4)
let offset_lo = 1000*(trip_lo + vref/4)
echo "vref_v = $&vref"
echo "trip_hi_v = $&trip_hi"
echo "trip_lo_v = $&trip_lo"
echo "offset_hi_mv = $&offset_hi"
echo "offset_lo_mv = $&offset_lo"

* decide 50 mV on one side, then 1 mV past each trip point on the other side
* Delays, current and tap error come from integrals over fixed windows, so they cannot fail.
let delay_rise = 0
let delay_fall = 0
let supply_current = 0
let tap_error = 0
let direction = 1
repeat 2
  let high_first = trip_hi - direction*0.05
  let high_second = trip_hi + direction*0.001
  let low_first = trip_lo + direction*0.05
  let low_second = trip_lo - direction*0.001
  alterparam xha = $&high_first
  alterparam xhb = $&high_second
  alterparam xla = $&low_first
  alterparam xlb = $&low_second
  reset
  tran 0.5n 255n
  let level = v(vddc)[0]
  let last = length(time) - 1
  let window = (time ge 129.5n) * (time le 140n)
  let clock_low = integ(window * (v(clk) lt level/2))
  let wrong_high = integ(window * (direction*(v(qhi) - level/2) lt 0.4*level))
  let wrong_low = integ(window * (direction*(v(qlo) - level/2) lt 0.4*level))
  let slower = wrong_high[last] - clock_low[last]
  if wrong_low[last] - clock_low[last] > slower
    let slower = wrong_low[last] - clock_low[last]
  end
  if direction > 0
    let delay_rise = slower
  else
    let delay_fall = slower
  end
  let charge = integ(-i(vcmp) * (time ge 129.5n) * (time lt 254.5n))
  let supply_current = supply_current + charge[last]/125n/4
  let instant = (time ge 192n) * (time le 193n)
  let high_error = integ((v(thp) - thp_static) * instant)
  let low_error = integ((v(thm) - thm_static) * instant)
  if abs(high_error[last])/1n > tap_error
    let tap_error = abs(high_error[last])/1n
  end
  if abs(low_error[last])/1n > tap_error
    let tap_error = abs(low_error[last])/1n
  end
  let direction = -1
  destroy all
end

let delay_rise_ns = 1e9*delay_rise
let delay_fall_ns = 1e9*delay_fall
let supply_ua = 1e6*supply_current
let tap_error_mv = 1e3*tap_error
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "supply_ua = $&supply_ua"
echo "tap_error_mv = $&tap_error_mv"
.endc

.end
