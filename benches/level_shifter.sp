* CHEP level shifter

vdd vdda 0 {vdd}
vcore vddd 0 {vddd}
vss vss 0 0

* vdda-domain input, 1 ns edges through 100 ohm
vin ins 0 pulse(0 {vdd} 20n 1n 1n 61.5n 125n)
rin ins in 100
xshift vddd vss in out level_shifter
cload out 0 10f

.control
tran 10p 250n
* time each edge from the start of the input edge, because the hv input switches well below vdda/2
let start_rise = 0.1 * v(vdda)[0]
let start_fall = 0.9 * v(vdda)[0]
let half_out = v(vddd)[0] / 2
meas tran rise_delay trig v(in) val=$&start_rise rise=1 targ v(out) val=$&half_out rise=1
meas tran fall_delay trig v(in) val=$&start_fall fall=1 targ v(out) val=$&half_out fall=1

* take the core supply current at rest in both states
meas tran current_high avg i(vcore) from=60n to=80n
meas tran current_low avg i(vcore) from=120n to=140n
meas tran out_high find v(out) at=80n
meas tran out_low find v(out) at=140n
meas tran out_start find v(out) at=10n

* out must be low with in at 0 V, as it is while vdda is absent
echo "checking output levels"
let errors = (out_high lt 0.9 * v(vddd)[0]) + (out_low gt 0.1 * v(vddd)[0]) + (out_start gt 0.1 * v(vddd)[0])
let shift_rise_ns = rise_delay / 1e-9
let shift_fall_ns = fall_delay / 1e-9
let shift_delay_ns = shift_rise_ns
if shift_fall_ns > shift_rise_ns
  let shift_delay_ns = shift_fall_ns
end
let shift_static_na = abs(current_high) / 1e-9
if abs(current_low) > abs(current_high)
  let shift_static_na = abs(current_low) / 1e-9
end
echo "level_shifter_errors = $&errors"
echo "shift_rise_ns = $&shift_rise_ns"
echo "shift_fall_ns = $&shift_fall_ns"
echo "shift_delay_ns = $&shift_delay_ns"
echo "shift_static_na = $&shift_static_na"
.endc
.end
