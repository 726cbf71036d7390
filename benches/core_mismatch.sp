Self-test core at the reading limit with detector noise

* Clock 400 MHz
* d_cosim drives nothing at the operating point, so reset is held until the hold capacitors have charged
.param period=2.5n
.param first_edge=1.25n
.param release=9n

.include $ROOT/benches/core_mismatch.inc

.tran 10p 94.5n 0 10p
.end
