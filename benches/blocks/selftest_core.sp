Self-test core with co-simulated logic

.param v0=0.5
.param unit=0.01
.param residue=0.001

* Supplies
vcc vcc 0 {vdd}
vlv vdd_lv 0 {vdd_lv}

* References, 100 uA from VCC into each pin
iref_cmp vcc iref_cmp 100u

* Clock 400 MHz and reset, 50 ohm drivers with 50 ps edges
* d_cosim drives nothing at the operating point, so reset is held until the hold capacitors have charged
vclk clk_drv 0 pulse(0 {vdd_lv} 1.25n 50p 50p 1.2n 2.5n)
rclk clk_drv clk_a 50
vrst rst_drv 0 pwl(0 0 8.95n 0 9n {vdd_lv})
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
+ [en3_d en2_d en1_d en0_d sgn3_d sgn2_d sgn1_d sgn0_d tone_on_d track_zero_d track_one_d share_d autozero_d latch_d so_d done_d detector_zero_d]
+ selftest_logic

* Logic outputs
.model dac_lv dac_bridge(out_low=0 out_high={vdd_lv} out_undef={vdd_lv/2} input_load=1e-15 t_rise=50p t_fall=50p)
abridge_out [en3_d en2_d en1_d en0_d sgn3_d sgn2_d sgn1_d sgn0_d tone_on_d track_zero_d track_one_d share_d autozero_d latch_d so_d done_d detector_zero_d]
+ [en3_logic en2_logic en1_logic en0_logic sgn3_logic sgn2_logic sgn1_logic sgn0_logic tone_on_logic track_zero_logic track_one_logic share_logic autozero_logic latch_logic so done detector_zero_logic] dac_lv

* Pin drive
* Each logic output reaches its pin through a cell's output resistance and a
* short route, so a cell input's Miller current moves the pin as it would on chip.
.subckt logic_pin out pin
rsource out pin 1k
cwire pin 0 20f
.ends logic_pin
xpin_en3 en3_logic en3 logic_pin
xpin_en2 en2_logic en2 logic_pin
xpin_en1 en1_logic en1 logic_pin
xpin_en0 en0_logic en0 logic_pin
xpin_sgn3 sgn3_logic sgn3 logic_pin
xpin_sgn2 sgn2_logic sgn2 logic_pin
xpin_sgn1 sgn1_logic sgn1 logic_pin
xpin_sgn0 sgn0_logic sgn0 logic_pin
xpin_tone_on tone_on_logic tone_on logic_pin
xpin_track_zero track_zero_logic track_zero logic_pin
xpin_track_one track_one_logic track_one logic_pin
xpin_share share_logic share logic_pin
xpin_autozero autozero_logic autozero logic_pin
xpin_latch latch_logic latch logic_pin
xpin_detector_zero detector_zero_logic detector_zero logic_pin

* A flop input and its route load CMP
ccmp cmp_a 0 10f

* Delay the code by 1 ns, as the steering driver and the detector do
* The comparator latches on the edge that applies the next code, so an instant stand-in would be wrong.
.subckt code_delay in out
rdelay in out 1k
cdelay out 0 1p
.ends code_delay
xdelay_en0 en0 en0_late code_delay
xdelay_en1 en1 en1_late code_delay
xdelay_en2 en2 en2_late code_delay
xdelay_en3 en3 en3_late code_delay
xdelay_sgn0 sgn0 sgn0_late code_delay
xdelay_sgn1 sgn1 sgn1_late code_delay
xdelay_sgn2 sgn2 sgn2_late code_delay
xdelay_sgn3 sgn3 sgn3_late code_delay

* Detector stand-in, reading grows with the square of the net weight, 1 kohm output
* Smooth steps keep the operating point solvable
.func on(x) {0.5 + 0.5*tanh(40*(x - 0.6))}
bnet net 0 v = on(v(en0_late))*(1-2*on(v(sgn0_late))) + 2*on(v(en1_late))*(1-2*on(v(sgn1_late)))
+ + 3*on(v(en2_late))*(1-2*on(v(sgn2_late))) + 6*on(v(en3_late))*(1-2*on(v(sgn3_late)))
* Any code with a unit on reads a residue above the square law, which a null must still fall below
bdet det_src 0 v = {v0} + {unit}*v(net)*v(net) + {residue}*min(1, on(v(en0_late)) + on(v(en1_late)) + on(v(en2_late)) + on(v(en3_late)))
rdet det_src det 1k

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
.tran 10p 94.5n 0 10p

.control
let v0 = 0.5
save vlv#branch autozero cmp_a det det_src done latch share so thr track_one track_zero vdd_lv
+ xcmp.az_gate_in xcmp.az_gate_out xcmp.az_in xcmp.az_out xcmp.az_slow xcmp.bias_in xcmp.bias_latch
+ xcmp.bias_p xcmp.clock_b xcmp.clock_drive xcmp.decide_n xcmp.decide_p xcmp.gate1n xcmp.gate1p
+ xcmp.gate2n xcmp.gate2p xcmp.gate3n xcmp.gate3p xcmp.gate4n xcmp.gate4p xcmp.latch_lv xcmp.latch_n
+ xcmp.latch_p xcmp.out1n xcmp.out1p xcmp.out2n xcmp.out2p xcmp.out3n xcmp.out3p xcmp.out4n
+ xcmp.out4p xcmp.q xcmp.q_b xcmp.reset xcmp.set xcmp.side_n xcmp.side_p xcmp.tail1 xcmp.tail2
+ xcmp.tail3 xcmp.tail4 xcmp.tail_latch xcmp.xbuf_az.net1 xcmp.xbuf_az_out.net1 xcmp.xbuf_latch.net1
+ xcmp.xbuf_out.net1 xsampler.one_lv xsampler.one_lv_b xsampler.share_lv xsampler.share_lv_b
+ xsampler.zero_lv xsampler.zero_lv_b
run

* Read each decision and the decide nodes' split as the latch phase ends, steps 3 to 12
let null_max = 0
let decide_split_min_mv = 10000
let step = 3
while step <= 12
  let edge = step - 2
  * a failed measure keeps its old value, so drop it first
  unlet dec decide_p_end decide_n_end det_at
  meas tran dec find v(cmp_a) when v(latch)=0.6 fall=$&edge
  meas tran decide_p_end find v(xcmp.decide_p) when v(latch)=0.6 fall=$&edge
  meas tran decide_n_end find v(xcmp.decide_n) when v(latch)=0.6 fall=$&edge
  meas tran det_at find v(det_src) when v(latch)=0.6 rise=$&edge
  let bit = dec gt 0.6
  let reading_mv = (det_at - v0) * 1000
  let split_mv = abs(decide_p_end - decide_n_end) * 1000
  let decide_split_min_mv = min(decide_split_min_mv, split_mv)
  echo "decision_$&step = $&bit"
  echo "reading_mv_$&step = $&reading_mv"
  echo "decide_split_mv_$&step = $&split_mv"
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
echo "decide_split_min_mv = $&decide_split_min_mv"

* Check pass and the time of DONE
* PASS is on SO as DONE rises
meas tran done_time when v(done)=0.6 rise=1
let done_ns = done_time * 1e9
let read_time = done_time + 0.3e-9
meas tran so_done find v(so) at=$&read_time
meas tran done_end find v(done) at=94.4n
let pass = (so_done gt 0.6) * (done_end gt 0.6)
echo "done_ns = $&done_ns"
echo "pass = $&pass"

* Average the VDD_LV current of the sampler and comparator after reset
meas tran lv_current avg i(vlv) from=12n to=93n
let lv_current_ua = -lv_current * 1e6
echo "lv_current_ua = $&lv_current_ua"

* Find the largest voltage across each thin-oxide device, standard cells included
* The window starts after reset, because d_cosim leaves the switches open at the operating point
let window = time ge 12n
let ground = 0 * time
let vlv_xbuf_az_xn0 = vecmax(window * (max(max(v(xcmp.xbuf_az.net1), v(autozero)), ground) - min(min(v(xcmp.xbuf_az.net1), v(autozero)), ground)))
let vlv_xbuf_az_xn1 = vecmax(window * (max(max(v(xcmp.az_in), v(xcmp.xbuf_az.net1)), ground) - min(min(v(xcmp.az_in), v(xcmp.xbuf_az.net1)), ground)))
let vlv_xbuf_az_xp1 = vecmax(window * (max(max(v(xcmp.az_in), v(xcmp.xbuf_az.net1)), v(vdd_lv)) - min(min(v(xcmp.az_in), v(xcmp.xbuf_az.net1)), v(vdd_lv))))
let vlv_xbuf_az_xp0 = vecmax(window * (max(max(v(xcmp.xbuf_az.net1), v(autozero)), v(vdd_lv)) - min(min(v(xcmp.xbuf_az.net1), v(autozero)), v(vdd_lv))))
let vlv_xbuf_latch_xn0 = vecmax(window * (max(max(v(xcmp.xbuf_latch.net1), v(latch)), ground) - min(min(v(xcmp.xbuf_latch.net1), v(latch)), ground)))
let vlv_xbuf_latch_xn1 = vecmax(window * (max(max(v(xcmp.latch_lv), v(xcmp.xbuf_latch.net1)), ground) - min(min(v(xcmp.latch_lv), v(xcmp.xbuf_latch.net1)), ground)))
let vlv_xbuf_latch_xp1 = vecmax(window * (max(max(v(xcmp.latch_lv), v(xcmp.xbuf_latch.net1)), v(vdd_lv)) - min(min(v(xcmp.latch_lv), v(xcmp.xbuf_latch.net1)), v(vdd_lv))))
let vlv_xbuf_latch_xp0 = vecmax(window * (max(max(v(xcmp.xbuf_latch.net1), v(latch)), v(vdd_lv)) - min(min(v(xcmp.xbuf_latch.net1), v(latch)), v(vdd_lv))))
let vlv_xinv_clock_xn0 = vecmax(window * (max(max(v(xcmp.clock_drive), v(xcmp.latch_lv)), ground) - min(min(v(xcmp.clock_drive), v(xcmp.latch_lv)), ground)))
let vlv_xinv_clock_xp0 = vecmax(window * (max(max(v(xcmp.clock_drive), v(xcmp.latch_lv)), v(vdd_lv)) - min(min(v(xcmp.clock_drive), v(xcmp.latch_lv)), v(vdd_lv))))
let vlv_xbuf_az_out_xn0 = vecmax(window * (max(max(v(xcmp.xbuf_az_out.net1), v(xcmp.az_slow)), ground) - min(min(v(xcmp.xbuf_az_out.net1), v(xcmp.az_slow)), ground)))
let vlv_xbuf_az_out_xn1 = vecmax(window * (max(max(v(xcmp.az_out), v(xcmp.xbuf_az_out.net1)), ground) - min(min(v(xcmp.az_out), v(xcmp.xbuf_az_out.net1)), ground)))
let vlv_xbuf_az_out_xp1 = vecmax(window * (max(max(v(xcmp.az_out), v(xcmp.xbuf_az_out.net1)), v(vdd_lv)) - min(min(v(xcmp.az_out), v(xcmp.xbuf_az_out.net1)), v(vdd_lv))))
let vlv_xbuf_az_out_xp0 = vecmax(window * (max(max(v(xcmp.xbuf_az_out.net1), v(xcmp.az_slow)), v(vdd_lv)) - min(min(v(xcmp.xbuf_az_out.net1), v(xcmp.az_slow)), v(vdd_lv))))
let vlv_xp_diode = vecmax(window * (max(v(xcmp.bias_p), v(vdd_lv)) - min(v(xcmp.bias_p), v(vdd_lv))))
let vlv_xn_az_inp = vecmax(window * (max(max(max(v(xcmp.gate1p), v(xcmp.az_gate_in)), v(xcmp.bias_in)), ground) - min(min(min(v(xcmp.gate1p), v(xcmp.az_gate_in)), v(xcmp.bias_in)), ground)))
let vlv_xn_az_inn = vecmax(window * (max(max(max(v(xcmp.gate1n), v(xcmp.az_gate_in)), v(xcmp.bias_in)), ground) - min(min(min(v(xcmp.gate1n), v(xcmp.az_gate_in)), v(xcmp.bias_in)), ground)))
let vlv_xp_tail1 = vecmax(window * (max(max(v(xcmp.tail1), v(xcmp.bias_p)), v(vdd_lv)) - min(min(v(xcmp.tail1), v(xcmp.bias_p)), v(vdd_lv))))
let vlv_xp_in1p = vecmax(window * (max(max(v(xcmp.out1n), v(xcmp.gate1p)), v(xcmp.tail1)) - min(min(v(xcmp.out1n), v(xcmp.gate1p)), v(xcmp.tail1))))
let vlv_xp_in1n = vecmax(window * (max(max(v(xcmp.out1p), v(xcmp.gate1n)), v(xcmp.tail1)) - min(min(v(xcmp.out1p), v(xcmp.gate1n)), v(xcmp.tail1))))
let vlv_xn_clamp1p = vecmax(window * (max(max(v(xcmp.out1p), v(xcmp.out1n)), ground) - min(min(v(xcmp.out1p), v(xcmp.out1n)), ground)))
let vlv_xn_clamp1n = vecmax(window * (max(max(v(xcmp.out1n), v(xcmp.out1p)), ground) - min(min(v(xcmp.out1n), v(xcmp.out1p)), ground)))
let vlv_xn_az1p = vecmax(window * (max(max(max(v(xcmp.gate2p), v(xcmp.az_gate_out)), v(xcmp.bias_in)), ground) - min(min(min(v(xcmp.gate2p), v(xcmp.az_gate_out)), v(xcmp.bias_in)), ground)))
let vlv_xn_az1n = vecmax(window * (max(max(max(v(xcmp.gate2n), v(xcmp.az_gate_out)), v(xcmp.bias_in)), ground) - min(min(min(v(xcmp.gate2n), v(xcmp.az_gate_out)), v(xcmp.bias_in)), ground)))
let vlv_xp_tail2 = vecmax(window * (max(max(v(xcmp.tail2), v(xcmp.bias_p)), v(vdd_lv)) - min(min(v(xcmp.tail2), v(xcmp.bias_p)), v(vdd_lv))))
let vlv_xp_in2p = vecmax(window * (max(max(v(xcmp.out2n), v(xcmp.gate2p)), v(xcmp.tail2)) - min(min(v(xcmp.out2n), v(xcmp.gate2p)), v(xcmp.tail2))))
let vlv_xp_in2n = vecmax(window * (max(max(v(xcmp.out2p), v(xcmp.gate2n)), v(xcmp.tail2)) - min(min(v(xcmp.out2p), v(xcmp.gate2n)), v(xcmp.tail2))))
let vlv_xn_clamp2p = vecmax(window * (max(max(v(xcmp.out2p), v(xcmp.out2n)), ground) - min(min(v(xcmp.out2p), v(xcmp.out2n)), ground)))
let vlv_xn_clamp2n = vecmax(window * (max(max(v(xcmp.out2n), v(xcmp.out2p)), ground) - min(min(v(xcmp.out2n), v(xcmp.out2p)), ground)))
let vlv_xn_az2p = vecmax(window * (max(max(max(v(xcmp.gate3p), v(xcmp.az_gate_out)), v(xcmp.bias_in)), ground) - min(min(min(v(xcmp.gate3p), v(xcmp.az_gate_out)), v(xcmp.bias_in)), ground)))
let vlv_xn_az2n = vecmax(window * (max(max(max(v(xcmp.gate3n), v(xcmp.az_gate_out)), v(xcmp.bias_in)), ground) - min(min(min(v(xcmp.gate3n), v(xcmp.az_gate_out)), v(xcmp.bias_in)), ground)))
let vlv_xp_tail3 = vecmax(window * (max(max(v(xcmp.tail3), v(xcmp.bias_p)), v(vdd_lv)) - min(min(v(xcmp.tail3), v(xcmp.bias_p)), v(vdd_lv))))
let vlv_xp_in3p = vecmax(window * (max(max(v(xcmp.out3n), v(xcmp.gate3p)), v(xcmp.tail3)) - min(min(v(xcmp.out3n), v(xcmp.gate3p)), v(xcmp.tail3))))
let vlv_xp_in3n = vecmax(window * (max(max(v(xcmp.out3p), v(xcmp.gate3n)), v(xcmp.tail3)) - min(min(v(xcmp.out3p), v(xcmp.gate3n)), v(xcmp.tail3))))
let vlv_xn_clamp3p = vecmax(window * (max(max(v(xcmp.out3p), v(xcmp.out3n)), ground) - min(min(v(xcmp.out3p), v(xcmp.out3n)), ground)))
let vlv_xn_clamp3n = vecmax(window * (max(max(v(xcmp.out3n), v(xcmp.out3p)), ground) - min(min(v(xcmp.out3n), v(xcmp.out3p)), ground)))
let vlv_xn_az3p = vecmax(window * (max(max(max(v(xcmp.gate4p), v(xcmp.az_gate_out)), v(xcmp.bias_in)), ground) - min(min(min(v(xcmp.gate4p), v(xcmp.az_gate_out)), v(xcmp.bias_in)), ground)))
let vlv_xn_az3n = vecmax(window * (max(max(max(v(xcmp.gate4n), v(xcmp.az_gate_out)), v(xcmp.bias_in)), ground) - min(min(min(v(xcmp.gate4n), v(xcmp.az_gate_out)), v(xcmp.bias_in)), ground)))
let vlv_xp_tail4 = vecmax(window * (max(max(v(xcmp.tail4), v(xcmp.bias_p)), v(vdd_lv)) - min(min(v(xcmp.tail4), v(xcmp.bias_p)), v(vdd_lv))))
let vlv_xp_in4p = vecmax(window * (max(max(v(xcmp.out4n), v(xcmp.gate4p)), v(xcmp.tail4)) - min(min(v(xcmp.out4n), v(xcmp.gate4p)), v(xcmp.tail4))))
let vlv_xp_in4n = vecmax(window * (max(max(v(xcmp.out4p), v(xcmp.gate4n)), v(xcmp.tail4)) - min(min(v(xcmp.out4p), v(xcmp.gate4n)), v(xcmp.tail4))))
let vlv_xn_clamp4p = vecmax(window * (max(max(v(xcmp.out4p), v(xcmp.out4n)), ground) - min(min(v(xcmp.out4p), v(xcmp.out4n)), ground)))
let vlv_xn_clamp4n = vecmax(window * (max(max(v(xcmp.out4n), v(xcmp.out4p)), ground) - min(min(v(xcmp.out4n), v(xcmp.out4p)), ground)))
let vlv_xn_az4p = vecmax(window * (max(max(max(v(xcmp.latch_p), v(xcmp.az_gate_out)), v(xcmp.bias_latch)), ground) - min(min(min(v(xcmp.latch_p), v(xcmp.az_gate_out)), v(xcmp.bias_latch)), ground)))
let vlv_xn_az4n = vecmax(window * (max(max(max(v(xcmp.latch_n), v(xcmp.az_gate_out)), v(xcmp.bias_latch)), ground) - min(min(min(v(xcmp.latch_n), v(xcmp.az_gate_out)), v(xcmp.bias_latch)), ground)))
let vlv_xp_clock = vecmax(window * (max(max(v(xcmp.tail_latch), v(xcmp.clock_b)), v(vdd_lv)) - min(min(v(xcmp.tail_latch), v(xcmp.clock_b)), v(vdd_lv))))
let vlv_xp_inp = vecmax(window * (max(max(max(v(xcmp.side_p), v(xcmp.latch_p)), v(xcmp.tail_latch)), v(vdd_lv)) - min(min(min(v(xcmp.side_p), v(xcmp.latch_p)), v(xcmp.tail_latch)), v(vdd_lv))))
let vlv_xp_inn = vecmax(window * (max(max(max(v(xcmp.side_n), v(xcmp.latch_n)), v(xcmp.tail_latch)), v(vdd_lv)) - min(min(min(v(xcmp.side_n), v(xcmp.latch_n)), v(xcmp.tail_latch)), v(vdd_lv))))
let vlv_xp_crossp = vecmax(window * (max(max(max(v(xcmp.decide_p), v(xcmp.decide_n)), v(xcmp.side_p)), v(vdd_lv)) - min(min(min(v(xcmp.decide_p), v(xcmp.decide_n)), v(xcmp.side_p)), v(vdd_lv))))
let vlv_xp_crossn = vecmax(window * (max(max(max(v(xcmp.decide_n), v(xcmp.decide_p)), v(xcmp.side_n)), v(vdd_lv)) - min(min(min(v(xcmp.decide_n), v(xcmp.decide_p)), v(xcmp.side_n)), v(vdd_lv))))
let vlv_xn_crossp = vecmax(window * (max(max(v(xcmp.decide_p), v(xcmp.decide_n)), ground) - min(min(v(xcmp.decide_p), v(xcmp.decide_n)), ground)))
let vlv_xn_crossn = vecmax(window * (max(max(v(xcmp.decide_n), v(xcmp.decide_p)), ground) - min(min(v(xcmp.decide_n), v(xcmp.decide_p)), ground)))
let vlv_xn_reset1 = vecmax(window * (max(max(v(xcmp.decide_p), v(xcmp.clock_b)), ground) - min(min(v(xcmp.decide_p), v(xcmp.clock_b)), ground)))
let vlv_xn_reset2 = vecmax(window * (max(max(v(xcmp.decide_n), v(xcmp.clock_b)), ground) - min(min(v(xcmp.decide_n), v(xcmp.clock_b)), ground)))
let vlv_xn_equal = vecmax(window * (max(max(max(v(xcmp.decide_p), v(xcmp.clock_b)), v(xcmp.decide_n)), ground) - min(min(min(v(xcmp.decide_p), v(xcmp.clock_b)), v(xcmp.decide_n)), ground)))
let vlv_xn_reset3 = vecmax(window * (max(max(v(xcmp.side_p), v(xcmp.clock_b)), ground) - min(min(v(xcmp.side_p), v(xcmp.clock_b)), ground)))
let vlv_xn_reset4 = vecmax(window * (max(max(v(xcmp.side_n), v(xcmp.clock_b)), ground) - min(min(v(xcmp.side_n), v(xcmp.clock_b)), ground)))
let vlv_xinv_q_xn0 = vecmax(window * (max(max(v(xcmp.q), v(xcmp.q_b)), ground) - min(min(v(xcmp.q), v(xcmp.q_b)), ground)))
let vlv_xinv_q_xp0 = vecmax(window * (max(max(v(xcmp.q), v(xcmp.q_b)), v(vdd_lv)) - min(min(v(xcmp.q), v(xcmp.q_b)), v(vdd_lv))))
let vlv_xinv_q_b_xn0 = vecmax(window * (max(max(v(xcmp.q_b), v(xcmp.q)), ground) - min(min(v(xcmp.q_b), v(xcmp.q)), ground)))
let vlv_xinv_q_b_xp0 = vecmax(window * (max(max(v(xcmp.q_b), v(xcmp.q)), v(vdd_lv)) - min(min(v(xcmp.q_b), v(xcmp.q)), v(vdd_lv))))
let vlv_xn_set = vecmax(window * (max(max(v(xcmp.q_b), v(xcmp.set)), ground) - min(min(v(xcmp.q_b), v(xcmp.set)), ground)))
let vlv_xn_reset = vecmax(window * (max(max(v(xcmp.q), v(xcmp.reset)), ground) - min(min(v(xcmp.q), v(xcmp.reset)), ground)))
let vlv_xn_clear = vecmax(window * (max(max(v(xcmp.q), v(xcmp.az_gate_out)), ground) - min(min(v(xcmp.q), v(xcmp.az_gate_out)), ground)))
let vlv_xbuf_out_xn0 = vecmax(window * (max(max(v(xcmp.xbuf_out.net1), v(xcmp.q)), ground) - min(min(v(xcmp.xbuf_out.net1), v(xcmp.q)), ground)))
let vlv_xbuf_out_xn1 = vecmax(window * (max(max(v(cmp_a), v(xcmp.xbuf_out.net1)), ground) - min(min(v(cmp_a), v(xcmp.xbuf_out.net1)), ground)))
let vlv_xbuf_out_xp1 = vecmax(window * (max(max(v(cmp_a), v(xcmp.xbuf_out.net1)), v(vdd_lv)) - min(min(v(cmp_a), v(xcmp.xbuf_out.net1)), v(vdd_lv))))
let vlv_xbuf_out_xp0 = vecmax(window * (max(max(v(xcmp.xbuf_out.net1), v(xcmp.q)), v(vdd_lv)) - min(min(v(xcmp.xbuf_out.net1), v(xcmp.q)), v(vdd_lv))))
let vlv_sampler_xinv_zero_xn0 = vecmax(window * (max(max(v(xsampler.zero_lv_b), v(track_zero)), ground) - min(min(v(xsampler.zero_lv_b), v(track_zero)), ground)))
let vlv_sampler_xinv_zero_b_xn0 = vecmax(window * (max(max(v(xsampler.zero_lv), v(xsampler.zero_lv_b)), ground) - min(min(v(xsampler.zero_lv), v(xsampler.zero_lv_b)), ground)))
let vlv_sampler_xinv_zero_xp0 = vecmax(window * (max(max(v(xsampler.zero_lv_b), v(track_zero)), v(vdd_lv)) - min(min(v(xsampler.zero_lv_b), v(track_zero)), v(vdd_lv))))
let vlv_sampler_xinv_zero_b_xp0 = vecmax(window * (max(max(v(xsampler.zero_lv), v(xsampler.zero_lv_b)), v(vdd_lv)) - min(min(v(xsampler.zero_lv), v(xsampler.zero_lv_b)), v(vdd_lv))))
let vlv_sampler_xinv_one_xn0 = vecmax(window * (max(max(v(xsampler.one_lv_b), v(track_one)), ground) - min(min(v(xsampler.one_lv_b), v(track_one)), ground)))
let vlv_sampler_xinv_one_b_xn0 = vecmax(window * (max(max(v(xsampler.one_lv), v(xsampler.one_lv_b)), ground) - min(min(v(xsampler.one_lv), v(xsampler.one_lv_b)), ground)))
let vlv_sampler_xinv_one_xp0 = vecmax(window * (max(max(v(xsampler.one_lv_b), v(track_one)), v(vdd_lv)) - min(min(v(xsampler.one_lv_b), v(track_one)), v(vdd_lv))))
let vlv_sampler_xinv_one_b_xp0 = vecmax(window * (max(max(v(xsampler.one_lv), v(xsampler.one_lv_b)), v(vdd_lv)) - min(min(v(xsampler.one_lv), v(xsampler.one_lv_b)), v(vdd_lv))))
let vlv_sampler_xinv_share_xn0 = vecmax(window * (max(max(v(xsampler.share_lv_b), v(share)), ground) - min(min(v(xsampler.share_lv_b), v(share)), ground)))
let vlv_sampler_xinv_share_b_xn0 = vecmax(window * (max(max(v(xsampler.share_lv), v(xsampler.share_lv_b)), ground) - min(min(v(xsampler.share_lv), v(xsampler.share_lv_b)), ground)))
let vlv_sampler_xinv_share_xp0 = vecmax(window * (max(max(v(xsampler.share_lv_b), v(share)), v(vdd_lv)) - min(min(v(xsampler.share_lv_b), v(share)), v(vdd_lv))))
let vlv_sampler_xinv_share_b_xp0 = vecmax(window * (max(max(v(xsampler.share_lv), v(xsampler.share_lv_b)), v(vdd_lv)) - min(min(v(xsampler.share_lv), v(xsampler.share_lv_b)), v(vdd_lv))))

* Report every device and the worst one
let vlv_max = 0
set vlv_device = none
foreach device xbuf_az_xn0 xbuf_az_xn1 xbuf_az_xp1 xbuf_az_xp0 xbuf_latch_xn0 xbuf_latch_xn1
+ xbuf_latch_xp1 xbuf_latch_xp0 xinv_clock_xn0 xinv_clock_xp0 xbuf_az_out_xn0 xbuf_az_out_xn1
+ xbuf_az_out_xp1 xbuf_az_out_xp0 xp_diode xn_az_inp xn_az_inn xp_tail1 xp_in1p xp_in1n xn_clamp1p
+ xn_clamp1n xn_az1p xn_az1n xp_tail2 xp_in2p xp_in2n xn_clamp2p xn_clamp2n xn_az2p xn_az2n xp_tail3
+ xp_in3p xp_in3n xn_clamp3p xn_clamp3n xn_az3p xn_az3n xp_tail4 xp_in4p xp_in4n xn_clamp4p
+ xn_clamp4n xn_az4p xn_az4n xp_clock xp_inp xp_inn xp_crossp xp_crossn xn_crossp xn_crossn
+ xn_reset1 xn_reset2 xn_equal xn_reset3 xn_reset4 xinv_q_xn0 xinv_q_xp0 xinv_q_b_xn0 xinv_q_b_xp0
+ xn_set xn_reset xn_clear xbuf_out_xn0 xbuf_out_xn1 xbuf_out_xp1 xbuf_out_xp0 sampler_xinv_zero_xn0
+ sampler_xinv_zero_b_xn0 sampler_xinv_zero_xp0 sampler_xinv_zero_b_xp0 sampler_xinv_one_xn0
+ sampler_xinv_one_b_xn0 sampler_xinv_one_xp0 sampler_xinv_one_b_xp0 sampler_xinv_share_xn0
+ sampler_xinv_share_b_xn0 sampler_xinv_share_xp0 sampler_xinv_share_b_xp0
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
