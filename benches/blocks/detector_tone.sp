Detector readings under the self-test tone
.include $ROOT/circuits/oshbeam.sp
.include $ROOT/benches/dut.inc

* self-test code sequence, 20 ns a code
* zero (from 0 to 26 ns), +1, zero, +1, +2, +3, +6, +3-2, +3-2-1, +6-3-2-1, -3+2+1, -6+3+2+1
* Unit 1's sign is already negative in +3-2, as in the real sequence.
ven0 en0_drive 0 pwl(0 0 26n 0 26.05n {vdd_lv} 46n {vdd_lv} 46.05n 0 66n 0 66.05n {vdd_lv} 86n {vdd_lv} 86.05n 0 166n 0 166.05n {vdd_lv})
vsgn0 sgn0_drive 0 pwl(0 0 146n 0 146.05n {vdd_lv} 206n {vdd_lv} 206.05n 0)
ven1 en1_drive 0 pwl(0 0 86n 0 86.05n {vdd_lv} 106n {vdd_lv} 106.05n 0 146n 0 146.05n {vdd_lv})
vsgn1 sgn1_drive 0 pwl(0 0 146n 0 146.05n {vdd_lv} 206n {vdd_lv} 206.05n 0)
ven2 en2_drive 0 pwl(0 0 106n 0 106.05n {vdd_lv} 126n {vdd_lv} 126.05n 0 146n 0 146.05n {vdd_lv})
vsgn2 sgn2_drive 0 pwl(0 0 186n 0 186.05n {vdd_lv} 226n {vdd_lv} 226.05n 0)
ven3 en3_drive 0 pwl(0 0 126n 0 126.05n {vdd_lv} 146n {vdd_lv} 146.05n 0 186n 0 186.05n {vdd_lv} 206n {vdd_lv} 206.05n 0 226n 0 226.05n {vdd_lv})
vsgn3 sgn3_drive 0 pwl(0 0 226n 0 226.05n {vdd_lv})
ren0 en0_drive en0 100
ren1 en1_drive en1 100
ren2 en2_drive en2 100
ren3 en3_drive en3 100
rsgn0 sgn0_drive sgn0 100
rsgn1 sgn1_drive sgn1 100
rsgn2 sgn2_drive sgn2 100
rsgn3 sgn3_drive sgn3 100

* tone switch closed, sampler and comparator idle
vhigh high 0 {vdd_lv}
vlow low 0 0
rtone_on high tone_on 100
rtrack_zero low track_zero 100
rtrack_one low track_one 100
rshare low share 100
rautozero low autozero 100
rlatch low latch 100

* 0 dBm available from 50 ohm
vtone tone_source 0 dc 0 sin(0 0.6325 35g)
rtone tone_source tone 50

* RFIN and the outputs are left open, as on a DC tester

* Trapezoidal integration with a 2 ps step is within about 1 dB at 35 GHz.
* The 246 ns run still takes about 25 CPU minutes at typical and more than 30 at
* fast_cold, so the bench needs a time limit above the default 30 minutes.
.option method=trap warn=1
.save v(xdut.det) v(xdut.det_ref) v(xdut.t3_sp) v(xdut.t3_sn) v(xdut.col) v(xdut.xlna.emit) v(vcc)
+ v(xdut.xdetector.rect) v(xdut.xdetector.base) v(xdut.xdetector.tail) v(xdut.xdetector.ca) v(xdut.xdetector.cb)
+ v(xdut.xdetector.xqp.t) v(xdut.xdetector.xqrp.t)
+ v(xdut.xbuffer.ep) v(xdut.xbuffer.en) i(vcc)

.control
tran 2p 246n 0 2p

* read each code over the last nanosecond of its dwell
let secondary = v(xdut.t3_sp) - v(xdut.t3_sn)
set labels = ( zero p1 zero_again p1_again p2 p3 p6 p3m2 p3m2m1 p6m3m2m1 m3p2p1 m6p3p2p1 )
let code = 0
let null_max = 0
foreach label $labels
  let stop = 26n + 20n*code
  let start = stop - 1n
  meas tran level avg v(xdut.det) from=$&start to=$&stop
  meas tran secondary_max max secondary from=$&start to=$&stop
  meas tran secondary_min min secondary from=$&start to=$&stop
  if code = 0
    set zero_level = $&level
  end
  if code = 1
    set one_level = $&level
  end
  let reading_mv = 1000*($zero_level - level)
  let secondary_mv = 500*(secondary_max - secondary_min)
  echo "reading_{$label}_mv = $&reading_mv"
  echo "secondary_{$label}_mv = $&secondary_mv"
  if code = 2
    let null_max = abs(reading_mv)
  end
  if code ge 8
    let null_max = max(null_max, abs(reading_mv))
  end
  let code = code + 1
end
let unit_one_mv = 1000*($zero_level - $one_level)
let null_ratio = null_max / unit_one_mv
echo "zero_level_v = $zero_level"
echo "null_max_mv = $&null_max"
echo "null_ratio = $&null_ratio"

* output range over the run
meas tran out_min_v min v(xdut.det) from=2n to=246n
meas tran out_max_v max v(xdut.det) from=2n to=246n

* settle after zero to +1 within 5% of the unit-1 reading
let t = time
let band = 0.05*unit_one_mv/1000
let miss = (t gt 26n) * (t lt 46n) * (abs(v(xdut.det) - $one_level) gt band)
let settle_one_ns = 1e9*(vecmax(miss*t) - 26n)
echo "settle_one_ns = $&settle_one_ns"

* recover into each null within half the quarter threshold
* A null that never leaves the band reports zero.
let band = 0.125*unit_one_mv/1000
let miss = (t gt 166n) * (t lt 186n) * (abs(v(xdut.det) - $zero_level) gt band)
let recover_p3m2m1_ns = 1e9*max(vecmax(miss*t) - 166n, 0)
let miss = (t gt 186n) * (t lt 206n) * (abs(v(xdut.det) - $zero_level) gt band)
let recover_p6m3m2m1_ns = 1e9*max(vecmax(miss*t) - 186n, 0)
let miss = (t gt 206n) * (t lt 226n) * (abs(v(xdut.det) - $zero_level) gt band)
let recover_m3p2p1_ns = 1e9*max(vecmax(miss*t) - 206n, 0)
let miss = (t gt 226n) * (t lt 246n) * (abs(v(xdut.det) - $zero_level) gt band)
let recover_m6p3p2p1_ns = 1e9*max(vecmax(miss*t) - 226n, 0)
echo "recover_ns = $&recover_p3m2m1_ns $&recover_p6m3m2m1_ns $&recover_m3p2p1_ns $&recover_m6p3p2p1_ns"

* rectifier temperature rise
let heat_rectifier = vecmax(v(xdut.xdetector.xqp.t))
let heat_replica = vecmax(v(xdut.xdetector.xqrp.t))
echo "heat_rectifier_k = $&heat_rectifier"
echo "heat_replica_k = $&heat_replica"

* largest collector-emitter voltage under the tone
let vce_q1 = vecmax(v(xdut.col) - v(xdut.xlna.emit))
let vce_rectifier = vecmax(v(xdut.xdetector.rect))
let vce_amplifier = max(vecmax(v(xdut.xdetector.ca) - v(xdut.xdetector.tail)), vecmax(v(xdut.xdetector.cb) - v(xdut.xdetector.tail)))
let vce_follower = vecmax(v(vcc) - v(xdut.det))
let vce_buffer = max(vecmax(v(vcc) - v(xdut.xbuffer.ep)), vecmax(v(vcc) - v(xdut.xbuffer.en)))
let vce_max_v = max(max(max(vce_q1, vce_rectifier), max(vce_amplifier, vce_follower)), vce_buffer)
echo "vce_q1_v = $&vce_q1"
echo "vce_detector_v = $&vce_rectifier $&vce_amplifier $&vce_follower"
echo "vce_buffer_v = $&vce_buffer"
echo "vce_max_v = $&vce_max_v"

* report the supply current
meas tran supply_ma avg i(vcc) from=25n to=26n
let supply_ma = -1000*supply_ma
echo "supply_ma = $&supply_ma"
.endc
.end
