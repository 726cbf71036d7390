Steering driver settling in the whole chip
.include $ROOT/circuits/oshbeam.sp
.include $ROOT/benches/dut.inc
.include $ROOT/build/probes/driver_save.sp

* ports, tone terminated and silent
rport1 rfin 0 50
rport2 outp 0 50
rport3 outn 0 50
rtone tone 0 50

* The logic leaves the sampler tracking and the comparator autozeroed
vidle idle_drive 0 {vdd_lv}
rtrack_zero idle_drive track_zero 100
rtrack_one idle_drive track_one 100
rautozero idle_drive autozero 100
rdetector_zero idle_drive detector_zero 100
rtone_on tone_on 0 100
rshare share 0 100
rlatch latch 0 100

* Weight sequence, every unit together, an edge every 5 ns
* off, +, -, off, -, +, off, then on and sign together, then off and sign together
ven en_drive 0 pwl(0 0 3n 0 3.05n {vdd_lv} 13n {vdd_lv} 13.05n 0 18n 0 18.05n {vdd_lv}
+ 28n {vdd_lv} 28.05n 0 33n 0 33.05n {vdd_lv} 38n {vdd_lv} 38.05n 0)
vsgn sgn_drive 0 pwl(0 0 8n 0 8.05n {vdd_lv} 23n {vdd_lv} 23.05n 0 33n 0 33.05n {vdd_lv}
+ 38n {vdd_lv} 38.05n 0)
ren0 en_drive en0 75
ren1 en_drive en1 75
ren2 en_drive en2 75
ren3 en_drive en3 75
rsgn0 sgn_drive sgn0 75
rsgn1 sgn_drive sgn1 75
rsgn2 sgn_drive sgn2 75
rsgn3 sgn_drive sgn3 75

.save v(en_drive) v(sgn_drive) i(vcc) i(vlv) v(xdut.xdriver.high) v(xdut.xdriver.low)
.option warn=1 method=gear reltol=1e-4
.tran 5p 43n 0 10p

.control
run

* Settle every line after every edge
* An edge's time is the middle of its 50 ps ramp, and each line's final value is
* taken just before the next edge.
compose edges values 3.025n 8.025n 13.025n 18.025n 23.025n 28.025n 33.025n 38.025n
let line_settle_ns = 0
foreach line p1 n1 d1 p2 n2 d2 p3 n3 d3 p6 n6 d6
  let rise_max = 0
  let fall_max = 0
  let still_max = 0
  let index = 0
  while index lt length(edges)
    let start = edges[index]
    let stop = start + 4.9n
    unlet initial_value final_value
    meas tran initial_value find v(xdut.$line) at=$&start
    meas tran final_value find v(xdut.$line) at=$&stop
    let window = (time ge start) * (time le stop)
    let outside = abs(v(xdut.$line) - final_value) gt 0.01
    let last = vecmax(time * window * outside)
    let settle = 0
    if last gt start
      let settle = (last - start) * 1e9
    end
    let step = final_value - initial_value
    if step gt 0.1
      let rise_max = max(rise_max, settle)
    else
      if step lt -0.1
        let fall_max = max(fall_max, settle)
      else
        let still_max = max(still_max, settle)
      end
    end
    let index = index + 1
  end
  echo "settle_rise_ns_$line = $&rise_max"
  echo "settle_fall_ns_$line = $&fall_max"
  echo "settle_still_ns_$line = $&still_max"
  let line_settle_ns = max(line_settle_ns, max(rise_max, max(fall_max, still_max)))
end
echo "line_settle_ns = $&line_settle_ns"

* Line levels with unit 6 on and positive
meas tran line_high_v find v(xdut.p6) at=7.9n
meas tran line_low_v find v(xdut.d6) at=7.9n
meas tran vcc_v find v(vcc) at=7.9n
let high_below_vcc_v = vcc_v - line_high_v
let low_below_high_v = line_high_v - line_low_v
echo "high_below_vcc_v = $&high_below_vcc_v"
echo "low_below_high_v = $&low_below_high_v"

* Supply currents, whole chip, averaged over the sequence
meas tran vcc_avg avg i(vcc) from=1n to=43n
meas tran lv_avg avg i(vlv) from=1n to=43n
let chip_vcc_ma = -1000 * vcc_avg
let chip_lv_ma = -1000 * lv_avg
echo "chip_vcc_ma = $&chip_vcc_ma"
echo "chip_lv_ma = $&chip_lv_ma"

* Find the largest device voltages
.include $ROOT/build/probes/driver.sp
let driver_vlv_max_v = vlv_max_v
echo "driver_vlv_max_v = $&driver_vlv_max_v"
echo "driver_vlv_max_v is at $vlv_max_v_device"
.endc
.end
