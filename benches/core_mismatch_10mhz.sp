Self-test core at the reading limit with detector noise, 10 MHz clock

* Clock 10 MHz
* d_cosim gives the logic no reset edge at time 0, so reset is released a quarter cycle after the
* first clock edge, which then clears every flop.
.param period=100n
.param first_edge=50n
.param release=75n

.include $ROOT/benches/core_mismatch.inc

* The noise draws set the largest step
.tran 10p 3700n 0 0.2n
.end
