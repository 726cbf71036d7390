* Three-coupling test chain
.subckt oshbeam IN OUTP OUTN VCC GND

* first stage, primary tapped at one end
xstage1 IN col feed VCC GND stage_se
xt1 col feed open1 a_p a_ct a_n transformer lp=1n
+ ls=0.8n k=0.6     $ secondary differential

* second stage, default secondary
xstage2 a_p a_n a_ct b_p b_n VCC GND stage_diff
xt2 b_p VCC b_n c_p c_ct c_n transformer lp=1.2n k=0.45 ; ls from the default
xbias c_p c_n c_ct VCC GND bias

* output coupling
xstage3 c_p c_n d_p d_n VCC GND stage_diff
XT3 D_P VCC D_N OUTP VCC OUTN TRANSFORMER LP=250P LS=1.1N K=0.35 CPS=3F
.ends oshbeam
