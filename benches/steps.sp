oshbeam gain steps at 35 GHz
.include $ROOT/circuits/oshbeam.sp
.include $ROOT/benches/dut.inc
.include $ROOT/benches/mission.inc
.include $ROOT/benches/signs.inc

vrf src 0 dc 0 ac 1
rsource src rfin 50
rloadp outp 0 50
rloadn outn 0 50

* Every code has an operating point of its own. The direct Newton step does not
* converge on the whole chip, and dynamic gmin stepping does: start there, a sixth
* less time a run.
.option noopiter

.control
* unit enables for |w| = 1 to 12: unit 1, 2, 3 and 6
compose enable1 values 1 0 0 1 0 0 1 0 0 1 0 1
compose enable2 values 0 1 0 0 1 0 0 1 0 0 1 1
compose enable3 values 0 0 1 1 1 0 0 0 1 1 1 1
compose enable6 values 0 0 0 0 0 1 1 1 1 1 1 1
let high = @vlv[dc]
echo > steps.txt

* step through both signs and every magnitude
let negative = 0
while negative < 2
  let level = negative * high
  alter vsgn0 dc = $&level
  alter vsgn1 dc = $&level
  alter vsgn2 dc = $&level
  alter vsgn3 dc = $&level
  let index = 0
  while index < 12
    let level = enable1[index] * high
    alter ven0 dc = $&level
    let level = enable2[index] * high
    alter ven1 dc = $&level
    let level = enable3[index] * high
    alter ven2 dc = $&level
    let level = enable6[index] * high
    alter ven3 dc = $&level
    ac lin 1 35g 35g
    let gain = v(outp) - v(outn)
    let gain_re = real(gain)
    let gain_im = imag(gain)
    let weight = (index + 1) * (1 - 2 * negative)
    echo "$&weight $&gain_re $&gain_im" >> steps.txt
    let index = index + 1
  end
  let negative = negative + 1
end
.endc
.end
