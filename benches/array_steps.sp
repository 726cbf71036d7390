oshbeam VGA array gain steps at 35 GHz, array alone
.include $ROOT/circuits/ptat_reference.sp
.include $ROOT/circuits/vga_bias.sp
.include $ROOT/circuits/buffer.sp
.include $ROOT/circuits/detector.sp
.include $ROOT/circuits/detector_amp.sp
.include $ROOT/circuits/inductor.sp

* supplies and references
vcc vcc_pin 0 {vdd}
rvcc vcc_pin vcc 0.2
iref_vga vcc iref_vga 100u
iref_buf vcc iref_buf 100u
iref_det vcc iref_det 100u

* cascode output into T2
* The cascode is a differential current source behind its own 192 ohm damping resistors.
iin t2_pn t2_pp dc 0 ac 1m
rdamp_p vcc t2_pp 192
rdamp_n vcc t2_pn 192
xt2 t2_pp vcc t2_pn t2_sp t2_ct t2_sn transformer lp=1.2n ls=280p k=0.48 cp=10f cs=10f cps=4f

* array with its bias, as in the chain
xwire_vga_p t2_sp vga_inp wire
xwire_vga_n t2_sn vga_inn wire
xvga_bias vga_inp vga_inn t2_ct vcc 0 iref_vga vga_bias
xvga vga_inp vga_inn vga_outp vga_outn vcc 0
+ p1 n1 d1 p2 n2 d2 p3 n3 d3 p6 n6 d6 vga_array

* steering lines at the driver's levels, all units off
vp1 p1 0 {vdd - 0.55}
vn1 n1 0 {vdd - 0.55}
vd1 d1 0 {vdd - 0.25}
vp2 p2 0 {vdd - 0.55}
vn2 n2 0 {vdd - 0.55}
vd2 d2 0 {vdd - 0.25}
vp3 p3 0 {vdd - 0.55}
vn3 n3 0 {vdd - 0.55}
vd3 d3 0 {vdd - 0.25}
vp6 p6 0 {vdd - 0.55}
vn6 n6 0 {vdd - 0.55}
vd6 d6 0 {vdd - 0.25}

* T3, output buffer and detector
xwire_t3_p vga_outp t3_pp wire
xwire_t3_n vga_outn t3_pn wire
xt3 t3_pp vcc t3_pn t3_sp vcc t3_sn transformer lp=280p ls=1.28n k=0.34 cp=20f cs=20f cps=6f
xwire_buf_p t3_sp buf_inp wire
xwire_buf_n t3_sn buf_inn wire
xbuffer buf_inp buf_inn outp outn vcc 0 iref_buf buffer
rloadp outp 0 50
rloadn outn 0 50
xwire_det_p t3_sp det_inp wire c=2f
xwire_det_n t3_sn det_inn wire c=2f
* detector in mission mode, preamplifier off and storage reset
vlv vdd_lv 0 {vdd_lv}
vtone_on tone_on 0 0
vdetector_zero detector_zero 0 {vdd_lv}
xdetector det_inp det_inn det det_ref vcc vdd_lv 0 iref_det tone_on detector_zero detector

.control
* unit enables for |w| = 1 to 12: unit 1, 2, 3 and 6
compose enable1 values 1 0 0 1 0 0 1 0 0 1 0 1
compose enable2 values 0 1 0 0 1 0 0 1 0 0 1 1
compose enable3 values 0 0 1 1 1 0 0 0 1 1 1 1
compose enable6 values 0 0 0 0 0 1 1 1 1 1 1 1
let high = @vcc[dc] - 0.25
let low = @vcc[dc] - 0.55
let swing = high - low
echo > steps.txt

* step through both signs and every magnitude
let negative = 0
while negative < 2
  let index = 0
  while index < 12
    let on = enable1[index]
    let level = low + swing * on * (1 - negative)
    alter vp1 dc = $&level
    let level = low + swing * on * negative
    alter vn1 dc = $&level
    let level = low + swing * (1 - on)
    alter vd1 dc = $&level
    let on = enable2[index]
    let level = low + swing * on * (1 - negative)
    alter vp2 dc = $&level
    let level = low + swing * on * negative
    alter vn2 dc = $&level
    let level = low + swing * (1 - on)
    alter vd2 dc = $&level
    let on = enable3[index]
    let level = low + swing * on * (1 - negative)
    alter vp3 dc = $&level
    let level = low + swing * on * negative
    alter vn3 dc = $&level
    let level = low + swing * (1 - on)
    alter vd3 dc = $&level
    let on = enable6[index]
    let level = low + swing * on * (1 - negative)
    alter vp6 dc = $&level
    let level = low + swing * on * negative
    alter vn6 dc = $&level
    let level = low + swing * (1 - on)
    alter vd6 dc = $&level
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
