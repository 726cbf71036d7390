* Pin-switched test capacitor
.subckt tone_switch TONE OUT TONE_ON VDD_LV GND

* Control buffers
xbuf_on tone_on_lv TONE_ON VDD_LV GND sg13g2_buf_1
xbuf_drive_on drive_on tone_on_lv VDD_LV GND sg13g2_buf_4
xinv_drive_off drive_off tone_on_lv VDD_LV GND sg13g2_inv_4

* Hold the gates still at 35 GHz
* Without the capacitors the gates ride the tone through the series devices by 0.14 V and reach 1.37 V across the pmos
* The dividers set the gate levels 1% inside the rails, so the remaining ripple stays within 1.32 V at the fast corners
xr_drive_on drive_on gate_on GND rppd w=0.5u l=2u        $ 1 kohm, 0.6 ns with the hold capacitor
xr_drive_off drive_off gate_off GND rppd w=0.5u l=2u
xr_up_on VDD_LV gate_on GND rhigh w=0.5u l=37u        $ 100 kohm each way
xr_down_on gate_on GND GND rhigh w=0.5u l=37u
xr_up_off VDD_LV gate_off GND rhigh w=0.5u l=37u
xr_down_off gate_off GND GND rhigh w=0.5u l=37u
xc_hold_on gate_on GND cap_cmim w=20u l=20u        $ 600 fF, 50 times the series gate capacitance
xc_hold_off gate_off GND cap_cmim w=20u l=20u

* 50 ohm termination, holds 0 dBm near 0.32 V peak
xr_term TONE GND GND rppd w=10u l=1.75u

* DC block, 200 fF is about 23 ohm at 35 GHz
xc_block TONE switch cap_cmim w=11.5u l=11.5u

* Bias the switch node at 0.35 V instead of VDD_LV/2
* The low level gives the nmos shunt 0.85 V of drive against the bias node, and the tone still stays above ground
xr_bias_top VDD_LV mid GND rhigh w=0.5u l=53u        $ 0.35 V from 1.2 V
xr_bias_bottom mid GND GND rhigh w=0.5u l=22u
xc_mid mid GND cap_cmim w=20u l=20u        $ 600 fF, 8 ohm at 35 GHz for the shunt return
xr_feed mid switch GND rhigh w=0.5u l=37u

* Series gate
xn_series switch gate_on near GND sg13_lv_nmos w=6u l=0.13u ng=2 as=1.02p ad=1.02p ps=8u pd=8u        $ about 150 ohm with the pmos, small against the 500 ohm of C_t
xp_series switch gate_off near VDD_LV sg13_lv_pmos w=6u l=0.13u ng=2 as=1.02p ad=1.02p ps=8u pd=8u

* Shunt to the bias node in mission mode
xn_shunt near gate_off mid GND sg13_lv_nmos w=8u l=0.13u ng=2 as=1.36p ad=1.36p ps=10u pd=10u        $ about 100 ohm against the 450 ohm of the off series pair

* C_t into the base, 2.4u x 2.4u is 9 fF
xc_test near OUT cap_cmim w=2.4u l=2.4u

.ends tone_switch
