Back end detector readings and headroom

* T3
.param t3_lp=380p t3_ls=1.3n t3_k=0.40 t3_cp=20f t3_cs=20f t3_cps=6f

* supplies and references
vcc vcc 0 {vdd}
vlv vdd_lv 0 {vdd_lv}
iref_vga vcc iref_vga 100u
iref_buf vcc iref_buf 100u
iref_det vcc iref_det 100u

* self-test tone, 20 mV peak differential at the VGA input
vsp sp ct dc 0 sin(0 10m 35g)
vsn sn ct dc 0 sin(0 -10m 35g)
rsp sp inp 10
rsn sn inn 10

* code sequence, 6 ns a code: zero, +1, +2, +3, +6, +3-2-1, zero, +12
ven0 en0 0 pwl(0 {0*vdd_lv} 6n {0*vdd_lv} 6.05n {1*vdd_lv} 12n {1*vdd_lv} 12.05n {0*vdd_lv} 30n {0*vdd_lv} 30.05n {1*vdd_lv} 36n {1*vdd_lv} 36.05n {0*vdd_lv} 42n {0*vdd_lv} 42.05n {1*vdd_lv})
ven1 en1 0 pwl(0 {0*vdd_lv} 12n {0*vdd_lv} 12.05n {1*vdd_lv} 18n {1*vdd_lv} 18.05n {0*vdd_lv} 30n {0*vdd_lv} 30.05n {1*vdd_lv} 36n {1*vdd_lv} 36.05n {0*vdd_lv} 42n {0*vdd_lv} 42.05n {1*vdd_lv})
ven2 en2 0 pwl(0 {0*vdd_lv} 18n {0*vdd_lv} 18.05n {1*vdd_lv} 24n {1*vdd_lv} 24.05n {0*vdd_lv} 30n {0*vdd_lv} 30.05n {1*vdd_lv} 36n {1*vdd_lv} 36.05n {0*vdd_lv} 42n {0*vdd_lv} 42.05n {1*vdd_lv})
ven3 en3 0 pwl(0 {0*vdd_lv} 24n {0*vdd_lv} 24.05n {1*vdd_lv} 30n {1*vdd_lv} 30.05n {0*vdd_lv} 42n {0*vdd_lv} 42.05n {1*vdd_lv})
vsg0 sg0 0 pwl(0 {0*vdd_lv} 30n {0*vdd_lv} 30.05n {1*vdd_lv} 36n {1*vdd_lv} 36.05n {0*vdd_lv})
vsg1 sg1 0 pwl(0 {0*vdd_lv} 30n {0*vdd_lv} 30.05n {1*vdd_lv} 36n {1*vdd_lv} 36.05n {0*vdd_lv})
vsg2 sg2 0 pwl(0 {0*vdd_lv})
vsg3 sg3 0 pwl(0 {0*vdd_lv})

xdriver en0 en1 en2 en3 sg0 sg1 sg2 sg3 p1 n1 d1 p2 n2 d2 p3 n3 d3 p6 n6 d6 vcc vdd_lv 0 vga_driver
xvga inp inn ct outp outn vcc 0 iref_vga p1 n1 d1 p2 n2 d2 p3 n3 d3 p6 n6 d6 vga_array
xt3 outp vcc outn sp3 vcc sn3 transformer lp={t3_lp} ls={t3_ls} k={t3_k} cp={t3_cp} cs={t3_cs} cps={t3_cps}
xbuffer sp3 sn3 outp_pin outn_pin vcc 0 iref_buf buffer
xdetector sp3 sn3 det_out det_ref vcc 0 iref_det detector

* outputs open as on a dc tester, sampler load on the detector
rlp outp_pin 0 1g
rln outn_pin 0 1g
csout det_out 0 0.5p
csref det_ref 0 0.5p

.option warn=1
.save v(det_out) v(det_ref) v(outp) v(outn) v(vcc) v(sp3) v(sn3) v(xvga.xc6a.ca) v(xvga.xc6a.cb) v(xvga.xc6a.ea) v(xbuffer.ep) v(xbuffer.en) v(xbuffer.esp)

.control
tran 1p 48n 0 1p

* average reading at the end of each code
let d = v(det_out)-v(det_ref)
meas tran r0 avg d from=5n to=6n
meas tran r1 avg d from=11n to=12n
meas tran r2 avg d from=17n to=18n
meas tran r3 avg d from=23n to=24n
meas tran r6 avg d from=29n to=30n
meas tran rnull avg d from=35n to=36n
meas tran rzero avg d from=41n to=42n
meas tran out_min_v min v(det_out) from=1n to=48n
meas tran out_max_v max v(det_out) from=1n to=48n
let unit1_mv = 1000*(r1-r0)
let unit2_mv = 1000*(r2-r0)
let unit3_mv = 1000*(r3-r0)
let unit6_mv = 1000*(r6-r0)
let null_mv = 1000*(rnull-r0)
let zero_again_mv = 1000*(rzero-r0)

* settling of the +1 code and of the return to zero
let t = time
let miss1 = (t gt 6n) * (t lt 12n) * (abs(d-r1) gt 0.05*abs(r1-r0))
let settle_unit1_ns = 1e9*(vecmax(miss1*t)-6n)
let miss0 = (t gt 36n) * (t lt 42n) * (abs(d-rzero) gt 0.05*abs(r6-r0))
let settle_zero_ns = 1e9*(vecmax(miss0*t)-36n)

* largest collector-emitter voltage
let vce_steer = vecmax(v(vcc)-v(xvga.xc6a.ca))
let vce_steer_p = vecmax(v(outp)-v(xvga.xc6a.ca))
let vce_steer_n = vecmax(v(outn)-v(xvga.xc6a.ca))
let vce_input = vecmax(v(xvga.xc6a.ca)-v(xvga.xc6a.ea))
let vce_follower = vecmax(v(vcc)-v(xbuffer.ep))
let vce_sink = vecmax(v(xbuffer.ep)-v(xbuffer.esp))
let vce_detector = vecmax(v(det_out))
let vce_max_v = vecmax(vce_steer) 
let vce_max_v = 0.5*(vce_max_v+vce_steer_p+abs(vce_max_v-vce_steer_p))
let vce_max_v = 0.5*(vce_max_v+vce_steer_n+abs(vce_max_v-vce_steer_n))
let vce_max_v = 0.5*(vce_max_v+vce_input+abs(vce_max_v-vce_input))
let vce_max_v = 0.5*(vce_max_v+vce_follower+abs(vce_max_v-vce_follower))
let vce_max_v = 0.5*(vce_max_v+vce_sink+abs(vce_max_v-vce_sink))
let vce_max_v = 0.5*(vce_max_v+vce_detector+abs(vce_max_v-vce_detector))
let sec_peak_v = vecmax(abs(v(sp3)-v(sn3)))

print unit1_mv unit2_mv unit3_mv unit6_mv null_mv zero_again_mv settle_unit1_ns settle_zero_ns
print vce_steer vce_steer_p vce_steer_n vce_input vce_follower vce_sink vce_detector vce_max_v sec_peak_v
.endc
.end
