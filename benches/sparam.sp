oshbeam S-parameters at maximum magnitude
.include $ROOT/circuits/oshbeam.sp
.include $ROOT/benches/dut.inc
.include $ROOT/benches/mission.inc
.include $ROOT/benches/signs.inc

* ports, 50 ohm each
vport1 src1 0 dc 0 ac 1
rport1 src1 rfin 50
vport2 src2 0 dc 0 ac 0
rport2 src2 outp 50
vport3 src3 0 dc 0 ac 0
rport3 src3 outn 50

.option warn=1
.control
* check the bias with the ports attached
op
let q1_ic_ma = 1000 * @q.xdut.xlna.xq1.qnpn13g2[ic]
echo "q1_ic_ma = $&q1_ic_ma"
let supply_ma = -1000 * i(vcc)
echo "supply_ma = $&supply_ma"

* excite each port in turn
ac lin 199 1g 100g
wrdata sp_port1.txt v(rfin) v(outp) v(outn)
alter vport1 ac = 0
alter vport2 ac = 1
ac lin 199 1g 100g
wrdata sp_port2.txt v(rfin) v(outp) v(outn)
alter vport2 ac = 0
alter vport3 ac = 1
ac lin 199 1g 100g
wrdata sp_port3.txt v(rfin) v(outp) v(outn)
.endc
.end
