Detector recovery after strong codes

vcc vcc 0 {vdd}
iref_det vcc iref_det 100u

* tone on the secondary, amplitude per side set by the code level
* The levels are about 2.5 times what the chain delivers at fast_cold for unit 1 and
* unit 6, so the recovery keeps its margin if the chain gain rises.
.param unit=34m strong=200m
vamplitude amplitude 0 pwl(0 0 6n 0 6.05n {unit} 26n {unit} 26.05n 0 46n 0 46.05n {strong} 66n {strong} 66.05n {unit}
+ 86n {unit} 86.05n 0 146n 0 146.05n {strong} 166n {strong} 166.05n 0)
bsp sp vcc v = v(amplitude)*sin(2*3.14159265*35e9*time)
bsn sn vcc v = -v(amplitude)*sin(2*3.14159265*35e9*time)
rsp sp inp 250
rsn sn inn 250

xdetector inp inn out ref vcc 0 iref_det detector
cload out 0 0.5p
cref ref 0 0.5p

.option method=trap warn=1
.save v(out) v(ref) v(amplitude) v(xdetector.rect) v(xdetector.base) v(xdetector.vb) v(xdetector.bp)
+ v(xdetector.ca) v(xdetector.cb) v(xdetector.tail)
+ v(xdetector.xqp.t) v(xdetector.xqn.t) v(xdetector.xqclamp.t) v(xdetector.xqrp.t) i(vcc)

.control
tran 2p 186n 0 2p

* read the end of every code
set labels = ( zero unit zero_after_unit strong unit_after_strong zero_20n zero_40n zero_60n strong_again zero_after_strong )
set stops = ( 6n 26n 46n 66n 86n 106n 126n 146n 166n 186n )
let index = 1
foreach label $labels
  let stop = $stops[$&index]
  let start = stop - 1n
  meas tran level avg v(out) from=$&start to=$&stop
  if index = 1
    set zero_level = $&level
  end
  if index = 2
    set unit_level = $&level
  end
  let reading_mv = 1000*($zero_level - level)
  echo "reading_{$label}_mv = $&reading_mv"
  let index = index + 1
end

* null ratio against the unit reading
meas tran null_level avg v(out) from=45n to=46n
meas tran null_last avg v(out) from=185n to=186n
let unit_mv = 1000*($zero_level - $unit_level)
let null_ratio = max(abs(1000*($zero_level - null_level)), abs(1000*($zero_level - null_last))) / unit_mv
echo "null_ratio = $&null_ratio"

* recover within half the quarter threshold
let t = time
let band = 0.125*unit_mv/1000
let miss = (t gt 166n) * (abs(v(out) - $zero_level) gt band)
let recover_ns = 1e9*max(vecmax(miss*t) - 166n, 0)
echo "recover_ns = $&recover_ns"

* temperature rise of the hot devices
let heat_rectifier = vecmax(v(xdetector.xqp.t))
let heat_clamp = vecmax(v(xdetector.xqclamp.t))
let heat_replica = vecmax(v(xdetector.xqrp.t))
echo "heat_k = $&heat_rectifier $&heat_clamp $&heat_replica"
meas tran heat_end find v(xdetector.xqp.t) at=186n
echo "heat_end_k = $&heat_end"

* output range and supply
meas tran out_min_v min v(out) from=2n to=186n
meas tran out_max_v max v(out) from=2n to=186n
meas tran supply_ua avg i(vcc) from=5n to=6n
let supply_ua = -1e6*supply_ua - 100
echo "supply_ua = $&supply_ua"
.endc
.end
