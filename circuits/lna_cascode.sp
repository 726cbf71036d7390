* Differential cascode
.subckt lna_cascode INP INN CT OUTP OUTN VCC GND IREF

* input pair
xq2p colp INP emitp GND npn13G2 Nx=8 ; Nx=8, 0.45 mA/Nx, gm/IC 20.4/V, fT 235 GHz
xq2n coln INN emitn GND npn13G2 Nx=8 ; Nx=8, 0.45 mA/Nx, gm/IC 20.4/V, fT 235 GHz
xrep emitp GND GND rppd w=28u l=0.5u ; 7.1 ohm, rppd because the rsil tempco lifts it 48% at slow_hot
xren emitn GND GND rppd w=28u l=0.5u ; 7.1 ohm, as xrep

* cascode
xq3p OUTP cbase colp GND npn13G2 Nx=8 ; Nx=8, same density as the pair
xq3n OUTN cbase coln GND npn13G2 Nx=8 ; Nx=8, same density as the pair

* output damping
xrdp VCC OUTP GND rppd w=2u l=1.21u ; 192 ohm, damps T2's primary for a flat band
xrdn VCC OUTN GND rppd w=2u l=1.21u ; 192 ohm, damps T2's primary for a flat band

* cascode base
xrcb VCC cbase GND rppd w=0.5u l=2.9u ; 1.65 kohm, 0.35 V below VCC at 0.2 mA plus base current
xrcs cbase csink GND rppd w=0.5u l=1.7u ; 1 kohm, takes 0.2 V off xqcb, which sat 27 mV under the Vce limit at fast_cold
xqcb csink IREF GND GND npn13G2 Nx=2 ; Nx=2 against the Nx=1 reference diode, 0.2 mA
xccb cbase GND cap_cmim w=30u l=30u ; 1.4 pF, cascode bases to AC ground

* PTAT current and mirror
xref IREF ptat VCC GND ptat_reference
xp1 replica ptat VCC VCC sg13_hv_pmos w=86u l=0.5u ng=17 as=29.2p ad=29.2p ps=184u pd=184u ; 17.2 times the reference diode, 0.45 mA into the replica

* pair replica and centre-tap bias
xqr replica rbase remit GND npn13G2 Nx=1 ; Nx=1, 0.45 mA/Nx, gm/IC 20.9/V, same density as the pair
xrre remit GND GND rppd w=3u l=0.55u ; 71 ohm, ten times the pair's degeneration, same material
xrrb replica rbase GND rppd w=0.5u l=4.3u ; 16 times xrct, cancels the pair's base-current drop
xrct replica CT GND rppd w=1u l=0.3u ; 148 ohm, feeds the centre tap
xcct CT GND cap_cmim w=30u l=30u ; 1.4 pF, centre tap to AC ground
.ends lna_cascode
