oshbeam supply power at maximum magnitude
.include $ROOT/circuits/oshbeam.sp
.include $ROOT/benches/dut.inc
.include $ROOT/benches/mission.inc
.include $ROOT/benches/signs.inc

rsource rfin 0 50
rloadp outp 0 50
rloadn outn 0 50

* Take the idle current from a transient, because a failed operating point
* would pass silently into the transient's own start.
.option method=gear
.control
tran 5p 2n
meas tran vcc_avg avg i(vcc) from=1n to=2n
meas tran lv_avg avg i(vlv) from=1n to=2n
let supply_mw = -(vcc_avg * @vcc[dc] + lv_avg * @vlv[dc]) * 1000
let vcc_current_ma = -1000 * vcc_avg
let lv_current_ma = -1000 * lv_avg
echo "supply_mw = $&supply_mw"
echo "vcc_current_ma = $&vcc_current_ma"
echo "lv_current_ma = $&lv_current_ma"
.endc
.end
