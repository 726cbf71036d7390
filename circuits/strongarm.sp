* Autozeroed StrongARM comparator
.subckt strongarm INP INN AUTOZERO LATCH OUT VDD_LV GND IREF

* Control buffers
xbuf_az az_in AUTOZERO VDD_LV GND sg13g2_buf_1
xbuf_latch latch_lv LATCH VDD_LV GND sg13g2_buf_1
xinv_clock clock_drive latch_lv VDD_LV GND sg13g2_inv_2

* Filter the switch and latch gate drives
* A bare cell output rings up to 60 mV past the rails at the fast corners.
* The filters use rppd, whose small spread keeps the slow corners fast.
xr_clock clock_drive clock_b GND rppd w=0.5u l=9.5u        $ 5 kohm
xc_clock clock_b GND cap_cmim w=3.6u l=3.6u        $ 20 fF, 0.15 ns edge
xr_gate_in az_in az_gate_in GND rppd w=0.5u l=12.5u        $ 6.5 kohm
xc_gate_in az_gate_in GND cap_cmim w=2.6u l=2.6u        $ 10 fF
xr_gate_out az_out az_gate_out GND rppd w=0.5u l=12.5u
xc_gate_out az_gate_out GND cap_cmim w=2.6u l=2.6u

* Release the output storage a little after the input switches
* The input switches must be open first, so that their injection is stored with the preamp offset.
* About 0.3 ns is enough for that and stays well inside the clock cycle before the code changes.
xr_delay az_in az_slow GND rppd w=0.5u l=6.3u        $ 3.3 kohm
xc_delay az_slow GND cap_cmim w=3.6u l=3.6u        $ 20 fF
xbuf_az_out az_out az_slow VDD_LV GND sg13g2_buf_1

* Reference mirror
* IREF is fed from VCC, so a thick-oxide diode takes it
xn_ref IREF IREF GND GND sg13_hv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xn_mirror bias_p IREF GND GND sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u        $ 10 uA
xp_diode bias_p bias_p VDD_LV VDD_LV sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc_bias_p bias_p VDD_LV cap_cmim w=10u l=10u

* Bias ladder, taps at a sixth and a third of VDD_LV
* About 15 kohm in all, so the taps take the charge of the storage capacitors within a few ns after power-up
xr_ladder1 VDD_LV tap_high GND rppd w=1u l=11.8u
xr_ladder2 tap_high tap_mid GND rppd w=1u l=11.8u
xr_ladder3 tap_mid bias_latch GND rppd w=1u l=11.8u
xr_ladder4 bias_latch bias_in GND rppd w=1u l=8.9u
xr_ladder5 bias_in GND GND rppd w=1u l=8.9u
xc_bias_latch bias_latch GND cap_cmim w=10u l=10u
xc_bias_in bias_in GND cap_cmim w=10u l=10u

* Input coupling, so the comparator works at any detector level
* 60 fF keeps the load on the held threshold and the detector small during autozero
xc_inp INP gate1p cap_cmim w=6.3u l=6.3u
xc_inn INN gate1n cap_cmim w=6.3u l=6.3u
xn_az_inp gate1p az_gate_in bias_in GND sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xn_az_inn gate1n az_gate_in bias_in GND sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* Stage 1
* The pairs sit in their own wells tied to the tail, which lowers their threshold at ss and -40 C.
* The rppd loads put the outputs near 0.4 V at every corner, where rhigh loads left the pair in triode when cold.
xp_tail1 tail1 bias_p VDD_LV VDD_LV sg13_lv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u        $ 60 uA
xp_in1p out1n gate1p tail1 tail1 sg13_lv_pmos w=10u l=0.18u as=3.4p ad=3.4p ps=20.68u pd=20.68u        $ wide, for gm near weak inversion
xp_in1n out1p gate1n tail1 tail1 sg13_lv_pmos w=10u l=0.18u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xr_load1p out1n GND GND rppd w=0.5u l=25.3u        $ 13.3 kohm, 0.4 V at 30 uA
xr_load1n out1p GND GND rppd w=0.5u l=25.3u

* Clamp the differential swing
* A large reading would otherwise steer the whole tail and pull the next floating gate below ground
xn_clamp1p out1p out1p out1n GND sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn_clamp1n out1n out1n out1p GND sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Output offset storage into stage 2
xc_os1p out1p gate2p cap_cmim w=8u l=8u        $ 96 fF against about 15 fF of gate
xc_os1n out1n gate2n cap_cmim w=8u l=8u
xn_az1p gate2p az_gate_out bias_in GND sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_az1n gate2n az_gate_out bias_in GND sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Stage 2
xp_tail2 tail2 bias_p VDD_LV VDD_LV sg13_lv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xp_in2p out2n gate2p tail2 tail2 sg13_lv_pmos w=4u l=0.18u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp_in2n out2p gate2n tail2 tail2 sg13_lv_pmos w=4u l=0.18u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xr_load2p out2n GND GND rppd w=0.5u l=25.3u
xr_load2n out2p GND GND rppd w=0.5u l=25.3u
xn_clamp2p out2p out2p out2n GND sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn_clamp2n out2n out2n out2p GND sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Output offset storage into stage 3
xc_os2p out2p gate3p cap_cmim w=8u l=8u
xc_os2n out2n gate3n cap_cmim w=8u l=8u
xn_az2p gate3p az_gate_out bias_in GND sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_az2n gate3n az_gate_out bias_in GND sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Stage 3
xp_tail3 tail3 bias_p VDD_LV VDD_LV sg13_lv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xp_in3p out3n gate3p tail3 tail3 sg13_lv_pmos w=4u l=0.18u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp_in3n out3p gate3n tail3 tail3 sg13_lv_pmos w=4u l=0.18u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xr_load3p out3n GND GND rppd w=0.5u l=25.3u
xr_load3n out3p GND GND rppd w=0.5u l=25.3u
xn_clamp3p out3p out3p out3n GND sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn_clamp3n out3n out3n out3p GND sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Output offset storage into stage 4
xc_os3p out3p gate4p cap_cmim w=8u l=8u
xc_os3n out3n gate4n cap_cmim w=8u l=8u
xn_az3p gate4p az_gate_out bias_in GND sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_az3n gate4n az_gate_out bias_in GND sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Stage 4
* Four stages divide the latch offset by about 60
xp_tail4 tail4 bias_p VDD_LV VDD_LV sg13_lv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xp_in4p out4n gate4p tail4 tail4 sg13_lv_pmos w=4u l=0.18u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp_in4n out4p gate4n tail4 tail4 sg13_lv_pmos w=4u l=0.18u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xr_load4p out4n GND GND rppd w=0.5u l=25.3u
xr_load4n out4p GND GND rppd w=0.5u l=25.3u

* A wide clamp keeps the latch inputs above ground after a strong reading at 1.32 V
xn_clamp4p out4p out4p out4n GND sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn_clamp4n out4n out4n out4p GND sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Output offset storage into the latch
* The latch's tail and side nodes kick its inputs by up to 0.2 V as it resets, so the storage is large.
xc_os4p out4p latch_p cap_cmim w=12u l=12u        $ 220 fF
xc_os4n out4n latch_n cap_cmim w=12u l=12u
xn_az4p latch_p az_gate_out bias_latch GND sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_az4n latch_n az_gate_out bias_latch GND sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* StrongARM latch, pmos input
* The inputs sit at a third of VDD_LV, which leaves 0.6 V of gate drive at 1.08 V, keeps a clamped input
* above ground at 1.32 V, and lets the nmos storage switches pass the level at every corner.
* The decide node on the side of the lower input rises, so decide_n rises when INP is above INN.
xp_clock tail_latch clock_b VDD_LV VDD_LV sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp_inp side_p latch_p tail_latch VDD_LV sg13_lv_pmos w=3u l=0.25u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xp_inn side_n latch_n tail_latch VDD_LV sg13_lv_pmos w=3u l=0.25u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xp_crossp decide_p decide_n side_p VDD_LV sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp_crossn decide_n decide_p side_n VDD_LV sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn_crossp decide_p decide_n GND GND sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn_crossn decide_n decide_p GND GND sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn_reset1 decide_p clock_b GND GND sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xn_reset2 decide_n clock_b GND GND sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xn_equal decide_p clock_b decide_n GND sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u        $ equalizes the decide nodes as reset starts

* Reset the side nodes too
* Left floating, they drift with the input during a long reset and shift the next decision.
xn_reset3 side_p clock_b GND GND sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xn_reset4 side_n clock_b GND GND sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* Slow the decide edges into the SR latch
* A regenerating decide node swings in about 30 ps, which kicks the latch nodes past the rails.
xr_set decide_n set GND rppd w=0.5u l=12.5u
xc_set set GND cap_cmim w=2.6u l=2.6u        $ 10 fF
xr_reset decide_p reset GND rppd w=0.5u l=12.5u
xc_reset reset GND cap_cmim w=2.6u l=2.6u

* SR latch, cleared during autozero
* Cross-coupled inverters with ratioed pulldowns, because the stacked node of a nor gate is left floating
* with both its pmos off and rode 0.14 V above VDD_LV when the next decision repeated the last one.
xinv_q q q_b VDD_LV GND sg13g2_inv_1
xinv_q_b q_b q VDD_LV GND sg13g2_inv_1
xn_set q_b set GND GND sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u        $ overpowers the inverter pmos at ss and 1.08 V
xn_reset q reset GND GND sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xn_clear q az_gate_out GND GND sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xbuf_out OUT q VDD_LV GND sg13g2_buf_1

.ends strongarm
