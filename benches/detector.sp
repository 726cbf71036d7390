Detector reading, noise and margin
.include $ROOT/benches/detector.inc

* Codes: zero, the largest null from 7 ns, unit 1 from 12 ns, zero again from 17 ns
vcode code 0 pwl(0 0 7n 0 7.02n 1 12n 1 12.02n 2 17n 2 17.02n 0)

.option method=trap warn=1 sparse

.control
* Run the codes
save v(out) v(inp) v(xdetector.ampp)
tran 2p 24.5n 0 2p
meas tran before_v avg v(out) from=1.8n to=2n
meas tran settle_v avg v(out) from=5.8n to=6n
meas tran zero_v avg v(out) from=6.8n to=7n
meas tran null_v avg v(out) from=11.8n to=12n
meas tran one_v avg v(out) from=16.8n to=17n
meas tran again_v avg v(out) from=24.3n to=24.5n
meas tran input_max max v(inp) from=15n to=17n
meas tran input_min min v(inp) from=15n to=17n
meas tran amp_max max v(xdetector.ampp) from=15n to=17n
meas tran amp_min min v(xdetector.ampp) from=15n to=17n
meas tran out_min_v min v(out) from=2.5n to=24.5n

* Print the readings
let reading_one_mv = 1000*(zero_v - one_v)
let null_mv = 1000*(zero_v - null_v)
let release_mv = 1000*(zero_v - before_v)
let release_settle_mv = 1000*(zero_v - settle_v)
let recovery_mv = 1000*(zero_v - again_v)
let input_one_mv = 500*(input_max - input_min)
let amp_one_mv = 500*(amp_max - amp_min)
echo "zero_v = $&zero_v"
echo "reading_one_mv = $&reading_one_mv"
echo "null_mv = $&null_mv"
echo "release_mv = $&release_mv"
echo "release_settle_mv = $&release_settle_mv"
echo "recovery_mv = $&recovery_mv"
echo "input_one_mv = $&input_one_mv"
echo "amp_one_mv = $&amp_one_mv"
echo "out_min_v = $&out_min_v"

* Noise at the quiescent point, tone off, the sampler holding
* The comparator stays in autozero, which loads the output as in a compare.
alter vtrack dc = 0
alter vzero dc = 0
save all
noise v(out) vsense dec 20 1e5 3e10
setplot noise2
let out_rms_mv = 1000*onoise_total

* 10 MHz is the 41st point
let density_nv = 1e9*noise1.onoise_spectrum[40]

* The decision compares the output with V0 on 3C shared with V1 on C, so its noise
* is the output's rms times sqrt(1 + (3/4)^2 + (1/4)^2).
let noise_mv = sqrt(1 + 9/16 + 1/16) * out_rms_mv
let margin_ratio = (tran1.reading_one_mv/4 - abs(tran1.null_mv))/noise_mv
echo "density_nv = $&density_nv"
echo "noise_mv = $&noise_mv"
echo "margin_ratio = $&margin_ratio"
rusage time
.endc
.end
