* Detector preamplifier, 35 GHz

.subckt detector_amp INP INN OUTP OUTN VCC VDD_LV GND IBIAS TONE_ON

* Buffer the enable
xbuf_tone tone_lv TONE_ON VDD_LV GND sg13g2_buf_1
xinv_tone tone_lv_b tone_lv VDD_LV GND sg13g2_inv_1
xc_tone_lv tone_lv GND cap_cmim w=5u l=5u
xc_tone_lv_b tone_lv_b GND cap_cmim w=5u l=5u
xls_tone tone_lv tone_lv_b enable enable_b VCC GND detector_shifter

* Drive the tail switches from the 1.2 V side, which switches in well under a nanosecond
* both ways, while the shifter's pull-ups take several.
xbuf_tail tail_gate tone_lv VDD_LV GND sg13g2_buf_2

* Switch the bias current
* The stages draw nothing while TONE_ON is low, so mission-mode power is unchanged.
xp_enable IBIAS enable_b bias VCC sg13_hv_pmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xn_disable bias enable_b GND GND sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Delay the feeds' turn-on
* The taps must rise only after the tail currents flow, because an idle pair with its
* collectors at VCC and its emitters at ground is past the 1.6 V Vce limit. An inverter
* from the shifter's falling side drives them, since its pull-up is weak. At turn-off the
* feeds close only 5 to 10 ns after TONE_ON falls, so the tails are opened first by their
* own switches and the taps rise towards VCC meanwhile.
xp_buffer enable_fast enable_b VCC VCC sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn_buffer enable_fast enable_b GND GND sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp_release feed_gate enable_fast VCC VCC sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xr_release feed_gate feed_slow GND rppd w=0.5u l=5.7u
xn_release feed_slow enable_fast GND GND sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Bias replica
* The replica runs at about a fifth of a pair device's current density, so the tail
* resistors are sized for VT ln 5 less than the replica's emitter drop.
xq_bias bias bias bias_emit GND npn13G2 Nx=1
xr_bias bias_emit GND GND rppd w=0.5u l=5.5u
xr_filter bias vb GND rppd w=0.5u l=1.8u
xc_filter vb GND cap_cmim w=8u l=8u

* Input coupling
* 30 fF in series with each base loads T3's secondary with about 6 fF, on or off.
xc_inp INP base1p cap_cmim w=4.5u l=4.5u
xc_inn INN base1n cap_cmim w=4.5u l=4.5u
xr_base1p vb base1p GND rppd w=0.5u l=5.5u
xr_base1n vb base1n GND rppd w=0.5u l=5.5u

* First stage
xq1p mid_n base1p emit1 GND npn13G2 Nx=1
xq1n mid_p base1n emit1 GND npn13G2 Nx=1
* The tail switch opens within a nanosecond of TONE_ON falling, well before the bias
* collapses. The emitters then float at 0.4 to 0.9 V, near the base level, held by the
* capacitor on the switch's drain while the bases fall and the taps rise to VCC. The
* capacitor sits behind the tail resistor, because on the emitters themselves it made
* the pair oscillate in common mode near 39 GHz at fast_cold.
xr_tail1 emit1 tail1 GND rppd w=4.5u l=3.6u    $ shortened for the switch's resistance
xc_hold1 tail1 GND cap_cmim w=14u l=14u
xn_tail1 tail1 tail_gate GND GND sg13_lv_nmos w=60u l=0.13u ng=12 as=20.4p ad=20.4p ps=120.7u pd=120.7u

* Neutralise each device's base-collector capacitance from the opposite collector
xc_cross1p mid_p base1p cap_cmim w=1.2u l=1.2u
xc_cross1n mid_n base1n cap_cmim w=1.2u l=1.2u

* First tuned load
* Both loads resonate at 35 GHz with the slow corners' capacitance, where the tone is
* weakest, so the fast corners peak near 38 GHz. The centre tap is fed through rppd,
* which keeps Vce below 1.6 V at the fast corners, and is grounded while the stage is off.
* The grounding switches are weak on purpose, so the taps take about 100 ns to discharge.
* The rectifier's bases follow the second stage's common mode through their coupling
* capacitors, and a tap falling at 0.2 V/ns lifts the rectifier pair by 30 mV at
* fast_cold, where it already sits at 1.555 V.
xl1p mid_p tap1 inductor l=250p q=12 f0=35g
xl1n mid_n tap1 inductor l=250p q=12 f0=35g
xp_feed1 feed1 feed_gate VCC VCC sg13_hv_pmos w=100u l=0.45u ng=10 as=34p ad=34p ps=200.7u pd=200.7u
xn_ground1 tap1 enable_b GND GND sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xr_feed1 feed1 tap1 GND rppd w=3u l=1.2u
xc_tap1 tap1 GND cap_cmim w=26u l=26u
xc_tune1p mid_p GND cap_cmim w=5.6u l=5.6u
xc_tune1n mid_n GND cap_cmim w=5.6u l=5.6u
xr_damp1 mid_p mid_n GND rppd w=1u l=11u

* Interstage coupling
xc_midp mid_p base2p cap_cmim w=6.5u l=6.5u
xc_midn mid_n base2n cap_cmim w=6.5u l=6.5u
xr_base2p vb base2p GND rppd w=0.5u l=5.5u
xr_base2n vb base2n GND rppd w=0.5u l=5.5u

* Second stage
* Nx=2 for its gm, since its input capacitance is tuned out inside the preamplifier
xq2p OUTN base2p emit2 GND npn13G2 Nx=2
xq2n OUTP base2n emit2 GND npn13G2 Nx=2
xr_tail2 emit2 tail2 GND rppd w=4.5u l=3.6u
xc_hold2 tail2 GND cap_cmim w=14u l=14u
xn_tail2 tail2 tail_gate GND GND sg13_lv_nmos w=60u l=0.13u ng=12 as=20.4p ad=20.4p ps=120.7u pd=120.7u
xc_cross2p OUTP base2p cap_cmim w=1.2u l=1.2u
xc_cross2n OUTN base2n cap_cmim w=1.2u l=1.2u

* Second tuned load
xl2p OUTP tap2 inductor l=250p q=12 f0=35g
xl2n OUTN tap2 inductor l=250p q=12 f0=35g
xp_feed2 feed2 feed_gate VCC VCC sg13_hv_pmos w=100u l=0.45u ng=10 as=34p ad=34p ps=200.7u pd=200.7u
xn_ground2 tap2 enable_b GND GND sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xr_feed2 feed2 tap2 GND rppd w=3u l=2u
xc_tap2 tap2 GND cap_cmim w=26u l=26u
xc_tune2p OUTP GND cap_cmim w=6.9u l=6.9u
xc_tune2n OUTN GND cap_cmim w=6.9u l=6.9u
xr_damp2 OUTP OUTN GND rppd w=1u l=19u
.ends detector_amp

* Level shifter, 1.2 V complementary inputs to 1.8 V outputs, as in the sampler
.subckt detector_shifter IN IN_B OUT OUT_B VCC GND
xn_set OUT_B IN GND GND sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn_reset OUT IN_B GND GND sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp_set OUT OUT_B VCC VCC sg13_hv_pmos w=0.3u l=0.6u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xp_reset OUT_B OUT VCC VCC sg13_hv_pmos w=0.3u l=0.6u as=0.1p ad=0.1p ps=1.28u pd=1.28u
.ends detector_shifter
