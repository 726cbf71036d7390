* oshbeam receive element
* Logic-facing pins (EN, SGN, TONE_ON, detector, sampler and comparator phases, CMP) are
* driven by the self-test logic, which passes W_EN and W_SGN in mission mode.
.subckt oshbeam RFIN TONE OUTP OUTN VCC VDD_LV GND IREF_LNA1 IREF_LNA2 IREF_VGA IREF_BUF IREF_DET IREF_CMP
+ EN0 EN1 EN2 EN3 SGN0 SGN1 SGN2 SGN3 TONE_ON TRACK_ZERO TRACK_ONE SHARE AUTOZERO LATCH CMP DETECTOR_ZERO

* pads
xpad_rfin RFIN GND cparasitic c=35f
xpad_tone TONE GND cparasitic c=35f
xpad_outp OUTP GND cparasitic c=35f
xpad_outn OUTN GND cparasitic c=35f

* supply decoupling
xdecouple_vcc1 VCC GND cap_cmim w=70u l=70u    $ 7.4 pF
xdecouple_vcc2 VCC GND cap_cmim w=70u l=70u
xdecouple_lv VDD_LV GND cap_cmim w=50u l=50u   $ 3.8 pF

* input stage and test tone
xwire_rfin RFIN rfin_core wire
xtone TONE tone_out TONE_ON VDD_LV GND tone_switch
xwire_tone tone_out base wire c=2f
xlna rfin_core base col feed VCC GND IREF_LNA1 lna_input
xwire_col col t1_p wire
xt1 t1_p feed t1_tap t1_sp t1_ct t1_sn transformer lp=1.46n ls=1.15n k=0.79 cp=10f cs=10f cps=4f

* cascode
xwire_cas_p t1_sp cas_inp wire
xwire_cas_n t1_sn cas_inn wire
xcascode cas_inp cas_inn t1_ct cas_outp cas_outn VCC GND IREF_LNA2 lna_cascode
xwire_t2_p cas_outp t2_pp wire
xwire_t2_n cas_outn t2_pn wire
xt2 t2_pp VCC t2_pn t2_sp t2_ct t2_sn transformer lp=1.2n ls=280p k=0.48 cp=10f cs=10f cps=4f

* VGA and its steering driver
xwire_vga_p t2_sp vga_inp wire
xwire_vga_n t2_sn vga_inn wire
xvga_bias vga_inp vga_inn t2_ct VCC GND IREF_VGA vga_bias
xvga vga_inp vga_inn vga_outp vga_outn VCC GND
+ p1 n1 d1 p2 n2 d2 p3 n3 d3 p6 n6 d6 vga_array
xdriver EN0 EN1 EN2 EN3 SGN0 SGN1 SGN2 SGN3 p1_drive n1_drive d1_drive p2_drive n2_drive d2_drive
+ p3_drive n3_drive d3_drive p6_drive n6_drive d6_drive VCC VDD_LV GND vga_driver

* steering routes from the driver to the array's line ends
xwire_p1 p1_drive p1 wire
xwire_n1 n1_drive n1 wire
xwire_d1 d1_drive d1 wire
xwire_p2 p2_drive p2 wire
xwire_n2 n2_drive n2 wire
xwire_d2 d2_drive d2 wire
xwire_p3 p3_drive p3 wire
xwire_n3 n3_drive n3 wire
xwire_d3 d3_drive d3 wire
xwire_p6 p6_drive p6 wire
xwire_n6 n6_drive n6 wire
xwire_d6 d6_drive d6 wire

* VGA output to T3
xwire_t3_p vga_outp t3_pp wire
xwire_t3_n vga_outn t3_pn wire
xt3 t3_pp VCC t3_pn t3_sp VCC t3_sn transformer lp=280p ls=1.28n k=0.34 cp=20f cs=20f cps=6f

* output buffer
xwire_buf_p t3_sp buf_inp wire
xwire_buf_n t3_sn buf_inn wire
xbuffer buf_inp buf_inn buf_outp buf_outn VCC GND IREF_BUF buffer
xwire_outp buf_outp OUTP wire
xwire_outn buf_outn OUTN wire

* detector, sampler and comparator
xwire_det_p t3_sp det_inp wire c=2f
xwire_det_n t3_sn det_inn wire c=2f
xdetector det_inp det_inn det det_ref VCC VDD_LV GND IREF_DET TONE_ON DETECTOR_ZERO detector
xsampler det threshold TRACK_ZERO TRACK_ONE SHARE VCC VDD_LV GND sampler
* The detector output falls as the tone grows, so the threshold takes the
* comparator's positive input and CMP is high for a reading above it.
xcomparator threshold det AUTOZERO LATCH CMP VDD_LV GND IREF_CMP strongarm
.ends oshbeam
