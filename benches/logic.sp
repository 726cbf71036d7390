oshbeam self-test logic around the model

.param vdd_lv=${vdd_lv}
vlv vdd_lv 0 {vdd_lv}

* Clock and reset from 50 ohm drivers with 50 ps edges
* Reset is released a quarter cycle after a clock edge, at least 9 ns in, as on the transistor bench.
vclk clk_drive 0 pulse(0 {vdd_lv} ${clock_delay} 50p 50p ${clock_high} ${period})
rclk clk_drive clk_pin 50
vrst rst_drive 0 pwl(0 0 ${reset_start} 0 ${reset_end} {vdd_lv})
rrst rst_drive rst_pin 50
vtest test_drive 0 {vdd_lv}
rtest test_drive test_pin 50
vweight weight_drive 0 0
rweight weight_drive weight_pin 50

* Logic inputs
.model adc_lv adc_bridge(in_low={vdd_lv/2} in_high={vdd_lv/2} rise_delay=10p fall_delay=10p)
abridge_in [clk_pin rst_pin test_pin weight_pin weight_pin weight_pin weight_pin weight_pin weight_pin weight_pin weight_pin cmp]
+ [clk_d rst_d test_d wen3_d wen2_d wen1_d wen0_d wsgn3_d wsgn2_d wsgn1_d wsgn0_d cmp_d] adc_lv

* Self-test logic
.model selftest_logic d_cosim simulation="ivlng" sim_args=["${vvp}"] delay=10p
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
xpin_tone_on tone_on_logic tone_on logic_pin
xpin_track_zero track_zero_logic track_zero logic_pin
xpin_track_one track_one_logic track_one logic_pin
xpin_share share_logic share logic_pin
xpin_autozero autozero_logic autozero logic_pin
xpin_latch latch_logic latch logic_pin
xpin_detector_zero detector_zero_logic detector_zero logic_pin

* A flop input and its route load CMP
ccmp cmp 0 10f

* Test tone, 0 dBm available from 50 ohm
vtone tone_src 0 dc 0 sin(0 0.6325 35g)
rtone_src tone_src tone 50

* Receive chain and detector, RFIN and the outputs open
* A stuck code pin is tied to a rail here in place of its logic output.
${card}
nchain rfin tone tone_on ${en0} ${en1} ${en2} ${en3} ${sgn0} ${sgn1} ${sgn2} ${sgn3} outp outn det 0 oshbeam_case

* Sampler and comparator
.model sampler_case sampler
.model comparator_case comparator (vdd=${vdd_lv})
nsampler det thr track_zero track_one share 0 sampler_case
ncomparator thr det autozero latch cmp 0 comparator_case

* The hold and decision nodes float at the operating point, where d_cosim drives
* nothing, so a 1e12 ohm shunt is placed at every node, as in the sign-off benches.
.option rshunt=1e12

* Trapezoidal integration with a 2 ps step, which the 35 GHz tone needs
* The model's quadrature filters then read the unit-1 power up to about 10% low,
* depending on the step pattern. The quarter threshold tolerates that, and a
* 0.5 ps step, which holds it within 1%, takes about 2.5 times as long.
.option method=trap interp reltol=2e-3
.tran ${grid} ${stop} 0 2p

.control
set num_threads=1
pre_osdi ${osdi}/oshbeam.osdi
pre_osdi ${osdi}/sampler.osdi
pre_osdi ${osdi}/comparator.osdi
run
set wr_singlescale
set wr_vecnames
wrdata ${waves} v(latch) v(track_zero) v(track_one) v(det) v(thr) v(cmp) v(so) v(done)
rusage time
quit
.endc
.end
