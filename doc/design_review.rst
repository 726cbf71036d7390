Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases
through it at the worst corner: headroom, range, stability and start-up with
real loads, the self-test sequence, and the CPU time of the longest run. Each
finding below was fixed in the plan. The last column names the bench or run
whose printed figure covers it. Where that figure is not yet met, the row stays
in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The buffer's emitter follower, driven from T3's inductive secondary,
       shows a negative output resistance just below T3's lower mode (about
       -8 + j9 ohm near 28.5 GHz), so abs(S22dd) is above 1 and mu is below 1
       inside the band.
     - high
     - T3's secondary is damped by rppd of 500 ohm or less a side, with a
       small emitter series resistance in the follower.
     - ``sparam``: ``mu_min`` (row stability) and ``s22_mag_max`` from 1 to
       100 GHz at every corner; the ``selftest`` run with RFIN and the outputs
       open.
   * - 2
     - RFIN reaches Q1's base through the few ohms of Lb, so a 50 ohm port
       pulls the base to about 25 mV and Q1 is off in every bench.
     - high
     - A series cap_cmim of about 0.4 pF at RFIN, absorbed into the match.
     - ``sparam`` prints ``q1_ic_ma`` from its operating point with the ports
       attached.
   * - 3
     - The self-test takes 54 cycles, 270 ns at 200 MHz, while the bench
       stopped at 250 ns, so DONE never rose.
     - high
     - The bench fails unless DONE rises before its end. The sequence has
       since grown by one code (case 11), moved to 400 MHz (case 13) and
       gained two cycles for the detector's release (case 19) and a third
       cycle on three nulls, and the bench now stops at 94.5 ns.
     - ``selftest`` prints ``done_ns`` and fails without DONE.
   * - 4
     - With constant bench references gm falls by 300/398 at 125 C. With fT
       and the degeneration at wcs the chain loses 4.9 to 5.5 dB at
       slow_hot, not 3 dB.
     - high
     - slow_hot allowance of 6 dB and a typical mid-band target of at least
       18 dB.
     - ``sparam`` at typical and slow_hot (row s21).
   * - 5
     - Q1's noise factor at ss and 125 C is about 1.9 times its typical value,
       so a 4.3 dB typical figure becomes 6.9 to 7.6 dB at the band edges at
       slow_hot.
     - high
     - Typical mid-band target of 3.5 dB or less, Q1 sized for low rb and low
       input loss.
     - ``noise`` at every corner (row noise_figure), with each device's share
       of the output noise printed.
   * - 6
     - Q1's collector feed as rsil drops only 0.24 V at fast_cold, so Q1 sits
       at 1.65 V, above the 1.6 V limit.
     - high
     - An rppd feed dropping 0.45 V at typical, and every resistor-set node
       budgeted with its corner and temperature coefficient.
     - ``receive`` at fast_cold: ``vce_max_v`` (row headroom), with the
       safe-operating-area check on in the deck.
   * - 7
     - The first stagger centred all three transformers near 31 to 33 GHz,
       while Q1's fT/f slope tilts the input down 4.5 dB over the band. The
       best fit was 3 dB peak to peak, 7.4 dB with Q1.
     - medium
     - T3 moved to modes near 32 and 44.6 GHz with a damped secondary; the
       stagger is derived by ``sizing/stagger.py``.
     - ``sparam`` prints ``s21_ripple_db`` over 26 to 43 GHz.
   * - 8
     - A 0 dBm tone into a grounded switch node overdrives the series nmos and
       forward-biases its drain, and the off shunt clips the negative peaks.
     - medium
     - On-chip 50 ohm termination, a DC block, the switch node biased at
       VDD_LV/2, transmission gates.
     - ``selftest`` prints ``vlv_max_v``, the largest terminal voltage of any
       sg13_lv device, at every corner.
   * - 9
     - The CPU budget added to about 140 CPU minutes, not 100, and the
       self-test alone takes about 13 minutes a corner.
     - medium
     - Mismatch samples run at the typical corner only, steps runs its 24
       codes in one process at 35 GHz, and each bench's CPU time is recorded.
     - The CI log of a whole sign-off, and the CPU table in the datasheet.
   * - 10
     - The self-test was shown only at 200 MHz. A tester with low-frequency
       pins runs it at 10 MHz, where the threshold is held about 4 us and an
       undersized hold droops more than the 2.5 mV margin.
     - high
     - The slowest clock is set at 10 MHz. The hold capacitors and switches
       are sized for it.
     - ``droop`` holds a threshold for the 10 MHz sequence and prints
       ``droop_mv`` at every corner (row hold_droop).
   * - 11
     - An enable of unit 1 stuck at 1 makes the unit-1 sample equal the zero
       sample, so the threshold equals V0, and only steps 3 and 4 can catch it,
       on comparator noise.
     - medium
     - A code +3-2 with unit 1 disabled and its sign negative, expecting
       above. A stuck-on unit 1 cancels the remaining unit and fails.
     - The logic testbench (``rtlcheck``) plants the stuck enable and prints
       its failures (row selftest_cases).
   * - 12
     - The 1.6 V collector-emitter limit was gated only under the -40 dBm
       receive tone, not under the much larger self-test tone.
     - medium
     - The self-test bench probes every npn13G2 as the receive bench does.
     - ``selftest`` prints ``vce_max_v`` (row selftest_headroom).

A second review took the self-test's time budget and the drawn core, worked
by hand on the first landing's circuits. Its findings follow.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 13
     - With 7 ns steps the clock period is 2.3 ns or less, while the
       comparator's output storage opened 3.3 ns (4 ns at slow) behind its
       input switches. It would open after the +1 code had arrived and store
       part of the unit-1 step as offset.
     - high
     - The delay is cut to 0.74 ns at slow_cold, and the logic ends autozero
       a whole 2.5 ns cycle before the +1 code arrives.
     - ``selftest`` at every corner prints ``pass`` and each decision with
       its reading (rows selftest_pass and selftest_nulls).
   * - 14
     - 7 ns steps need a clock of about 430 MHz, while CLK was rated to
       200 MHz, so the self-test would pass only above its rating.
     - medium
     - CLK is rated from 10 MHz to 400 MHz, the bench's clock.
     - ``selftest`` at slow_hot at 400 MHz; ``droop`` at 10 MHz (row
       hold_droop). The stock flow closes the logic at the same 400 MHz
       with a 5% derate (logic_slack_slow, logic_slack_fast).
   * - 15
     - A rectifier at Nx = 1 has a 4.9 ns thermal time constant, so a null
       latched about 11 ns after unit 6 alone would carry 3 to 5 mV of drift
       at fast_cold.
     - medium
     - The compares run the weak codes first and the strong codes last:
       zero, the four nulls, +3-2, then +1, +2, +3 and +6 alone.
     - ``selftest`` at fast_cold prints ``null_ratio`` and each reading.
   * - 16
     - fast_cold ran at 18.2 s per simulated ns, so 100 ns would take
       30.3 minutes with nothing left for the extracted array.
     - medium
     - The compares take two cycles of 400 MHz, so the bench stopped at
       82 ns (94.5 ns since case 19), and it allows itself 40 minutes. KLU was tried and dropped, because its
       operating point fails at slow_hot.
     - The analysis time of ``selftest`` at each corner, which the CI log
       lists, in the datasheet's run-time table (15.2 to 24.4 minutes in the
       CI run of 622784f).

The reviewers also checked and found sound: the power sum, the k and f0
arithmetic of the double-resonant couplings, the code-independent loading of
the three-way steered cells, weight steps over the kit's 10% per-instance area
mismatch, the mirrored nulls against a stuck sign bit, the quarter threshold by
charge sharing, S11 with up to 10 fF of tone capacitor, and the off-steering
ratio.

A third review took the self-test on mismatched dies with its own noise, and
the drawn front end. It read the landed circuits and the kit's mismatch model
and worked the cases by hand. The noise of case 17 was then measured with
.noise of the landed detector. Its findings follow.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 17
     - The unit-1 signal at the detector's first gain stage is 0.26 mV at
       slow_hot, against about 45 nV/sqrt(Hz) of rectifier shot and load noise
       over a few hundred MHz. After the gain that is tens of millivolts rms
       at each decision against a 3.2 mV margin, so the noiseless benches
       pass while silicon would decide at random.
     - high
     - Every decision's margin is at least 6 times the rms noise at the
       decision at every corner. A tuned 35 GHz stage raises the amplitude
       at the rectifiers, and the rectifier output is band-limited.
     - ``detector`` prints ``noise_mv`` and ``margin_ratio`` at every corner
       (row detector_margin). ``core_mismatch`` decides with a seeded noise
       source sized from that .noise (row core_mismatch).
   * - 18
     - Offset stored on a bipolar base drains at about 12 mV/us (28 to 83 nA
       into 1 pF), 0.33 V over the 4 us of a 10 MHz sequence, and an nmos
       reset switch has only 0.44 to 0.56 V of gate drive at that node.
     - high
     - Offset storage on thick-oxide MOS gates, reset by switches with gate
       drive at the node's level.
     - ``detector_reading`` (the detector bench's zero code and unit 1) over
       20 samples at slow_hot, typical and fast_cold (row
       detector_reading_mismatch); the core bench at 10 MHz
       (``make core-records``, 400 of 400 decisions right).
   * - 19
     - Resetting the detector's storage with AUTOZERO would release it a
       cycle after TRACK_ZERO falls, so V0 would miss the release step that
       V1 and every compare carry.
     - high
     - A logic phase of its own, DETECTOR_ZERO, is released two cycles before
       TRACK_ZERO falls.
     - ``rtlcheck`` checks the release against the zero sample in every
       scenario (row selftest_cases); ``selftest`` reads the zero code at
       step 3 against V0 at every corner (row selftest_pass).
   * - 20
     - Storing only the rectifier-against-replica offset leaves the first
       gain stage's own pair offset, about 1.2 VT sigma at the limiter, which
       scales the unit-1 reading by 0.70 at one sigma and 0.29 at two.
     - high
     - Offset storage ahead of every gain stage that could saturate.
     - ``detector_reading`` over 20 samples at slow_hot, typical and
       fast_cold (row detector_reading_mismatch); the whole-chip self-test
       over 8 samples at slow_hot and typical (``make selftest-mismatch``,
       16 of 16 samples pass).
   * - 21
     - The kit's fixed npn13G2 cell is Nx = 1, so a drawn Q1 is ten
       instances and each cascode device eight, each with its own substrate
       network. Q1's collector capacitance rises from about 5 to 14 fF,
       which detunes T1 and T2 by about a tenth with 0.19 dB of noise margin
       left at slow_hot.
     - high
     - The front-end schematic moves to the parallel-instance form with its
       base and emitter metal resistance estimated, and the margin is
       recovered there before the front end is drawn.
     - ``noise`` at slow_hot on the parallel-instance schematic, then with
       both front-end blocks extracted. Not built yet, listed in
       ``signoff/pending``.
   * - 22
     - TONE_ON falling collapses the preamplifier's tails before its feeds
       close, so both pairs reach 1.84 V.
     - high
     - Tail switches driven from the 1.2 V side, emitter capacitors and a
       slow tap discharge.
     - ``tone_switching`` (rows tone_switching_headroom and
       tone_switching_mismatch).

The third review also checked and found sound: the code table and the
expected decisions bit by bit, the order of the zero sample, autozero, unit-1
code, hold and share, the quarter threshold and CMP's polarity, the
comparator's output-storage delay of about 0.3 ns, the mismatch figures of the
landed detector, the rectifier's thermal time constant, and the kit's 1.6 V
safe-operating check for sg13_lv devices.
