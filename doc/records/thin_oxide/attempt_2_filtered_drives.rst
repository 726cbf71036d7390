Thin-oxide row, second attempt: filtered gate drives in the comparator
======================================================================

Row: selftest_thin_oxide (largest voltage between any two terminals of any
sg13_lv device during the self-test, at most 1.32 V).

Change
   The comparator's switch gate drives, its latch clock and the decide edges
   into its SR latch were filtered through rppd resistors and MIM capacitors
   (5 to 6.5 kohm with 10 to 20 fF), so that no fast edge reached a lightly
   loaded cell output.

Run
   The whole-chip self-test bench (benches/selftest.sp) in the CI run of
   commit 1152572, every corner, with ngspice's own probes of every sg13_lv
   device (build/probes/selftest.sp).

Result
   The worst device reached 1.401 V at fast_cold and 1.383 V at fast_hot
   against 1.32 V. It was met at typical, slow_cold and slow_hot. A kit cell's
   output is lifted past its own rail by the Miller charge of its own input
   edge, which no filter on its output removes.

Best figure of the row after it: 1.383 V (fast_hot), 1.401 V (fast_cold).
