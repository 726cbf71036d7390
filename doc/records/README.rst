Records
=======

Runs that are too long or too broad for CI are kept here with their logs,
misses included.

.. list-table::
   :header-rows: 1

   * - Record
     - Target
     - What it holds
   * - crossings.md, crossings_blocks.md, crossings.log
     - ``make crossings``
     - Each block's shortest bench (sparam, the self-test core, the comparator
       offset, the sampler droop, the detector stand-in and the steering
       driver) at the crossings of the specification's ranges: fast and hot at
       low supplies, and tt, ss and ff devices against resistors and
       capacitors at the opposite extreme. The corners are defined in
       ``benches/blocks/blocks.toml``.
   * - blocks.log
     - ``make blocks``
     - The chain's bias and stage benches, the detector's input and law
       benches, and the kit inverter's overshoot against its input edge, at
       the five sign-off corners.
   * - selftest_faults.md, selftest_faults.log
     - ``make selftest-faults``
     - Six planted single-unit faults (patches in ``tests/faults/selftest``)
       through the whole-chip self-test at typical and slow_hot, with the
       extracted array. A fault is caught when PASS is 0.
   * - stagger.md
     - ``make sizing``
     - Each transformer's winding loads, its own resonances, the two modes
       fL and fH with k from them, and the loaded Q of each winding, at
       typical from the chain's schematics with the extracted array.
   * - compression.md, compression.log
     - ``make records``
     - The input 1 dB compression point at maximum magnitude through the
       model fitted at each of the five corners (configuration
       ``benches/records.toml``, extracted array).
   * - logic.md, logic.log
     - ``make logic-records``
     - The self-checking logic bench around the model fitted at each corner:
       every single-unit fault at 400 MHz, and the nominal circuit and a
       crossed unit 1 at 10 MHz, the slowest clock.

   * - core.md, core.log
     - ``make core-records``
     - The sampler, comparator and logic at 10 MHz with the detector stand-in
       at the reading row's limit, the largest null and a seeded noise
       (``benches/core_mismatch_10mhz.sp``), 20
       fixed-seed mismatch samples at slow_hot and fast_hot. The log lists
       every decision of every sample.
   * - selftest_mismatch.md, selftest_mismatch.log
     - ``make selftest-mismatch``
     - The whole-chip self-test (``benches/selftest.sp``, extracted array)
       over 8 fixed-seed mismatch samples at slow_hot and at typical: each
       sample's pass, unit-1 reading, zero-code output, largest null and the
       time DONE rises.

The crossings were run on the circuits and benches of the CI run named in the
README, every block as a schematic. Every block worked at every crossing and
the RF rows were met there. The comparator's smallest decide split at the end
of a latch phase is 864 mV at slow_cold against about 1.08 to 1.2 V
elsewhere, and the slowest steering line settles in 2.13 ns at slow_cold.

The block benches and the planted faults were run on the circuits and benches
of commit f3d9df1. The block benches simulate every block as a schematic. The
comparator of that commit carried heavier cell loads, which were later removed (see the
design notes), so the fault runs used a slightly slower comparator than the
one signed off. Eleven of the twelve fault runs caught their fault (PASS 0).
unit2_sign_stuck_high at slow_hot gave no value, because ngspice had not
finished within the bench's 40 minutes with six runs sharing the machine; it
stays a listed miss.

The kit inverter bench shows how far a switching cell's output passes its
rail for a given input edge, which the pending thin-oxide row rests on: at
fast_cold 16.7 mV with a 50 ps edge, 9.1 mV with 200 ps, 2.6 mV with 1 ns and
0.6 mV with 4 ns.

The core records were run on commit 3d20b24 (``make core-records``, sampler,
comparator and logic as schematics), with the three-cycle nulls and the
detector's own noise at the stand-in's output (0.26 to 0.27 mV rms in 250 MHz
over the samples, from the run's seeded draws). Every one of the 400 decisions
at 10 MHz was right, at slow_hot and at fast_hot on all 20 samples each. The
sampler's threshold lay 0.02 to 0.33 mV (slow_hot) and 0.06 to 0.46 mV
(fast_hot) beyond a quarter of the held reading, away from the nulls, after
the 3.2 us sequence, and
the comparator's smallest decide split was 1080 mV (slow_hot) and 1320 mV
(fast_hot). The comparator's coupled gates and the held threshold therefore
held over a 10 MHz sequence at 125 C for a 5 mV reading on every sample. One
run took about 4.5 minutes with three runs side by side and eight whole-chip
self-test runs beside them.

The whole-chip self-test over mismatch was run on commit 3d20b24 with
``make selftest-mismatch`` (16 runs, eight at a time, with three core runs
beside them for the first half hour). Every one of the 16 samples passed. At
slow_hot the unit-1 reading was 16.1 to 25.9 mV (24.5 mV nominal in the CI run
of c9132a7) and the largest null 1.21 to 1.37 mV, a null ratio of 0.050 to
0.081 against the 0.25 that the threshold allows; at typical the reading was
253.9 to 276.6 mV and the largest null 0.70 to 22.6 mV, a ratio of 0.003 to
0.088. The zero-code output stayed at 0.588 to 0.606 V (slow_hot) and 0.537 to
0.604 V (typical). A run took 1433 to 1785 s of analysis at slow_hot and 1011
to 1172 s at typical.
