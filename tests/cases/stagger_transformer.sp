* Lumped centre-tapped transformer, test values
.subckt transformer p1 pc p2 s1 sc s2 lp=400p ls=500p k=0.3 q=10 f0=30g cp=8f cs=6f cps=2f kh=0.25

* half windings
lp1 p1 pm1 {lp/(2*(1+kh))}
lp2 pc pm2 {lp/(2*(1+kh))}
ls1 s1 sm1 {ls/(2*(1+kh))}
ls2 sc sm2 {ls/(2*(1+kh))}

* loss for Q at f0
rp1 pm1 pc {6.283185*f0*lp/(2*q)}
rp2 pm2 p2 {6.283185*f0*lp/(2*q)}
rs1 sm1 sc {6.283185*f0*ls/(2*q)}
rs2 sm2 s2 {6.283185*f0*ls/(2*q)}

* coupling
kp lp1 lp2 {kh}
ks ls1 ls2 {kh}
k11 lp1 ls1 {k*(1+kh)/2}
k12 lp1 ls2 {k*(1+kh)/2}
k21 lp2 ls1 {k*(1+kh)/2}
k22 lp2 ls2 {k*(1+kh)/2}

* winding capacitance
cp1 p1 0 {cp/2}
cp2 p2 0 {cp/2}
cs1 s1 0 {cs/2}
cs2 s2 0 {cs/2}
cx1 p1 s1 {cps/2}
cx2 p2 s2 {cps/2}
.ends transformer
