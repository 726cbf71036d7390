Back end gain steps at 35 GHz

* T3 and code
.param t3_lp=380p t3_ls=1.3n t3_k=0.40 t3_cp=20f t3_cs=20f t3_cps=6f
.param e0=1 e1=1 e2=1 e3=1 s0=0 s1=0 s2=0 s3=0

* supplies and references
vcc vcc 0 {vdd}
vlv vdd_lv 0 {vdd_lv}
iref_vga vcc iref_vga 100u
iref_buf vcc iref_buf 100u
iref_det vcc iref_det 100u

* balanced source standing in for T2's secondary
vsp sp ct dc 0 ac 0.5
vsn sn ct dc 0 ac 0.5 180
rsp sp inp 10
rsn sn inn 10

* weight inputs
ven0 en0 0 {e0*vdd_lv}
ven1 en1 0 {e1*vdd_lv}
ven2 en2 0 {e2*vdd_lv}
ven3 en3 0 {e3*vdd_lv}
vsg0 sg0 0 {s0*vdd_lv}
vsg1 sg1 0 {s1*vdd_lv}
vsg2 sg2 0 {s2*vdd_lv}
vsg3 sg3 0 {s3*vdd_lv}

xdriver en0 en1 en2 en3 sg0 sg1 sg2 sg3 p1 n1 d1 p2 n2 d2 p3 n3 d3 p6 n6 d6 vcc vdd_lv 0 vga_driver
xvga inp inn ct outp outn vcc 0 iref_vga p1 n1 d1 p2 n2 d2 p3 n3 d3 p6 n6 d6 vga_array
xt3 outp vcc outn sp3 vcc sn3 transformer lp={t3_lp} ls={t3_ls} k={t3_k} cp={t3_cp} cs={t3_cs} cps={t3_cps}
xbuffer sp3 sn3 outp_pin outn_pin vcc 0 iref_buf buffer
xdetector sp3 sn3 det_out det_ref vcc 0 iref_det detector
rlp outp_pin 0 50
rln outn_pin 0 50

.control
* units enabled for magnitudes 1 to 12, weights 1, 2, 3 and 6
set use1 = ( 1 0 0 1 0 0 1 0 0 1 0 1 )
set use2 = ( 0 1 0 0 1 0 0 1 0 0 1 1 )
set use3 = ( 0 0 1 1 1 0 0 0 1 1 1 1 )
set use6 = ( 0 0 0 0 0 1 1 1 1 1 1 1 )

* reference at maximum magnitude
op
ac lin 1 35g 35g
let gain = v(outp_pin)-v(outn_pin)
let gain_db = db(gain)
let gain_ph = 180/pi*cph(gain)
set gmax_db = "$&gain_db"
set gmax_ph = "$&gain_ph"
echo "gmax35_db = $gmax_db"
set error_db = 0
set error_w1_db = 0
set phase_hi = -1000
set phase_lo = 1000

* every signed weight
foreach sign 0 1
  foreach m 1 2 3 4 5 6 7 8 9 10 11 12
    alterparam e0 = $use1[$m]
    alterparam e1 = $use2[$m]
    alterparam e2 = $use3[$m]
    alterparam e3 = $use6[$m]
    alterparam s0 = $sign
    alterparam s1 = $sign
    alterparam s2 = $sign
    alterparam s3 = $sign
    reset
    op
    ac lin 1 35g 35g
    let gain = v(outp_pin)-v(outn_pin)
    let err = db(gain) - $gmax_db - 20*log10($m/12)
    let phase = 180/pi*cph(gain) - $gmax_ph - 180*$sign
    let phase = phase - 360*floor((phase+180)/360)
    echo "code w = $m sign = $sign error_db = $&err phase_deg = $&phase"
    if $m = 1
      let worst = 0.5*($error_w1_db+abs(err)+abs($error_w1_db - abs(err)))
      set error_w1_db = "$&worst"
    else
      let worst = 0.5*($error_db+abs(err)+abs($error_db - abs(err)))
      set error_db = "$&worst"
    end
    let high = 0.5*($phase_hi+phase+abs($phase_hi - phase))
    let low = 0.5*($phase_lo+phase-abs($phase_lo - phase))
    set phase_hi = "$&high"
    set phase_lo = "$&low"
  end
end

* zero code
alterparam e0 = 0
alterparam e1 = 0
alterparam e2 = 0
alterparam e3 = 0
alterparam s0 = 0
alterparam s1 = 0
alterparam s2 = 0
alterparam s3 = 0
reset
op
ac lin 1 35g 35g
let leakage = db(v(outp_pin)-v(outn_pin)) - $gmax_db
let spread = $phase_hi - $phase_lo

* report
echo "error_db = $error_db"
echo "error_w1_db = $error_w1_db"
echo "phase_spread_deg = $&spread"
echo "leakage_db = $&leakage"
.endc
.end
