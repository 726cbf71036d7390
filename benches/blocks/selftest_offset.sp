Comparator offset after autozero

* Supplies and reference
vlv vdd_lv 0 {vdd_lv}
vcc vcc 0 {vdd}
iref vcc iref 100u

* Inputs at the detector level through 5 kohm, the threshold side on its hold capacitance
* Hold both inputs equal until every autozero switch is open, then ramp 3 mV in 300 ns, 0.05 mV a latch cycle
* The ramp must not start earlier, because the input moving during autozero is stored as offset
vinp inp_src 0 pwl(0 0.5 36n 0.5 40n 0.4985 340n 0.5015)
rinp inp_src inp 5k
vinn inn_src 0 0.5
rinn inn_src inn 5k
xcinn inn 0 cap_cmim w=16u l=16u

* Autozero for 30 ns, then a 200 MHz latch, 100 ohm drivers with 50 ps edges
vaz az_drv 0 pwl(0 {vdd_lv} 30n {vdd_lv} 30.05n 0)
raz az_drv autozero 100
vlatch latch_drv 0 pulse(0 {vdd_lv} 40n 50p 50p 2.45n 5n)
rlatch latch_drv latch 100

xdut inp inn autozero latch out vdd_lv 0 iref strongarm

* Clear the output latch
.ic v(xdut.q)=0 v(xdut.q_b)={vdd_lv}

.option method=gear reltol=1e-4
.tran 10p 345n 0 10p

.control
save inp inn out latch inp_src xdut.bias_p vdd_lv xdut.gate1p xdut.az_gate_in xdut.bias_in
+ xdut.gate1n xdut.tail1 xdut.out1n xdut.out1p xdut.gate2p xdut.az_gate_out xdut.gate2n xdut.tail2
+ xdut.out2n xdut.out2p xdut.gate3p xdut.gate3n xdut.tail3 xdut.out3n xdut.out3p xdut.latch_p
+ xdut.bias_latch xdut.latch_n xdut.tail_latch xdut.clock xdut.side_p xdut.side_n xdut.decide_n
+ xdut.decide_p
run

* Find the first decision above and the input difference it was taken on
meas tran flip_time when v(out)=0.6 rise=1 from=40n
meas tran difference find v(inp_src) at=$&flip_time
let offset_mv = (difference - 0.5) * 1000 - 0.025
echo "offset_mv = $&offset_mv"

* Find the largest voltage across each thin-oxide device once the supplies have settled
let window = time ge 20n
let ground = 0 * time
let vlv_xp_diode = vecmax(window * (max(v(xdut.bias_p), v(vdd_lv)) - min(v(xdut.bias_p), v(vdd_lv))))
let vlv_xn_az_inp = vecmax(window * (max(max(max(v(xdut.gate1p), v(xdut.az_gate_in)), v(xdut.bias_in)), ground) - min(min(min(v(xdut.gate1p), v(xdut.az_gate_in)), v(xdut.bias_in)), ground)))
let vlv_xn_az_inn = vecmax(window * (max(max(max(v(xdut.gate1n), v(xdut.az_gate_in)), v(xdut.bias_in)), ground) - min(min(min(v(xdut.gate1n), v(xdut.az_gate_in)), v(xdut.bias_in)), ground)))
let vlv_xp_tail1 = vecmax(window * (max(max(v(xdut.tail1), v(xdut.bias_p)), v(vdd_lv)) - min(min(v(xdut.tail1), v(xdut.bias_p)), v(vdd_lv))))
let vlv_xp_in1p = vecmax(window * (max(max(max(v(xdut.out1n), v(xdut.gate1p)), v(xdut.tail1)), v(vdd_lv)) - min(min(min(v(xdut.out1n), v(xdut.gate1p)), v(xdut.tail1)), v(vdd_lv))))
let vlv_xp_in1n = vecmax(window * (max(max(max(v(xdut.out1p), v(xdut.gate1n)), v(xdut.tail1)), v(vdd_lv)) - min(min(min(v(xdut.out1p), v(xdut.gate1n)), v(xdut.tail1)), v(vdd_lv))))
let vlv_xn_clamp1p = vecmax(window * (max(max(v(xdut.out1p), v(xdut.out1n)), ground) - min(min(v(xdut.out1p), v(xdut.out1n)), ground)))
let vlv_xn_clamp1n = vecmax(window * (max(max(v(xdut.out1n), v(xdut.out1p)), ground) - min(min(v(xdut.out1n), v(xdut.out1p)), ground)))
let vlv_xn_az1p = vecmax(window * (max(max(max(v(xdut.gate2p), v(xdut.az_gate_out)), v(xdut.bias_in)), ground) - min(min(min(v(xdut.gate2p), v(xdut.az_gate_out)), v(xdut.bias_in)), ground)))
let vlv_xn_az1n = vecmax(window * (max(max(max(v(xdut.gate2n), v(xdut.az_gate_out)), v(xdut.bias_in)), ground) - min(min(min(v(xdut.gate2n), v(xdut.az_gate_out)), v(xdut.bias_in)), ground)))
let vlv_xp_tail2 = vecmax(window * (max(max(v(xdut.tail2), v(xdut.bias_p)), v(vdd_lv)) - min(min(v(xdut.tail2), v(xdut.bias_p)), v(vdd_lv))))
let vlv_xp_in2p = vecmax(window * (max(max(max(v(xdut.out2n), v(xdut.gate2p)), v(xdut.tail2)), v(vdd_lv)) - min(min(min(v(xdut.out2n), v(xdut.gate2p)), v(xdut.tail2)), v(vdd_lv))))
let vlv_xp_in2n = vecmax(window * (max(max(max(v(xdut.out2p), v(xdut.gate2n)), v(xdut.tail2)), v(vdd_lv)) - min(min(min(v(xdut.out2p), v(xdut.gate2n)), v(xdut.tail2)), v(vdd_lv))))
let vlv_xn_clamp2p = vecmax(window * (max(max(v(xdut.out2p), v(xdut.out2n)), ground) - min(min(v(xdut.out2p), v(xdut.out2n)), ground)))
let vlv_xn_clamp2n = vecmax(window * (max(max(v(xdut.out2n), v(xdut.out2p)), ground) - min(min(v(xdut.out2n), v(xdut.out2p)), ground)))
let vlv_xn_az2p = vecmax(window * (max(max(max(v(xdut.gate3p), v(xdut.az_gate_out)), v(xdut.bias_in)), ground) - min(min(min(v(xdut.gate3p), v(xdut.az_gate_out)), v(xdut.bias_in)), ground)))
let vlv_xn_az2n = vecmax(window * (max(max(max(v(xdut.gate3n), v(xdut.az_gate_out)), v(xdut.bias_in)), ground) - min(min(min(v(xdut.gate3n), v(xdut.az_gate_out)), v(xdut.bias_in)), ground)))
let vlv_xp_tail3 = vecmax(window * (max(max(v(xdut.tail3), v(xdut.bias_p)), v(vdd_lv)) - min(min(v(xdut.tail3), v(xdut.bias_p)), v(vdd_lv))))
let vlv_xp_in3p = vecmax(window * (max(max(max(v(xdut.out3n), v(xdut.gate3p)), v(xdut.tail3)), v(vdd_lv)) - min(min(min(v(xdut.out3n), v(xdut.gate3p)), v(xdut.tail3)), v(vdd_lv))))
let vlv_xp_in3n = vecmax(window * (max(max(max(v(xdut.out3p), v(xdut.gate3n)), v(xdut.tail3)), v(vdd_lv)) - min(min(min(v(xdut.out3p), v(xdut.gate3n)), v(xdut.tail3)), v(vdd_lv))))
let vlv_xn_az3p = vecmax(window * (max(max(max(v(xdut.latch_p), v(xdut.az_gate_out)), v(xdut.bias_latch)), ground) - min(min(min(v(xdut.latch_p), v(xdut.az_gate_out)), v(xdut.bias_latch)), ground)))
let vlv_xn_az3n = vecmax(window * (max(max(max(v(xdut.latch_n), v(xdut.az_gate_out)), v(xdut.bias_latch)), ground) - min(min(min(v(xdut.latch_n), v(xdut.az_gate_out)), v(xdut.bias_latch)), ground)))
let vlv_xn_clock = vecmax(window * (max(max(v(xdut.tail_latch), v(xdut.clock)), ground) - min(min(v(xdut.tail_latch), v(xdut.clock)), ground)))
let vlv_xn_inp = vecmax(window * (max(max(max(v(xdut.side_p), v(xdut.latch_p)), v(xdut.tail_latch)), ground) - min(min(min(v(xdut.side_p), v(xdut.latch_p)), v(xdut.tail_latch)), ground)))
let vlv_xn_inn = vecmax(window * (max(max(max(v(xdut.side_n), v(xdut.latch_n)), v(xdut.tail_latch)), ground) - min(min(min(v(xdut.side_n), v(xdut.latch_n)), v(xdut.tail_latch)), ground)))
let vlv_xn_crossp = vecmax(window * (max(max(max(v(xdut.decide_n), v(xdut.decide_p)), v(xdut.side_p)), ground) - min(min(min(v(xdut.decide_n), v(xdut.decide_p)), v(xdut.side_p)), ground)))
let vlv_xn_crossn = vecmax(window * (max(max(max(v(xdut.decide_p), v(xdut.decide_n)), v(xdut.side_n)), ground) - min(min(min(v(xdut.decide_p), v(xdut.decide_n)), v(xdut.side_n)), ground)))
let vlv_xp_crossp = vecmax(window * (max(max(v(xdut.decide_n), v(xdut.decide_p)), v(vdd_lv)) - min(min(v(xdut.decide_n), v(xdut.decide_p)), v(vdd_lv))))
let vlv_xp_crossn = vecmax(window * (max(max(v(xdut.decide_p), v(xdut.decide_n)), v(vdd_lv)) - min(min(v(xdut.decide_p), v(xdut.decide_n)), v(vdd_lv))))
let vlv_xp_pre1 = vecmax(window * (max(max(v(xdut.decide_p), v(xdut.clock)), v(vdd_lv)) - min(min(v(xdut.decide_p), v(xdut.clock)), v(vdd_lv))))
let vlv_xp_pre2 = vecmax(window * (max(max(v(xdut.decide_n), v(xdut.clock)), v(vdd_lv)) - min(min(v(xdut.decide_n), v(xdut.clock)), v(vdd_lv))))
let vlv_xp_equal = vecmax(window * (max(max(max(v(xdut.decide_p), v(xdut.clock)), v(xdut.decide_n)), v(vdd_lv)) - min(min(min(v(xdut.decide_p), v(xdut.clock)), v(xdut.decide_n)), v(vdd_lv))))

* Report every device and the worst one
let vlv_max = 0
set vlv_device = none
foreach device xp_diode xn_az_inp xn_az_inn xp_tail1 xp_in1p xp_in1n xn_clamp1p xn_clamp1n xn_az1p
+ xn_az1n xp_tail2 xp_in2p xp_in2n xn_clamp2p xn_clamp2n xn_az2p xn_az2n xp_tail3 xp_in3p xp_in3n
+ xn_az3p xn_az3n xn_clock xn_inp xn_inn xn_crossp xn_crossn xp_crossp xp_crossn xp_pre1 xp_pre2
+ xp_equal
  let stress = vlv_$device
  echo "vlv $device: $&stress"
  if stress gt vlv_max
    let vlv_max = stress
    set vlv_device = $device
  end
end
echo "vlv_max_v = $&vlv_max"
echo "vlv_device: $vlv_device"
.endc
.end
