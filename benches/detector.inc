* Detector bench body: the detector driven at 35 GHz as on T3's secondary, loaded by
* the sampler and comparator. A deck that includes it gives the code on node code:
* 0 for the zero code, 1 for the largest null, 2 for unit 1.
vcc vcc 0 {vdd}
vlv vdd_lv 0 {vdd_lv}
iref_det vcc iref_det 100u
iref_cmp vcc iref_cmp 100u

* Chain amplitudes per side on T3's secondary at 35 GHz, unit 1 alone and the largest null
* A deck sees its corner only through vdd and the temperature, so both pick this corner's
* row of the detector_input block records (doc/records/blocks.log).
bunit unit 0 v = ({vdd} < 1.75) ? ((temper > 50) ? 2.98m : 3.30m) : (({vdd} > 1.85) ? ((temper > 50) ? 10.71m : 13.53m) : 7.43m)
bnull null 0 v = ({vdd} < 1.75) ? ((temper > 50) ? 0.127m : 0.0072m) : (({vdd} > 1.85) ? ((temper > 50) ? 0.046m : 0.0039m) : 0.020m)

bamplitude amplitude 0 v = (v(code) > 0.5) * ((v(code) < 1.5) ? v(null) : v(unit))

* Secondary as an EMF behind 250 ohm a side
* The EMF is 1.3 times the recorded amplitude, as in detector_recovery, where that ratio
* gives the recorded amplitude across the detector's input at typical.
bsp sp vcc v = 1.3 * v(amplitude) * sin(2*3.14159265*35e9*time)
bsn sn vcc v = -1.3 * v(amplitude) * sin(2*3.14159265*35e9*time)
vsense sense 0 dc 0 ac 1
rsp sp inp 250
rsn sn inn 250

* Tone on throughout, storage released at 2 ns and the zero sample 5 ns later
vtone_on tone_on 0 {vdd_lv}
vzero detector_zero 0 pwl(0 {vdd_lv} 2n {vdd_lv} 2.05n 0)

xdetector inp inn out ref vcc vdd_lv 0 iref_det tone_on detector_zero detector

* Sampler and comparator as the load, both tracking for the transient
vtrack track 0 {vdd_lv}
vshare share 0 0
vautozero autozero 0 {vdd_lv}
vlatch latch 0 0
xsampler out threshold track track share vcc vdd_lv 0 sampler
xcomparator threshold out autozero latch cmp vdd_lv 0 iref_cmp strongarm

* Hold the storage node's operating point for .noise
* The node floats once released, so an inductor carries the reset level to it at DC
* and nothing in the noise band (63 Gohm at 1 kHz).
lhold xdetector.hold xdetector.vgref 1e7

