oshbeam receive transient at maximum magnitude
.include $ROOT/circuits/oshbeam.sp
.include $ROOT/benches/dut.inc
.include $ROOT/benches/mission.inc

* -40 dBm available from 50 ohm: 6.32 mV EMF
vrf src 0 dc 0 sin(0 6.325m 35g)
rsource src rfin 50
rloadp outp 0 50
rloadn outn 0 50

* Both signs in one run: the sign bits rise at 1.2 ns, as a new weight would.
* A second operating point after altering the sign sources does not converge.
* The steering driver's level shifters take over 1 ns to switch at slow_hot, so
* the run goes on 3.8 ns past the weight change.
.param switch=1.2n
vsign sign_drive 0 pwl(0 0 {switch} 0 {switch+50p} {vdd_lv})
rsign0 sign_drive sgn0 100
rsign1 sign_drive sgn1 100
rsign2 sign_drive sgn2 100
rsign3 sign_drive sgn3 100

* Trapezoidal integration at 0.5 ps, because gear at coarser steps damps the
* 35 GHz tone by several dB through the high-Q windings.
.option warn=1 method=trap
.control
tran 0.5p 5n 0 0.5p
.include $ROOT/build/probes/receive.sp
linearize v(outp) v(outn) v(src) v(sign_drive)
wrdata recv.txt v(outp)-v(outn) v(src) v(sign_drive)
.endc
.end
