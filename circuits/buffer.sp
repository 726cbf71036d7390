* Output buffer

.subckt buffer INP INN OUTP OUTN VCC GND IREF

* secondary damping
* Loads T3's secondary to a Q near 1, which removes the follower's negative output resistance below the lower mode.
xrdp INP VCC GND rppd w=2u l=1.04u         $ 170 ohm, also flattens the top of the band
xrdn INN VCC GND rppd w=2u l=1.04u

* emitter followers
xqfp VCC INP EP GND npn13G2 Nx=6          $ 5 mA, low emitter resistance for the 50 ohm load
xqfn VCC INN EN GND npn13G2 Nx=6
xrsp EP FP GND rsil w=4u l=2u              $ 6 ohm, keeps the output resistance positive
xrsn EN FN GND rsil w=4u l=2u

* dc blocks
xcop FP OUTP cap_cmim w=28u l=28u          $ 1.2 pF, 5 ohm at 26 GHz
xcon FN OUTN cap_cmim w=28u l=28u

* current sinks
xqsp EP SB ESP GND npn13G2 Nx=4
xqsn EN SB ESN GND npn13G2 Nx=4
xresp ESP GND GND rsil w=1u l=5u           $ 0.2 V at 5 mA
xresn ESN GND GND rsil w=1u l=5u

* PTAT current and mirror
xref IREF ptat VCC GND ptat_reference
xp1 replica ptat VCC VCC sg13_hv_pmos w=262u l=0.5u ng=50 as=89.1p ad=89.1p ps=558u pd=558u   $ 52 times, 1.25 mA

* sink replica
* A quarter of a sink at its own density, with four of its emitter resistors in series.
xqref replica replica EREF GND npn13G2 Nx=1
xrr1 EREF ER1 GND rsil w=1u l=5u
xrr2 ER1 ER2 GND rsil w=1u l=5u
xrr3 ER2 ER3 GND rsil w=1u l=5u
xrr4 ER3 GND GND rsil w=1u l=5u
xrsb replica SB GND rppd w=2u l=2u
xcsb SB GND cap_cmim w=20u l=20u
.ends buffer
