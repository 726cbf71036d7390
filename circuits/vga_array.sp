* VGA unit array

* Unit cell: degenerated input pair, each collector steered three ways
.subckt vga_cell INP INN OUTP OUTN VCC GND P N D

* input pair
xqa ca INP ea GND npn13G2 Nx=1    $ 0.3 mA, near peak fT for its size
xqb cb INN eb GND npn13G2 Nx=1
xra ea GND GND rppd w=1u l=1u     $ 0.1 V at 0.3 mA
xrb eb GND GND rppd w=1u l=1u

* steering of collector a
xpa OUTP P ca GND npn13G2 Nx=1
xna OUTN N ca GND npn13G2 Nx=1
xda VCC D ca GND npn13G2 Nx=1

* steering of collector b, crossed
xpb OUTN P cb GND npn13G2 Nx=1
xnb OUTP N cb GND npn13G2 Nx=1
xdb VCC D cb GND npn13G2 Nx=1
.ends vga_cell

.subckt vga_array INP INN CT OUTP OUTN VCC GND IREF P1 N1 D1 P2 N2 D2 P3 N3 D3 P6 N6 D6

* PTAT cell
xqa IREF IREF GND GND npn13G2 Nx=1              $ reference diode at 0.1 mA
xqb ptat IREF widlar GND npn13G2 Nx=10          $ ln(40) of delta VBE at 25 uA
xrw widlar GND GND rhigh w=1u l=2.6u            $ 3.8 kohm, rhigh so that its tempco offsets the wcs corner when hot

* PMOS mirror
xp0 ptat ptat VCC VCC sg13_hv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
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

* unit 1, the centre cell
xc1a INP INN OUTP OUTN VCC GND P1 N1 D1 vga_cell

* unit 2
xc2a INP INN OUTP OUTN VCC GND P2 N2 D2 vga_cell
xc2b INP INN OUTP OUTN VCC GND P2 N2 D2 vga_cell

* unit 3
xc3a INP INN OUTP OUTN VCC GND P3 N3 D3 vga_cell
xc3b INP INN OUTP OUTN VCC GND P3 N3 D3 vga_cell
xc3c INP INN OUTP OUTN VCC GND P3 N3 D3 vga_cell

* unit 6
xc6a INP INN OUTP OUTN VCC GND P6 N6 D6 vga_cell
xc6b INP INN OUTP OUTN VCC GND P6 N6 D6 vga_cell
xc6c INP INN OUTP OUTN VCC GND P6 N6 D6 vga_cell
xc6d INP INN OUTP OUTN VCC GND P6 N6 D6 vga_cell
xc6e INP INN OUTP OUTN VCC GND P6 N6 D6 vga_cell
xc6f INP INN OUTP OUTN VCC GND P6 N6 D6 vga_cell

* edge dummies, every terminal grounded
xdummy1 GND GND GND GND GND GND GND GND GND vga_cell
xdummy2 GND GND GND GND GND GND GND GND GND vga_cell

* bus wiring across the array
xwinp INP GND cparasitic c=10f
xwinn INN GND cparasitic c=10f
xwoutp OUTP GND cparasitic c=15f
xwoutn OUTN GND cparasitic c=15f
.ends vga_array
