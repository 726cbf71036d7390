Detector input amplitude per code
.include $ROOT/circuits/oshbeam.sp
.include $ROOT/benches/dut.inc

* code lines, all units off
ven0 en0 0 dc 0
ven1 en1 0 dc 0
ven2 en2 0 dc 0
ven3 en3 0 dc 0
vsgn0 sgn0 0 dc 0
vsgn1 sgn1 0 dc 0
vsgn2 sgn2 0 dc 0
vsgn3 sgn3 0 dc 0

* tone switch closed, sampler and comparator idle
vhigh high 0 {vdd_lv}
vlow low 0 0
rtone_on high tone_on 100
rtrack_zero low track_zero 100
rtrack_one low track_one 100
rshare low share 100
rautozero low autozero 100
rdetector_zero high detector_zero 100
rlatch low latch 100

* 0 dBm available from 50 ohm
vtone tone_source 0 dc 0 ac 0.6325
rtone tone_source tone 50
.csparam lv = {vdd_lv}

.save v(xdut.det_inp) v(xdut.det_inn) v(xdut.det)

.control
* codes as enables 0 to 3, then signs 0 to 3
set labels = ( zero p1 p2 p3 p6 p3m2m1 p6m3m2m1 m3p2p1 m6p3p2p1 p3m2 )
set settings = ( 0 0 0 0 0 0 0 0
+ 1 0 0 0 0 0 0 0
+ 0 1 0 0 0 0 0 0
+ 0 0 1 0 0 0 0 0
+ 0 0 0 1 0 0 0 0
+ 1 1 1 0 1 1 0 0
+ 1 1 1 1 1 1 1 0
+ 1 1 1 0 0 0 1 0
+ 1 1 1 1 0 0 0 1
+ 0 1 1 0 1 1 0 0 )
set sources = ( ven0 ven1 ven2 ven3 vsgn0 vsgn1 vsgn2 vsgn3 )

* read the secondary at 35 GHz, differential and common mode per side
let code = 0
foreach label $labels
  let line = 0
  foreach source $sources
    let entry = 8*code + line + 1
    let level = $settings[$&entry]*lv
    alter $source dc = $&level
    let line = line + 1
  end
  op
  echo "idle_{$label}_v = $&v(xdut.det)"
  ac lin 1 35g 35g
  let differential_mv = 500*abs(v(xdut.det_inp) - v(xdut.det_inn))
  let common_mv = 500*abs(v(xdut.det_inp) + v(xdut.det_inn))
  echo "input_{$label}_mv = $&differential_mv"
  echo "common_{$label}_mv = $&common_mv"
  let code = code + 1
end
.endc
.end
