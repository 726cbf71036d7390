Receive chain bias currents
.include $ROOT/circuits/oshbeam.sp
.include $ROOT/benches/dut.inc
.include $ROOT/benches/mission.inc
.include $ROOT/benches/signs.inc

* ports, 50 ohm each
rport1 rfin 0 50
rport2 outp 0 50
rport3 outn 0 50

.option warn=1
.control
op

* stage currents
let lna_ma = 1000 * @q.xdut.xlna.xq1.qnpn13g2[ic]
let cascode_ma = 2000 * @q.xdut.xcascode.xq2p.qnpn13g2[ic]
let vga_ma = 24000 * @q.xdut.xvga.xc1a.xqa.qnpn13g2[ic]
let buffer_ma = 2000 * @q.xdut.xbuffer.xqfp.qnpn13g2[ic]
let supply_ma = -1000 * i(vcc)
print lna_ma cascode_ma vga_ma buffer_ma supply_ma

* headroom of the stacks
let vce_q1_v = v(xdut.col) - v(xdut.xlna.emit)
let vce_q2_v = v(xdut.xcascode.colp) - v(xdut.xcascode.emitp)
let vce_q3_v = v(xdut.cas_outp) - v(xdut.xcascode.colp)
let vce_qcb_v = v(xdut.xcascode.csink)
let vce_vga_input_v = v(xdut.xvga.xc1a.ca) - v(xdut.xvga.xc1a.ea)
let vce_sink_v = v(xdut.xbuffer.ep) - v(xdut.xbuffer.esp)
print vce_q1_v vce_q2_v vce_q3_v vce_qcb_v vce_vga_input_v vce_sink_v
.endc
.end
