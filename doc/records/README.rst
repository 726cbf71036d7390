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

The crossings were run on the circuits, benches and logic of commit 99e6b2c
(schematic), which equal those of the later commits up to the CI run of
1152572. Every block worked at every crossing and the RF rows were met there.
The comparator's smallest decide split at the end of a latch phase is 56 mV at
slow_cold against about 1.1 V elsewhere, which is its thinnest margin. The
tone switch has no deck of its own that signoff can run (it has no VCC), so it
is covered by the self-test core deck in mission mode and by the whole-chip
self-test with the tone.
