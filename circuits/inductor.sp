* Lumped spiral inductor
* Series loss sets Q at f0 exactly, shunt capacitance sets the self-resonance.
.subckt inductor a b l=200p q=12 f0=35g cp=4f
l1 a mid {l}
r1 mid b {6.283185*f0*l/q}
c1 a 0 {cp/2}
c2 b 0 {cp/2}
.ends inductor
