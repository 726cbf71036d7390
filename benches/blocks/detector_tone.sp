Detector readings under the self-test tone
.include $ROOT/circuits/oshbeam.sp
.include $ROOT/benches/dut.inc

* self-test code sequence, 4.5 ns a code as between an edge and the latch
* zero (to 8 ns), +1, zero, +3-2-1, +6-3-2-1, -3+2+1, -6+3+2+1, +3-2 with unit 1 off, +1, +2, +3, +6
ven0 en0_drive 0 pwl(0 0 8n 0 8.05n {vdd_lv} 12.5n {vdd_lv} 12.55n 0 17n 0 17.05n {vdd_lv} 35n {vdd_lv} 35.05n 0 39.5n 0 39.55n {vdd_lv} 44n {vdd_lv} 44.05n 0)
vsgn0 sgn0_drive 0 pwl(0 0 17n 0 17.05n {vdd_lv} 26n {vdd_lv} 26.05n 0 35n 0 35.05n {vdd_lv} 39.5n {vdd_lv} 39.55n 0)
ven1 en1_drive 0 pwl(0 0 17n 0 17.05n {vdd_lv} 39.5n {vdd_lv} 39.55n 0 44n 0 44.05n {vdd_lv} 48.5n {vdd_lv} 48.55n 0)
vsgn1 sgn1_drive 0 pwl(0 0 17n 0 17.05n {vdd_lv} 26n {vdd_lv} 26.05n 0 35n 0 35.05n {vdd_lv} 39.5n {vdd_lv} 39.55n 0)
ven2 en2_drive 0 pwl(0 0 17n 0 17.05n {vdd_lv} 39.5n {vdd_lv} 39.55n 0 48.5n 0 48.55n {vdd_lv} 53n {vdd_lv} 53.05n 0)
vsgn2 sgn2_drive 0 pwl(0 0 21.5n 0 21.55n {vdd_lv} 30.5n {vdd_lv} 30.55n 0)
ven3 en3_drive 0 pwl(0 0 21.5n 0 21.55n {vdd_lv} 26n {vdd_lv} 26.05n 0 30.5n 0 30.55n {vdd_lv} 35n {vdd_lv} 35.05n 0 53n 0 53.05n {vdd_lv})
vsgn3 sgn3_drive 0 pwl(0 0 30.5n 0 30.55n {vdd_lv} 35n {vdd_lv} 35.05n 0)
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
* The 57.5 ns run takes about 17 CPU minutes at fast_cold.
.option method=trap warn=1
.save v(xdut.det) v(xdut.det_inp) v(xdut.det_inn) v(xdut.col) v(xdut.xlna.emit) v(vcc)
+ v(xdut.xdetector.rect) v(xdut.xdetector.base) v(xdut.xdetector.tail1) v(xdut.xdetector.ca) v(xdut.xdetector.cb)
+ v(xdut.xdetector.tail2) v(xdut.xdetector.da) v(xdut.xdetector.db) v(xdut.xdetector.vb)
+ v(xdut.xdetector.xqp.t) v(xdut.xdetector.xqrp.t) v(en0) v(en3)
+ v(xdut.xbuffer.ep) v(xdut.xbuffer.en) i(vcc)

.control
tran 2p 57.5n 0 2p

* read each code over the last 0.2 ns before the latch
let secondary = v(xdut.det_inp) - v(xdut.det_inn)
set labels = ( zero p1 zero_again p3m2m1 p6m3m2m1 m3p2p1 m6p3p2p1 p3m2 p1_again p2 p3 p6 )
let code = 0
let null_max = 0
foreach label $labels
  let stop = 8n + 4.5n*code
  let start = stop - 0.2n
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
  if code ge 2
    if code le 6
      let null_max = max(null_max, abs(reading_mv))
    end
  end
  let code = code + 1
end
let unit_one_mv = 1000*($zero_level - $one_level)
let null_ratio = null_max / unit_one_mv
echo "zero_level_v = $zero_level"
echo "unit_one_mv = $&unit_one_mv"
echo "null_max_mv = $&null_max"
echo "null_ratio = $&null_ratio"

* output range over the run
meas tran out_min_v min v(xdut.det) from=2n to=57.5n
meas tran out_max_v max v(xdut.det) from=2n to=57.5n

* settle within 5% of the unit-1 reading, zero to +1 and back
let t = time
let band = 0.05*unit_one_mv/1000
let miss = (t gt 8n) * (t lt 12.5n) * (abs(v(xdut.det) - $one_level) gt band)
let settle_one_ns = 1e9*max(vecmax(miss*t) - 8n, 0)
meas tran back_level avg v(xdut.det) from=16.8n to=17n
let miss = (t gt 12.5n) * (t lt 17n) * (abs(v(xdut.det) - back_level) gt band)
let settle_zero_ns = 1e9*max(vecmax(miss*t) - 12.5n, 0)
echo "settle_one_ns = $&settle_one_ns"
echo "settle_zero_ns = $&settle_zero_ns"

* recover into each null within half the quarter threshold
* A null that never leaves the band reports zero.
let band = 0.125*unit_one_mv/1000
set nulls = ( p3m2m1 p6m3m2m1 m3p2p1 m6p3p2p1 )
let code = 3
foreach label $nulls
  let begin = 8n + 4.5n*(code - 1)
  let miss = (t gt begin) * (t lt begin + 4.5n) * (abs(v(xdut.det) - $zero_level) gt band)
  let recover_ns = 1e9*max(vecmax(miss*t) - begin, 0)
  echo "recover_{$label}_ns = $&recover_ns"
  let code = code + 1
end

* rectifier temperature rise
let heat_rectifier = vecmax(v(xdut.xdetector.xqp.t))
let heat_replica = vecmax(v(xdut.xdetector.xqrp.t))
echo "heat_rectifier_k = $&heat_rectifier"
echo "heat_replica_k = $&heat_replica"

* largest collector-emitter voltage under the tone
let vce_q1 = vecmax(v(xdut.col) - v(xdut.xlna.emit))
let vce_rectifier = vecmax(v(xdut.xdetector.rect))
let vce_first = max(vecmax(v(xdut.xdetector.ca) - v(xdut.xdetector.tail1)), vecmax(v(xdut.xdetector.cb) - v(xdut.xdetector.tail1)))
let vce_limiter = max(vecmax(v(xdut.xdetector.da) - v(xdut.xdetector.tail2)), vecmax(v(xdut.xdetector.db) - v(xdut.xdetector.tail2)))
let vce_tails = max(vecmax(v(xdut.xdetector.tail1)), vecmax(v(xdut.xdetector.tail2)))
let vce_follower = vecmax(v(vcc) - v(xdut.det))
let vce_buffer = max(vecmax(v(vcc) - v(xdut.xbuffer.ep)), vecmax(v(vcc) - v(xdut.xbuffer.en)))
let vce_detector = max(max(vce_rectifier, vce_first), max(max(vce_limiter, vce_tails), vce_follower))
let vce_max_v = max(max(vce_q1, vce_detector), vce_buffer)
echo "vce_q1_v = $&vce_q1"
echo "vce_detector_v = $&vce_rectifier $&vce_first $&vce_limiter $&vce_tails $&vce_follower"
echo "vce_buffer_v = $&vce_buffer"
echo "vce_max_v = $&vce_max_v"

* report the supply current
meas tran supply_ma avg i(vcc) from=7n to=8n
let supply_ma = -1000*supply_ma
echo "supply_ma = $&supply_ma"
.endc
.end
