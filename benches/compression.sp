oshbeam input 1 dB compression at 35 GHz
.include $ROOT/circuits/oshbeam.sp
.include $ROOT/benches/dut.inc
.include $ROOT/benches/mission.inc
.include $ROOT/benches/signs.inc

vrf src 0 dc 0 sin(0 6.325m 35g)
rsource src rfin 50
rloadp outp 0 50
rloadn outn 0 50

.option method=trap
.save v(src) v(outp) v(outn)
.control
* available power from -50 to 0 dBm in 5 dB steps
let level = 0
while level < 11
  let dbm = -50 + 5 * level
  let emf = sqrt(0.4 * 10^(dbm / 10))
  alter @vrf[sin] = [ 0 $&emf 35g ]
  tran 0.5p 1n 0 0.5p
  linearize v(outp) v(outn) v(src)
  set index = $&level
  wrdata comp_{$index}.txt v(outp)-v(outn) v(src)
  let level = level + 1
end
.endc
.end
