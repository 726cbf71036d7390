oshbeam datasheet
=================

oshbeam is one receive element of a Cartesian phased array between 26 and
43 GHz on IHP SG13G2. The signal runs from the antenna pad through a
common-emitter HBT stage with inductive degeneration, a differential cascode,
a VGA of Gm units weighted 1, 2, 3 and 6 with a sign bit each, and a 50 ohm
emitter-follower buffer. Every coupling is a transformer whose two windings
resonate with the capacitance that they see, and the couplings are staggered
so that each lifts the band edges that the stage before it loses. T2 and T3
are loosely coupled and T1 is tightly coupled (see Transformers). A signed weight w
from -12 to +12 scales the output by w/12.

Every figure below is simulated in ngspice with the kit's corner models. The
VGA unit array is drawn, and every bench of the whole chain simulates it from
its extracted layout, while the other blocks are schematics with estimated
wire loads. The comparator's offset and the hold droop are simulated on the
schematics of those blocks alone. The run that made each table is named above
it.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - RFIN
     - in
     - RF, 50 ohm
     - antenna pad, 35 fF
   * - TONE
     - in
     - RF, 0 dBm from 50 ohm
     - 35 GHz test tone, terminated on chip in 50 ohm
   * - OUTP, OUTN
     - out
     - RF, 2 x 50 ohm
     - weighted output, differential, DC blocked
   * - VCC
     - supply
     - 1.8 V (1.71 to 1.89 V)
     - HBT chain
   * - VDD_LV
     - supply
     - 1.2 V (1.08 to 1.32 V)
     - comparator, sampler, drivers and logic
   * - GND
     - supply
     - 0 V
     -
   * - IREF_LNA1, IREF_LNA2, IREF_VGA, IREF_BUF, IREF_DET, IREF_CMP
     - in
     - 100 uA each, from VCC into the pin
     - bias references
   * - W_EN[3:0], W_SGN[3:0]
     - in
     - 1.2 V CMOS
     - mission-mode weight of units 1, 2, 3 and 6; W_SGN high is negative
   * - TEST, CLK, RST_N
     - in
     - 1.2 V CMOS
     - starts the self-test, its clock (10 to 400 MHz), reset
   * - SO, DONE
     - out
     - 1.2 V CMOS
     - serial results and pass, end of test

Weight
------

A unit is enabled by its W_EN bit and takes the sign of its W_SGN bit. The
magnitude w is the sum of the enabled units' weights, so every w from 0 to 12
has a code. The benches use these codes:

.. list-table::
   :header-rows: 1

   * - w
     - Units on
   * - 1, 2, 3
     - 1; 2; 3
   * - 4, 5
     - 3 and 1; 3 and 2
   * - 6 to 9
     - 6; 6 and 1; 6 and 2; 6 and 3
   * - 10, 11, 12
     - 6, 3 and 1; 6, 3 and 2; all

A disabled unit's signal current is dumped into VCC, while its input pair stays
biased, so the load on the transformers does not change with the code.

Self-test
---------

With TEST high the logic takes the weight and closes the tone switch, and the
sequence below runs with every compare held for two clock cycles, and steps 1,
3, 5, 6 and 7 held for three. The detector
reading of a code is the zero-code output less its output, and the threshold
is the zero reading plus a quarter of the held unit-1 reading. The weak codes
are compared first and the strong codes last, because a strong code heats the
detector's rectifiers and the drift must not reach a null.

.. list-table::
   :header-rows: 1

   * - Step
     - Code
     - Action
     - Expected
   * - 1
     - zero
     - sample V0, then end the comparator's autozero
     -
   * - 2
     - +1
     - sample V1, then share with 3C at V0 to form the threshold
     -
   * - 3
     - zero
     - compare
     - below
   * - 4 to 7
     - -3+2+1, -6+3+2+1, +3-2-1, +6-3-2-1
     - compare
     - below
   * - 8
     - +3-2, unit 1 off with its sign negative
     - compare
     - above
   * - 9 to 12
     - +1, +2, +3, +6 alone
     - compare
     - above
   * - end
     - zero
     - PASS on SO and DONE high, then the ten results and PASS again
     -

Step 8 catches a unit 1 whose enable is stuck on: the healthy array leaves one
unit and reads above, while the stuck unit cancels it.

The timing below is counted in clock cycles from the first rising edge of CLK
after RST_N is released with TEST high. All logic outputs are registered.

.. list-table::
   :header-rows: 1

   * - Event
     - Cycle
   * - Detector's offset storage released (DETECTOR_ZERO falls)
     - 2
   * - Zero sample taken (TRACK_ZERO falls)
     - 4
   * - Autozero ends
     - 5
   * - +1 code applied
     - 6
   * - Unit-1 sample taken, zero code applied
     - 8
   * - Sharing starts
     - 9
   * - Latch phase of step 3, one cycle long
     - 11
   * - Latch phase of step 4
     - 13
   * - Latch phase of null step n (n = 5 to 7)
     - 3n + 1
   * - Latch phase of compare step n (n = 8 to 12)
     - 2n + 8
   * - DONE rises with PASS on SO
     - 34
   * - Results of steps 3 to 12 on SO, one a cycle
     - 35 to 44
   * - PASS on SO, until TEST falls
     - 45 on

Each code is applied on the edge that starts the previous step's latch phase.
The latch samples its input at that edge, and a new code needs at least 1.5 ns
through the steering driver, the detector and the comparator's preamp to reach
it, so every code settles for a whole step. CLK may run from 10 MHz, the
slowest clock of a low-frequency tester, to 400 MHz, the clock of the
self-test bench. At 10 MHz the threshold is held for about 4 us, which the
sampler's thick-oxide switches hold within 0.25 mV at 125 C (the droop
bench).

The detector stores its own offset before the zero sample. DETECTOR_ZERO
resets the gate of the detector's output follower to a level replica while
the zero code is applied, and releases it two cycles before TRACK_ZERO falls,
so V0 and every reading carry the same release step. The steering lines of a
changing code move at slightly different times, so the detector briefly sees
other net weights. The nulls therefore run in an order in which no change
passes through a net weight above 6, and the three nulls that follow a change
of unit 6 are held for three cycles, which gives the detector 7.5 ns at
400 MHz to recover before their latch.

Performance
-----------

The table gives the figures at maximum magnitude (w = +12 and -12) from the
``signoff run`` in ``.ci/run`` on a clean clone of commit a43b6c0. The chain is
simulated with the extracted VGA array, and the hold droop on the sampler's
schematic alone.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - typical
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - S21, 26 to 43 GHz, least (dB)
     - at least 10
     - 20.27
     - 17.42
     - 15.08
     - 23.36
     - 22.80
   * - S21 at 35 GHz (dB)
     - 
     - 22.37
     - 19.18
     - 16.98
     - 25.93
     - 24.95
   * - S21 ripple, 26 to 43 GHz (dB)
     - 
     - 4.18
     - 2.76
     - 2.40
     - 5.93
     - 5.19
   * - S11, largest in band (dB)
     - at most -7
     - -11.54
     - -12.78
     - -10.76
     - -8.78
     - -10.46
   * - Noise figure, largest in band (dB)
     - at most 6.5
     - 3.39
     - 3.57
     - 6.31
     - 2.10
     - 3.67
   * - Stability factor mu, 1 to 100 GHz, least
     - at least 1
     - 1.087
     - 1.116
     - 1.130
     - 1.056
     - 1.066
   * - Gain step error, w = 2 to 12 (dB)
     - at most 1
     - 0.34
     - 0.38
     - 0.56
     - 0.19
     - 0.29
   * - Gain step error, w = 1 (dB)
     - at most 2
     - 0.37
     - 0.42
     - 0.61
     - 0.21
     - 0.32
   * - Phase spread across magnitudes (degrees)
     - at most 6 (stretch)
     - 0.27
     - 0.21
     - 0.90
     - 0.45
     - 0.47
   * - Transient gain, -40 dBm at 35 GHz, lower sign (dB)
     - at least 10
     - 22.34
     - 19.13
     - 16.96
     - 25.85
     - 24.94
   * - Largest npn13G2 Vce in the receive run (V)
     - at most 1.6
     - 1.384
     - 1.374
     - 1.206
     - 1.555
     - 1.405
   * - Q1 collector current (mA)
     - 
     - 5.28
     - 3.20
     - 6.45
     - 4.86
     - 9.82
   * - Hold droop over 4 us, 10 MHz clock (mV)
     - at most 0.25
     - 0.030
     - 0.029
     - 0.031
     - 0.015
     - 0.016

Supply power at typical is 62.9 mW against 70 mW (power bench, same run). Over
20 fixed-seed mismatch samples at typical the gain step error is at most
0.57 dB for w = 2 to 12 and 0.64 dB for w = 1. IP1dB at typical is -25.8 dBm
(stretch limit -30 dBm).

Every stage's current is proportional to absolute temperature from its
reference, which holds gm and the noise figure when hot. The rhigh resistors of
the ΔVBE cells add their process spread, so the supply power spans the corners
as below (power bench at every corner by ``signoff sim`` on commit f3d9df1,
with the extracted array and the earlier detector, which drew about 0.5 mW
less at typical; the specification sets the limit at typical only).

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - Supply power (mW)
     - 62.4
     - 37.1
     - 69.3
     - 61.2
     - 118.0

.. image:: plots/sparam.png
.. image:: plots/stability.png
.. image:: plots/noise.png
.. image:: plots/steps.png

The plots are made by ``doc/plots.py`` from the same CI run, with the extracted
array, at every corner. The steps plot shows the 20 mismatch samples of
typical in grey.

Transformers
------------

Each winding's load was taken from an AC run of the chain at typical, with the
blocks as schematics and the extracted array, and fitted as a shunt C and R
near 35 GHz (``make sizing``, which writes the stagger record, on commit
4265dbd, whose circuits are those of the CI run). f0 is each winding's own
resonance with its load, fL and fH are the two modes of the loaded pair, and
Q is each winding's loaded Q at 35 GHz.

.. list-table::
   :header-rows: 1

   * - Transformer
     - lp, ls (pH)
     - k, netlist
     - k at the ports
     - f0 primary, secondary (GHz)
     - fL, fH (GHz)
     - k from the modes
     - Q primary, secondary
   * - T1, Q1 to the cascode
     - 1460, 1150
     - 0.79
     - 0.684
     - 33.4, 26.5
     - 22.7, 53.3
     - 0.691
     - 1.0, 3.9
   * - T2, cascode to the VGA
     - 1200, 280
     - 0.48
     - 0.480
     - 37.2, 49.3
     - 34.5, 60.6
     - 0.511
     - 1.3, 4.9
   * - T3, VGA to the buffer
     - 280, 1280
     - 0.34
     - 0.340
     - 40.5, 30.7
     - 29.5, 44.9
     - 0.397
     - 11.1, 1.1

T2 and T3 are loosely coupled. T1 is not. Its primary is driven single-ended
from Q1's collector against its centre tap, so only half of the winding
carries current and the port coupling is 0.684 against 0.79 in the netlist.
With the loads that T1 has, its upper mode reaches 43 GHz only above a port
coupling of about 0.51, so a loose coupling could not span the band. Q1's
collector loads the primary to a Q of 1.0, and the two modes merge into one
broad response. The damping resistors (192 ohm a side on T2's primary, across
the VGA input (720 ohm) on its secondary, and 170 ohm a side on T3's secondary) keep
every coupling broad, so modes that fall outside the band still lift its
edges.

Self-test results
-----------------

From the CI run of a43b6c0, whole circuit on transistors with the logic
co-simulated at 400 MHz, the tone at 0 dBm, RFIN and the outputs open, and the
array extracted. The readings are the detector's zero-code output less its
output.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - typical
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - pass
     - at least 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - unit-1 reading (mV)
     - at least 5
     - 268.5
     - 165.0
     - 23.2
     - 347.6
     - 178.7
   * - largest null over unit-1 reading
     - at most 0.25
     - 0.004
     - 0.006
     - 0.056
     - 0.031
     - 0.010
   * - largest npn13G2 Vce (V)
     - at most 1.6
     - 1.448
     - 1.408
     - 1.226
     - 1.593
     - 1.416
   * - largest npn13G2 Vce while TONE_ON rises and falls (V)
     - at most 1.6
     - 1.386
     - 1.367
     - 1.195
     - 1.560
     - 1.407
   * - largest sg13_lv terminal voltage (V)
     - at most 1.32
     - 1.274
     - 1.184
     - 1.156
     - 1.395
     - 1.377
   * - DONE (ns)
     - 
     - 93.82
     - 93.82
     - 93.82
     - 93.82
     - 93.82
   * - analysis time of the run (minutes)
     - 
     - 7.8
     - 10.4
     - 8.9
     - 13.7
     - 8.1

The self-test passes at every corner, VDD_LV 1.08 V at the slow
corners included. The self-test bench holds TEST high from its start to its
end, so the Vce while TONE_ON rises and falls comes from its own bench
(``tone_switching``). That bench drives TONE_ON through a kit buffer with
100 ps input edges, high from 1 to 16 ns and low to 60 ns, with the whole
circuit on transistors, mission weight w = +12, the tone silent and every
pin terminated. Its largest Vce at fast_cold is the detector's rectifier
pair at its own level, 1.555 V before TONE_ON first rises, and the
preamplifier's pairs reach at most 1.406 V. At the fast corners VDD_LV is 1.32 V, which is the thin-oxide limit
itself. A kit cell switching on that rail overshoots it on every edge, by
0.6 mV even with a 4 ns input edge in the kit inverter bench, so the largest
sg13_lv terminal voltage is over its limit there. Three attempts to meet it
are recorded in ``doc/records/thin_oxide``, and the row is recorded as out of
reach with its best figure. It can be met only with the thin-oxide circuits on
an internal rail below 1.32 V, a change of the supply plan.

The comparator's offset after autozero has a sigma of 0.19 mV over 20
fixed-seed mismatch samples at typical (offset bench, same run), against
0.25 mV, which is a twentieth of the smallest unit-1 reading allowed. The
detector's noise and mismatch are covered in "Self-test on silicon" below.

.. image:: plots/selftest.png

The plot is made by ``doc/plots.py`` from the same CI run. It gives each
compare step's reading over the unit-1 reading at every corner, against the
threshold of a quarter.

Self-test on silicon
--------------------

Every decision of the self-test also sees the detector's own noise, and every
die its own mismatch. The detector is designed so that each decision's margin
(a quarter of the unit-1 reading less the largest null) is at least six times
the rms noise at that decision at every corner. A tuned 35 GHz preamplifier
(``detector_amp``, two neutralised npn13G2 pairs on centre-tapped 250 pH loads,
on only while TONE_ON is high) lifts the unit-1 amplitude at the rectifier
about tenfold, because the rectifier's signal grows with the square of that
amplitude and its noise does not. Its tails are opened by switches on the
1.2 V side within a nanosecond of TONE_ON falling, so the pairs' emitters
float near the base level while the taps rise and then discharge over about
100 ns. The rectifier has no gain after it. Its
offset is stored on the gate of a thick-oxide follower, which DETECTOR_ZERO
resets before the zero sample.

The detector bench drives the detector alone at 35 GHz through 250 ohm a side
with the unit-1 and largest-null amplitudes that the nominal chain puts on
T3's secondary at each corner, loaded by the sampler and comparator. The noise
comes from .noise of the detector at its quiescent point with the tone off,
integrated from 0.1 MHz to 30 GHz, and is scaled by 1.27 for the two held
samples in the threshold. ngspice has no periodic noise analysis, so this is an
estimate. Figures from the CI run of a43b6c0, schematic:

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - Unit-1 reading (mV)
     - 255.5
     - 126.5
     - 19.0
     - 328.8
     - 164.9
   * - Zero-code output (V)
     - 0.625
     - 0.552
     - 0.595
     - 0.541
     - 0.672
   * - Largest null reading (mV)
     - -0.27
     - -0.46
     - -0.80
     - -0.04
     - -0.15
   * - Noise at the decision (mV rms)
     - 0.336
     - 0.324
     - 0.335
     - 0.307
     - 0.327
   * - Margin over the noise
     - 189.4
     - 96.1
     - 11.8
     - 268.0
     - 125.5
   * - Release step (mV)
     - 18.2
     - 14.2
     - 14.7
     - 17.7
     - 22.4

Over 20 fixed-seed mismatch samples the detector keeps its reading and its
zero-code output (same run, schematic). The samples run ``detector_reading``,
the detector bench's zero code and unit 1 with no noise analysis, so the
margin of a sample is estimated here from its reading with the nominal
corner's noise and largest null: (reading/4 - null)/noise.

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples
     - Unit-1 reading (mV)
     - Zero-code output (V)
     - Margin over the noise (estimate)
   * - slow_hot
     - 20
     - 15.4 to 20.7
     - 0.581 to 0.617
     - 9.1 to 13.0
   * - typical
     - 20
     - 221.5 to 278.4
     - 0.577 to 0.665
     - 164 to 206
   * - fast_cold
     - 20
     - 292.1 to 351.8
     - 0.482 to 0.595
     - 238 to 287


The core bench (``core_mismatch``) runs the sampler, comparator and logic at
400 MHz with a detector stand-in at the reading row's limit of 5 mV, every
null at 0.65 mV (0.13 of the reading, the largest null ratio of the chain
before the detector was rebuilt), and a seeded noise at the stand-in's output
sized from the detector bench (17.3 nV/sqrt(Hz) in 250 MHz). Over 20 samples
at slow_hot and 20 at fast_hot 40 of 40 samples made every decision right
(same run, schematic). The stand-in's noise over a sample was 0.22 to
0.29 mV rms, and the shared threshold lay -0.10 to 0.24 mV (slow_hot) and
-0.02 to 0.46 mV (fast_hot) beyond a quarter of the held reading, positive
away from the nulls. The same bench at 10 MHz (``make core-records``, commit
3d20b24, the same deck) made every one of its 400 decisions right on 20
samples at slow_hot and 20 at fast_hot, with the threshold 0.02 to 0.33 mV
(slow_hot) and 0.06 to 0.46 mV (fast_hot) beyond a quarter after the 3.2 us
sequence (doc/records).

``make selftest-mismatch`` runs the whole-chip self-test over 8 fixed-seed
samples at slow_hot and at typical, with the array extracted. On commit
3d20b24 every one of the 16 samples passed (doc/records/selftest_mismatch.md):

.. list-table::
   :header-rows: 1

   * - Corner
     - Passed
     - Unit-1 reading (mV)
     - Zero-code output (V)
     - Largest null (mV)
     - Largest null over unit-1 reading
   * - slow_hot
     - 8 of 8
     - 16.1 to 25.9
     - 0.588 to 0.606
     - 1.21 to 1.37
     - 0.050 to 0.081
   * - typical
     - 8 of 8
     - 253.9 to 276.6
     - 0.537 to 0.604
     - 0.70 to 22.6
     - 0.003 to 0.088

Model
-----

``model/oshbeam.va`` is the receive chain and detector as a Verilog-A model,
compiled by OpenVAF during the build. It holds the gain and phase of every
stage at 35 GHz, the sign and gain of each Gm unit, the compression of the VGA
front end, of the VGA input pair and of the buffer, and the detector's law:

.. code-block:: text

   v_vga  = s_fe tanh((G_fe e^(j phi_fe) v_rfin + TONE_ON G_tone e^(j phi_tone) v_tone) / s_fe)
   i_out  = sum over units k of EN_k y_k(SGN_k) s_in tanh(v_vga / s_in)
   v_out  = s_out tanh(Z_out(n) i_out / s_out)       into 2 x 50 ohm
   v_t3   = Z_t3(n) i_out                           outputs open
   v_det  = V0 - span tanh(slope <v_t3^2> / span)

n is the share of the twelve cells that are on, and Z_out(n) and Z_t3(n) move
in proportion between their values with every unit off and every cell on,
because each enabled cell puts a conducting steering device on the outputs
and detunes T3 slightly. <> is a first-order average with the detector's
settling time. A complex gain at 35 GHz is applied as g (cos(phi) x - sin(phi)
q), where q is x through an all-pass that lags a quarter period at 35 GHz.
The model uses ddt and plain expressions only.

The model bench (``model``, every corner) fits every parameter from block
runs of the transistor circuits at its own corner, then compares the model's
gain at 35 GHz with the transistor chain's at all 24 signed weights, and runs
the model's own self-test codes with the 0 dBm tone. Nothing is carried from
one bench to another.

.. list-table::
   :header-rows: 1

   * - Parameters
     - Block run
   * - G_fe, phi_fe
     - .ac of the front end (pad to T2) loaded by the array's input, per
       available volt at RFIN
   * - G_tone, phi_tone
     - the same with RFIN open and the tone switch closed, per available volt
       at TONE
   * - s_fe
     - transient of the same front end at eight available amplitudes at RFIN
       from 2 to 60 mV
   * - y_k for each unit and sign
     - .ac of the array with its driver and bias, each unit alone, output
       current into AC shorts per volt at its input
   * - s_in
     - DC sweep of the array's input with every unit on
   * - Z_out, Z_t3 with every unit off and every cell on
     - .ac of T3, the buffer and the detector driven by a current where the
       array's output routes meet T3, with 50 ohm loads and with the outputs
       open
   * - s_out
     - transient of T3 and the buffer at eight current amplitudes
   * - V0, slope, span, settling time
     - transient of the detector at ten amplitudes from zero to twelve times
       the unit-1 amplitude at T3's secondary

The table gives the comparison from ``signoff sim`` of the model bench at
every corner on commit dd5d5c3, with the extracted array in the block runs and
in the chain. The transistor unit-1 reading is the self-test bench's in the CI
run of 34948b6, whose circuits are the same, with the logic running at
400 MHz.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - typical
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - Largest gain gap, model against transistors, 24 weights (dB)
     - at most 0.5
     - 0.019
     - 0.020
     - 0.052
     - 0.009
     - 0.021
   * - Largest phase gap (degrees)
     -
     - 0.08
     - 0.05
     - 0.22
     - 0.07
     - 0.16
   * - Unit-1 reading, model (mV)
     - at least 5
     - 172.3
     - 78.0
     - 16.1
     - 213.8
     - 140.7
   * - Unit-1 reading, transistors (mV)
     - at least 5
     - 145.0
     - 75.8
     - 12.9
     - 211.6
     - 133.2
   * - Largest null over unit-1 reading, model
     - at most 0.25
     - 0.0005
     - 0.0090
     - 0.0025
     - 0.0003
     - 0.0002
   * - Detector law, largest fit error (mV)
     -
     - 2.3
     - 0.7
     - 3.7
     - 0.9
     - 3.7

The model's unit-1 readings are 1% to 25% above the transistor self-test's.
Its nulls are far smaller (0.0003 against 0.129 at fast_cold), because it sums
the units linearly after one common compression and holds no detector heating
and no settling of one code into the next. The model's reading and null rows
(model_reading, model_nulls) run at every corner in a few minutes, beside the
transistor self-test's rows.

Compression through the model is a record (``make records`` on commit
dd5d5c3, model fitted at each corner with the extracted array). At typical the
model gives an input 1 dB compression point of -24.8 dBm against -25.75 dBm
from the transistor chain's compression bench in the CI run, so it is about
1 dB optimistic there. Each of its three saturations is a tanh fitted to its
own block, and the chain's stages interact more than that.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - Input 1 dB compression point, model (dBm)
     - -24.8
     - -25.6
     - -21.9
     - -28.0
     - -24.9
   * - Small-signal gain, model, 35 GHz (dB)
     - 22.2
     - 19.1
     - 17.0
     - 25.7
     - 24.8

Self-test logic
---------------

``rtl/selftest.sv`` is checked four ways. The numbers are from the CI run of
6594fd1.

.. list-table::
   :header-rows: 1

   * - Bench
     - What runs
     - Result
   * - logic
     - The sequencer in d_cosim (Icarus) around the model fitted at typical,
       with behavioural sampler and comparator models, at 400 MHz: the
       nominal circuit and 27 single-unit faults (each unit dead, units 2, 3
       and 6 with one cell short, each unit's polarity crossed, each enable
       and sign bit stuck at either level)
     - 0 failures in 28 cases
   * - rtlcheck
     - The Icarus testbench with a behavioural detector, planted unit faults
       and the ten result bits after DONE
     - 0 failures
   * - reset
     - Every output of the module after an asynchronous reset with no clock,
       in reset with the clock running, and after release with TEST low and
       high
     - 0 unknown outputs
   * - flow
     - The stock OpenROAD flow for ihp-sg13g2 at 400 MHz, timed after routing
       one corner at a time with a 5% derate
     - 0 route violations, slack below

.. list-table::
   :header-rows: 1

   * - Corner of the flow
     - Worst setup slack (ns)
     - Worst hold slack (ns)
   * - slow (1.08 V, 125 C)
     - 0.166
     - 0.185
   * - fast (1.32 V, -40 C)
     - 0.594
     - 0.119

The logic bench checks PASS on SO as DONE rises for every case, and each
result bit whose decision the fault makes clear. A fault must read FAIL.

The same bench around the model fitted at every corner is a record (``make
logic-records`` on commit dd5d5c3, with the earlier detector, the earlier
sequence and the extracted array in the fits). At 400 MHz
every corner gives 0 failures in 28 cases. At 10 MHz, the bottom of CLK's
range, the nominal circuit passes and a crossed unit 1 fails at every corner,
with DONE at 2951 ns and the model's unit-1 reading from 14.5 mV (slow_hot) to
213.8 mV (fast_cold). A 10 MHz case takes 5.5 to 7 minutes, so the other
faults run at 400 MHz only. The transistor sampler and comparator hold over a
10 MHz sequence in the core records (see "Self-test on silicon").

VGA array layout
----------------

The VGA's 12 unit cells are drawn with the kit's npn13G2 and rppd cells in one
row in the order 6, 3, 6, 2, 6, 3, 1, 6, 2, 6, 3, 6, with a dummy cell at each
end. The centroids of units 6 and 2 fall on the centre, unit 3's a sixth of a
cell pitch from it and unit 1's half a pitch. OUTP and OUTN run on Metal5
straight over the steering collectors, and every port is labelled on metal.
The array is 207.0 by 40.1 um (8300.7 um²). It is written by ``make layout``
from ``layout/vga_array.py`` and extracted by ``signoff extract``, and every
chain bench, the self-test included, simulates the extracted netlist.

.. image:: plots/vga_array_layout.png

The plot is made by ``layout/plot_layout.py`` from the same layout.

.. list-table::
   :header-rows: 1

   * - Extracted load
     - Capacitance
   * - OUTP, OUTN, effective load of each line
     - 24.7 fF
   * - INP, INN
     - 20.6 fF, 24.2 fF
   * - each steering line
     - 86 to 96 fF

The array alone, extracted, driven from T2's secondary and loaded as in the
chain, keeps its gain steps within the specification's 1 dB at 35 GHz for
w = 2 to 12 and both signs (``array_steps`` in ``signoff run
signoff/vga_array.toml`` in the CI run of a43b6c0, which also passes DRC, LVS
and extraction):

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - typical
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - Gain step error of the array (dB)
     - at most 1
     - 0.342
     - 0.399
     - 0.610
     - 0.186
     - 0.293

Verification run times
----------------------

The self-test bench sets the length of CI. The table gives ngspice's analysis
time of that bench at each corner in the CI run of a43b6c0. ngspice counts the
time by the clock, and sign-off gives each bench one core; up to eight runs
shared the machine.

.. list-table::
   :header-rows: 1

   * - Corner
     - Analysis time (minutes)
     - Seconds per simulated ns
   * - typical
     - 7.8
     - 5.0
   * - slow_cold
     - 10.4
     - 6.6
   * - slow_hot
     - 8.9
     - 5.6
   * - fast_cold
     - 13.7
     - 8.7
   * - fast_hot
     - 8.1
     - 5.2


The bench simulates 94.5 ns and allows itself 40 minutes a corner. Every time
step evaluates 146 npn13G2, about 300 PSP devices, the kit's resistor models
and the extracted array's wiring at a step of 2 ps or less. With the logic's
XSPICE bridges in the deck, ngspice lowers its truncation-error tolerance to
1, which held the step to 1.6 ps on average with a quarter of the timepoints
rejected; the bench sets that tolerance to 2 (option xtrtol), which about
halves the analysis time (26.5 to 31.2 minutes, and more than 40 at
fast_cold, in the CI run of c9132a7 at a tolerance of 1).

The other benches took the wall times below in the same run, each on a
shared machine (from the times of its run folder).

.. list-table::
   :header-rows: 1

   * - Bench
     - Wall time a run
   * - sparam
     - 5 to 14 s
   * - noise
     - 3 to 7 s
   * - steps
     - 26 to 70 s
   * - receive
     - 90 to 109 s
   * - tone_switching (a run, samples)
     - 26 to 48 s
   * - compression (typical)
     - 177 s
   * - model
     - 124 to 183 s
   * - logic (typical)
     - 217 s
   * - flow
     - 269 s
   * - detector (nominal)
     - 26 to 47 s
   * - detector_reading (a run, samples)
     - 13 to 27 s
   * - core_mismatch (a run, samples)
     - 16 to 22 s
   * - offset (a run, samples)
     - 17 to 22 s
   * - droop
     - 1 s
   * - reset, rtlcheck
     - 1 s or less

The whole-chip records runs in doc/records took longer a run, because more
runs shared the machine: ``make selftest-mismatch`` 1011 to 1785 s of
analysis a sample with eleven processes at first, and ``make core-records``
about 4.5 minutes a run.
