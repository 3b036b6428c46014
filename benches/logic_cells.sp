* CHEP hv gate set

vdd vdda 0 {vdd}
vss vss 0 0

* binary count on a, b, c, d, one combination every 10 ns
va as 0 pulse(0 {vdd} 9.5n 0.5n 0.5n 9.5n 20n)
vb bs 0 pulse(0 {vdd} 19.5n 0.5n 0.5n 19.5n 40n)
vc cs 0 pulse(0 {vdd} 39.5n 0.5n 0.5n 39.5n 80n)
vd ds 0 pulse(0 {vdd} 79.5n 0.5n 0.5n 79.5n 160n)
ra as a 100
rb bs b 100
rc cs c 100
rd ds d 100

xinv vdda vss a y_inv hv_inv
xnand2 vdda vss a b y_nand2 hv_nand2
xnor2 vdda vss a b y_nor2 hv_nor2
xnand3 vdda vss a b c y_nand3 hv_nand3
xnor4 vdda vss a b c d y_nor4 hv_nor4
xoai21 vdda vss a b c y_oai21 hv_oai21
cinv y_inv 0 20f
cnand2 y_nand2 0 20f
cnor2 y_nor2 0 20f
cnand3 y_nand3 0 20f
cnor4 y_nor4 0 20f
coai21 y_oai21 0 20f

* flip-flop: clock rises at 10, 30, 50 ns and so on
vclk clks 0 pulse(0 {vdd} 9.75n 0.5n 0.5n 9.5n 20n)
vdata datas 0 pwl(0 {vdd} 35n {vdd} 35.5n 0 55n 0 55.5n {vdd} 73n {vdd} 73.5n 0 95n 0 95.5n {vdd} 155n {vdd} 155.5n 0)
vrst rsts 0 pwl(0 {vdd} 25n {vdd} 25.5n 0 113n 0 113.5n {vdd} 117n {vdd} 117.5n 0 142n 0 142.5n {vdd} 146n {vdd} 146.5n 0)
rclk clks clk 100
rdata datas data 100
rrst rsts rst 100
xdff vdda vss data clk rst q hv_dffr
cq q 0 20f

.control
* allow 0.5 ns steps: under the 20 ps default limit, reltol 1e-3 stops this run at 139.5 ns with timestep too small
tran 20p 180n 0 0.5n
let half = v(vdda)[0] / 2
meas tran inv_fall trig v(a) val=$&half rise=1 targ v(y_inv) val=$&half fall=1
meas tran inv_rise trig v(a) val=$&half fall=1 targ v(y_inv) val=$&half rise=1
meas tran clk_to_q trig v(clk) val=$&half rise=2 targ v(q) val=$&half rise=1
meas tran reset_to_q trig v(rst) val=$&half rise=1 targ v(q) val=$&half fall=1 td=112n
let inv_delay_ns = (inv_fall + inv_rise) / 2e-9
let dff_clk_to_q_ns = clk_to_q / 1e-9
let dff_reset_to_q_ns = reset_to_q / 1e-9
echo "inv_delay_ns = $&inv_delay_ns"
echo "dff_clk_to_q_ns = $&dff_clk_to_q_ns"
echo "dff_reset_to_q_ns = $&dff_reset_to_q_ns"

* resample on a 20 ps grid for the checks
linearize v(vdda) v(a) v(b) v(c) v(d) v(y_inv) v(y_nand2) v(y_nor2) v(y_nand3) v(y_nor4) v(y_oai21) v(q)
let half = v(vdda)[0] / 2
let high = 0.9 * v(vdda)[0]
let low = 0.1 * v(vdda)[0]

* check every combination of the gates
echo "checking 16 input combinations of six gates"
let errors = 0
let k = 0
while k < 16
  let idx = floor((10 * k + 9) / 0.02 + 0.5)
  let in_a = v(a)[idx] gt half
  let in_b = v(b)[idx] gt half
  let in_c = v(c)[idx] gt half
  let in_d = v(d)[idx] gt half
  compose expected values 0 0 0 0 0 0
  compose outputs values 0 0 0 0 0 0
  let expected[0] = 1 - in_a
  let expected[1] = 1 - in_a * in_b
  let expected[2] = (1 - in_a) * (1 - in_b)
  let expected[3] = 1 - in_a * in_b * in_c
  let expected[4] = (1 - in_a) * (1 - in_b) * (1 - in_c) * (1 - in_d)
  let expected[5] = 1 - (in_a + in_b - in_a * in_b) * in_c
  let outputs[0] = v(y_inv)[idx]
  let outputs[1] = v(y_nand2)[idx]
  let outputs[2] = v(y_nor2)[idx]
  let outputs[3] = v(y_nand3)[idx]
  let outputs[4] = v(y_nor4)[idx]
  let outputs[5] = v(y_oai21)[idx]
  let wrong = expected * (outputs lt high) + (1 - expected) * (outputs gt low)
  let errors = errors + 6 * mean(wrong)
  let k = k + 1
end

* check the flip-flop against its expected q
echo "checking 21 flip-flop states"
compose times values 5 15 27 35 45 55 65 75 85 95 105 112 115 119 125 135 144 148 155 165 175
compose qexpected values 0 0 0 1 1 0 0 1 1 0 0 1 0 0 0 1 0 0 1 1 0
let k = 0
while k < length(times)
  let idx = floor(times[k] / 0.02 + 0.5)
  let value = v(q)[idx]
  let wrong = qexpected[k] * (value lt high) + (1 - qexpected[k]) * (value gt low)
  if wrong > 0
    let when = times[k]
    echo "flip-flop wrong at $&when ns"
  end
  let errors = errors + wrong
  let k = k + 1
end

echo "logic_cells_errors = $&errors"
.endc
.end
