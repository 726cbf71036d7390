Front end operating point, match and transfer

* supplies and references
vcc vcc 0 {vdd}
vcc1 vcc vcc1 0
vcc2 vcc vcc2 0
iref1 vcc iref1 100u
iref2 vcc iref2 100u

* source and pad
vsrc src 0 dc 0 ac 1
rsrc src rfin 50
xpad rfin 0 cparasitic c=35f

* tone switch in mission mode, TONE terminated
vdd_lv vdd_lv 0 {vdd_lv}
vtone_on tone_on 0 0
rtone tone 0 50
xtone tone base tone_on vdd_lv 0 tone_switch

* front end
xlna1 rfin base col feed vcc1 0 iref1 lna_input
xt1 col feed t1c inp ct inn transformer lp=570p ls=985p k=0.68 cp=10f cs=10f cps=4f
xlna2 inp inn ct outp outn vcc2 0 iref2 lna_cascode
xt2 outp vcc2 outn vinp vct vinn transformer lp=640p ls=555p k=0.32 cp=10f cs=10f cps=4f

* Name the inductor cell here so that it is netlisted for the blocks that use it.
xlkeep 0 0 inductor l=10p

* VGA stand-in with its centre tap
vvct vct 0 1.15
.include $ROOT/benches/blocks/frontend_vga_load.sp

.option warn=1
.control
set num_threads=1

* operating point
op
let ic_q1_ma = 1e3*@q.xlna1.xq1.qnpn13g2[ic]
let vce_q1_v = v(col) - v(xlna1.emit)
let vce_q2_v = v(xlna2.colp) - v(xlna2.emitp)
let vce_q3_v = v(outp) - v(xlna2.colp)
let i_lna_input_ma = 1e3*i(vcc1)
let i_lna_cascode_ma = 1e3*i(vcc2)
let v_ct_v = v(ct)
print ic_q1_ma vce_q1_v vce_q2_v vce_q3_v i_lna_input_ma i_lna_cascode_ma v_ct_v

* match and transfer, 0.25 GHz steps
ac lin 69 26g 43g
let s11 = db(2*v(rfin) - 1)
let gfe = db(v(vinp) - v(vinn))
let s11_max_db = vecmax(s11)
let gfe_max_db = vecmax(gfe)
let gfe_min_db = vecmin(gfe)
let gfe_ripple_db = gfe_max_db - gfe_min_db
let gfe_26g_db = gfe[0]
let gfe_30g_db = gfe[16]
let gfe_35g_db = gfe[36]
let gfe_40g_db = gfe[56]
let gfe_43g_db = gfe[68]
print s11_max_db gfe_26g_db gfe_30g_db gfe_35g_db gfe_40g_db gfe_43g_db gfe_min_db gfe_ripple_db
.endc
.end
