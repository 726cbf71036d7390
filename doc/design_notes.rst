Design notes
============

Each entry is a failure met while the first transistor-level circuit was
built, with its cause and the fix that was kept.

Front end
---------

Inductor not netlisted
   A block that instantiated the inductor model failed with an unknown
   subcircuit, because the sign-off tool netlists only the listed cells that
   a deck names. The lumped inductor, transformer and wire models are now
   model files under ``[spice] include``, as the kit's own models are.

Mirror could not set Q1's current
   Q1 runs at 0.55 mA per Nx while the 100 uA reference diode runs at
   0.1 mA per Nx. An emitter resistor that makes up the ratio also makes the
   current fall as the temperature rises, so gm would sag at slow_hot. Each
   front-end block now turns its reference into a roughly PTAT current with a
   ΔVBE cell and an sg13_hv PMOS mirror, which feeds a replica at Q1's own
   current density. The currents rise about 10% at slow_hot.

DC loss of Le lowered Q1's current
   The 1.5 ohm of Le moved Q1 from 5.47 to 5.07 mA. The replica carries a
   15 ohm rsil in its emitter, ten times Le's resistance at a tenth of the
   current.

Degeneration resistors above their current density
   4 um wide rsil emitter resistors warned at 3.6 mA. They were widened to
   8 um.

Planned T1 and T2 did not fit
   With Lb at 420 pH the front end tilted by 14 dB and S11 was -2.3 dB. Q1 has
   no cascode, so a high-impedance T1 primary feeds back through its Miller
   capacitance. The values were found by a simplex search in ngspice over Lb,
   Le, the damping resistors, T1 and T2, which made T1 strongly coupled
   (k = 0.68). ``sizing/stagger.py``'s coupled-resonator model does not yet
   reproduce them.

Whole chain
-----------

Too much gain and a low top band edge
   The blocks were first tuned against stand-in loads. Put together, the chain
   had 27 to 36 dB of S21 at typical with a sharp peak, and slow_hot fell to
   9.5 dB at 43 GHz. Every coupling was a high-Q resonance placed at a band
   edge, so the corner shifts of capacitance and fT collapsed the top edge. The
   spare gain now pays for damping (a 720 ohm shunt across the VGA input,
   170 ohm a side on T3's secondary) and the stagger was refitted over
   typical, slow_hot and fast_cold together.

Cascode degeneration on rsil
   rsil's +3100 ppm/K and its wcs sheet resistance raised the degeneration by
   about 48% at slow_hot. It and its replica moved to rppd (about +4%).

S11 at fast_cold
   Q1's input resonance moves up when fast and cold, and S11 reached -6.5 dB
   at 26 GHz after the stagger changed. Lb and Le were retuned (274 and
   100 pH), which gives -8.8 dB there.

Bias currents sagged when hot
   The first ΔVBE cells used ln 13 with a 900 ohm rppd and lifted the current
   only 10% at 398 K, and the VGA and buffer mirrors ran their references at
   other current densities and resistor materials than their outputs, so those
   currents fell 22% and 38% when hot. Every block now has a ΔVBE cell with
   ln 40 and rhigh (whose temperature coefficient offsets its wcs value) and a
   replica at its stage's own current density. The remaining 5 dB from
   typical to slow_hot is mostly Q1's fT, which current hardly moves there.

Cascode bias device near its Vce limit
   The cascode's base-bias device reached 1.573 V at fast_cold. A 1 kohm rppd
   in series with its collector takes 0.2 V off it.

Dummy cells tripped the safe-area check
   The VGA's edge dummies had their collectors at VCC with floating internal
   nodes and exceeded Vce_max at the operating point. Every dummy terminal is
   now grounded.

Emitter bypass in the VGA cell
   A 14 fF capacitor between the cell's emitters added 4 dB of rising gain but
   made the VGA input -540 ohm differential at 36 GHz. It was removed.

Self-test
---------

Hold droop at fast_hot
   The first sampler used thin-oxide transmission gates and drooped 4.2 mV in
   4 us, from gate current of the on share switch and leakage of the off pmos.
   Thick-oxide nmos switches with 1.8 V gates and a small comparator input
   pair bring it to 0.05 mV.

Charge injection of the thick-oxide switches
   They put -13 to -18 mV on the held zero sample. The zero switch is three
   times the unit switch, and autozero ends after it opens, which cancels the
   injection to 0.2 to 0.4 mV.

Net name clash
   An internal node ``tone_on`` was the same net as the port ``TONE_ON``,
   because ngspice ignores case, and it shorted the control buffer. Internal
   nodes were renamed.

Floating hold nodes
   The operating point did not converge with the hold and offset-storage nodes
   floating. Every run now places a 1e12 ohm shunt at each node
   (``rshunt``), which adds at most 1 pA.

Detector too weak at slow_hot, out of range at fast_cold
   The first detector, two square-law rectifiers into 4.2 kohm, read 0.3 mV
   for unit 1 at slow_hot while unit 6 pulled its output to 0.07 V at
   fast_cold, a span of about 25 dB of chain gain between corners. It was
   replaced by a rectifier pair and replica at 25 uA a device, followed by a
   limiting differential amplifier that caps the reading at about 0.25 V.

Detector recovery after a strong code
   The rectifiers saturated and their base current discharged the bias feeds,
   so the code after a strong one read tens of mV high. The rectifier
   collectors are clamped one VBE below VCC and the bias feeds were cut to
   2 kohm.

Null steps decided "above" in the first core bench
   The hold capacitors started near 0 V and were still charging when the zero
   sample was taken, and the unit-1 switch opened on the same edge as the code
   change. The logic now tracks and autozeroes whenever it is idle, opens the
   zero switch two cycles into step 1 and ends autozero a cycle later, and
   opens the unit-1 switch a cycle before step 2 ends.

Comparator input range
   The detector's output sits near 0.75 V, which a pmos-input preamp cannot
   take at 1.08 V. The comparator's inputs are coupled through 60 fF onto
   gates biased at 0.2 V, and autozero releases the input switches before an
   RC delay releases the output storage, so the input switches' injection is
   stored too.

Comparator offset
   Two preamp stages with a gain of about 3 each let the latch offset through
   (0.5 to 0.8 mV sigma). A third stage and a larger latch pair bring it to
   0.19 mV sigma over ten fixed-seed samples. The offset bench first moved its
   inputs during autozero and so stored part of its own input; the inputs are
   now held equal until 36 ns.

Comparator overstress after a large reading
   The unit-6 reading steered the preamp fully, pushed the coupled gates below
   ground and the latch inputs to 1.6 V at fast_cold. Clamps on the first two
   stages and a low-swing third stage with pull-ups keep the gates above
   0.04 V and the latch inputs below 1.15 V. Standard-cell outputs ring 50 to
   60 mV past the rails at the fast corners, so the switch gates and the latch
   clock are driven through small RC filters. About 12 mV past the 1.32 V
   limit remains at the fast corners.

Tone switch beyond 1.32 V
   The series gates rode the 35 GHz tone by ±0.14 V and reached 1.36 to
   1.44 V. Each gate now has a 600 fF hold capacitor driven through 1 kohm,
   and the switch node is biased at 0.35 V, which also removed a DC step at
   the mode change. The mission-mode isolation rose from 7.5 to 48 dB.

Detector polarity
   The detector's output falls as the tone grows, while the sampler and
   comparator were first drawn for a rising reading. The threshold takes the
   comparator's positive input at the top level, so CMP is high for a reading
   above the threshold.

Benches and measurement
-----------------------

Source temperature in .noise
   A resistor's instance ``temp`` acts as an offset from the circuit
   temperature in this ngspice (``temp=16.85`` gave 317 K at 27 C). The noise
   deck therefore uses a noiseless 50 ohm source and the post-processing adds
   4kT0R at 290 K, which refers the figure to 290 K at every corner.

A second operating point in the receive bench
   The receive bench first altered the sign sources and ran a second
   transient, whose operating point did not converge at any corner. The sign
   bits now switch within one transient, as a new weight would, and both
   signs are fitted from it.

Slow weight change at slow_hot
   The first single-run receive bench ended 1.4 ns after the sign bits
   switched. At slow_hot the steering driver's level shifters, with 1.08 V of
   gate drive on their thick-oxide nmos, had not finished, and the negative
   sign read 4.3 dB in the CI run of commit 92b1212. The run now goes on
   3.8 ns past the change, and both signs read 15.9 dB there.

Gear integration damps the tone
   At a 2 ps step gear integration lost 6 dB of a 35 GHz tone through the
   chain against a 0.5 ps reference; trapezoidal integration lost 1.1 dB. The
   RF transients use trapezoidal integration, the receive and compression
   benches at 0.5 ps and the self-test at 2 ps.

Inline comments and ``$ROOT``
   The probe generator first took ``$ROOT`` in an include line for an inline
   comment. Only a ``$`` followed by white space now starts a comment.
