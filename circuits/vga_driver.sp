* VGA steering line driver

* Decoding level shifter and line switch pair
* The line goes to HIGH when SET and SET2 are both high, and to LOW when CLEAR or CLEAR2 is.
.subckt vga_line SET SET2 CLEAR CLEAR2 LINE HIGH LOW VCC GND

* decoding shifter
* The decode sits on the thick-oxide side, because a stacked thin-oxide gate let its
* inner node fall 0.3 V below ground when both inputs fell together.
xmset QB SET stack GND sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u      $ stacked pair, twice the width
xmset2 stack SET2 GND GND sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmclear Q CLEAR GND GND sg13_hv_nmos w=5u l=0.45u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u      $ outruns the pmos with 0.95 V of gate drive
xmclear2 Q CLEAR2 GND GND sg13_hv_nmos w=5u l=0.45u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
xmp1 QB Q VCC VCC sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp2 Q QB VCC VCC sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* switch gate drivers
* Each switch gate follows the shifter side that falls fast when that switch must
* open, so a switch opens before the other one closes and HIGH is never shorted to LOW.
xmgh_n GATE_HIGH Q GND GND sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmgh_p GATE_HIGH Q VCC VCC sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmgl_n GATE_LOW QB GND GND sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmgl_p GATE_LOW QB VCC VCC sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* line switches
xmhigh LINE GATE_HIGH HIGH VCC sg13_hv_pmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmlow LINE GATE_LOW LOW VCC sg13_hv_pmos w=16u l=0.45u ng=4 as=6.96p ad=3.04p ps=27.48u pd=17.52u   $ only 1.16 V of gate drive at slow corners
.ends vga_line

* One unit: input cells and three decoding lines
.subckt vga_unit EN SGN P N D HIGH LOW VCC VDD_LV GND

* input cells
* Each pin sees one small cell, because a larger input cell's Miller current lifted
* the pin 6 mV above VDD_LV through a 75 ohm source at fast_cold.
xpin_en EN_IN EN VDD_LV GND sg13g2_buf_1
xpin_sgn SGN_IN SGN VDD_LV GND sg13g2_buf_1
xbuf_en EN_B EN_IN VDD_LV GND sg13g2_buf_2
xbuf_sgn SGN_B SGN_IN VDD_LV GND sg13g2_buf_2
xinv_en EN_N EN_IN VDD_LV GND sg13g2_inv_2
xinv_sgn SGN_N SGN_IN VDD_LV GND sg13g2_inv_2

* lines, P for EN and not SGN, N for EN and SGN, D for not EN
xline_p EN_B SGN_N EN_N SGN_B P HIGH LOW VCC GND vga_line
xline_n EN_B SGN_B EN_N SGN_N N HIGH LOW VCC GND vga_line
xline_d EN_N VDD_LV EN_B GND D HIGH LOW VCC GND vga_line
.ends vga_unit

.subckt vga_driver EN0 EN1 EN2 EN3 SGN0 SGN1 SGN2 SGN3 P1 N1 D1 P2 N2 D2 P3 N3 D3 P6 N6 D6 VCC VDD_LV GND

* level divider
* HIGH and LOW are ratios of VCC, so they track it within 15 mV of VCC - 0.25 V and VCC - 0.55 V.
xrtop VCC HIGH GND rppd w=4u l=4.5u      $ 0.8 mA, 0.25 V
xrmid HIGH LOW GND rppd w=4u l=5.5u      $ 0.3 V
xrbot LOW GND GND rppd w=4u l=23.6u      $ 1.25 V
xchigh HIGH GND cap_cmim w=40u l=40u
xclow LOW GND cap_cmim w=40u l=40u
xcspan HIGH LOW cap_cmim w=60u l=60u     $ a code change moves charge from HIGH to LOW

* units 1, 2, 3 and 6
xunit1 EN0 SGN0 P1 N1 D1 HIGH LOW VCC VDD_LV GND vga_unit
xunit2 EN1 SGN1 P2 N2 D2 HIGH LOW VCC VDD_LV GND vga_unit
xunit3 EN2 SGN2 P3 N3 D3 HIGH LOW VCC VDD_LV GND vga_unit
xunit6 EN3 SGN3 P6 N6 D6 HIGH LOW VCC VDD_LV GND vga_unit
.ends vga_driver
