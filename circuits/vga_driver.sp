* VGA steering line driver

* Level shifter and line switch pair
* Q follows IN at VCC level. The line goes to HIGH when IN is asserted and to LOW otherwise.
.subckt vga_line IN LINE HIGH LOW VCC VDD_LV GND

* complement at 1.2 V
xinv INB IN VDD_LV GND sg13g2_inv_1

* cross-coupled shifter
xmn1 QB IN GND GND sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ wide to overpower the pmos at 1.08 V gate drive
xmn2 Q INB GND GND sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp1 QB Q VCC VCC sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp2 Q QB VCC VCC sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* line switches
xmhigh LINE QB HIGH VCC sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ base current of unit 6 drops 15 mV across it
xmlow LINE Q LOW VCC sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends vga_line

* One unit: buffered inputs, one-hot decode, three lines
.subckt vga_unit EN SGN P N D HIGH LOW VCC VDD_LV GND

* input buffers
xbuf_en EN_B EN VDD_LV GND sg13g2_buf_1
xbuf_sgn SGN_B SGN VDD_LV GND sg13g2_buf_1

* decode
xinv_sgn SGN_N SGN_B VDD_LV GND sg13g2_inv_1
xinv_en EN_N EN_B VDD_LV GND sg13g2_inv_1
xand_p SEL_P EN_B SGN_N VDD_LV GND sg13g2_and2_1
xand_n SEL_N EN_B SGN_B VDD_LV GND sg13g2_and2_1

* lines
xline_p SEL_P P HIGH LOW VCC VDD_LV GND vga_line
xline_n SEL_N N HIGH LOW VCC VDD_LV GND vga_line
xline_d EN_N D HIGH LOW VCC VDD_LV GND vga_line
.ends vga_unit

.subckt vga_driver EN0 EN1 EN2 EN3 SGN0 SGN1 SGN2 SGN3 P1 N1 D1 P2 N2 D2 P3 N3 D3 P6 N6 D6 VCC VDD_LV GND

* level divider
* HIGH and LOW are ratios of VCC, so they track it within 15 mV of VCC - 0.25 V and VCC - 0.55 V.
xrtop VCC HIGH GND rppd w=4u l=4.5u      $ 0.8 mA, 0.25 V
xrmid HIGH LOW GND rppd w=4u l=5.5u      $ 0.3 V
xrbot LOW GND GND rppd w=4u l=23.6u      $ 1.25 V
xchigh HIGH GND cap_cmim w=40u l=40u     $ 2.4 pF reservoir for a code change
xclow LOW GND cap_cmim w=40u l=40u

* units 1, 2, 3 and 6
xunit1 EN0 SGN0 P1 N1 D1 HIGH LOW VCC VDD_LV GND vga_unit
xunit2 EN1 SGN1 P2 N2 D2 HIGH LOW VCC VDD_LV GND vga_unit
xunit3 EN2 SGN2 P3 N3 D3 HIGH LOW VCC VDD_LV GND vga_unit
xunit6 EN3 SGN3 P6 N6 D6 HIGH LOW VCC VDD_LV GND vga_unit
.ends vga_driver
