Detector readings under the self-test tone
.include $ROOT/circuits/oshbeam.sp
.include $ROOT/benches/dut.inc

* code sequence, 4 ns a code after 6 ns at zero
* zero, +1, +2, +3, +6, +3-2, +3-2-1, +6-3-2-1, -3+2+1, -6+3+2+1
ven0 en0_drive 0 pwl(0 0 6n 0 6.05n {vdd_lv} 10n {vdd_lv} 10.05n 0 26n 0 26.05n {vdd_lv})
ven1 en1_drive 0 pwl(0 0 10n 0 10.05n {vdd_lv} 14n {vdd_lv} 14.05n 0 22n 0 22.05n {vdd_lv})
ven2 en2_drive 0 pwl(0 0 14n 0 14.05n {vdd_lv} 18n {vdd_lv} 18.05n 0 22n 0 22.05n {vdd_lv})
ven3 en3_drive 0 pwl(0 0 18n 0 18.05n {vdd_lv} 22n {vdd_lv} 22.05n 0 30n 0 30.05n {vdd_lv} 34n {vdd_lv} 34.05n 0 38n 0 38.05n {vdd_lv})
vsgn0 sgn0_drive 0 pwl(0 0 26n 0 26.05n {vdd_lv} 34n {vdd_lv} 34.05n 0)
vsgn1 sgn1_drive 0 pwl(0 0 22n 0 22.05n {vdd_lv} 34n {vdd_lv} 34.05n 0)
vsgn2 sgn2_drive 0 pwl(0 0 30n 0 30.05n {vdd_lv} 38n {vdd_lv} 38.05n 0)
vsgn3 sgn3_drive 0 pwl(0 0 38n 0 38.05n {vdd_lv})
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

.option method=gear warn=1
.save v(xdut.det) v(xdut.t3_sp) v(xdut.t3_sn) v(xdut.col) v(xdut.xlna.emit) v(vcc)
+ v(xdut.xdetector.rect) v(xdut.xdetector.tail) v(xdut.xdetector.ca) v(xdut.xdetector.cb)
+ v(xdut.xbuffer.ep) v(xdut.xbuffer.en) i(vcc)

.control
tran 2p 42n 0 2p

* read each code over its last nanosecond
let secondary = v(xdut.t3_sp) - v(xdut.t3_sn)
set labels = ( zero p1 p2 p3 p6 p3m2 p3m2m1 p6m3m2m1 m3p2p1 m6p3p2p1 )
let code = 0
let null_max = 0
foreach label $labels
  let stop = 6n + 4n*code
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
  if code ge 6
    let null_max = max(null_max, abs(reading_mv))
  end
  if code = 7
    set null_p6_level = $&level
  end
  let code = code + 1
end
let unit_one_mv = 1000*($zero_level - $one_level)
let null_ratio = null_max / unit_one_mv
echo "zero_level_v = $zero_level"
echo "null_ratio = $&null_ratio"

* output range over the run
meas tran out_min_v min v(xdut.det) from=2n to=42n
meas tran out_max_v max v(xdut.det) from=2n to=42n

* settle after zero to +1 and after +6 to +3-2
* The band is 5% of the unit-1 reading, the margin that the quarter threshold needs.
let t = time
let band = 0.05*unit_one_mv/1000
let miss = (t gt 6n) * (t lt 10n) * (abs(v(xdut.det) - $one_level) gt band)
let settle_one_ns = 1e9*(vecmax(miss*t) - 6n)
meas tran step_level avg v(xdut.det) from=25n to=26n
let miss = (t gt 22n) * (t lt 26n) * (abs(v(xdut.det) - step_level) gt band)
let settle_down_ns = 1e9*(vecmax(miss*t) - 22n)
echo "settle_one_ns = $&settle_one_ns"
echo "settle_down_ns = $&settle_down_ns"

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
meas tran supply_ma avg i(vcc) from=5n to=6n
let supply_ma = -1000*supply_ma
echo "supply_ma = $&supply_ma"
.endc
.end
