* oshbeam on its supplies and references
* Supplies reach the pads through 0.2 ohm. Each reference is 100 uA from VCC into its pin.
vcc vcc_pin 0 {vdd}
rvcc vcc_pin vcc 0.2
vlv vdd_lv_pin 0 {vdd_lv}
rvlv vdd_lv_pin vdd_lv 0.2
iref_lna1 vcc iref_lna1 100u
iref_lna2 vcc iref_lna2 100u
iref_vga vcc iref_vga 100u
iref_buf vcc iref_buf 100u
iref_det vcc iref_det 100u
iref_cmp vcc iref_cmp 100u
xdut rfin tone outp outn vcc vdd_lv 0 iref_lna1 iref_lna2 iref_vga iref_buf iref_det iref_cmp
+ en0 en1 en2 en3 sgn0 sgn1 sgn2 sgn3 tone_on track_zero track_one share autozero latch cmp detector_zero oshbeam
