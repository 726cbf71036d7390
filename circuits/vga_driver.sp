* VGA steering line driver

* One unit: input cells and three lines
* The lines are switched by thick-oxide pmos whose gates swing 0 to VDD_LV. An off
* switch still has at most 0.38 V of gate drive, and the VDD_LV gate drive needs no
* level shifter, whose 1.8 V pull-ups took 1.5 ns at slow_hot.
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
xc_en EN_IN GND cap_cmim w=5u l=5u        $ 38 fF, so the input cell's own edge kicks its light output only 15 mV past the rail
xc_sgn SGN_IN GND cap_cmim w=5u l=5u

* line P, high for EN and not SGN
xp_high_en P EN_N p_mid VCC sg13_hv_pmos w=20u l=0.45u ng=4 as=8.7p ad=3.8p ps=33.48u pd=21.52u        $ two in series
xp_high_sgn p_mid SGN_B HIGH VCC sg13_hv_pmos w=20u l=0.45u ng=4 as=8.7p ad=3.8p ps=33.48u pd=21.52u
xp_low_en P EN_B LOW VCC sg13_hv_pmos w=16u l=0.45u ng=4 as=6.96p ad=3.04p ps=27.48u pd=17.52u        $ 1.16 V of gate drive at slow corners
xp_low_sgn P SGN_N LOW VCC sg13_hv_pmos w=16u l=0.45u ng=4 as=6.96p ad=3.04p ps=27.48u pd=17.52u

* line N, high for EN and SGN
xn_high_en N EN_N n_mid VCC sg13_hv_pmos w=20u l=0.45u ng=4 as=8.7p ad=3.8p ps=33.48u pd=21.52u
xn_high_sgn n_mid SGN_N HIGH VCC sg13_hv_pmos w=20u l=0.45u ng=4 as=8.7p ad=3.8p ps=33.48u pd=21.52u
xn_low_en N EN_B LOW VCC sg13_hv_pmos w=16u l=0.45u ng=4 as=6.96p ad=3.04p ps=27.48u pd=17.52u
xn_low_sgn N SGN_B LOW VCC sg13_hv_pmos w=16u l=0.45u ng=4 as=6.96p ad=3.04p ps=27.48u pd=17.52u

* line D, high for not EN
xd_high D EN_B HIGH VCC sg13_hv_pmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xd_low D EN_N LOW VCC sg13_hv_pmos w=16u l=0.45u ng=4 as=6.96p ad=3.04p ps=27.48u pd=17.52u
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
