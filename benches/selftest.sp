oshbeam self-test on a DC tester
.include $ROOT/circuits/oshbeam.sp
.include $ROOT/benches/dut.inc
.include $ROOT/build/probes/selftest_save.sp

* Clock 400 MHz and reset from 50 ohm drivers with 50 ps edges
* Reset is held for 9 ns because d_cosim drives nothing at the operating point,
* and the hold capacitors and the comparator's coupled gates must settle before
* the sequence starts (slow_cold is the slowest).
vclk clk_drive 0 pulse(0 {vdd_lv} 1.25n 50p 50p 1.2n 2.5n)
rclk clk_drive clk_pin 50
vrst rst_drive 0 pwl(0 0 8.95n 0 9n {vdd_lv})
rrst rst_drive rst_pin 50
vtest test_drive 0 {vdd_lv}
rtest test_drive test_pin 50
vweight weight_drive 0 0
rweight weight_drive weight_pin 50

* Logic inputs
.model adc_lv adc_bridge(in_low={vdd_lv/2} in_high={vdd_lv/2} rise_delay=10p fall_delay=10p)
abridge_in [clk_pin rst_pin test_pin weight_pin weight_pin weight_pin weight_pin weight_pin weight_pin weight_pin weight_pin cmp]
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
ccmp cmp 0 10f

* Test tone, 0 dBm available from 50 ohm: 0.632 V EMF
vtone tone_src 0 dc 0 sin(0 0.6325 35g)
rtone_src tone_src tone 50

* RFIN and the outputs are left open, as on a DC tester

* Clear the comparator's output latch
.ic v(xdut.xcomparator.q)=0 v(xdut.xcomparator.q_b)={vdd_lv}

* Trapezoidal integration, because gear damps the 35 GHz tone by several dB at
* the 2 ps step that keeps this run within its time. KLU would save about 13%,
* but its operating point fails at slow_hot. A relative tolerance of 2e-3 saves
* about 20% of the run, mostly rejected timepoints.
* With the logic's XSPICE bridges in the deck ngspice cuts the truncation-error
* tolerance trtol from 7 to 1, and the step then falls to 1.6 ps on average with a
* quarter of all timepoints rejected. xtrtol = 2 sets it to 2 instead: about half
* the run's time, with the unit-1 readings within 4% and the nulls within 0.2 mV of the
* run at 1. At 5 and 7 slow_hot stops at 20 ns with too small a step.
.option method=trap interp warn=1 reltol=2e-3 xtrtol=2
.save v(xdut.det) v(xdut.threshold) v(cmp) v(so) v(done) v(latch) v(track_zero) v(track_one)
* DONE rises at 93.8 ns, and every simulated ns costs about 10 to 13 s of CPU
.tran 2p 94.5n 0 2p

.control
run

* Hold the zero and unit-1 samples
meas tran v_zero find v(xdut.det) when v(track_zero)=0.6 fall=1
meas tran v_one find v(xdut.det) when v(track_one)=0.6 fall=1
let read_one = v_zero - v_one
let reading_one_mv = 1000 * read_one
echo "reading_one_mv = $&reading_one_mv"
echo "zero_v = $&v_zero"

* Read each decision as the latch phase ends, steps 3 to 12
* Step 3 is the zero code, 4 to 7 the nulls, 8 is +3-2, and 9 to 12 are the units alone.
* The detector output falls as the tone grows, so a reading is V0 less the output.
let null_max = 0
let step = 3
while step le 12
  let edge = step - 2
  * a failed measure keeps its old value, so drop it first
  unlet decision level
  meas tran decision find v(cmp) when v(latch)=0.6 fall=$&edge
  meas tran level find v(xdut.det) when v(latch)=0.6 rise=$&edge
  let bit = decision gt 0.6
  let reading = 1000 * (v_zero - level)
  echo "decision_$&step = $&bit"
  echo "reading_mv_$&step = $&reading"
  if step ge 4
    if step le 7
      let null_max = max(null_max, abs(v_zero - level))
    end
  end
  let step = step + 1
end
let null_ratio = null_max / read_one
let null_mv = 1000 * null_max
echo "null_ratio = $&null_ratio"
echo "null_mv = $&null_mv"

* Check PASS on SO as DONE rises, and DONE at the end
meas tran done_time when v(done)=0.6 rise=1
let done_ns = done_time * 1e9
let read_time = done_time + 0.3e-9
meas tran so_done find v(so) at=$&read_time
meas tran done_end find v(done) at=94.4n
let pass = (so_done gt 0.6) * (done_end gt 0.6)
echo "done_ns = $&done_ns"
echo "pass = $&pass"

* Find the largest device voltages
.include $ROOT/build/probes/selftest.sp

* Print the analysis CPU time, for the datasheet's run-time table
rusage time
.endc
.end
