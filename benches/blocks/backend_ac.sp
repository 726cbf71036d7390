Back end ac transfer and buffer output impedance

* T3 and source
.param t3_lp=380p t3_ls=1.3n t3_k=0.40 t3_cp=20f t3_cs=20f t3_cps=6f
.param ain=1 aout=0 ase=0 rload=50

* supplies, one branch a block
vcc vcc 0 {vdd}
vlv vdd_lv 0 {vdd_lv}
vvga vcc vcc_vga 0
vdrv vcc vcc_drv 0
vbuf vcc vcc_buf 0
vdet vcc vcc_det 0

* references
iref_vga vcc iref_vga 100u
iref_buf vcc iref_buf 100u
iref_det vcc iref_det 100u

* balanced source standing in for T2's secondary
vsp sp ct dc 0 ac {ain/2}
vsn sn ct dc 0 ac {ain/2} 180
rsp sp inp 10
rsn sn inn 10

* maximum magnitude, every unit positive
ven en 0 {vdd_lv}
vsgn sgn 0 0

xdriver en en en en sgn sgn sgn sgn p1 n1 d1 p2 n2 d2 p3 n3 d3 p6 n6 d6 vcc_drv vdd_lv 0 vga_driver
xvga inp inn ct outp outn vcc_vga 0 iref_vga p1 n1 d1 p2 n2 d2 p3 n3 d3 p6 n6 d6 vga_array
xt3 outp vcc_vga outn sp3 vcc_buf sn3 transformer lp={t3_lp} ls={t3_ls} k={t3_k} cp={t3_cp} cs={t3_cs} cps={t3_cps}
xbuffer sp3 sn3 outp_pin outn_pin vcc_buf 0 iref_buf buffer
xdetector sp3 sn3 det_out det_ref vcc_det 0 iref_det detector

* loads and test current
rlp outp_pin 0 {rload}
rln outn_pin 0 {rload}
iop 0 outp_pin dc 0 ac {aout/2}
ion 0 outn_pin dc 0 ac {aout/2} 180
iose 0 outp_pin dc 0 ac {ase}

.control
set wr_singlescale

* check bias currents
op
let i_vga_ma = i(vvga)*1000
let i_driver_ma = i(vdrv)*1000
let i_buffer_ma = i(vbuf)*1000
let i_detector_ma = i(vdet)*1000
let det_out_v = v(det_out)
let det_ref_v = v(det_ref)
let ct_v = v(ct)
print i_vga_ma i_driver_ma i_buffer_ma i_detector_ma det_out_v det_ref_v ct_v

* sweep the transfer
ac lin 149 1g 100g
let g = db(v(outp_pin)-v(outn_pin))
let gsec = db(v(sp3)-v(sn3))
meas ac g26_db find g at=26g
meas ac g30_db find g at=30g
meas ac g35_db find g at=35g
meas ac g40_db find g at=40g
meas ac g43_db find g at=43g
meas ac gsec35_db find gsec at=35g

* output impedance with the outputs open
alterparam ain=0
alterparam aout=1
alterparam rload=1e9
reset
ac lin 199 1g 100g
let zdiff = v(outp_pin)-v(outn_pin)
let rdiff = real(zdiff)
meas ac rout_diff_min_ohm min rdiff from=1g to=100g
alterparam aout=0
alterparam ase=1
reset
ac lin 199 1g 100g
let rse = real(v(outp_pin))
meas ac rout_se_min_ohm min rse from=1g to=100g
.endc
.end
