Self-test core with co-simulated logic

.param v0=0.5
.param unit=0.01
.param residue=0.001

* Supplies
vcc vcc 0 {vdd}
vlv vdd_lv 0 {vdd_lv}

* References, 100 uA from VCC into each pin
iref_cmp vcc iref_cmp 100u

* Clock 200 MHz and reset, 50 ohm drivers with 50 ps edges
* d_cosim drives nothing at the operating point, so reset is held long enough for the hold capacitors to charge
vclk clk_drv 0 pulse(0 {vdd_lv} 2.5n 50p 50p 2.45n 5n)
rclk clk_drv clk_a 50
vrst rst_drv 0 pwl(0 0 14n 0 14.05n {vdd_lv})
rrst rst_drv rst_a 50
vtest test_drv 0 {vdd_lv}
rtest test_drv test_a 50
vweight weight_a 0 0

* Logic inputs
.model adc_lv adc_bridge(in_low={vdd_lv/2} in_high={vdd_lv/2} rise_delay=10p fall_delay=10p)
abridge_in [clk_a rst_a test_a weight_a weight_a weight_a weight_a weight_a weight_a weight_a weight_a cmp_a]
+ [clk_d rst_d test_d wen3_d wen2_d wen1_d wen0_d wsgn3_d wsgn2_d wsgn1_d wsgn0_d cmp_d] adc_lv

* Self-test logic, built with iverilog -g2012 -o build/rtl/selftest.vvp rtl/selftest.sv
.model selftest_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/selftest.vvp"] delay=10p
alogic [clk_d rst_d test_d wen3_d wen2_d wen1_d wen0_d wsgn3_d wsgn2_d wsgn1_d wsgn0_d cmp_d]
+ [en3_d en2_d en1_d en0_d sgn3_d sgn2_d sgn1_d sgn0_d tone_on_d track_zero_d track_one_d share_d autozero_d latch_d so_d done_d]
+ selftest_logic

* Logic outputs
.model dac_lv dac_bridge(out_low=0 out_high={vdd_lv} out_undef={vdd_lv/2} input_load=1e-15 t_rise=50p t_fall=50p)
abridge_out [en3_d en2_d en1_d en0_d sgn3_d sgn2_d sgn1_d sgn0_d tone_on_d track_zero_d track_one_d share_d autozero_d latch_d so_d done_d]
+ [en3 en2 en1 en0 sgn3 sgn2 sgn1 sgn0 tone_on track_zero track_one share autozero latch so done] dac_lv

* Detector stand-in, reading grows with the square of the net weight, 5 kohm output
* Smooth steps keep the operating point solvable
.func on(x) {0.5 + 0.5*tanh(40*(x - 0.6))}
bnet net 0 v = on(v(en0))*(1-2*on(v(sgn0))) + 2*on(v(en1))*(1-2*on(v(sgn1)))
+ + 3*on(v(en2))*(1-2*on(v(sgn2))) + 6*on(v(en3))*(1-2*on(v(sgn3)))
* Any code with a unit on reads a residue above the square law, which a null must still fall below
bdet det_src 0 v = {v0} + {unit}*v(net)*v(net) + {residue}*min(1, on(v(en0)) + on(v(en1)) + on(v(en2)) + on(v(en3)))
rdet det_src det 5k

* Tone switch, its input terminated and silent
vtone tone_src 0 0
rtone tone_src tone 50
xtone tone base tone_on vdd_lv 0 tone_switch
rbase base 0 60
cbase base 0 100f

* Sampler and comparator
xsampler det thr track_zero track_one share vcc vdd_lv 0 sampler
xcmp det thr autozero latch cmp_a vdd_lv 0 iref_cmp strongarm

* Clear the comparator's output latch
.ic v(xcmp.q)=0 v(xcmp.q_b)={vdd_lv}

* A 1e12 ohm shunt lets the operating point converge with the hold nodes floating
* It adds at most 1 pA to the hold leakage
.option rshunt=1e12
.option method=gear reltol=1e-4
.tran 10p 320n 0 10p

.control
let v0 = 0.5
let unit = 0.01
save det_src thr det cmp_a so done latch vdd_lv xsampler.one xcmp.q xcmp.q_b
+ xcmp.gate1p xcmp.gate1n xcmp.out1p xcmp.out1n xcmp.out2p xcmp.out2n xcmp.gate2p xcmp.gate2n xcmp.latch_p xcmp.latch_n
+ xcmp.side_p xcmp.side_n xcmp.decide_p xcmp.decide_n xcmp.tail1 xcmp.tail2 xcmp.bias_p
+ xtone.switch xtone.near xtone.mid base

run

* Read each decision as the latch phase ends, steps 3 to 12
let null_max = 0
let step = 3
while step <= 12
  let edge = step - 2
  meas tran dec find v(cmp_a) when v(latch)=0.6 fall=$&edge
  meas tran det_at find v(det_src) when v(latch)=0.6 rise=$&edge
  let bit = dec gt 0.6
  let reading_mv = (det_at - v0) * 1000
  echo "decision_$&step = $&bit"
  echo "reading_mv_$&step = $&reading_mv"
  if step eq 4
    let read_one = det_at - v0
  end
  if step ge 9
    let null_max = max(null_max, abs(det_at - v0))
  end
  let step = step + 1
end
let null_ratio = null_max / read_one
echo "null_ratio = $&null_ratio"

* Check pass and the time of DONE
meas tran done_time when v(done)=0.6 rise=1
let done_ns = done_time * 1e9
meas tran so_done find v(so) at=318n
meas tran done_end find v(done) at=318n
let pass = (so_done gt 0.6) * (done_end gt 0.6)
echo "done_ns = $&done_ns"
echo "pass = $&pass"

* Find the largest voltage between any two nodes of the thin-oxide domain, an upper bound for every device
* The window starts after reset, because d_cosim leaves the switches open at the operating point
let nodes_high = vecmax(v(vdd_lv))
let nodes_low = 0
set node_high = vdd_lv
set node_low = ground
foreach node thr det cmp_a xsampler.one xcmp.q xcmp.q_b xcmp.gate1p xcmp.gate1n xcmp.out1p xcmp.out1n xcmp.out2p xcmp.out2n xcmp.gate2p xcmp.gate2n xcmp.latch_p xcmp.latch_n xcmp.side_p xcmp.side_n xcmp.decide_p xcmp.decide_n xcmp.tail1 xcmp.tail2 xcmp.bias_p xtone.switch xtone.near xtone.mid base
  meas tran top max v($node) from=20n
  meas tran bottom min v($node) from=20n
  if top gt nodes_high
    let nodes_high = top
    set node_high = $node
  end
  if bottom lt nodes_low
    let nodes_low = bottom
    set node_low = $node
  end
end
let vlv_max = nodes_high - nodes_low
echo "vlv_max_v = $&vlv_max"
echo "vlv_node_high: $node_high"
echo "vlv_node_low: $node_low"
.endc
.end
