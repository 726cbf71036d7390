Detector law and settling

vcc vcc 0 {vdd}
vlv vdd_lv 0 {vdd_lv}
iref_det vcc iref_det 100u

* tone on the secondary from 1 ns, amplitude per side from vamplitude, switched by vgate
vamplitude amplitude 0 dc 0
vgate gate 0 pwl(0 0 1n 0 1.02n 1)
bsp sp vcc v = v(amplitude)*v(gate)*sin(2*3.14159265*35e9*time)
bsn sn vcc v = -v(amplitude)*v(gate)*sin(2*3.14159265*35e9*time)
rsp sp inp 250
rsn sn inn 250

* preamplifier on, offset storage released at 0.5 ns, before the tone starts
vtone_on tone_on 0 {vdd_lv}
vzero detector_zero 0 pwl(0 {vdd_lv} 0.5n {vdd_lv} 0.55n 0)
xdetector inp inn out ref vcc vdd_lv 0 iref_det tone_on detector_zero detector
cload out 0 0.5p
cref ref 0 0.5p

.option method=trap warn=1
.save v(inp) v(inn) v(xdetector.bp) v(xdetector.bn) v(out) v(ref) v(xdetector.rect) v(xdetector.hold)
+ v(xdetector.ampp) v(xdetector.ampn) i(vcc)

.control
* find the operating point
op
print v(out) v(ref) v(xdetector.rect) v(xdetector.hold) v(xdetector.vbref) v(xdetector.vgref)
let supply_ua = -1e6*i(vcc) - 100
echo "supply_ua = $&supply_ua"

* sweep the tone per side
foreach amplitude 0 2m 3m 4m 5m 6m 8m 11m 16m 20m 32m 64m 128m
  alter vamplitude dc = $amplitude
  tran 2p 6n 0 2p
  meas tran level avg v(out) from=5n to=6n
  meas tran level_ref avg v(ref) from=5n to=6n
  meas tran base_max max v(xdetector.bp) from=5n to=6n
  meas tran base_min min v(xdetector.bp) from=5n to=6n
  meas tran input_max max v(inp) from=5n to=6n
  meas tran input_min min v(inp) from=5n to=6n
  meas tran rect avg v(xdetector.rect) from=5n to=6n
  let base_mv = 500*(base_max - base_min)
  let input_mv = 500*(input_max - input_min)
  if $amplitude = 0
    set zero_rect = $&rect
    set zero_level = $&level
  end
  let rect_mv = 1000*($zero_rect - rect)
  let reading_mv = 1000*($zero_level - level)
  echo "amplitude $amplitude input_mv = $&input_mv base_mv = $&base_mv rect_mv = $&rect_mv reading_mv = $&reading_mv out_v = $&level"
end

* recover from a strong code, 64 mV a side switched off at 6 ns
alter vamplitude dc = 64m
alter @vgate[pwl] = [ 0 1 6n 1 6.05n 0 ]
tran 2p 30n 0 2p
meas tran final avg v(out) from=29n to=30n
set band = ( 7n 8n 10n 14n 18n 26n )
foreach moment $band
  meas tran level find v(out) at=$moment
  let error_mv = 1000*(final - level)
  echo "recovery at $moment error_mv = $&error_mv"
end
.endc
.end
