* stand-in cells for the probe generator
* A resistor network named like the kit's HBT gives known node voltages.
.subckt npn13G2 c b e bn
rce c e 1k
.ends npn13G2

.subckt stage supply out gnd
rtop supply col 300
xq1 col base out 0 npn13G2
rmid out gnd 1500
xinner supply gnd pair
.ends stage

.subckt pair top bottom
xq2 top b2 tap 0 npn13G2
rlow tap bottom 1k
.ends pair
