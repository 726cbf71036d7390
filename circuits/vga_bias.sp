* VGA bias

.subckt vga_bias INP INN CT VCC GND IREF

* PTAT current and mirror
xref IREF ptat VCC GND ptat_reference
xp1 replica ptat VCC VCC sg13_hv_pmos w=62.4u l=0.5u ng=12 as=21.2p ad=21.2p ps=133u pd=133u   $ 12.5 times, 0.3 mA

* input pair replica
* The replica runs at the cells' own density and degeneration, so the cells follow the PTAT current exactly.
* CT carries the input pairs' 14 uA of base current.
xqref replica replica eref GND npn13G2 Nx=1
xrref eref GND GND rppd w=1u l=1u              $ same as the cells' emitter resistors
xrct replica CT GND rppd w=4u l=1u             $ isolates the replica from the centre tap
xcct CT GND cap_cmim w=25u l=25u               $ about 0.95 pF centre-tap decoupling

* input damping
* Loads T2's secondary so that the chain's gain stays flat when the corners move the resonances.
xrin INP INN GND rppd w=1u l=2.52u     $ 720 ohm differential
.ends vga_bias
