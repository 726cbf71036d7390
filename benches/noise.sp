oshbeam noise figure at maximum magnitude
.include $ROOT/circuits/oshbeam.sp
.include $ROOT/benches/dut.inc
.include $ROOT/benches/mission.inc
.include $ROOT/benches/signs.inc

* The source resistor is noiseless and the post-processing adds 4kT0R at 290 K,
* because the instance temperature of an ngspice resistor acts as an offset here.
vrf src 0 dc 0 ac 1
rsource src rfin 50 noisy=0
rloadp outp 0 50 noisy=0
rloadn outn 0 50 noisy=0

.control
set sqrnoise
noise v(outp,outn) vrf lin 35 26g 43g
setplot noise1
wrdata noise_in.txt inoise_spectrum
noise v(outp,outn) vrf lin 1 35g 35g 1
setplot noise3
set filetype=ascii
write noise_35g.raw
.endc
.end
