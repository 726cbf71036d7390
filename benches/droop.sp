oshbeam sampler hold droop at the slowest clock

.param v0=0.5
.param unit=0.01

* Supplies
vcc vcc 0 {vdd}
vlv vdd_lv 0 {vdd_lv}

* Detector stand-in, 5 kohm output, one code every 400 ns (10 MHz, four cycles)
vdet det 0 pwl(0 0.3 20n 0.3 20.2n {v0} 400n {v0} 400.2n {v0+unit} 800n {v0+unit} 800.2n {v0}
+ 1200n {v0} 1200.2n {v0+unit} 1600n {v0+unit} 1600.2n {v0+4*unit} 2000n {v0+4*unit} 2000.2n {v0+9*unit}
+ 2400n {v0+9*unit} 2400.2n {v0+36*unit} 2800n {v0+36*unit} 2800.2n {v0+unit} 3200n {v0+unit} 3200.2n {v0})
rdet det in 5k

* Control phases from the sequencer, 100 ohm drivers with 200 ps edges
vzero zero_drv 0 pwl(0 {vdd_lv} 299.8n {vdd_lv} 300n 0)
vone one_drv 0 pwl(0 {vdd_lv} 799.8n {vdd_lv} 800n 0)
vshare share_drv 0 pwl(0 0 899.8n 0 900n {vdd_lv})
rzero zero_drv track_zero 100
rone one_drv track_one 100
rshare share_drv share 100

xdut in thr track_zero track_one share vcc vdd_lv 0 sampler

* Comparator input device, source near its operating point
vsrc cmp_source 0 {vdd_lv - 0.3}
xcmp_load 0 thr cmp_source vdd_lv sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.option method=gear reltol=1e-4
.tran 0.1n 4800n 0 2n

.control
let v0 = 0.5
let unit = 0.01
run
meas tran q_in integ i(vdet) from=20n to=60n
meas tran v_in40 find v(in) at=40n
meas tran v_thr40 find v(thr) at=40n
meas tran v_zero find v(thr) at=390n
meas tran v_start find v(thr) at=1100n
meas tran v_end find v(thr) at=4800n
let cin_ff = -q_in / (v0 - 0.3) * 1e15
let settle_mv = abs(v_thr40 - v0) * 1000
let injection_mv = (v_zero - v0) * 1000
let residual_mv = (v_start - v_zero - unit / 4) * 1000
let droop_mv = abs(v_start - v_end) * 1000
echo "cin_ff = $&cin_ff"
echo "settle_mv = $&settle_mv"
echo "injection_mv = $&injection_mv"
echo "residual_mv = $&residual_mv"
echo "droop_mv = $&droop_mv"
.endc
.end
