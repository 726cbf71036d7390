Comparator offset after autozero

* Supplies and reference
vlv vdd_lv 0 {vdd_lv}
vcc vcc 0 {vdd}
iref vcc iref 100u

* Inputs at the detector level through 5 kohm, the threshold side on its hold capacitance
* The positive input ramps 3 mV in 300 ns after autozero, 0.05 mV for each latch cycle
vinp inp_src 0 pwl(0 0.5 40n 0.4985 340n 0.5015)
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
save inp inn out latch inp_src
run

* Find the first decision above and the input difference it was taken on
meas tran flip_time when v(out)=0.6 rise=1 from=40n
meas tran difference find v(inp_src) at=$&flip_time
let offset_mv = (difference - 0.5) * 1000 - 0.025
echo "offset_mv = $&offset_mv"
.endc
.end
