oshbeam receive transient at maximum magnitude
.include $ROOT/circuits/oshbeam.sp
.include $ROOT/benches/dut.inc
.include $ROOT/benches/mission.inc

* -40 dBm available from 50 ohm: 6.32 mV EMF
vrf src 0 dc 0 sin(0 6.325m 35g)
rsource src rfin 50
rloadp outp 0 50
rloadn outn 0 50

* Trapezoidal integration at 0.5 ps, because gear at coarser steps damps the
* 35 GHz tone by several dB through the high-Q windings.
.option warn=1 method=trap
.control
* positive sign
tran 0.5p 1.2n 0 0.5p
.include $ROOT/build/probes/receive.sp
linearize v(outp) v(outn) v(src)
wrdata recv_pos.txt v(outp)-v(outn) v(src)

* negative sign
let high = @vlv[dc]
alter vsgn0 dc = $&high
alter vsgn1 dc = $&high
alter vsgn2 dc = $&high
alter vsgn3 dc = $&high
tran 0.5p 1.2n 0 0.5p
.include $ROOT/build/probes/receive.sp
linearize v(outp) v(outn) v(src)
wrdata recv_neg.txt v(outp)-v(outn) v(src)
.endc
.end
