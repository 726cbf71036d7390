* VGA input stand-in: 12 degenerated pairs, Nx=1 at 0.3 mA a device
xvp0 vcc vinp vep0 0 npn13G2 Nx=1
xvn0 vcc vinn ven0 0 npn13G2 Nx=1
rvp0 vep0 vt0 330
rvn0 ven0 vt0 330
ivt0 vt0 0 0.6m
xvp1 vcc vinp vep1 0 npn13G2 Nx=1
xvn1 vcc vinn ven1 0 npn13G2 Nx=1
rvp1 vep1 vt1 330
rvn1 ven1 vt1 330
ivt1 vt1 0 0.6m
xvp2 vcc vinp vep2 0 npn13G2 Nx=1
xvn2 vcc vinn ven2 0 npn13G2 Nx=1
rvp2 vep2 vt2 330
rvn2 ven2 vt2 330
ivt2 vt2 0 0.6m
xvp3 vcc vinp vep3 0 npn13G2 Nx=1
xvn3 vcc vinn ven3 0 npn13G2 Nx=1
rvp3 vep3 vt3 330
rvn3 ven3 vt3 330
ivt3 vt3 0 0.6m
xvp4 vcc vinp vep4 0 npn13G2 Nx=1
xvn4 vcc vinn ven4 0 npn13G2 Nx=1
rvp4 vep4 vt4 330
rvn4 ven4 vt4 330
ivt4 vt4 0 0.6m
xvp5 vcc vinp vep5 0 npn13G2 Nx=1
xvn5 vcc vinn ven5 0 npn13G2 Nx=1
rvp5 vep5 vt5 330
rvn5 ven5 vt5 330
ivt5 vt5 0 0.6m
xvp6 vcc vinp vep6 0 npn13G2 Nx=1
xvn6 vcc vinn ven6 0 npn13G2 Nx=1
rvp6 vep6 vt6 330
rvn6 ven6 vt6 330
ivt6 vt6 0 0.6m
xvp7 vcc vinp vep7 0 npn13G2 Nx=1
xvn7 vcc vinn ven7 0 npn13G2 Nx=1
rvp7 vep7 vt7 330
rvn7 ven7 vt7 330
ivt7 vt7 0 0.6m
xvp8 vcc vinp vep8 0 npn13G2 Nx=1
xvn8 vcc vinn ven8 0 npn13G2 Nx=1
rvp8 vep8 vt8 330
rvn8 ven8 vt8 330
ivt8 vt8 0 0.6m
xvp9 vcc vinp vep9 0 npn13G2 Nx=1
xvn9 vcc vinn ven9 0 npn13G2 Nx=1
rvp9 vep9 vt9 330
rvn9 ven9 vt9 330
ivt9 vt9 0 0.6m
xvp10 vcc vinp vep10 0 npn13G2 Nx=1
xvn10 vcc vinn ven10 0 npn13G2 Nx=1
rvp10 vep10 vt10 330
rvn10 ven10 vt10 330
ivt10 vt10 0 0.6m
xvp11 vcc vinp vep11 0 npn13G2 Nx=1
xvn11 vcc vinn ven11 0 npn13G2 Nx=1
rvp11 vep11 vt11 330
rvn11 ven11 vt11 330
ivt11 vt11 0 0.6m
