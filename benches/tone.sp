oshbeam tone level: unit-1 amplitude at the detector's input in self-test
* The tone's level at the first stage is set by C_t so that the unit-1 reading is at
* least 10 mV at every corner (architecture, section on the self-test). This bench
* reads the amplitude that the chain puts on T3's secondary for unit 1 alone, with
* the 0 dBm tone, RFIN and the outputs open as on a DC tester: one operating point
* and one small-signal point at 35 GHz, seconds a corner. The row's limit is the
* amplitude at which the detector bench reads 10 mV at slow_hot.
.include $ROOT/circuits/oshbeam.sp
.include $ROOT/benches/dut.inc

* unit 1 on, positive sign
vhigh high 0 {vdd_lv}
vlow low 0 0
ren0 high en0 100
ren1 low en1 100
ren2 low en2 100
ren3 low en3 100
rsgn0 low sgn0 100
rsgn1 low sgn1 100
rsgn2 low sgn2 100
rsgn3 low sgn3 100

* tone switch closed, sampler and comparator idle, the detector's storage at reset
rtone_on high tone_on 100
rtrack_zero low track_zero 100
rtrack_one low track_one 100
rshare low share 100
rautozero low autozero 100
rdetector_zero high detector_zero 100
rlatch low latch 100

* 0 dBm available from 50 ohm: 0.6325 V EMF
vtone tone_source 0 dc 0 ac 0.6325
rtone tone_source tone 50

* The direct Newton step does not converge on the whole chip, and dynamic gmin
* stepping does: start there.
.option noopiter

.save v(xdut.det_inp) v(xdut.det_inn) v(tone)

.control
ac lin 1 35g 35g
* amplitude a side, half the differential amplitude
let unit_one_mv = 500*abs(v(xdut.det_inp) - v(xdut.det_inn))
let tone_pin_mv = 1000*abs(v(tone))
echo "unit_one_mv = $&unit_one_mv"
echo "tone_pin_mv = $&tone_pin_mv"
.endc
.end
