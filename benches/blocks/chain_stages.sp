Receive chain stage by stage at maximum magnitude
.include $ROOT/circuits/oshbeam.sp
.include $ROOT/benches/dut.inc
.include $ROOT/benches/mission.inc
.include $ROOT/benches/signs.inc

* ports, 50 ohm each, source EMF of 1 V
vport1 src1 0 dc 0 ac 1
rport1 src1 rfin 50
rport2 outp 0 50
rport3 outn 0 50

.option warn=1
.control

* operating point and block currents
op
let q1_ic_ma = 1000 * @q.xdut.xlna.xq1.qnpn13g2[ic]
let q2_ic_ma = 1000 * @q.xdut.xcascode.xq2p.qnpn13g2[ic]
let supply_ma = -1000 * i(vcc)
let vce_q1_v = v(xdut.col) - v(xdut.xlna.emit)
let vce_q2_v = v(xdut.xcascode.colp) - v(xdut.xcascode.emitp)
let vce_q3_v = v(xdut.cas_outp) - v(xdut.xcascode.colp)
let vga_ct_v = v(xdut.t2_ct)
let cas_ct_v = v(xdut.t1_ct)
print q1_ic_ma q2_ic_ma supply_ma vce_q1_v vce_q2_v vce_q3_v vga_ct_v cas_ct_v

* stage voltages against the source EMF, 1 GHz steps
ac lin 18 26g 43g
let g_col = db(v(xdut.col))
let g_t1 = db(v(xdut.cas_inp) - v(xdut.cas_inn))
let g_cas = db(v(xdut.cas_outp) - v(xdut.cas_outn))
let g_fe = db(v(xdut.vga_inp) - v(xdut.vga_inn))
let g_vga = db(v(xdut.vga_outp) - v(xdut.vga_outn))
let g_t3 = db(v(xdut.buf_inp) - v(xdut.buf_inn))
let s21 = db(v(outp) - v(outn)) + 3.0103
let s11 = db(2 * v(rfin) - 1)
let frequency_ghz = frequency / 1e9
print frequency_ghz g_col g_t1 g_cas g_fe g_vga g_t3 s21 s11
let s21_min_db = vecmin(s21)
let s21_max_db = vecmax(s21)
let s21_ripple_db = s21_max_db - s21_min_db
let s11_max_db = vecmax(s11)
print s21_min_db s21_max_db s21_ripple_db s11_max_db
.endc
.end
