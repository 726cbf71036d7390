* Power detector

.subckt detector INP INN OUT REF VCC GND IREF

* PTAT current and mirror
* Every load below is rhigh like the cell's resistor, so each drop follows absolute temperature
* whatever the resistor corner. The drop on the rectifier offsets part of the square law's loss when hot.
xref IREF ptat VCC GND ptat_reference
xpref1 VBREF ptat VCC VCC sg13_hv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
xpref2 VBREF ptat VCC VCC sg13_hv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
xptail TAILREF ptat VCC VCC sg13_hv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u

* rectifier bias
* Two diodes over a resistor equal to the pairs' emitter resistor, so each rectifier device runs at 25 uA.
xqref1 VBREF VBREF REMIT GND npn13G2 Nx=1
xqref2 VBREF VBREF REMIT GND npn13G2 Nx=1
xrref REMIT GND GND rppd w=1u l=3.8u
xrvb VBREF VB GND rppd w=1u l=1.6u          $ 0.5 kohm filter
xcvb VB GND cap_cmim w=16u l=16u            $ 0.4 pF

* rectifier pair
* The emitter node has no capacitor. It stays a virtual ground for the differential tone but
* follows the tone's common mode, which the pair would otherwise rectify as strongly.
xccp INP BP cap_cmim w=6.5u l=6.5u          $ 65 fF against about 8 fF at the base
xccn INN BN cap_cmim w=6.5u l=6.5u
xrbp VB BP GND rppd w=0.5u l=3.6u           $ 2 kohm feed
xrbn VB BN GND rppd w=0.5u l=3.6u
xqp RECT BP EMIT GND npn13G2 Nx=1           $ 25 uA
xqn RECT BN EMIT GND npn13G2 Nx=1
xremit EMIT GND GND rppd w=1u l=3.8u        $ 1 kohm, common-mode rejection about 14 at fast_cold
xrrect VCC RECT GND rhigh w=1u l=7.4u       $ 11 kohm, 0.56 V drop

* replica pair, inputs at ac ground
xcrp RBP GND cap_cmim w=6.5u l=6.5u
xcrn RBN GND cap_cmim w=6.5u l=6.5u
xrrbp VB RBP GND rppd w=0.5u l=3.6u
xrrbn VB RBN GND rppd w=0.5u l=3.6u
xqrp BASE RBP EMITREP GND npn13G2 Nx=1
xqrn BASE RBN EMITREP GND npn13G2 Nx=1
xremitrep EMITREP GND GND rppd w=1u l=3.8u
xrbase VCC BASE GND rhigh w=1u l=7.4u

* tail mirror
xqtref TAILREF TAILREF GND GND npn13G2 Nx=1
xqt1a TAIL1 TAILREF GND GND npn13G2 Nx=1
xqt1b TAIL1 TAILREF GND GND npn13G2 Nx=1
xqt2a TAIL2 TAILREF GND GND npn13G2 Nx=1
xqt2b TAIL2 TAILREF GND GND npn13G2 Nx=1
xqt2c TAIL2 TAILREF GND GND npn13G2 Nx=1
xqt2d TAIL2 TAILREF GND GND npn13G2 Nx=1

* first gain stage
xqa CA RECT TAIL1 GND npn13G2 Nx=1
xqb CB BASE TAIL1 GND npn13G2 Nx=1
xrca VCC CA GND rhigh w=1u l=5.95u          $ 9 kohm, differential gain about 9
xrcb VCC CB GND rhigh w=1u l=5.95u

* limiting stage
xqc DA CA TAIL2 GND npn13G2 Nx=1
xqd DB CB TAIL2 GND npn13G2 Nx=1
xrda VCC DA GND rhigh w=1u l=3.84u          $ 5.8 kohm, 0.29 V full-scale reading
xrdb VCC DB GND rhigh w=1u l=3.84u

* zero-signal level
xrmida DA MID GND rhigh w=0.5u l=37u        $ 100 kohm each
xrmidb DB MID GND rhigh w=0.5u l=37u

* output followers
xqout VCC DA OUT GND npn13G2 Nx=1
xrout OUT GND GND rppd w=1u l=26.7u         $ 7 kohm, 0.1 mA
xqlevel VCC MID REF GND npn13G2 Nx=1
xrlevel REF GND GND rppd w=1u l=26.7u
.ends detector
