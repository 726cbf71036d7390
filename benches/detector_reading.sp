Detector unit-1 reading, for the mismatch samples
* The detector bench's first two codes and no noise analysis: the storage is released
* at 2 ns, the zero code is read 5 ns later, and unit 1 follows for 5 ns, as long as
* each code dwells in the detector bench. About half that bench's time a sample.
.include $ROOT/benches/detector.inc

* Codes: zero, then unit 1 from 7 ns
vcode code 0 pwl(0 0 7n 0 7.02n 2)

.option method=trap warn=1 sparse

.control
save v(out)
tran 2p 12n 0 2p
meas tran zero_v avg v(out) from=6.8n to=7n
meas tran one_v avg v(out) from=11.8n to=12n
let reading_one_mv = 1000*(zero_v - one_v)
echo "zero_v = $&zero_v"
echo "reading_one_mv = $&reading_one_mv"
rusage time
.endc
.end
