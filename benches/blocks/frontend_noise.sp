Front end noise figure

* supplies and references
vcc vcc 0 {vdd}
vcc1 vcc vcc1 0
vcc2 vcc vcc2 0
iref1 vcc iref1 100u
iref2 vcc iref2 100u

* source and pad
vsrc src 0 dc 0 ac 1
* Hold the source resistor at 290 K whatever the corner.
rsrc src rfin 50 temp=16.85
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
op

* band, 0.5 GHz steps
noise v(vinp,vinn) vsrc lin 35 26g 43g
setplot noise1
let nf = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
let nf_max_db = vecmax(nf)
let nf_26g_db = nf[0]
let nf_43g_db = nf[34]
print nf_max_db nf_26g_db nf_43g_db

* contributions at 35 GHz, in percent of the input-referred noise
noise v(vinp,vinn) vsrc lin 1 35g 35g 1
setplot noise3
let gain2 = (onoise_spectrum/inoise_spectrum)^2
let total = inoise_spectrum^2
let nf_35g_db = 10*log10(total/(4*1.380649e-23*290*50))
let source_pct = 100*onoise_rsrc^2/gain2/total
let q1_pct = 100*onoise_q.xlna1.xq1.qnpn13g2^2/gain2/total
let lb_pct = 100*onoise_r.xlna1.xlb.r1^2/gain2/total
let le_pct = 100*onoise_r.xlna1.xle.r1^2/gain2/total
let rbias_pct = 100*onoise_n.xlna1.xrbias.nr1^2/gain2/total
let t1_pct = 100*(onoise_r.xt1.rp1^2 + onoise_r.xt1.rp2^2 + onoise_r.xt1.rs1^2 + onoise_r.xt1.rs2^2)/gain2/total
let pair_pct = 100*(onoise_q.xlna2.xq2p.qnpn13g2^2 + onoise_q.xlna2.xq2n.qnpn13g2^2)/gain2/total
let cascode_pct = 100*(onoise_q.xlna2.xq3p.qnpn13g2^2 + onoise_q.xlna2.xq3n.qnpn13g2^2)/gain2/total
let damping_pct = 100*(onoise_n.xlna2.xrdp.nr1^2 + onoise_n.xlna2.xrdn.nr1^2)/gain2/total
print nf_35g_db source_pct q1_pct lb_pct le_pct rbias_pct t1_pct pair_pct cascode_pct damping_pct
.endc
.end
