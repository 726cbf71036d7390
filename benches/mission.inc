* Weight enables in mission mode, maximum magnitude
* Control pins are driven through 100 ohm. The tone is terminated and silent.
ven0 en0_drive 0 {vdd_lv}
ven1 en1_drive 0 {vdd_lv}
ven2 en2_drive 0 {vdd_lv}
ven3 en3_drive 0 {vdd_lv}
ren0 en0_drive en0 100
ren1 en1_drive en1 100
ren2 en2_drive en2 100
ren3 en3_drive en3 100
rtone_on tone_on 0 100
* The logic leaves the sampler tracking and the comparator and detector autozeroed.
vidle idle_drive 0 {vdd_lv}
rtrack_zero idle_drive track_zero 100
rtrack_one idle_drive track_one 100
rautozero idle_drive autozero 100
rdetector_zero idle_drive detector_zero 100
rshare share 0 100
rlatch latch 0 100
rtone tone 0 50
