* Zero, unit-1 and quarter hold
.subckt sampler IN THR TRACK_ZERO TRACK_ONE SHARE VCC VDD_LV GND

* Control inverters
* The first inverter of each hold switch drives its level shifter's pull-down directly, and is an
* inv_2 to be quick into its load. The unit-1 switch opens on the edge that removes the +1 code,
* and behind a buffer it opened up to 0.96 ns after its pin (slow_hot), as the detector moved.
xinv_zero zero_lv_b TRACK_ZERO VDD_LV GND sg13g2_inv_2
xinv_zero_b zero_lv zero_lv_b VDD_LV GND sg13g2_inv_1
xinv_one one_lv_b TRACK_ONE VDD_LV GND sg13g2_inv_2
xinv_one_b one_lv one_lv_b VDD_LV GND sg13g2_inv_1
xinv_share share_lv_b SHARE VDD_LV GND sg13g2_inv_1
xinv_share_b share_lv share_lv_b VDD_LV GND sg13g2_inv_1

* Load the cell outputs
* Each drives only small gates, so its own input edge would kick it 50 to 80 mV past the rail.
xc_zero_lv zero_lv GND cap_cmim w=5u l=5u        $ 38 fF
xc_zero_lv_b zero_lv_b GND cap_cmim w=5u l=5u
xc_one_lv one_lv GND cap_cmim w=5u l=5u
xc_one_lv_b one_lv_b GND cap_cmim w=5u l=5u
xc_share_lv share_lv GND cap_cmim w=5u l=5u
xc_share_lv_b share_lv_b GND cap_cmim w=5u l=5u

* Level shifters to VCC for the switch gates
* Thick-oxide switches with a 1.8 V gate avoid the thin-oxide gate tunnelling that dominates droop at fast_hot
xls_zero zero_lv zero_lv_b zero_on zero_off VCC GND sampler_shifter
xls_one one_lv one_lv_b one_on one_off VCC GND sampler_shifter
xls_share share_lv share_lv_b share_on share_off VCC GND sampler_shifter

* Unit-1 sample switch, IN to C
xn_one IN one_on one GND sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Zero sample switch, three units to match the 3C
* Its injection then equals three times the unit-1 injection, which the autozero cancels after sharing
xn_zero1 IN zero_on THR GND sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_zero2 IN zero_on THR GND sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_zero3 IN zero_on THR GND sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Share switch and its dummy, which returns the channel charge that the share switch takes
xn_share one share_on THR GND sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn_dummy THR share_off THR GND sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Hold capacitors, four equal units for the 1:3 ratio
* 8u x 8u (97 fF each), small enough for 4C to settle from 5 kohm within two cycles
xc_one one GND cap_cmim w=8u l=8u
xc_zero1 THR GND cap_cmim w=8u l=8u
xc_zero2 THR GND cap_cmim w=8u l=8u
xc_zero3 THR GND cap_cmim w=8u l=8u

.ends sampler

* Level shifter, 1.2 V complementary inputs to 1.8 V outputs
.subckt sampler_shifter IN IN_B OUT OUT_B VCC GND
xn_set OUT_B IN GND GND sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn_reset OUT IN_B GND GND sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Weak cross-coupled loads so the 1.08 V input still wins at slow_cold
xp_set OUT OUT_B VCC VCC sg13_hv_pmos w=0.3u l=0.6u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xp_reset OUT_B OUT VCC VCC sg13_hv_pmos w=0.3u l=0.6u as=0.1p ad=0.1p ps=1.28u pd=1.28u
.ends sampler_shifter
