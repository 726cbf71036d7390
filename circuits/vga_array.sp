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

.subckt vga_array INP INN OUTP OUTN VCC GND P1 N1 D1 P2 N2 D2 P3 N3 D3 P6 N6 D6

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

.ends vga_array
