* Self-test core at the reading limit with detector noise

* Stand-in at the reading row's limit and the largest null ratio (fast_cold)
.param reading=5m
.param null_reading={0.13*reading}
.param unit={reading - null_reading}
.param v0=0.5

* Detector output noise from the detector bench's .noise
* The density is the largest at 10 MHz over the five corners (17.3 nV/sqrt(Hz) at slow_cold),
* and the band makes 0.27 mV rms, above every corner's whole-band output noise (0.26 mV at most).
* The held V0 and V1 carry their own draws, as on silicon.
.param noise_band=250e6
.param noise_density=17.3n

* Supplies
vcc vcc 0 {vdd}
vlv vdd_lv 0 {vdd_lv}

* Reference, 100 uA from VCC
iref_cmp vcc iref_cmp 100u

* Clock and reset, 50 ohm drivers with 50 ps edges
vclk clk_drv 0 pulse(0 {vdd_lv} {first_edge} 50p 50p {period/2 - 50p} {period})
rclk clk_drv clk_a 50
vrst rst_drv 0 pwl(0 0 {release - 50p} 0 {release} {vdd_lv})
rrst rst_drv rst_a 50
vtest test_drv 0 {vdd_lv}
rtest test_drv test_a 50
vweight weight_a 0 0

* Logic inputs
.model adc_lv adc_bridge(in_low={vdd_lv/2} in_high={vdd_lv/2} rise_delay=10p fall_delay=10p)
abridge_in [clk_a rst_a test_a weight_a weight_a weight_a weight_a weight_a weight_a weight_a weight_a cmp_a]
+ [clk_d rst_d test_d wen3_d wen2_d wen1_d wen0_d wsgn3_d wsgn2_d wsgn1_d wsgn0_d cmp_d] adc_lv

* Self-test logic, built by make rtl
.model selftest_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/selftest.vvp"] delay=10p
alogic [clk_d rst_d test_d wen3_d wen2_d wen1_d wen0_d wsgn3_d wsgn2_d wsgn1_d wsgn0_d cmp_d]
+ [en3_d en2_d en1_d en0_d sgn3_d sgn2_d sgn1_d sgn0_d tone_on_d track_zero_d track_one_d share_d autozero_d latch_d so_d done_d detector_zero_d]
+ selftest_logic

* Logic outputs
.model dac_lv dac_bridge(out_low=0 out_high={vdd_lv} out_undef={vdd_lv/2} input_load=1e-15 t_rise=50p t_fall=50p)
abridge_out [en3_d en2_d en1_d en0_d sgn3_d sgn2_d sgn1_d sgn0_d tone_on_d track_zero_d track_one_d share_d autozero_d latch_d so_d done_d detector_zero_d]
+ [en3_logic en2_logic en1_logic en0_logic sgn3_logic sgn2_logic sgn1_logic sgn0_logic tone_on_logic track_zero_logic track_one_logic share_logic autozero_logic latch_logic so done detector_zero_logic] dac_lv

* Pin drive, a cell's output resistance and a short route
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
xpin_track_zero track_zero_logic track_zero logic_pin
xpin_track_one track_one_logic track_one logic_pin
xpin_share share_logic share logic_pin
xpin_autozero autozero_logic autozero logic_pin
xpin_latch latch_logic latch logic_pin

* A flop input and its route load CMP
ccmp cmp_a 0 10f

* Delay the code by 1 ns, as the steering driver and the detector do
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

* Detector stand-in
* It falls as the square of the net weight, as the detector does, and every code with a unit
* on reads the null below the square law, so unit 1 reads exactly the reading.
.func on(x) {0.5 + 0.5*tanh(40*(x - 0.6))}
bnet net 0 v = on(v(en0_late))*(1-2*on(v(sgn0_late))) + 2*on(v(en1_late))*(1-2*on(v(sgn1_late)))
+ + 3*on(v(en2_late))*(1-2*on(v(sgn2_late))) + 6*on(v(en3_late))*(1-2*on(v(sgn3_late)))
bdet det_src 0 v = {v0} - {unit}*v(net)*v(net)
+ - {null_reading}*min(1, on(v(en0_late)) + on(v(en1_late)) + on(v(en2_late)) + on(v(en3_late)))

* Seeded noise, band-limited by one pole to a noise bandwidth of noise_band
* trrandom holds each gaussian draw for one step, which gives a flat density of sigma*sqrt(2*step).
* The draws follow the run's seed, so every mismatch sample has its own sequence.
.param noise_step=0.2n
.param noise_sigma={noise_density/sqrt(2*noise_step)}
vnoise noise_raw 0 dc 0 trrandom(2 {noise_step} 0 {noise_sigma} 0)
rnoise noise_raw noise 1k
cnoise noise 0 {1/(4*noise_band*1k)}
bsum det_noisy 0 v = v(det_src) + v(noise)
rdet det_noisy det 1k

* Sampler and comparator, threshold on the positive input as at the top level
xsampler det thr track_zero track_one share vcc vdd_lv 0 sampler
xcmp thr det autozero latch cmp_a vdd_lv 0 iref_cmp strongarm

* Clear the comparator's output latch
.ic v(xcmp.q)=0 v(xcmp.q_b)={vdd_lv}

.option rshunt=1e12
.option method=gear reltol=1e-4

.control
let v0 = 0.5
save cmp_a det_src noise thr done so latch share track_one xcmp.decide_p xcmp.decide_n
run
let end_time = time[length(time) - 1]
let noise_from = 0.12 * end_time
let noise_to = 0.99 * end_time

* Report the noise and the threshold that the sampler built
* A positive threshold error lies away from the nulls.
meas tran noise_rms rms v(noise) from=$&noise_from to=$&noise_to
let noise_rms_mv = noise_rms * 1000
echo "noise_rms_mv = $&noise_rms_mv"
meas tran thr_zero find v(thr) when v(share)=0.6 rise=1
meas tran thr_shared find v(thr) when v(latch)=0.6 rise=1
meas tran det_one find v(det_src) when v(track_one)=0.6 fall=1
let reading_one_mv = (v0 - det_one) * 1000
let threshold_mv = (thr_zero - thr_shared) * 1000
let threshold_error_mv = threshold_mv - reading_one_mv / 4
echo "reading_one_mv = $&reading_one_mv"
echo "threshold_mv = $&threshold_mv"
echo "threshold_error_mv = $&threshold_error_mv"

* Read each decision and the decide nodes' split as the latch phase ends, steps 3 to 12
* A failed measure keeps its old value, so each is dropped before it is taken again.
let wrong_decisions = 0
let decide_split_min_mv = 10000
let step = 3
while step <= 12
  let edge = step - 2
  unlet dec decide_p_end decide_n_end det_at
  meas tran dec find v(cmp_a) when v(latch)=0.6 fall=$&edge
  meas tran decide_p_end find v(xcmp.decide_p) when v(latch)=0.6 fall=$&edge
  meas tran decide_n_end find v(xcmp.decide_n) when v(latch)=0.6 fall=$&edge
  meas tran det_at find v(det_src) when v(latch)=0.6 rise=$&edge
  let bit = dec gt 0.6
  let expected = step ge 8
  let wrong_decisions = wrong_decisions + (bit ne expected)
  let reading_mv = (v0 - det_at) * 1000
  let split_mv = abs(decide_p_end - decide_n_end) * 1000
  let decide_split_min_mv = min(decide_split_min_mv, split_mv)
  echo "decision_$&step = $&bit"
  echo "reading_mv_$&step = $&reading_mv"
  let step = step + 1
end
echo "wrong_decisions = $&wrong_decisions"
echo "decide_split_min_mv = $&decide_split_min_mv"

* Check PASS on SO as DONE rises
meas tran done_time when v(done)=0.6 rise=1
let read_time = done_time + 0.3e-9
meas tran so_done find v(so) at=$&read_time
let done_check = end_time - 0.1n
meas tran done_end find v(done) at=$&done_check
let pass = (so_done gt 0.6) * (done_end gt 0.6)
echo "pass = $&pass"
.endc
