* Delta-VBE reference

.subckt ptat_reference IREF PTAT VCC GND
xqa IREF IREF GND GND npn13G2 Nx=1          $ reference diode at 0.1 mA
xqb PTAT IREF widlar GND npn13G2 Nx=10      $ Nx=10 at a quarter of the reference, ln(40) of delta VBE
xrw widlar GND GND rhigh w=1u l=2.6u        $ 3.8 kohm, rhigh because its -2300 ppm/K cancels its wcs corner when hot

* mirror diode
* An hv device, because it spans the 1.8 V supply.
xp0 PTAT PTAT VCC VCC sg13_hv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
.ends ptat_reference
