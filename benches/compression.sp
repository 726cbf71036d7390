oshbeam input 1 dB compression at 35 GHz
.include $ROOT/circuits/oshbeam.sp
.include $ROOT/benches/dut.inc
.include $ROOT/benches/mission.inc
.include $ROOT/benches/signs.inc

* Source EMF from -50 to 0 dBm available in 5 dB steps of 0.8 ns each
* One run steps the amplitude, because a second operating point after altering
* the source does not converge.
vamplitude amplitude 0 pwl(0 0.002 0.80n 0.002 0.81n 0.00355656 1.60n 0.00355656 1.61n 0.00632456 2.40n 0.00632456 2.41n 0.0112468 3.20n 0.0112468 3.21n 0.02 4.00n 0.02 4.01n 0.0355656 4.80n 0.0355656 4.81n 0.0632456 5.60n 0.0632456 5.61n 0.112468 6.40n 0.112468 6.41n 0.2 7.20n 0.2 7.21n 0.355656 8.00n 0.355656 8.01n 0.632456)
bsource src 0 v = v(amplitude) * sin(2 * pi * 35g * time)
rsource src rfin 50
rloadp outp 0 50
rloadn outn 0 50

.option method=trap
.save v(src) v(outp) v(outn)
.control
tran 0.5p 8.8n 0 0.5p
linearize v(outp) v(outn) v(src)
wrdata comp.txt v(outp)-v(outn) v(src)
.endc
.end
