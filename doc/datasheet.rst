oshbeam datasheet
=================

oshbeam is one receive element of a Cartesian phased array between 26 and
43 GHz on IHP SG13G2. The signal runs from the antenna pad through a
common-emitter HBT stage with inductive degeneration, a differential cascode,
a VGA of Gm units weighted 1, 2, 3 and 6 with a sign bit each, and a 50 ohm
emitter-follower buffer. Every coupling is a loosely coupled transformer with
both windings resonant near mid-band, and the couplings are staggered so that
each lifts the band edges that the stage before it loses. A signed weight w
from -12 to +12 scales the output by w/12.

Every figure below is from the schematic with estimated wire loads, simulated
in ngspice with the kit's corner models. The run that made each table is named
above it. No layout has been extracted yet.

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
sequence below runs with every compare held for two clock cycles, and steps 1
and 3 held for three. The detector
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
     - +3-2-1, +6-3-2-1, -3+2+1, -6+3+2+1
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
   * - Zero sample taken (TRACK_ZERO falls)
     - 2
   * - Autozero ends
     - 3
   * - +1 code applied
     - 4
   * - Unit-1 sample taken, zero code applied
     - 6
   * - Sharing starts
     - 7
   * - Latch phase of compare step n (n = 3 to 12), one cycle long
     - 2n + 3
   * - DONE rises with PASS on SO
     - 29
   * - Results of steps 3 to 12 on SO, one a cycle
     - 30 to 39
   * - PASS on SO, until TEST falls
     - 40 on

Each code is applied on the edge that starts the previous step's latch phase.
The latch samples its input at that edge, and a new code needs at least 1.5 ns
through the steering driver, the detector and the comparator's preamp to reach
it, so every code settles for a whole step. CLK may run from 10 MHz, the
slowest clock of a low-frequency tester, to 400 MHz, the clock of the
self-test bench. At 10 MHz the threshold is held for about 4 us, which the
sampler's thick-oxide switches hold within 0.25 mV at 125 C (the droop
bench).

Performance
-----------

The table gives the figures at maximum magnitude (w = +12 and -12) from the
``signoff run`` of commit 92b1212 in ``.ci/run`` on a clean clone, on the
schematic. The receive and compression figures come from ``signoff sim`` runs
of the benches as committed in f5b5fa2, whose circuits equal those of 92b1212.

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
     - 19.36
     - 16.76
     - 15.04
     - 22.32
     - 21.70
   * - S21 at 35 GHz (dB)
     -
     - 20.94
     - 18.29
     - 15.97
     - 24.10
     - 23.08
   * - S21 ripple, 26 to 43 GHz (dB)
     -
     - 3.21
     - 2.57
     - 1.30
     - 3.62
     - 2.87
   * - S11, largest in band (dB)
     - at most -7
     - -11.53
     - -12.78
     - -10.75
     - -8.78
     - -10.46
   * - Noise figure, largest in band (dB)
     - at most 6.5
     - 3.35
     - 3.41
     - 6.03
     - 2.10
     - 3.68
   * - Stability factor mu, 1 to 100 GHz, least
     - at least 1
     - 1.087
     - 1.116
     - 1.130
     - 1.056
     - 1.066
   * - Gain step error, w = 2 to 12 (dB)
     - at most 1
     - 0.21
     - 0.27
     - 0.34
     - 0.11
     - 0.17
   * - Gain step error, w = 1 (dB)
     - at most 2
     - 0.23
     - 0.30
     - 0.37
     - 0.12
     - 0.19
   * - Phase spread across magnitudes (degrees)
     - at most 6 (stretch)
     - 0.39
     - 0.20
     - 1.64
     - 0.37
     - 0.34
   * - Transient gain, -40 dBm at 35 GHz, lower sign (dB)
     - at least 10
     - 20.92
     - 18.25
     - 15.94
     - 24.04
     - 23.06
   * - Largest npn13G2 Vce in the receive run (V)
     - at most 1.6
     - 1.373
     - 1.374
     - 1.207
     - 1.557
     - 1.456
   * - Supply current from VCC (mA)
     -
     - 34.3
     - 21.5
     - 40.1
     - 32.0
     - 61.7
   * - Hold droop over 4 us, 10 MHz clock (mV)
     - at most 0.25
     - 0.031
     - 0.029
     - 0.031
     - 0.015
     - 0.016

Supply power at typical is 61.9 mW against 70 mW (power bench). Over 20
fixed-seed mismatch samples at typical the gain step error is at most 0.38 dB.
IP1dB at typical is -24.6 dBm (stretch limit -30 dBm). Every stage's current
follows absolute temperature from its reference, which holds gm when hot, so
the chain draws 61.7 mA at fast_hot.

.. image:: plots/sparam.png
.. image:: plots/noise.png
.. image:: plots/steps.png

The plots are from the same CI run, typical corner.

Self-test results
-----------------

From the same CI run of 92b1212, whole circuit on transistors with the logic
co-simulated, the tone at 0 dBm, RFIN and the outputs open.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - pass
     - 1
     - 0
     - 0
     - 1
     - 1
   * - unit-1 reading (mV)
     - 32.7
     - 9.1
     - 1.8
     - 145.2
     - 35.6
   * - largest null over unit-1 reading
     - 0.017
     - 0.022
     - 0.086
     - 0.209
     - 0.020
   * - DONE (ns)
     - 312.6
     - 312.6
     - 312.6
     - 312.6
     - 312.6

At slow_cold and slow_hot every reading is right (the nulls stay within
0.2 mV), but the comparator decides "above" on every step at 1.08 V, which is
an open item. At fast_cold the nulls read up to 0.209 of the unit-1 reading,
because the rectifiers also detect the tone's common mode on T3's secondary.

Verification run times
----------------------

CPU time of one bench at one corner, from the runs named above (ngspice on
one thread, the machine shared with other runs).

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU at one corner
   * - sparam
     - 7 s
   * - noise
     - 14 s
   * - steps (24 codes in one process)
     - 20 to 37 s
   * - power
     - 7 s
   * - receive (5 ns, both signs)
     - 107 s at slow_hot
   * - compression (11 levels in one run)
     - about 4 min at typical
   * - droop
     - 2 s
   * - rtlcheck (Icarus)
     - 1 s
   * - selftest (320 ns)
     - 64 min at typical, 75 to 78 min at slow_cold, slow_hot and fast_hot, 96 min at fast_cold (wall time, five corners at once)

The self-test exceeds its budget of 13 minutes a corner by about five times,
because every time step evaluates 148 npn13G2, about 300 PSP devices and the
kit's resistor models at a 2 ps step. The bench stops at 85 minutes so that CI
stays inside its limit, and a corner that needs longer is pending.
