Detector settling over the self-test codes

vcc vcc 0 {vdd}
vlv vdd_lv 0 {vdd_lv}
iref_det vcc iref_det 100u

* tone on the secondary, amplitude per side set by the code
* The unit level is the EMF behind 250 ohm that gives the chain's unit-1 amplitude at the detector.
* zero to 10 ns, +1, zero, a null, +1 (as +3-2), +1, +2, +3, +6, then zero to recover, 4.5 ns a code
.param unit=9.7m
vamplitude amplitude 0 pwl(0 0 10n 0 10.02n {unit} 14.5n {unit} 14.52n 0 23.5n 0 23.52n {unit}
+ 32.5n {unit} 32.52n {2*unit} 37n {2*unit} 37.02n {3*unit} 41.5n {3*unit} 41.52n {6*unit}
+ 46n {6*unit} 46.02n 0)
bsp sp vcc v = v(amplitude)*sin(2*3.14159265*35e9*time)
bsn sn vcc v = -v(amplitude)*sin(2*3.14159265*35e9*time)
rsp sp inp 250
rsn sn inn 250

* preamplifier on, offset storage released at 1 ns
vtone_on tone_on 0 {vdd_lv}
vzero detector_zero 0 pwl(0 {vdd_lv} 1n {vdd_lv} 1.05n 0)
xdetector inp inn out ref vcc vdd_lv 0 iref_det tone_on detector_zero detector
cload out 0 0.3p
cref ref 0 0.3p

.option method=trap warn=1
.save v(out) v(ref) v(amplitude) v(xdetector.rect) v(xdetector.hold) v(xdetector.vbref) v(xdetector.bp)
+ v(xdetector.ampp) v(xdetector.ampn) v(xdetector.xqp.t) v(xdetector.xamp.xq2p.t) i(vcc)

.control
tran 2p 56n 0 2p

* read each code at the latch and 2.5 ns after its step
set labels = ( zero p1 zero_again null p3m2 p1_again p2 p3 p6 zero_last )
set stops = ( 10n 14.5n 19n 23.5n 28n 32.5n 37n 41.5n 46n 56n )
let index = 1
foreach label $labels
  let stop = $stops[$&index]
  let start = stop - 0.2n
  meas tran level avg v(out) from=$&start to=$&stop
  if index = 1
    set zero_level = $&level
  end
  if index = 2
    set one_level = $&level
  end
  let reading_mv = 1000*($zero_level - level)
  echo "reading_{$label}_mv = $&reading_mv"
  if index > 1
    let early = stop - 2n
    let late = early + 0.1n
    meas tran level_early avg v(out) from=$&early to=$&late
    let drift_mv = 1000*(level_early - level)
    echo "drift_{$label}_mv = $&drift_mv"
  end
  let index = index + 1
end
let unit_mv = 1000*($zero_level - $one_level)
echo "unit_mv = $&unit_mv"

* settle within 5% of the unit-1 reading
let t = time
let band = 0.05*unit_mv/1000
let miss = (t gt 10n) * (t lt 14.5n) * (abs(v(out) - $one_level) gt band)
let settle_one_ns = 1e9*max(vecmax(miss*t) - 10n, 0)
echo "settle_one_ns = $&settle_one_ns"
meas tran back_level avg v(out) from=18.8n to=19n
let miss = (t gt 14.5n) * (t lt 19n) * (abs(v(out) - back_level) gt band)
let settle_zero_ns = 1e9*max(vecmax(miss*t) - 14.5n, 0)
echo "settle_zero_ns = $&settle_zero_ns"
meas tran last_level avg v(out) from=55.8n to=56n
let miss = (t gt 46n) * (abs(v(out) - last_level) gt band)
let recover_strong_ns = 1e9*max(vecmax(miss*t) - 46n, 0)
echo "recover_strong_ns = $&recover_strong_ns"

* temperature rise of the rectifier and the preamplifier's output pair
let heat_rectifier = vecmax(v(xdetector.xqp.t))
let heat_amplifier = vecmax(v(xdetector.xamp.xq2p.t))
echo "heat_k = $&heat_rectifier $&heat_amplifier"

* output range, headroom and supply
meas tran out_min_v min v(out) from=2n to=56n
meas tran rect_max_v max v(xdetector.rect) from=2n to=56n
meas tran rect_min_v min v(xdetector.rect) from=2n to=56n
meas tran supply_ua avg i(vcc) from=8n to=10n
let supply_ua = -1e6*supply_ua - 100
echo "supply_ua = $&supply_ua"
.endc
.end
