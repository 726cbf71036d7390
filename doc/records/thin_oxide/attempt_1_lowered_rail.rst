Thin-oxide row, first attempt: steering driver on a lowered rail
================================================================

Row: selftest_thin_oxide (largest voltage between any two terminals of any
sg13_lv device during the self-test, at most 1.32 V).

Change
   The steering driver's standard cells ran from an internal rail at
   0.92 VDD_LV (1.21 V at the fast corners), so that a cell output driven high
   sat 0.11 V below the thin-oxide limit and its overshoot stayed under it.
   The change was made on the design after commit 1152572 and was never
   committed, because it failed at the slow corners.

Run
   The driver block bench (benches/blocks/driver.sp, schematic) at the
   sign-off corners.

Result
   The driver's cells stayed below 1.32 V at the fast corners. Its thick-oxide
   level shifters then had only 0.95 V of gate drive at the slow corners, and
   the slowest steering line took 4.9 ns to settle at slow_hot against 2.6 ns
   on the full rail, which no longer fits a two-cycle step at 400 MHz. The
   rail went back to VDD_LV. The sampler's and comparator's cells were not on
   the lowered rail, so the row at the chip level stayed set by the
   comparator's clock inverter.

Best figure of the row: not improved at the chip level.
