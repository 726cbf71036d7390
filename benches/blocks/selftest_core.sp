Self-test core with co-simulated logic

.param v0=0.5
.param unit=0.01
.param residue=0.001

* Supplies
vcc vcc 0 {vdd}
vlv vdd_lv 0 {vdd_lv}

* References, 100 uA from VCC into each pin
iref_cmp vcc iref_cmp 100u

* Clock 444 MHz and reset, 50 ohm drivers with 50 ps edges
* d_cosim drives nothing at the operating point, so reset is held until the hold capacitors have charged
vclk clk_drv 0 pulse(0 {vdd_lv} 1.125n 50p 50p 1.075n 2.25n)
rclk clk_drv clk_a 50
vrst rst_drv 0 pwl(0 0 6.2n 0 6.25n {vdd_lv})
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
.tran 10p 97n 0 10p

.control
let v0 = 0.5
let unit = 0.01
save det_src thr det cmp_a so done latch xsampler.one xcmp.q xcmp.q_b xcmp.bias_p vdd_lv xcmp.gate1p
+ xcmp.az_gate_in xcmp.bias_in xcmp.gate1n xcmp.tail1 xcmp.out1n xcmp.out1p xcmp.gate2p
+ xcmp.az_gate_out xcmp.gate2n xcmp.tail2 xcmp.out2n xcmp.out2p xcmp.gate3p xcmp.gate3n xcmp.tail3
+ xcmp.out3n xcmp.out3p xcmp.latch_p xcmp.bias_latch xcmp.latch_n xcmp.tail_latch xcmp.clock
+ xcmp.side_p xcmp.side_n xcmp.decide_n xcmp.decide_p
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
  if step eq 9
    let read_one = det_at - v0
  end
  if step ge 4 and step le 7
    let null_max = max(null_max, abs(det_at - v0))
  end
  let step = step + 1
end
let null_ratio = null_max / read_one
echo "null_ratio = $&null_ratio"

* Check pass and the time of DONE
* PASS is on SO as DONE rises
meas tran done_time when v(done)=0.6 rise=1
let done_ns = done_time * 1e9
let read_time = done_time + 0.3e-9
meas tran so_done find v(so) at=$&read_time
meas tran done_end find v(done) at=96.9n
let pass = (so_done gt 0.6) * (done_end gt 0.6)
echo "done_ns = $&done_ns"
echo "pass = $&pass"

* Find the largest voltage across each thin-oxide device of the comparator
* The window starts after reset, because d_cosim leaves the switches open at the operating point
let window = time ge 8n
let ground = 0 * time
let vlv_xp_diode = vecmax(window * (max(v(xcmp.bias_p), v(vdd_lv)) - min(v(xcmp.bias_p), v(vdd_lv))))
let vlv_xn_az_inp = vecmax(window * (max(max(max(v(xcmp.gate1p), v(xcmp.az_gate_in)), v(xcmp.bias_in)), ground) - min(min(min(v(xcmp.gate1p), v(xcmp.az_gate_in)), v(xcmp.bias_in)), ground)))
let vlv_xn_az_inn = vecmax(window * (max(max(max(v(xcmp.gate1n), v(xcmp.az_gate_in)), v(xcmp.bias_in)), ground) - min(min(min(v(xcmp.gate1n), v(xcmp.az_gate_in)), v(xcmp.bias_in)), ground)))
let vlv_xp_tail1 = vecmax(window * (max(max(v(xcmp.tail1), v(xcmp.bias_p)), v(vdd_lv)) - min(min(v(xcmp.tail1), v(xcmp.bias_p)), v(vdd_lv))))
let vlv_xp_in1p = vecmax(window * (max(max(max(v(xcmp.out1n), v(xcmp.gate1p)), v(xcmp.tail1)), v(vdd_lv)) - min(min(min(v(xcmp.out1n), v(xcmp.gate1p)), v(xcmp.tail1)), v(vdd_lv))))
let vlv_xp_in1n = vecmax(window * (max(max(max(v(xcmp.out1p), v(xcmp.gate1n)), v(xcmp.tail1)), v(vdd_lv)) - min(min(min(v(xcmp.out1p), v(xcmp.gate1n)), v(xcmp.tail1)), v(vdd_lv))))
let vlv_xn_clamp1p = vecmax(window * (max(max(v(xcmp.out1p), v(xcmp.out1n)), ground) - min(min(v(xcmp.out1p), v(xcmp.out1n)), ground)))
let vlv_xn_clamp1n = vecmax(window * (max(max(v(xcmp.out1n), v(xcmp.out1p)), ground) - min(min(v(xcmp.out1n), v(xcmp.out1p)), ground)))
let vlv_xn_az1p = vecmax(window * (max(max(max(v(xcmp.gate2p), v(xcmp.az_gate_out)), v(xcmp.bias_in)), ground) - min(min(min(v(xcmp.gate2p), v(xcmp.az_gate_out)), v(xcmp.bias_in)), ground)))
let vlv_xn_az1n = vecmax(window * (max(max(max(v(xcmp.gate2n), v(xcmp.az_gate_out)), v(xcmp.bias_in)), ground) - min(min(min(v(xcmp.gate2n), v(xcmp.az_gate_out)), v(xcmp.bias_in)), ground)))
let vlv_xp_tail2 = vecmax(window * (max(max(v(xcmp.tail2), v(xcmp.bias_p)), v(vdd_lv)) - min(min(v(xcmp.tail2), v(xcmp.bias_p)), v(vdd_lv))))
let vlv_xp_in2p = vecmax(window * (max(max(max(v(xcmp.out2n), v(xcmp.gate2p)), v(xcmp.tail2)), v(vdd_lv)) - min(min(min(v(xcmp.out2n), v(xcmp.gate2p)), v(xcmp.tail2)), v(vdd_lv))))
let vlv_xp_in2n = vecmax(window * (max(max(max(v(xcmp.out2p), v(xcmp.gate2n)), v(xcmp.tail2)), v(vdd_lv)) - min(min(min(v(xcmp.out2p), v(xcmp.gate2n)), v(xcmp.tail2)), v(vdd_lv))))
let vlv_xn_clamp2p = vecmax(window * (max(max(v(xcmp.out2p), v(xcmp.out2n)), ground) - min(min(v(xcmp.out2p), v(xcmp.out2n)), ground)))
let vlv_xn_clamp2n = vecmax(window * (max(max(v(xcmp.out2n), v(xcmp.out2p)), ground) - min(min(v(xcmp.out2n), v(xcmp.out2p)), ground)))
let vlv_xn_az2p = vecmax(window * (max(max(max(v(xcmp.gate3p), v(xcmp.az_gate_out)), v(xcmp.bias_in)), ground) - min(min(min(v(xcmp.gate3p), v(xcmp.az_gate_out)), v(xcmp.bias_in)), ground)))
let vlv_xn_az2n = vecmax(window * (max(max(max(v(xcmp.gate3n), v(xcmp.az_gate_out)), v(xcmp.bias_in)), ground) - min(min(min(v(xcmp.gate3n), v(xcmp.az_gate_out)), v(xcmp.bias_in)), ground)))
let vlv_xp_tail3 = vecmax(window * (max(max(v(xcmp.tail3), v(xcmp.bias_p)), v(vdd_lv)) - min(min(v(xcmp.tail3), v(xcmp.bias_p)), v(vdd_lv))))
let vlv_xp_in3p = vecmax(window * (max(max(max(v(xcmp.out3n), v(xcmp.gate3p)), v(xcmp.tail3)), v(vdd_lv)) - min(min(min(v(xcmp.out3n), v(xcmp.gate3p)), v(xcmp.tail3)), v(vdd_lv))))
let vlv_xp_in3n = vecmax(window * (max(max(max(v(xcmp.out3p), v(xcmp.gate3n)), v(xcmp.tail3)), v(vdd_lv)) - min(min(min(v(xcmp.out3p), v(xcmp.gate3n)), v(xcmp.tail3)), v(vdd_lv))))
let vlv_xn_az3p = vecmax(window * (max(max(max(v(xcmp.latch_p), v(xcmp.az_gate_out)), v(xcmp.bias_latch)), ground) - min(min(min(v(xcmp.latch_p), v(xcmp.az_gate_out)), v(xcmp.bias_latch)), ground)))
let vlv_xn_az3n = vecmax(window * (max(max(max(v(xcmp.latch_n), v(xcmp.az_gate_out)), v(xcmp.bias_latch)), ground) - min(min(min(v(xcmp.latch_n), v(xcmp.az_gate_out)), v(xcmp.bias_latch)), ground)))
let vlv_xn_clock = vecmax(window * (max(max(v(xcmp.tail_latch), v(xcmp.clock)), ground) - min(min(v(xcmp.tail_latch), v(xcmp.clock)), ground)))
let vlv_xn_inp = vecmax(window * (max(max(max(v(xcmp.side_p), v(xcmp.latch_p)), v(xcmp.tail_latch)), ground) - min(min(min(v(xcmp.side_p), v(xcmp.latch_p)), v(xcmp.tail_latch)), ground)))
let vlv_xn_inn = vecmax(window * (max(max(max(v(xcmp.side_n), v(xcmp.latch_n)), v(xcmp.tail_latch)), ground) - min(min(min(v(xcmp.side_n), v(xcmp.latch_n)), v(xcmp.tail_latch)), ground)))
let vlv_xn_crossp = vecmax(window * (max(max(max(v(xcmp.decide_n), v(xcmp.decide_p)), v(xcmp.side_p)), ground) - min(min(min(v(xcmp.decide_n), v(xcmp.decide_p)), v(xcmp.side_p)), ground)))
let vlv_xn_crossn = vecmax(window * (max(max(max(v(xcmp.decide_p), v(xcmp.decide_n)), v(xcmp.side_n)), ground) - min(min(min(v(xcmp.decide_p), v(xcmp.decide_n)), v(xcmp.side_n)), ground)))
let vlv_xp_crossp = vecmax(window * (max(max(v(xcmp.decide_n), v(xcmp.decide_p)), v(vdd_lv)) - min(min(v(xcmp.decide_n), v(xcmp.decide_p)), v(vdd_lv))))
let vlv_xp_crossn = vecmax(window * (max(max(v(xcmp.decide_p), v(xcmp.decide_n)), v(vdd_lv)) - min(min(v(xcmp.decide_p), v(xcmp.decide_n)), v(vdd_lv))))
let vlv_xp_pre1 = vecmax(window * (max(max(v(xcmp.decide_p), v(xcmp.clock)), v(vdd_lv)) - min(min(v(xcmp.decide_p), v(xcmp.clock)), v(vdd_lv))))
let vlv_xp_pre2 = vecmax(window * (max(max(v(xcmp.decide_n), v(xcmp.clock)), v(vdd_lv)) - min(min(v(xcmp.decide_n), v(xcmp.clock)), v(vdd_lv))))
let vlv_xp_equal = vecmax(window * (max(max(max(v(xcmp.decide_p), v(xcmp.clock)), v(xcmp.decide_n)), v(vdd_lv)) - min(min(min(v(xcmp.decide_p), v(xcmp.clock)), v(xcmp.decide_n)), v(vdd_lv))))

* Report every device and the worst one
let vlv_max = 0
set vlv_device = none
foreach device xp_diode xn_az_inp xn_az_inn xp_tail1 xp_in1p xp_in1n xn_clamp1p xn_clamp1n xn_az1p
+ xn_az1n xp_tail2 xp_in2p xp_in2n xn_clamp2p xn_clamp2n xn_az2p xn_az2n xp_tail3 xp_in3p xp_in3n
+ xn_az3p xn_az3n xn_clock xn_inp xn_inn xn_crossp xn_crossn xp_crossp xp_crossn xp_pre1 xp_pre2
+ xp_equal
  let stress = vlv_$device
  echo "vlv $device: $&stress"
  if stress gt vlv_max
    let vlv_max = stress
    set vlv_device = $device
  end
end
echo "vlv_max_v = $&vlv_max"
echo "vlv_device: $vlv_device"
.endc
.end
