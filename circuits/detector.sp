* Power detector

.subckt detector INP INN OUT REF VCC GND IREF

* bias reference
xqref IREF IREF EREF GND npn13G2 Nx=1
xrref EREF GND GND rppd w=2u l=0.82u       $ lifts the rectifiers to 0.15 mA each
xrvb IREF VB GND rppd w=2u l=2u
xcvb VB GND cap_cmim w=25u l=25u

* rectifier pair
* Each device squares its own half of the secondary voltage, so OUT falls as the signal grows.
xccp INP BP cap_cmim w=6.5u l=6.5u          $ 65 fF against about 8 fF at the base
xccn INN BN cap_cmim w=6.5u l=6.5u
xrbp VB BP GND rppd w=0.5u l=19u            $ 10 kohm bias feed
xrbn VB BN GND rppd w=0.5u l=19u
xqp OUT BP GND GND npn13G2 Nx=1
xqn OUT BN GND GND npn13G2 Nx=1
xrload VCC OUT GND rppd w=1u l=15.8u        $ 4.2 kohm, 1.25 V drop at 0.3 mA
xcout OUT GND cap_cmim w=6u l=6u            $ keeps the 70 GHz ripple off OUT when unloaded

* replica, inputs at ac ground
xcrp VCC RBP cap_cmim w=6.5u l=6.5u
xcrn VCC RBN cap_cmim w=6.5u l=6.5u
xrrbp VB RBP GND rppd w=0.5u l=19u
xrrbn VB RBN GND rppd w=0.5u l=19u
xqrp REF RBP GND GND npn13G2 Nx=1
xqrn REF RBN GND GND npn13G2 Nx=1
xrrload VCC REF GND rppd w=1u l=15.8u
xcref REF GND cap_cmim w=6u l=6u
.ends detector
