Design notes
============

Each entry is a failure met while the circuit was built, with its cause and
the fix that was kept. Entries that a later change superseded say so.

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
   (k = 0.79 in the netlist). T1's primary is driven single-ended against its
   centre tap, so only half of it carries current and its port coupling is
   0.68. ``sizing/stagger.py`` now reproduces every coupling from the netlist
   with the loads of the chain (doc/records/stagger.md).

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
   That detector was later rebuilt (see "Detector noise and mismatch on
   silicon").

Detector recovery after a strong code
   The rectifiers saturated and their base current discharged the bias feeds,
   so the code after a strong one read tens of mV high. The rectifier
   collectors are clamped one VBE below VCC and the bias feeds were cut to
   2 kohm. The rebuilt detector clamps its rectifier the same way and feeds
   its bases through inductors.

Null steps decided "above" in the first core bench
   The hold capacitors started near 0 V and were still charging when the zero
   sample was taken, and the unit-1 switch opened on the same edge as the code
   change. The logic now tracks and autozeroes whenever it is idle, opens the
   zero switch two cycles into step 1 and ends autozero a cycle later, and
   opens the unit-1 switch a cycle before step 2 ends. The 400 MHz sequence
   below keeps the order with one cycle between the events.

Comparator input range
   The detector's output sits near 0.75 V, which a pmos-input preamp cannot
   take at 1.08 V. The comparator's inputs are coupled through 60 fF onto
   gates biased at 0.2 V, and autozero releases the input switches before an
   RC delay releases the output storage, so the input switches' injection is
   stored too.

Comparator offset
   Two preamp stages with a gain of about 3 each let the latch offset through
   (0.5 to 0.8 mV sigma). A third stage and a larger latch pair brought it to
   0.19 mV sigma over ten fixed-seed samples. The offset bench first moved its
   inputs during autozero and so stored part of its own input, so the inputs
   are held equal until autozero has ended. The comparator was later rebuilt
   with four stages (see below).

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

Logic pins driven without source resistance
   The self-test and core benches first drove the logic-facing pins straight
   from the XSPICE bridges, which hold a pin exactly at its level, so a pin
   moved by a cell's Miller current could not be seen. Each pin is now driven
   through 1 kohm and 20 fF of route, as a logic cell's output would.

Floating sign pins in the chain block benches
   The chain_bias and chain_stages decks left the sign pins of the steering
   driver unconnected, and their operating point failed at fast_hot. Both
   decks now include the same sign and enable sources as the chain benches.

Self-test at 400 MHz
--------------------

Self-test run time
   The first sequence held each code for four cycles of 200 MHz and ran
   320 ns, which took 64 to 97 minutes a corner against a budget of about
   30, because a simulated nanosecond of the whole chip with the tone running
   costs 16 to 20 s of CPU (more when all eight cores are busy). The clock is
   now 400 MHz, a compare lasts two cycles, steps 1 and 3 three, the compares
   run weak codes first, and PASS is on SO as DONE rises at 81.3 ns, so the
   bench stops at 82 ns. A first cut with three-cycle steps at 444 MHz
   needed 93.5 ns and 35 minutes at typical, and did not finish within
   40 minutes at slow_cold and fast_cold.

Rejected timepoints
   About 40% of the whole-chip timepoints were rejected at the default
   relative tolerance, and the accepted step averaged 0.9 ps against the 2 ps
   limit, so a larger step limit saved nothing. A relative tolerance of 2e-3
   in the self-test deck alone cuts the run by about 20%.

KLU operating point at slow_hot
   KLU ran the self-test 13% faster at typical, but its operating point
   failed at slow_hot (singular matrix, then timestep too small), where the
   sparse solver converges. The self-test bench uses the sparse solver.

Codes too slow to settle
   With the code and the latch phase two cycles of 444 MHz apart, the
   steering driver (up to 2.6 ns at slow_hot) and the detector (about 1.7 ns)
   left no time for the preamp. The logic now applies each code on the edge
   that starts the previous step's latch phase. The latch samples at that
   edge, and a new code needs at least 1.5 ns through the driver, the
   detector and the preamp to reach it, so each code settles for a whole
   step. The order of the codes keeps the settling need small: a null follows
   the zero code or another null, and every "above" code needs to reach only
   a quarter of the unit-1 reading.

Threshold not formed in a two-cycle step
   With two-cycle steps, sharing started one cycle before step 3's latch
   phase, and at slow_cold and slow_hot the sampler's level shifters had not
   closed the share switch in time, so the zero code read "above". Step 3 now
   lasts three cycles, like step 1.

Autozero not settled at slow_cold
   With reset released at 6 ns, autozero ended at 11.25 ns while the first
   preamp stage was still settling from the operating point (its coupled gates
   charge through 0.3 um switches, and AUTOZERO sits at mid-rail there). The
   later stages stored the remainder and read 30 mV of offset at the latch, so
   every null read "above". Reset is released at 9 ns, so autozero ends at
   16.25 ns.



Comparator dead at VDD_LV 1.08 V
   At slow_cold the rhigh preamp loads rose 44% and put the first pmos pair in
   triode, and the nmos latch's inputs were stored near 0.45 V, which its nmos
   storage switches barely passed, so both decide nodes stayed high and the SR
   latch kept its last value. The loads are rppd at about 0.4 V with each
   pair's well on its tail, and the latch has a pmos input pair stored at a
   third of VDD_LV.

Delayed output storage too slow
   The output storage opened through 32 kohm and 150 fF, 3.3 ns after the
   input switches at typical and 4 ns at slow, so at 400 MHz it would have
   stored part of the +1 code. The delay is now 3.3 kohm and 20 fF into a
   buffer, 0.74 ns at slow_cold, which keeps the input switches opening first.

Comparator bias not settled after reset
   At the operating point AUTOZERO is at mid-rail, so the coupled gates float,
   and the high-value rhigh ladder took longer than the 6.25 ns reset to pull
   them back. The ladder is now rppd of about 15 kohm in all.

Switch injection stored unequally
   At fast_hot the threshold side floats on its hold capacitors while the
   detector side recovers through 5 kohm, so a short release stored only part
   of the input switches' injection and step 3 decided "above". The input
   switches are 0.3 um wide.

Preamp memory and latch memory
   Stages of 0.8 ns had not recovered from the +1 code by step 3, and the
   latch's floating side nodes followed the input during a long reset and
   flipped the first compare at fast_hot. The preamp now has four stages of
   60 uA into 13.3 kohm (0.4 ns each), and the side nodes are reset.

SR latch node above VDD_LV
   The stacked pmos node of the NOR SR latch floated 0.14 V above the rail.
   The SR latch is now a pair of cross-coupled inverter cells with ratioed
   nmos pull-downs.

Comparator offset with three stages
   Three stages divided the latch offset by only about 20, which left 0.42 mV
   of sigma. The fourth stage brings it to 0.19 mV over 20 fixed-seed samples.
   The offset bench bisects between -8 and 8 mV and fails the run when the
   result lands at a bound, because a comparator that never switches ends
   there.

Detector reading too weak when hot
   With a constant bias the reading fell roughly as 1/VT cubed, so slow_hot
   read 1.8 mV for unit 1. The detector is now biased from a ΔVBE cell with
   rhigh loads like the cell's own resistor, so every drop follows absolute
   temperature whatever the resistor corner, and a first gain stage of about 9
   comes before the limiter. The gain stage and the limiter were later
   replaced by a 35 GHz preamplifier (see "Detector noise and mismatch on
   silicon").

Detector nulls high at fast_cold
   A rectifier pair with a grounded common emitter rectifies the 70 GHz
   common mode of T3's secondary almost as strongly as the difference signal,
   so the nulls read 0.54 of unit 1. A 1 kohm emitter resistor without a
   capacitor lets the emitter follow the common mode, which cut it 14 times.
   The 20 fF ripple capacitors and the VBE clamp on the rectifier load were
   removed, because they slowed settling at slow_cold and would have eaten
   the PTAT drop when hot.

Decode cell below ground
   The steering driver's and2 decode cells overstressed a thin-oxide
   device at typical (1.50 V). The cause was not edge coupling: when EN and SGN fell
   together, the cell's inner stacked node was left 0.3 V below ground. The
   decode moved into the thick-oxide level shifters (two series pull-downs
   set a line, two parallel ones clear it), so the thin-oxide side holds only
   buffers and inverters. The shifters were later removed (see "Level
   shifters too slow at slow_hot").

HIGH shorted to LOW during a code change
   Both line switches conducted while a line changed, so LOW rose 25 to 30 mV
   and took nanoseconds to recover. Each switch gate is now driven from the
   shifter side that falls first when that switch must open, and a 5.4 pF
   capacitor between HIGH and LOW carries the charge that a change moves.
   The capacitor stays, while the shifters were later removed.

Level shifters too slow at slow_hot
   The 1.8 V level shifters, whose thick-oxide nmos had only VDD_LV of gate
   drive, took about 1.5 ns at slow_hot before a line switch moved, and the
   slowest steering line settled in 2.6 ns there. The line switches are now
   thick-oxide pmos whose gates swing 0 to VDD_LV straight from the input
   cells. An on switch has its whole source level (1.2 to 1.6 V) as gate
   drive, and an off switch at most 0.38 V, below its threshold at every
   corner. A line goes high through two series switches (enable and sign)
   and low through either of two parallel ones. In the driver block bench on
   the schematic the slowest line settles to 10 mV in 1.93 ns at slow_hot,
   1.94 ns at fast_hot and 1.63 ns at fast_cold.

Steering driver on a lowered cell rail
   Running the driver's standard cells from a rail at 0.92 VDD_LV kept their
   ringing below 1.32 V at the fast corners, but cut the shifters' gate drive
   to 0.95 V at the slow corners, where the slowest line then took 4.9 ns.
   The cells run from VDD_LV again (2.6 ns at slow_hot).

Null decided "above" at slow_hot
   In the CI run of 1152572 the null -6+3+2+1 read 0.57 mV at slow_hot
   against a threshold of 2.7 mV and was decided "above". At that corner a
   code takes about 2.6 ns through the steering driver, 1.5 ns through the
   detector and 1.5 ns through the comparator's preamp, more than the 5 ns of
   a two-cycle step, and a null passes through large intermediate codes
   (+3+2+1 while unit 6 is still off), which saturate the detector and the
   preamp. A faster level shifter in the steering driver, or units whose
   line switches are sized to switch together, would remove it without
   lengthening the bench.
   With the line switches driven straight from VDD_LV (see "Level shifters
   too slow at slow_hot") the self-test passes at every corner in the run
   above, and unit 1 reads 12.9 mV at slow_hot.

Standard-cell ringing at the fast corners (open)
   At the fast corners VDD_LV is 1.32 V, the thin-oxide limit itself, so a
   node driven high already sits at the limit, and the Miller charge of a
   cell's own input edge lifts its output past it. Three changes were made:

   1. The steering driver's cells ran from a rail at 0.92 VDD_LV. This kept
      them below 1.32 V but slowed the level shifters at slow_hot, and was
      undone.
   2. The comparator's switch and latch gate drives and the decide edges
      into its SR latch are filtered through rppd and MIM capacitors. In the
      CI run of 1152572, which had them, the worst device still reached
      1.401 V at fast_cold and 1.383 V at fast_hot.
   3. Every lightly loaded cell output in the driver, sampler and comparator
      carried 38 fF, the SR latch reached the output cell through 6.5 kohm and
      10 fF, and the benches drive the logic pins through 1 kohm and 20 fF, as
      a logic cell would. In the self-test run of that design at five corners
      (signoff sim, extracted array) the worst device was the LATCH pin's
      input cell, at 1.361 V at fast_cold and 1.354 V at fast_hot. The
      comparator's part of this change was then removed (see "Comparator
      slowed at slow_cold").

   The cell_overshoot block bench shows why no edge filter can close the
   gap. A kit inverter loaded by 38 fF overshoots VDD_LV by 16.7 mV with a
   50 ps input edge, 9.1 mV with 200 ps, 2.6 mV with 1 ns and still 0.6 mV
   with 4 ns at fast_cold. The row can be met only with the thin-oxide
   circuits on an internal rail below 1.32 V by more than their overshoot,
   a change to the supply plan that costs headroom at 1.08 V. It stays
   pending with its best figure.

Comparator slowed at slow_cold
   The 38 fF loads on the comparator's latch and clock cells and the RC into
   its output cell left the latch less of its phase to regenerate before the
   output was read. In the crossings run the core bench decided two nulls
   "above" at slow_cold, and the offset bench read a nominal offset of
   2.22 mV there against 0.39 mV before. Without the latch and clock loads it
   read 0.61 mV, without the output RC 1.39 mV, and without both but with the
   autozero cell loads 0.50 mV (offset bench at slow_cold, schematic). The
   comparator went back to its earlier drive, while the sampler and the
   steering driver keep their loads. The self-test then passes at every
   corner (signoff sim at five corners, extracted array), and the worst
   thin-oxide device is the comparator's clock inverter again, at 1.396 V at
   fast_cold and 1.377 V at fast_hot.

Detector mismatch (open)
   The kit draws a 10% area mismatch for every npn13G2 instance whatever its
   size, so the rectifier and its replica differ by about 10% in current.
   That is roughly 50 mV at the first gain stage's input, about ten times the
   unit-1 signal at slow_hot, so the detector's operating point and gain move
   with mismatch. The self-test is shown on the nominal circuit only, as its
   rows ask. Offset storage ahead of the gain stage, or rectifiers built from
   many instances, would remove the risk.
   The detector below stores the rectifier's offset ahead of any gain, which
   closes this entry.

Detector noise and mismatch on silicon
   The transient benches are noiseless and nominal. A .noise run of the
   detector alone with the tone off and a 0.1 pF load gave 2.0 uV/sqrt(Hz) at
   its output at slow_hot (2.4 at typical), flat to about 300 MHz. Referred to
   the first gain stage's input that is about 45 nV/sqrt(Hz), the shot noise
   of the rectifiers at 50 uA in their 11 kohm loads, against a unit-1 signal
   there of 0.26 mV at slow_hot, so the decisions would have been close to
   random on silicon. The rectifier pair and its replica also differed by
   several percent in current, tens of mV at the first stage, whose gain of
   9 saturated the limiter. Over 8 fixed-seed samples the selftest bench
   failed 5 at slow_hot and 5 at typical, with the zero-code output at 0.95
   to 0.98 V against 0.65 to 0.71 V nominal.

   Gain after a rectifier cannot raise its own signal-to-noise ratio, which
   grows with the square of the 35 GHz amplitude and only with the square
   root of its current. The detector now starts with a 35 GHz preamplifier
   (``detector_amp``), two neutralised npn13G2 pairs on 250 pH centre-tapped
   loads, damped with rppd and tuned at the slow corners' capacitance, with
   1.5 mA tails from the detector's ΔVBE reference. It gives about 20 dB from
   T3's secondary to the rectifier bases at slow_hot, draws current only
   while TONE_ON is high, and loads T3's secondary with 30 fF in series with
   an Nx=1 base. The rectifier pair runs at 300 uA into 1.1 kohm with no gain
   after it, band-limited to about 150 MHz (later widened, see "Null decided
   "above" after a change of unit 6") and clamped one VBE below VCC. Two
   noise paths through the pair had dominated and were removed: the thermal
   noise of resistor base feeds, which are now 1 nH inductors, and the noise
   of the mirror that biases the rectifier's diodes, whose gate is now
   filtered to 0.4 MHz. The output is a thick-oxide nmos follower whose gate
   holds the zero level on 0.2 pF. DETECTOR_ZERO resets the gate through a
   thick-oxide pmos to a level replica and releases it 5 ns before the zero
   sample, so the rectifier's mismatch is stored, and 0.34 pF at the output
   limits the follower's own noise.

   An idle pair with its collectors at VCC is past the 1.6 V Vce limit, so
   the preamplifier's centre taps are grounded while TONE_ON is low, and
   their pmos feeds close only after the tail currents flow. A first cut
   whose taps rose before the tails reached 1.72 V at fast_cold.

   The detector bench drives the detector at 35 GHz through 250 ohm a side
   with the recorded unit-1 and largest-null amplitudes of each corner,
   loaded by the sampler and comparator. Its noise is the .noise of the
   output over 0.1 MHz to 30 GHz, times 1.275 for the held samples in the
   threshold. Figures from the schematic, one run per corner:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Unit-1 reading (mV)
        - Zero-code output (V)
        - Largest null (mV)
        - Noise at the decision (mV rms)
        - Margin ratio
        - CPU (s)
      * - typical
        - 251.6
        - 0.625
        - -0.04
        - 0.247
        - 255
        - 36
      * - slow_cold
        - 98.5
        - 0.552
        - -0.25
        - 0.230
        - 106
        - 37
      * - slow_hot
        - 17.5
        - 0.596
        - -0.58
        - 0.254
        - 14.9
        - 33
      * - fast_cold
        - 327.2
        - 0.542
        - 0.09
        - 0.226
        - 362
        - 44
      * - fast_hot
        - 165.3
        - 0.673
        - -0.10
        - 0.256
        - 161
        - 45

   The nulls are the drift of the zero level after the release, which
   carries a step of 15 to 23 mV of the reset switch's charge into the zero
   sample and every reading alike. Over 20 fixed-seed samples (schematic)
   the unit-1 reading was 13.1 to 17.6 mV at slow_hot, 226 to 272 mV at
   typical and 305 to 347 mV at fast_cold, with the zero-code output at 0.58
   to 0.61 V, 0.58 to 0.66 V and 0.49 to 0.60 V, and the margin ratio at
   slow_hot was 10.2 to 15.1. Held for 4 us with the zero code, the output
   moved 0.80 mV at slow_hot and 0.15 mV at fast_hot (scratch run of the
   same deck, schematic).

   The model bench fits the new law at every corner (schematic): the model's
   unit-1 reading is 285 mV at typical, 129 mV at slow_cold, 22.9 mV at
   slow_hot, 370 mV at fast_cold and 200 mV at fast_hot, with null ratios of
   0.014 to 0.131. Its fit deck drives TONE_ON high and releases
   DETECTOR_ZERO before the zero level, and the decks in which the detector
   only loads T3 hold it in its mission state, without which the buffer's
   operating point failed at fast_hot.

   The selftest bench, nominal at five corners side by side (schematic),
   gave:

   .. list-table::
      :header-rows: 1

      * - Corner
        - PASS
        - Unit-1 reading (mV)
        - Null ratio
        - Largest Vce (V)
        - Analysis time (s)
      * - typical
        - 1
        - 263.1
        - 0.084
        - 1.423
        - 1082
      * - slow_cold
        - 1
        - 123.7
        - 0.172
        - 1.390
        - 1306
      * - slow_hot
        - 0
        - 20.8
        - 0.075
        - 1.227
        - 1198
      * - fast_cold
        - 1
        - 344.0
        - 0.074
        - 1.584
        - 1705
      * - fast_hot
        - 1
        - 175.9
        - 0.018
        - 1.408
        - 1270

   In mission mode the preamplifier is off. With it in place the sparam
   bench gave an S21 minimum of 20.27 dB, S11 of -11.54 dB at most and mu of
   1.087 at least at typical, and 15.08 dB, -10.76 dB and 1.13 at slow_hot,
   and the power bench 62.87 mW at typical (schematic).

Null decided "above" after a change of unit 6
   In the self-test bench at five corners on the rebuilt detector
   (schematic), the fourth compare, a null that follows a change of unit 6,
   was decided "above" at slow_hot, although the detector read 1.47 mV
   below V0 against a threshold 5.2 mV below it. With the nulls reordered so
   that no code change passes through a net weight above 6 (the CI run of
   8f2ce3d, stopped after its self-test corners), the null after a change of
   unit 6 read 4.4 mV at slow_hot and 30.8 mV at slow_cold, and both corners
   failed. The steering lines of a changing code move at different times,
   so for a nanosecond or so the detector sees a net weight of up to 6, 36
   times the unit-1 power, which drives the rectifier to its clamp. A
   scratch run of the detector bench with six times the unit-1 amplitude for
   1 ns showed the output 36.6 mV from its zero level 3 ns later at
   slow_hot and 131.9 mV at slow_cold, where the rectifier's 150 MHz band
   limit and the clamped devices recovered with a time constant of about
   2 ns. The rectifier's band-limit capacitor is now a quarter of its area,
   which brings the same residue to 7.9 mV at slow_hot and 29.1 mV at
   slow_cold after 3 ns, and 1.5 and 4.4 mV after 6 ns, while the
   detector's margin over its noise at slow_hot falls from 14.9 to 12.0
   (detector bench, schematic). The three nulls that follow a change of
   unit 6 (steps 5 to 7) now take three clock cycles each, so their codes
   settle for 7.5 ns before the latch, and DONE rises at 93.8 ns. The nulls keep the order -3+2+1, -6+3+2+1, +3-2-1,
   +6-3-2-1, in which no change passes through a net weight of 12.

Unit-1 sample taken while the detector moved
   The droop bench read a residual of -1.08 mV at slow_cold, -0.75 mV at
   slow_hot, -0.51 mV at typical, -0.31 mV at fast_cold and -0.10 mV at
   fast_hot after sharing (schematic). Most of it was timing rather than
   charge. The unit-1 switch opens on the edge that removes the +1 code, and
   through a buffer, an inverter and its level shifter it opened 0.54 ns
   after TRACK_ONE at typical and 0.96 ns at slow_hot, while the bench's
   detector starts to move 0.1 ns after the pin. With the unit-1 edge moved
   1 ns ahead of the detector's step, the same sampler read +0.05 to
   +0.27 mV. Each hold switch's level shifter is now driven by an inv_2
   straight from its pin, which opens the unit-1 switch 0.22 ns after the pin
   at typical, 0.38 ns at slow_hot and 0.13 ns at fast_cold. The droop bench
   now reads -0.15 mV at slow_cold, -0.07 mV at slow_hot, +0.17 mV at
   typical, +0.13 mV at fast_cold and +0.28 mV at fast_hot (schematic), and
   the droop is unchanged at 0.015 to 0.031 mV. The rest is the charge that
   one unit switch leaves on C against three on 3C, and it no longer depends
   on the corner's speed. In the core block bench at fast_cold the sampler's
   worst thin-oxide device is now a control inverter at 1.334 V, against the
   share buffer's 1.360 V before (schematic).

Decisions at the reading row's limit
   The core_mismatch bench runs the sampler, comparator and logic with the
   stand-in at 5 mV, every null at 0.65 mV and a seeded noise of 0.1 mV rms
   in 150 MHz at the stand-in's output, with the polarity of the top level
   (the reading falls and the threshold takes the positive input). With the
   changed sampler, all 400 decisions of 20 samples at slow_hot and 20 at
   fast_hot are right, as they were with the earlier sampler (schematic).
   The sampler's threshold error, the shared threshold against a quarter of
   the held reading, is -0.02 to +0.20 mV at slow_hot and +0.09 to
   +0.40 mV at fast_hot over the samples, away from the nulls. With the
   detector's own .noise in place of the 0.1 mV (17.3 nV/sqrt(Hz) in
   250 MHz, 0.22 to 0.29 mV rms over a sample) and the three-cycle nulls,
   all 40 samples still decide every code right (CI run of c9132a7,
   schematic).

   The comparator adds a larger term of its own. When autozero ends, its
   input switches kick the floating threshold by 0.6 to 1.0 mV (core bench,
   nominal, schematic), while the detector side recovers through its source, and the output storage opens
   before the preamp has passed the whole kick on. In the nominal core bench
   with the noise off this places the decision 2.0 mV from V0 at typical and
   2.45 mV at fast_hot instead of 1.25 mV (preamp output at the latch edge,
   schematic). At the top level that moves the threshold away from the
   nulls. With the stand-in's polarity reversed and the threshold on the
   negative input, as in the block core bench, the same term lands on the
   nulls, and the nulls are decided "above" at typical and fast_hot with
   either sampler. The margin therefore rests on the detector's polarity.
   Releasing the output storage later helps but does not cure it. With the
   delay capacitor at 14 x 14 um the decision lay 1.70 mV from V0 at typical
   and 2.0 mV at fast_hot, and the reversed core passed at typical but not at
   fast_hot (nominal, noise off, schematic). The comparator keeps its 20 fF
   delay.

Supply current over the corners
   The chain draws 21.5 mA at slow_cold and 61.7 mA at fast_hot (36.9 and
   117 mW). The ΔVBE cells make every stage current proportional to absolute
   temperature, which is deliberate because it holds gm and the noise figure
   when hot (factor 1.71 from -40 to 125 C). The rest comes from the rhigh
   sheet resistance of those cells at wcs and bcs and from the supply. A
   cell whose resistor has a smaller process spread would narrow it, at the
   cost of gain margin at slow_hot, and has not been tried.

Preamplifier past 1.6 V as TONE_ON fell
   No bench switched the detector's preamplifier off. The self-test holds TEST
   high to its end, the receive bench holds TONE_ON low and the detector
   benches hold it high. The tone_switching bench now drives TONE_ON on and
   off through a kit buffer with the whole chip on transistors. On the
   preamplifier of commit ab0695e both pairs reached 1.67 V at the slow
   corners, 1.75 V at typical and 1.83 to 1.84 V at the fast corners for
   several nanoseconds after TONE_ON fell (``signoff sim`` of tone_switching
   at every corner). The shifter's weak pull-up raised enable_b over about 5
   ns, the bias replica was grounded as soon as enable_b passed its threshold,
   and the feeds closed only after the inverter behind enable_b flipped near
   mid-rail and a 2 um pull-up had lifted their gates. The taps rose towards
   VCC while the emitters fell to ground.

   Two fixes at the feeds were tried and not kept. A 20 um pmos that closes
   the feeds at once from the shifter's fast falling output kept the pairs
   below 1.5 V, but the tails still ran, so the taps fell by 0.5 to 0.7 V
   within a nanosecond. The rectifier's bases follow the second stage's common
   mode through their coupling capacitors, VBREF dipped by 8 mV, and the
   rectifier pair reached 1.603 V at fast_cold. Grounding vb at once as well
   opened the tails before the feeds had closed, and the first pair reached
   1.86 V at fast_cold. No order of the feeds against the tails suits both the
   pairs and the rectifier.

   Each tail now ends in a 60 um sg13_lv switch driven from the 1.2 V side,
   which opens within a nanosecond of TONE_ON falling, and the switch's drain
   carries 0.3 pF. The emitters float at 0.4 to 0.9 V, held by that capacitor
   through the tail resistor, while the taps rise to VCC and the bases fall.
   Without the capacitor the bases pulled the second pair's emitters down to
   0.24 V through their junction capacitance, and that pair reached 1.601 V at
   fast_cold. The capacitor first sat on the emitters themselves. The
   switching bench passed, but the whole-chip self-test at fast_cold read a
   unit-1 reading of 3.9 mV and a largest Vce of 1.699 V, because the pairs
   oscillated in common mode near 39 GHz. A capacitor at the emitter with an
   inductive drive at the base gives the base a negative resistance, and the
   tail resistor no longer damped it. The switching bench's 20 ps step cannot
   resolve that oscillation, while a 2 ps step on the same deck showed it
   (0.58 V peak to peak on the second stage's common mode with TONE_ON high).
   Behind the tail resistor the capacitor is shorted by the closed switch, and
   the common mode settles as it did before the change (0.3 mV peak to peak 14
   ns after TONE_ON rises at fast_cold, against 0.2 mV before, and 1 to 8 mV
   at the other corners, 2 ps step). The tail resistors were shortened from
   3.8 to 3.6 um for the switch's resistance, which holds the feed drop, and
   so the stage current, within 1% of its earlier value at every corner. The
   taps' grounding switches went from 1/0.45 um to 0.5/2 um, because a tap
   falling at 0.2 V/ns lifted the rectifier pair by 30 mV at fast_cold. The
   taps now take about 100 ns to discharge. The bench's turn-on time (half the
   stage current) is 1.5 to 4.0 ns in the CI run of a43b6c0, against 1.5 to
   3.9 ns before, and its turn-off time 0.7 to 1.4 ns.

   In the CI run of a43b6c0 the row tone_switching_headroom reads 1.560 V at
   fast_cold, the rectifier pair's own level (1.555 V before TONE_ON first
   rises), and 1.19 to 1.41 V at the other corners. The preamplifier's pairs
   reach at most 1.406 V (fast_cold, from each device's Vce in that run's
   decks). The same bench with the 0 dBm tone at 35 GHz, a 2 ps step and
   trapezoidal integration, run once at fast_cold and fast_hot and not kept as
   a bench, gave 1.558 and 1.406 V on the rectifier pair, and 1.508 V on the
   preamplifier's first pair at fast_cold, which the tone swings at w = +12.
   Over the 20 fixed-seed mismatch samples of that CI run at fast_cold the
   pairs stay at or below 1.459 V, but the rectifier pair is over 1.6 V on one
   sample (1.606 V) because it already sits at 1.602 V there before the
   switching starts. That is the rectifier's own headroom over mismatch, which
   holds in mission mode too, and it is listed in ``signoff/pending``.

Drawn array
-----------

Bus loads moved out of the schematic
   Taking the estimated bus capacitors out of the array's schematic when
   vga_bias was split moved the chain's S21 at typical from 19.36 to 22.56 dB
   (least to largest in band) to 18.29 to 19.08 dB, because T3's primary is
   tuned against the array's output capacitance. Every chain bench now
   simulates the extracted array, which gives 19.96 to 24.41 dB at typical
   (signoff sim of the sparam bench).

Output lines too heavily loaded in the first layout
   The first drawn array ran OUTP and OUTN on Metal3 beside the VCC risers of
   the dump devices, and extraction gave 148 fF on OUTP, 73 fF of it to OUTN.
   The chain's least S21 at typical fell to 2.8 dB and its peak rose to 30.2 dB,
   because T3 was detuned far below the band. Shields between the lines and
   the risers brought the output lines only to 93 fF. The array was drawn
   again with OUTP and OUTN on Metal5 straight over the steering collectors,
   which leaves 24.7 fF of effective load on each output and 20.6 and 24.2 fF
   on INP and INN.

Steering line load
   The extracted steering lines carry 86 to 96 fF each (44 fF between P1 and
   N1), more than the schematic's estimate, and slowed the steering driver's
   edges at slow_hot. The routes between the driver and the array are
   estimated as wire models at the top level.


Model
-----

Phase shifts by differentiation rang
   The first model shifted each stage's phase as cos(phi) x + sin(phi) dx/dt /
   omega, with ddt of the signal. In transient under trapezoidal integration,
   the chained differentiators rang from step to step and the detector's
   input grew without bound, so every self-test code read full scale. Each
   stage now takes its quarter-period copy from a first-order all-pass
   (1 - s/omega) / (1 + s/omega), which integrates and stays clean. The .ac
   gain at 35 GHz is the same.

Back end moved with the code
   With T3 and the buffer fitted at zero code, the model's gain fell 0.40 dB
   below the transistor chain at w = 12 and matched at w = 1. Each enabled
   cell puts a conducting steering device's capacitance on the outputs and
   detunes T3 slightly. The back end is now fitted with every unit off and
   with every cell on, and the model interpolates by the number of cells on.
   The largest gap at typical fell to 0.02 dB.

Model compression too optimistic
   With compression only at the VGA input pair and the buffer, the model's
   input 1 dB compression point at typical was -23.5 dBm against -25.75 dBm
   from the transistor chain. Q1 and the cascode compress first. The fit now
   adds a front-end saturation from a stepped transient of the front end
   loaded by the array, which brings the model to -24.8 dBm.

Detector law fitted outside its range
   The first detector fit searched its slope on a grid scaled from the largest
   drop and the smallest power, which missed the true slope by more than the
   grid when the tone was small (the planted tone-capacitor fault at
   slow_hot). The grid is now centred on the measured small-signal slope, and
   each level's error is weighed by its own drop, so the unit-1 and null
   readings are fitted as closely as the limited levels.

Verification
------------

Self-test slowed by benches that took more than a core
   Once the model, logic and flow benches joined the sign-off, the self-test's
   analysis time at fast_cold rose from 24.4 to 32.3 minutes (CI run of
   34948b6) against its 40-minute limit. Sign-off runs eight benches at once
   on eight cores, but the logic bench ran three simulations of its own and the
   flow used two cores, so up to eleven processes shared the machine. In
   sign-off the logic bench now runs its cases one at a time, and the flow
   uses one core.

Self-test bench stepped by the logic's bridges, not by the tone
   After the detector was rebuilt, the whole-chip self-test at fast_cold
   passed its 40 minutes in the CI run of c9132a7, and the bench was allowed
   50. Its statistics at typical (ngspice ``rusage all``, a signoff sim of
   the bench with only the step changed) showed why a longer step limit
   could not help: 59,095 accepted and 21,967 rejected timepoints over
   94.5 ns, 1.6 ps a step on average against the 2 ps limit, 4.3 Newton
   iterations a point and 73% of the time in device evaluation; a 2.5 ps
   limit took 1586 s and 3 ps 1617 s against 1588 s at 2 ps. With XSPICE
   devices in a deck, ngspice lowers the truncation-error tolerance trtol
   from 7 to 1, so the tone's truncation error, not the limit, set the step.
   The option xtrtol sets that tolerance instead. At 7 every step sat at
   2 ps with none rejected (931 s at typical), but slow_hot stopped at 20 ns
   with too small a step in the cascode; 5 failed there too, and with a
   relative tolerance of 1e-3 as well. At 3 and at 2 slow_hot ran through.
   The bench now sets xtrtol = 2, the lowest of the tolerances tried that
   saves about half the run. Against the runs at trtol = 1 its unit-1
   reading moved from 263.8 to 268.1 mV at typical, 165.1 to 164.6 at
   slow_cold, 24.5 to 23.5 at slow_hot and 175.7 to 179.2 at fast_hot, and
   the largest null by at most 0.2 mV; the analysis took 982, 1303, 936
   and 1143 s, and 1608 s at fast_cold (unit-1 reading 347.1 mV), up to eight runs at once.
   The detector's 20-sample row runs a deck of its own (detector_reading,
   the zero code and unit 1 only, no .noise), 30 s a sample against 61 s
   for the whole detector bench.

CI longer than its aim after the self-test was halved
   With the self-test at about half its cost, ``.ci/run`` on a clean clone of
   6594fd1 passed in 3172 s (52.9 minutes), against 3599 s for the landing
   of c9132a7 and the 45 minutes aimed at. The spec check took 37.0 minutes:
   the self-test at fast_cold, the longest run at 28.1 minutes, started five
   minutes in behind the steps bench's samples, and the other runs kept all
   eight cores busy to the end. The faults check took 14.8 minutes, because
   the planted small tone capacitor is judged by the model's reading, and
   sign-off refits the model at all five corners, two at a time, 4 to 6.5
   minutes each. That fault was caught at slow_hot only, with 4.86 mV against
   the row's 5 mV. Both are listed in ``signoff/pending``: the model's block
   fits still run at a 1 ps step, and a row on the tone's amplitude at the
   first stage would judge that fault in seconds and with margin. The tone
   level row now judges that fault. ``.ci/run`` on a clean clone of a43b6c0
   passed in 1283 s (21.4 minutes) with no other work on the machine: the
   spec check took 18.8 minutes, the self-test 7.8 to 13.7 minutes a corner,
   and the faults check 116 s. The CI time is no longer listed as open.

The small tone capacitor caught late and thinly
   The planted fault that draws C_t at 1.2u x 1.2u was judged by the fitted
   model's unit-1 reading, so sign-off refitted the model at five corners to
   catch it (about 15 minutes of the faults check), and it was caught at
   slow_hot only, 4.86 mV against 5 mV. The architecture sets C_t by the tone
   level: the unit-1 reading at least 10 mV at every corner. A bench of its own
   (tone) now reads the unit-1 amplitude on T3's secondary with the 0 dBm tone
   in one small-signal point, 5 to 8 s a corner, and the row tone_level asks
   for 2.5 mV a side. That limit comes from the fitted detector law of each
   corner in the CI run of 6594fd1, which reads 10 mV at 2.50 mV a side at
   slow_hot and 2.60 mV at fast_hot in the model's amplitude; the model's
   amplitude stands 4 to 6% above this bench's. With the schematic front end
   and the extracted array the bench reads 3.98 mV at slow_hot and up to
   19.6 mV at fast_cold (``signoff sim`` at every corner); with the planted
   capacitor 1.41 mV at slow_hot, and below the limit at slow_cold too. The
   faults check now judges that fault in 24 s. The schematic array gives
   2.88 mV at slow_hot, 28% below the extracted one, which is why the
   detector bench's drive (from the schematic records) is lower than the
   chain's.

The steps bench's operating points
   Every code of the steps bench has an operating point of its own, and on
   the whole chip the direct Newton step never converged: each of the 24
   points fell through to dynamic gmin stepping. ``.option noopiter`` starts
   there: 49 s against 59 s at typical, 185 s at slow_hot, with steps.txt
   unchanged to the last digit at both corners. A gmin factor of 100 (85 s)
   and four fixed gmin steps (over 100 s) were slower; 1000 direct iterations
   still fell through at 14 of 24 points.

Model fits at a 2 ps step, tried and not kept
   The model bench's detector and front-end compression fits run at a 1 ps
   step. At 2 ps they took 34 and 40 s against 61 and 87 s at typical, but the
   fitted detector law moved: its slope rose 46% at typical and 15% at
   fast_cold, the model's unit-1 reading moved by -4.5% (slow_hot) to +6.3%
   (typical) and its null ratio doubled at typical (0.012 to 0.025). The fits
   stay at 1 ps.
