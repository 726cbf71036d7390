* Power detector

.subckt detector INP INN OUT REF VCC VDD_LV GND IREF TONE_ON DETECTOR_ZERO

* PTAT current and mirrors
xref IREF ptat VCC GND ptat_reference
xp_amp amp_bias ptat VCC VCC sg13_hv_pmos w=30u l=0.5u ng=6 as=10.2p ad=10.2p ps=60.7u pd=60.7u
xp_rect VBREF ptat_rect VCC VCC sg13_hv_pmos w=60u l=0.5u ng=12 as=20.4p ad=20.4p ps=120.7u pd=120.7u
xp_level VGREF ptat VCC VCC sg13_hv_pmos w=20u l=0.5u ng=4 as=6.8p ad=6.8p ps=40.7u pd=40.7u

* Filter the rectifier mirror's gate
* The mirror gains the reference's noise twelvefold and the rectifier copies it, so the
* gate is filtered to about 0.4 MHz, below the band that a decision sees.
xrgate ptat ptat_rect GND rhigh w=0.5u l=67u
xcgate ptat_rect VCC cap_cmim w=36u l=36u

* 35 GHz preamplifier
xamp INP INN AMPP AMPN VCC VDD_LV GND amp_bias TONE_ON detector_amp

* Rectifier bias
* Two diodes over a resistor equal to the pair's emitter resistor, so each rectifier device
* runs at the diodes' current, 150 uA.
xqref1 VBREF VBREF REMIT GND npn13G2 Nx=1
xqref2 VBREF VBREF REMIT GND npn13G2 Nx=1
xrref REMIT GND GND rppd w=10u l=1.9u
* The bases take the diodes' node with no filter resistor, because the pair passes any
* noise common to its bases into the reading with a gain of about nine.
xcvb VBREF GND cap_cmim w=36u l=36u

* Rectifier pair
xccp AMPP BP cap_cmim w=6.5u l=6.5u
xccn AMPN BN cap_cmim w=6.5u l=6.5u
* Inductors feed the bases, because a resistor's thermal noise would reach the reading
* the same way. The preamplifier's second load is tuned with them.
xlbp VBREF BP inductor l=1n q=12 f0=35g
xlbn VBREF BN inductor l=1n q=12 f0=35g
xqp RECT BP EMIT GND npn13G2 Nx=1
xqn RECT BN EMIT GND npn13G2 Nx=1
xremit EMIT GND GND rppd w=10u l=1.9u
xrrect VCC RECT GND rhigh w=3.6u l=3.2u

* Clamp the collectors one VBE below VCC
* A strong code would otherwise pull the rectifier into saturation, and the
* code after it would read high while the stored charge and heat leave.
xqclamp VCC VCC RECT GND npn13G2 Nx=1

* Band limit, about 600 MHz
* A wider band lets the rectifier recover from the glance of a strong code within a null
* step, and the output capacitor below still limits the noise at the decision.
xcrect RECT GND cap_cmim w=14u l=14u

* Buffer DETECTOR_ZERO
xbuf_zero zero_lv DETECTOR_ZERO VDD_LV GND sg13g2_buf_1
xinv_zero zero_lv_b zero_lv VDD_LV GND sg13g2_inv_1
xc_zero_lv zero_lv GND cap_cmim w=5u l=5u
xc_zero_lv_b zero_lv_b GND cap_cmim w=5u l=5u
xls_zero zero_lv zero_lv_b zero_on zero_off VCC GND detector_shifter

* Drive the reset switch
* An inverter from the shifter's falling side opens the switch within a fraction of a
* nanosecond, because the shifter's own pull-up would take about 2 ns on this gate.
xp_release reset_gate zero_on VCC VCC sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn_release reset_gate zero_on GND GND sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Offset storage
* The follower's gate holds the zero level on 0.2 pF. A thick-oxide pmos resets it,
* because an nmos would have too little gate drive at the node's 1.4 to 1.6 V.
xcstore RECT HOLD cap_cmim w=11.5u l=11.5u
xpreset HOLD reset_gate VGREF VCC sg13_hv_pmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* Zero-signal level and output follower
* The follower copies the level replica, so the zero-code output equals REF.
xnlevel VGREF VGREF REF GND sg13_hv_nmos w=20u l=0.45u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xrlevel REF GND GND rhigh w=1u l=4.4u
xcvg VGREF GND cap_cmim w=36u l=36u
xnout VCC HOLD OUT GND sg13_hv_nmos w=20u l=0.45u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xrout OUT GND GND rhigh w=1u l=4.4u

* Band-limit the follower's own noise
xcout OUT GND cap_cmim w=15u l=15u
.ends detector
