* Power detector

.subckt detector INP INN OUT REF VCC GND IREF

* bias reference
* Four reference diodes share IREF, so every rectifier device runs at a quarter of it.
xqref1 IREF IREF GND GND npn13G2 Nx=1
xqref2 IREF IREF GND GND npn13G2 Nx=1
xqref3 IREF IREF GND GND npn13G2 Nx=1
xqref4 IREF IREF GND GND npn13G2 Nx=1
xrvb IREF VB GND rppd w=1u l=1.6u           $ 0.5 kohm filter
xcvb VB GND cap_cmim w=16u l=16u            $ 0.4 pF, 0.2 ns to recover from a strong code

* rectifier pair
xccp INP BP cap_cmim w=6.5u l=6.5u          $ 65 fF against about 8 fF at the base
xccn INN BN cap_cmim w=6.5u l=6.5u
* A strong tone pulls each base down by its rectified base current, and the feed must restore it within 1 ns.
xrbp VB BP GND rppd w=0.5u l=3.6u           $ 2 kohm feed
xrbn VB BN GND rppd w=0.5u l=3.6u
xqp RECT BP GND GND npn13G2 Nx=1            $ 25 uA
xqn RECT BN GND GND npn13G2 Nx=1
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
xqrp BASE RBP GND GND npn13G2 Nx=1
xqrn BASE RBN GND GND npn13G2 Nx=1
xrbase VCC BASE GND rppd w=1u l=35u
xcbase BASE GND cap_cmim w=3.5u l=3.5u
xqclamp_base VCC VCC BASE GND npn13G2 Nx=1  $ matches the clamp's load on RECT

* limiting amplifier
* The resistor tail lets the emitters sit at 0.4 V at slow_cold, where a sink device would saturate.
* Its current rises when hot and offsets the fall of gm.
xqa CA RECT TAIL GND npn13G2 Nx=1
xqb CB BASE TAIL GND npn13G2 Nx=1
xrtail TAIL GND GND rppd w=1u l=20.5u       $ 5.4 kohm, 0.1 mA
xrca VCC CA GND rppd w=1u l=19u             $ 5 kohm, 0.25 V full-scale reading
xrcb VCC CB GND rppd w=1u l=19u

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
