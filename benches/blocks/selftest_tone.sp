Tone switch at 35 GHz

* Supplies
vlv vdd_lv 0 {vdd_lv}

* Ground as a named node for the terminal check
vground ground 0 0

* 0 dBm available from 50 ohm
vtone tone_src 0 sin(0 0.632 35g)
rtone tone_src tone 50

* Mission mode, test mode from 2 ns to 6 ns, then mission mode again, 100 ohm driver
von on_drv 0 pwl(0 0 2n 0 2.05n {vdd_lv} 6n {vdd_lv} 6.05n 0)
ron on_drv tone_on 100

xdut tone base tone_on vdd_lv 0 tone_switch

* Stand-in for the base of Q1
rbase base 0 60
cbase base 0 100f

.option method=gear reltol=1e-4
.tran 0.5p 10n 0 0.5p

.control
save base tone xdut.switch xdut.near xdut.gate_on xdut.gate_off xdut.mid vdd_lv ground
run

* Measure the tone at the base in both modes
meas tran on_max max v(base) from=5n to=6n
meas tran on_min min v(base) from=5n to=6n
meas tran off_max max v(base) from=9n to=10n
meas tran off_min min v(base) from=9n to=10n
let tone_mv = (on_max - on_min) / 2 * 1000
let leak_mv = (off_max - off_min) / 2 * 1000
let isolation_db = 20 * log10(tone_mv / leak_mv)
echo "tone_mv = $&tone_mv"
echo "leak_mv = $&leak_mv"
echo "isolation_db = $&isolation_db"

* Report the swing of the switch node in test mode
meas tran switch_high_v max v(xdut.switch) from=5n to=6n
meas tran switch_low_v min v(xdut.switch) from=5n to=6n

* Find the largest voltage across any two terminals of each thin-oxide device, mode changes included
* Terminals are listed as drain, gate, source and bulk
let vlv_max = 0

let device_max = 0
foreach a xdut.switch xdut.gate_on xdut.near ground
  foreach b xdut.switch xdut.gate_on xdut.near ground
    let device_max = max(device_max, vecmax(abs(v($a) - v($b))))
  end
end
echo "vlv_n_series_v = $&device_max"
let vlv_max = max(vlv_max, device_max)

let device_max = 0
foreach a xdut.switch xdut.gate_off xdut.near vdd_lv
  foreach b xdut.switch xdut.gate_off xdut.near vdd_lv
    let device_max = max(device_max, vecmax(abs(v($a) - v($b))))
  end
end
echo "vlv_p_series_v = $&device_max"
let vlv_max = max(vlv_max, device_max)

let device_max = 0
foreach a xdut.near xdut.gate_off xdut.mid ground
  foreach b xdut.near xdut.gate_off xdut.mid ground
    let device_max = max(device_max, vecmax(abs(v($a) - v($b))))
  end
end
echo "vlv_n_shunt_v = $&device_max"
let vlv_max = max(vlv_max, device_max)

echo "vlv_max_v = $&vlv_max"
.endc
.end
