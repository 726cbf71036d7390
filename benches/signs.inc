* Sign pins, positive
* Driven through 100 ohm like the other control pins.
vsgn0 sgn0_drive 0 0
vsgn1 sgn1_drive 0 0
vsgn2 sgn2_drive 0 0
vsgn3 sgn3_drive 0 0
rsgn0 sgn0_drive sgn0 100
rsgn1 sgn1_drive sgn1 100
rsgn2 sgn2_drive sgn2 100
rsgn3 sgn3_drive sgn3 100
