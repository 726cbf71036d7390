oshbeam self-test enable switched on and off
.include $ROOT/circuits/oshbeam.sp
.include $ROOT/benches/dut.inc
.include $ROOT/build/probes/tone_switching_save.sp

* Mission weight w = +12 on the static pins, each through 200 ohm
vhigh high 0 {vdd_lv}
vlow low 0 0
ren0 high en0 200
ren1 high en1 200
ren2 high en2 200
ren3 high en3 200
rsgn0 low sgn0 200
rsgn1 low sgn1 200
rsgn2 low sgn2 200
rsgn3 low sgn3 200

* Sampler tracking, comparator and detector storage at reset, as the logic leaves them
rtrack_zero high track_zero 200
rtrack_one high track_one 200
rautozero high autozero 200
rdetector_zero high detector_zero 200
rshare low share 200
rlatch low latch 200

* TONE_ON from a kit buffer on VDD_LV, its input switched with 100 ps edges
* High from 1 ns to 16 ns, which starts and ends the detector's preamplifier as
* the self-test does. The run goes on 44 ns past the fall, through the feeds' closing
* and the steepest part of the taps' discharge at every corner.
vtone_on_drive tone_on_in 0 pwl(0 0 1n 0 1.1n {vdd_lv} 16n {vdd_lv} 16.1n 0)
xtone_on_cell tone_on tone_on_in vdd_lv 0 sg13g2_buf_2
ctone_on_route tone_on 0 20f

* RF pins terminated, the tone silent
rrfin rfin 0 50
rtone tone 0 50
rloadp outp 0 50
rloadn outn 0 50

* The tone is silent, so no 35 GHz step is needed. Gear integration holds the
* switching edges without ringing, and a 20 ps largest step resolves the
* preamplifier's turn-on and turn-off over nanoseconds. That step cannot show an
* oscillation near 35 GHz, which the self-test bench's 2 ps step does.
.option method=gear warn=1
.save v(tone_on) v(xdut.xdetector.xamp.feed1) v(xdut.xdetector.xamp.tap1)
.tran 20p 60n 0 20p

.control
run

* Check that the preamplifier switched on and off
* The first stage's current drops across its feed resistor. The drop must cross half
* its settled level on both edges within the run, or the measures fail and void it.
let feed_drop = v(xdut.xdetector.xamp.feed1) - v(xdut.xdetector.xamp.tap1)
meas tran drop_on find feed_drop at=15.9n
let drop_half = drop_on / 2
meas tran on_time when feed_drop=$&drop_half rise=1
meas tran off_time when feed_drop=$&drop_half fall=1
meas tran drop_end find feed_drop at=60n
let turn_on_ns = (on_time - 1e-9) * 1e9
let turn_off_ns = (off_time - 16e-9) * 1e9
let feed_drop_mv = drop_on * 1000
let feed_drop_end_mv = drop_end * 1000
echo "turn_on_ns = $&turn_on_ns"
echo "turn_off_ns = $&turn_off_ns"
echo "feed_drop_mv = $&feed_drop_mv"
echo "feed_drop_end_mv = $&feed_drop_end_mv"

* Find the largest device voltages over the whole run
.include $ROOT/build/probes/tone_switching.sp

rusage time
.endc
.end
