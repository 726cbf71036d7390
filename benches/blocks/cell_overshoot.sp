Kit inverter overshoot against input edge time

* Supplies
vcc vcc 0 {vdd}
vlv vdd_lv 0 {vdd_lv}

* One inverter a ramp, each loaded by 38 fF and a like inverter
.subckt edge_stage in out vdd_lv
xinv out in vdd_lv 0 sg13g2_inv_1
xc_out out 0 cap_cmim w=5u l=5u
xinv_load load out vdd_lv 0 sg13g2_inv_1
.ends edge_stage

* Ramps up at 2 ns and down at 12 ns
vramp50 in50 0 pwl(0 0 2n 0 2.05n {vdd_lv} 12n {vdd_lv} 12.05n 0)
vramp200 in200 0 pwl(0 0 2n 0 2.2n {vdd_lv} 12n {vdd_lv} 12.2n 0)
vramp1000 in1000 0 pwl(0 0 2n 0 3n {vdd_lv} 12n {vdd_lv} 13n 0)
vramp4000 in4000 0 pwl(0 0 2n 0 6n {vdd_lv} 12n {vdd_lv} 16n 0)
xstage50 in50 out50 vdd_lv edge_stage
xstage200 in200 out200 vdd_lv edge_stage
xstage1000 in1000 out1000 vdd_lv edge_stage
xstage4000 in4000 out4000 vdd_lv edge_stage

.option method=gear reltol=1e-4
.tran 1p 20n 0 1p

.control
run

* Overshoot of each output past VDD_LV as its input rises, and below ground as it falls
foreach edge 50 200 1000 4000
  let high_mv = 1000 * (vecmax(v(out$edge) - v(vdd_lv)))
  let low_mv = -1000 * vecmin(v(out$edge))
  echo "overshoot_high_mv_$edge = $&high_mv"
  echo "overshoot_low_mv_$edge = $&low_mv"
end
.endc
.end
