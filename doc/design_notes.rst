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

Inline comments and ``$ROOT``
   The probe generator first took ``$ROOT`` in an include line for an inline
   comment. Only a ``$`` followed by white space now starts a comment.
