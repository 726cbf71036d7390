* Autozeroed StrongARM comparator
.subckt strongarm INP INN AUTOZERO LATCH OUT VDD_LV GND IREF

* Control buffers
xbuf_az az_in AUTOZERO VDD_LV GND sg13g2_buf_1
xbuf_latch latch_lv LATCH VDD_LV GND sg13g2_buf_1
xbuf_clock clock_drive latch_lv VDD_LV GND sg13g2_buf_2

* Filter the switch and latch gate drives
* A bare cell output rings up to 60 mV past the rails at the fast corners, and a fast clock edge dumps precharge channel charge onto the decide nodes
xr_clock clock_drive clock GND rhigh w=0.5u l=1.85u        $ 5 kohm
xc_clock clock GND cap_cmim w=3.6u l=3.6u        $ 20 fF, 0.15 ns edge
xr_gate_in az_in az_gate_in GND rhigh w=0.5u l=3.7u
xc_gate_in az_gate_in GND cap_cmim w=2.6u l=2.6u        $ 10 fF
xr_gate_out az_out az_gate_out GND rhigh w=0.5u l=3.7u
xc_gate_out az_gate_out GND cap_cmim w=2.6u l=2.6u

* Delay the end of output storage behind the input switches
* The input switches open first, so their charge injection is stored on the offset capacitors with the preamp offset
xr_delay az_in az_slow GND rppd w=0.5u l=60u        $ 32 kohm
xc_delay az_slow GND cap_cmim w=10u l=10u        $ 150 fF, about 3.4 ns to the buffer threshold
xbuf_az_out az_out az_slow VDD_LV GND sg13g2_buf_1

* Reference mirror
* IREF is fed from VCC, so a thick-oxide diode takes it
xn_ref IREF IREF GND GND sg13_hv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xn_mirror bias_p IREF GND GND sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ 20 uA
xp_diode bias_p bias_p VDD_LV VDD_LV sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc_bias_p bias_p VDD_LV cap_cmim w=10u l=10u

* Bias ladder, taps at a half and a sixth of VDD_LV
xr_ladder1 VDD_LV tap_3q GND rhigh w=2u l=44u
xr_ladder2 tap_3q bias_latch GND rhigh w=2u l=44u
xr_ladder3 bias_latch bias_in GND rhigh w=2u l=58.7u
xr_ladder4 bias_in GND GND rhigh w=2u l=29.3u
xc_bias_latch bias_latch GND cap_cmim w=10u l=10u
xc_bias_in bias_in GND cap_cmim w=10u l=10u

* Input coupling, so the comparator works at any detector level
* 60 fF keeps the load on the held threshold and the detector small during autozero
xc_inp INP gate1p cap_cmim w=6.3u l=6.3u
xc_inn INN gate1n cap_cmim w=6.3u l=6.3u
xn_az_inp gate1p az_gate_in bias_in GND sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn_az_inn gate1n az_gate_in bias_in GND sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Stage 1
* Gates at 0.2 V leave the tail in saturation at 1.08 V
xp_tail1 tail1 bias_p VDD_LV VDD_LV sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u        $ 40 uA
xp_in1p out1n gate1p tail1 VDD_LV sg13_lv_pmos w=10u l=0.18u as=3.4p ad=3.4p ps=20.68u pd=20.68u        $ wide, for gm near weak inversion
xp_in1n out1p gate1n tail1 VDD_LV sg13_lv_pmos w=10u l=0.18u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xr_load1p out1n GND GND rhigh w=0.5u l=9.2u        $ 25 kohm, 0.5 V at 20 uA
xr_load1n out1p GND GND rhigh w=0.5u l=9.2u

* Clamp the differential swing
* A large reading would otherwise steer the whole tail and pull the next floating gate below ground
xn_clamp1p out1p out1p out1n GND sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn_clamp1n out1n out1n out1p GND sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Output offset storage into stage 2
xc_os1p out1p gate2p cap_cmim w=8u l=8u
xc_os1n out1n gate2n cap_cmim w=8u l=8u
xn_az1p gate2p az_gate_out bias_in GND sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn_az1n gate2n az_gate_out bias_in GND sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Stage 2
xp_tail2 tail2 bias_p VDD_LV VDD_LV sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp_in2p out2n gate2p tail2 VDD_LV sg13_lv_pmos w=8u l=0.25u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xp_in2n out2p gate2n tail2 VDD_LV sg13_lv_pmos w=8u l=0.25u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xr_load2p out2n GND GND rhigh w=0.5u l=9.2u
xr_load2n out2p GND GND rhigh w=0.5u l=9.2u
xn_clamp2p out2p out2p out2n GND sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn_clamp2n out2n out2n out2p GND sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Output offset storage into stage 3
xc_os2p out2p gate3p cap_cmim w=8u l=8u
xc_os2n out2n gate3n cap_cmim w=8u l=8u
xn_az2p gate3p az_gate_out bias_in GND sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn_az2n gate3n az_gate_out bias_in GND sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Stage 3
* Three stages divide the latch offset and kickback by about 100
xp_tail3 tail3 bias_p VDD_LV VDD_LV sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp_in3p out3n gate3p tail3 VDD_LV sg13_lv_pmos w=8u l=0.25u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xp_in3n out3p gate3n tail3 VDD_LV sg13_lv_pmos w=8u l=0.25u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xr_load3p out3n GND GND rhigh w=0.5u l=5.9u        $ 16 kohm, so the whole tail moves the latch input by 0.64 V at most
xr_load3n out3p GND GND rhigh w=0.5u l=5.9u
xr_floor3p VDD_LV out3n GND rhigh w=0.5u l=37u        $ 100 kohm, keeps the idle side 0.1 V above ground against the latch kick
xr_floor3n VDD_LV out3p GND rhigh w=0.5u l=37u

* Output offset storage into the latch
xc_os3p out3p latch_p cap_cmim w=12u l=12u        $ 220 fF against 20 fF of latch input
xc_os3n out3n latch_n cap_cmim w=12u l=12u
xn_az3p latch_p az_gate_out bias_latch GND sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn_az3n latch_n az_gate_out bias_latch GND sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* StrongARM latch
xn_clock tail_latch clock GND GND sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn_inp side_p latch_p tail_latch GND sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u        $ 2 um2 for the latch offset, small beside the 220 fF storage for kickback
xn_inn side_n latch_n tail_latch GND sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* The side nodes charge through the cross pair only, because a precharged side node kicked the held decide node above VDD_LV
xn_crossp decide_n decide_p side_p GND sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn_crossn decide_p decide_n side_n GND sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp_crossp decide_n decide_p VDD_LV VDD_LV sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp_crossn decide_p decide_n VDD_LV VDD_LV sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp_pre1 decide_p clock VDD_LV VDD_LV sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp_pre2 decide_n clock VDD_LV VDD_LV sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp_equal decide_p clock decide_n VDD_LV sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ equalizes the decide nodes as precharge starts

* Load the latch nodes against edge coupling
* Without them the held decide node rides 0.12 V above VDD_LV at fast_cold while its partner precharges
xc_decide_p decide_p GND cap_cmim w=7.3u l=7.3u        $ 80 fF
xc_decide_n decide_n GND cap_cmim w=7.3u l=7.3u
xc_side_p side_p GND cap_cmim w=2.6u l=2.6u        $ 10 fF
xc_side_n side_n GND cap_cmim w=2.6u l=2.6u

* SR latch, cleared during autozero
xinv_az az_b az_in VDD_LV GND sg13g2_inv_1
xnand_set q decide_n q_b VDD_LV GND sg13g2_nand2_1
xnand_reset q_b decide_p q az_b VDD_LV GND sg13g2_nand3_1
xbuf_out OUT q VDD_LV GND sg13g2_buf_1

.ends strongarm
