* LNA input stage
.subckt lna_input RFIN BASE COL FEED VCC GND IREF

* input match
xcb RFIN match cap_cmim w=16u l=16u ; 0.39 pF DC block, absorbed in the series resonance
xlb match BASE inductor l=274p q=12 f0=35g cp=6f ; input resonance with Q1's input capacitance, short for low loss and S11 at fast_cold
xq1 COL BASE emit GND npn13G2 Nx=10 ; Nx=10, 0.53 mA/Nx, gm/IC 18.6/V, fT 255 GHz, largest Nx for low rb
xle emit GND inductor l=100p q=12 f0=35g cp=1f ; real input part near 50 ohm behind the pad

* collector feed
xrfeed VCC FEED GND rppd w=6u l=1.7u ; 87 ohm, drops 0.45 V at 5.5 mA
xcfeed FEED GND cap_cmim w=40u l=40u ; 2.4 pF, T1 cold end to AC ground

* PTAT current and mirror
xref IREF ptat VCC GND ptat_reference
xp1 replica ptat VCC VCC sg13_hv_pmos w=105u l=0.5u ng=21 as=35.7p ad=35.7p ps=224u pd=224u ; 21 times the reference diode, 0.5 mA into the replica

* Q1 replica and base feed
xqr replica rbase remit GND npn13G2 Nx=1 ; Nx=1, 0.55 mA/Nx, same density as Q1, one tenth of its current
xrre remit GND GND rsil w=1u l=0.86u ; 15 ohm, ten times the DC resistance of Le
xrrb replica rbase GND rppd w=0.5u l=38u ; 10 times xrbias, cancels the base-current drop of Q1
xrbias replica BASE GND rppd w=0.5u l=3.6u ; 2 kohm, isolates the base at RF
xcrep replica GND cap_cmim w=20u l=20u ; 0.6 pF, shunts the replica's noise
.ends lna_input
