Comparator offset after autozero

.param step=0

* Supplies and reference
vlv vdd_lv 0 {vdd_lv}
vcc vcc 0 {vdd}
iref vcc iref 100u

* Threshold side on 380 fF like the four hold capacitors, detector side on 100 fF, both through 5 kohm
* The threshold side steps one cycle after autozero ends, as the +1 code does in the sequence.
vinp inp_src 0 pwl(0 0.5 12.25n 0.5 12.3n {0.5 + step})
rinp inp_src inp 5k
xcinp inp 0 cap_cmim w=16u l=16u
vinn inn_src 0 0.5
rinn inn_src inn 5k
xcinn inn 0 cap_cmim w=8u l=8u

* Autozero until 10 ns, then one latch cycle two cycles after the step, 50 ohm drivers with 50 ps edges
vaz az_drv 0 pwl(0 {vdd_lv} 10n {vdd_lv} 10.05n 0)
raz az_drv autozero 50
vlatch latch_drv 0 pwl(0 0 16.75n 0 16.8n {vdd_lv} 19n {vdd_lv} 19.05n 0)
rlatch latch_drv latch 50

xdut inp inn autozero latch out vdd_lv 0 iref strongarm

.option method=gear reltol=1e-4
.tran 10p 19.1n 0 10p

.control
save out latch

* Bisect the input difference in mV, each trial a fresh autozero
* Vectors belong to the plot of one run, so the bounds are kept in shell variables.
* A failed measure therefore leaves no old decision behind, and the run stops with an error.
set low = -8
set high = 8
repeat 11
  let middle = ($low + $high) / 2
  let middle_v = middle / 1000
  set middle = "$&middle"
  alterparam step = $&middle_v
  reset
  run
  meas tran decision find v(out) at=19n
  if decision gt 0.6
    set high = "$middle"
  else
    set low = "$middle"
  end
  echo "trial at $middle mV: decision $&decision"
end
let offset_mv = ($low + $high) / 2

* Fail the run at either bound, because a comparator that never switches ends there
let margin = 8 - abs(offset_mv)
if margin lt 0.05
  echo "offset beyond the search range or no decision"
  meas tran unreachable find v(out) at=1
  let offset_mv = unreachable
end
echo "offset_mv = $&offset_mv"
.endc
.end
