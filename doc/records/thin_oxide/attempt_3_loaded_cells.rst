Thin-oxide row, third attempt: loaded cell outputs and slow input edges
=======================================================================

Row: selftest_thin_oxide (largest voltage between any two terminals of any
sg13_lv device during the self-test, at most 1.32 V).

Change
   Every lightly loaded cell output in the steering driver, the sampler and
   the comparator carried 38 fF, the SR latch reached the comparator's output
   cell through 6.5 kohm and 10 fF, and the benches drove the logic pins
   through 1 kohm and 20 fF as a logic cell would (commit f3d9df1).

Runs
   The whole-chip self-test bench at the five sign-off corners (signoff sim,
   extracted array) on commit f3d9df1, and the kit inverter's overshoot bench
   (benches/blocks/cell_overshoot.sp, ``make blocks``, doc/records/blocks.log).

Result
   The worst device was the LATCH pin's input cell, at 1.361 V at fast_cold
   and 1.354 V at fast_hot. The comparator's loads slowed its latch at
   slow_cold (nominal offset 2.22 mV against 0.39 mV, two nulls decided
   "above" in the crossings run), so they were removed again in commit
   50bd2b7, after which the worst device is the comparator's clock inverter at
   1.396 V (fast_cold) and 1.377 V (fast_hot). The overshoot bench shows the
   limit of the approach: a kit inverter loaded by 38 fF overshoots VDD_LV by
   16.7 mV with a 50 ps input edge, 9.1 mV with 200 ps, 2.6 mV with 1 ns and
   0.6 mV with 4 ns at fast_cold. With VDD_LV at 1.32 V, the limit itself,
   every edge of every kit cell exceeds the row.

Conclusion
   The row can be met only with the thin-oxide circuits on an internal rail
   below 1.32 V by more than their overshoot, a change of the supply plan
   that costs headroom at VDD_LV 1.08 V.

Best figure of the row: 1.377 V (fast_hot), 1.396 V (fast_cold).
