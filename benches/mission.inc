* Weight pins in mission mode, maximum positive magnitude
* Control pins are driven through 100 ohm. The tone is terminated and silent.
ven0 en0_drive 0 {vdd_lv}
ven1 en1_drive 0 {vdd_lv}
ven2 en2_drive 0 {vdd_lv}
ven3 en3_drive 0 {vdd_lv}
vsgn0 sgn0_drive 0 0
vsgn1 sgn1_drive 0 0
vsgn2 sgn2_drive 0 0
vsgn3 sgn3_drive 0 0
ren0 en0_drive en0 100
ren1 en1_drive en1 100
ren2 en2_drive en2 100
ren3 en3_drive en3 100
rsgn0 sgn0_drive sgn0 100
rsgn1 sgn1_drive sgn1 100
rsgn2 sgn2_drive sgn2 100
rsgn3 sgn3_drive sgn3 100
rtone_on tone_on 0 100
rtrack_zero track_zero 0 100
rtrack_one track_one 0 100
rshare share 0 100
rautozero autozero 0 100
rlatch latch 0 100
rtone tone 0 50
