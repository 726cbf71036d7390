* Power detector

.subckt detector INP INN OUT REF VCC GND IREF

* bias reference
* Four reference diodes share IREF, so every rectifier device runs at a quarter of it.
* Their emitter resistor drops what the pairs' resistors drop, so the pairs keep 25 uA.
xqref1 IREF IREF REMITREF GND npn13G2 Nx=1
xqref2 IREF IREF REMITREF GND npn13G2 Nx=1
xqref3 IREF IREF REMITREF GND npn13G2 Nx=1
xqref4 IREF IREF REMITREF GND npn13G2 Nx=1
xrref REMITREF GND GND rppd w=4u l=2u        $ 150 ohm, half the pair's emitter resistor at twice its current
xrvb IREF VB GND rppd w=1u l=1.6u           $ 0.5 kohm filter
xcvb VB GND cap_cmim w=16u l=16u            $ 0.4 pF, 0.2 ns to recover from a strong code

* rectifier pair
xccp INP BP cap_cmim w=6.5u l=6.5u          $ 65 fF against about 8 fF at the base
xccn INN BN cap_cmim w=6.5u l=6.5u
* A strong tone pulls each base down by its rectified base current, and the feed must restore it within 1 ns.
xrbp VB BP GND rppd w=0.5u l=3.6u           $ 2 kohm feed
xrbn VB BN GND rppd w=0.5u l=3.6u
xqp RECT BP EMIT GND npn13G2 Nx=1           $ 25 uA
xqn RECT BN EMIT GND npn13G2 Nx=1
* An undegenerated pair draws mA under a strong tone and heats by several kelvin (5 ns thermal
* time constant at Nx=1), so the following null read high for tens of ns. The shared
* emitter resistor holds the average current below about 0.3 mA a device.
xremit EMIT GND GND rppd w=2u l=2u          $ 300 ohm, costs 30% of the small-signal reading
xcemit EMIT GND cap_cmim w=8u l=8u          $ 100 fF, grounds the 70 GHz ripple
xrrect VCC RECT GND rppd w=1u l=35u         $ 9.2 kohm, 0.46 V drop, keeps the pair below 1.6 V at fast_cold
xcrect RECT GND cap_cmim w=3.5u l=3.5u      $ 20 fF, removes the 70 GHz ripple

* Clamp RECT one VBE below VCC under a strong tone
* Without the clamp the pair saturates, its base current discharges the bias and the next code reads tens of mV high.
xqclamp VCC VCC RECT GND npn13G2 Nx=1

* replica pair, inputs at ac ground
xcrp RBP GND cap_cmim w=6.5u l=6.5u
xcrn RBN GND cap_cmim w=6.5u l=6.5u
xrrbp VB RBP GND rppd w=0.5u l=3.6u
xrrbn VB RBN GND rppd w=0.5u l=3.6u
xqrp BASE RBP REMIT GND npn13G2 Nx=1
xqrn BASE RBN REMIT GND npn13G2 Nx=1
xrremit REMIT GND GND rppd w=2u l=2u
xcremit REMIT GND cap_cmim w=8u l=8u
xrbase VCC BASE GND rppd w=1u l=35u
xcbase BASE GND cap_cmim w=3.5u l=3.5u
xqclamp_base VCC VCC BASE GND npn13G2 Nx=1  $ matches the clamp's load on RECT

* limiting amplifier
* The resistor tail lets the emitters sit at 0.4 V at slow_cold, where a sink device would saturate.
* Its current rises when hot and offsets the fall of gm.
xqa CA RECT TAIL GND npn13G2 Nx=1
xqb CB BASE TAIL GND npn13G2 Nx=1
xrtail TAIL GND GND rppd w=1u l=20.5u       $ 5.4 kohm, 0.1 mA
xrca VCC CA GND rppd w=1u l=24.6u           $ 6.5 kohm, 0.3 V full-scale reading, restores the gain the emitter resistor costs
xrcb VCC CB GND rppd w=1u l=24.6u

* zero-signal level
* The midpoint of the two collectors stays at the balanced level whatever the tone.
xrmida CA MID GND rhigh w=0.5u l=37u        $ 100 kohm each
xrmidb CB MID GND rhigh w=0.5u l=37u

* output followers
xqout VCC CB OUT GND npn13G2 Nx=1
xrout OUT GND GND rppd w=1u l=26.7u         $ 7 kohm, 0.1 mA
xqlevel VCC MID REF GND npn13G2 Nx=1
xrlevel REF GND GND rppd w=1u l=26.7u
.ends detector
