# oshbeam

oshbeam is one receive element of a Cartesian phased array for 5G NR between
26 and 43 GHz, on IHP SG13G2. It takes one antenna element from its pad to one
axis of the array's weight: a low-noise front end, a VGA of current-steered Gm
units weighted 1, 2, 3 and 6, each with its own sign bit, and a 50 ohm
emitter-follower buffer. Every stage is coupled by a loosely coupled
transformer whose two windings resonate near mid-band (double-resonant
coupling), and the stages are staggered so that each lifts the band edges
that the one before it loses. A self-test path (an HBT power detector, a
sampler, an autozeroed StrongARM comparator and its sequencer) lets a tester
with only DC and low-frequency pins screen every Gm unit and its polarity with
an on-chip 35 GHz tone.

```
          TONE (35 GHz) -> tone_switch --+
                                          |
RFIN pad -> Cb, Lb -> lna_input (Q1, Le) -> T1 -> lna_cascode -> T2 -> vga_array -> T3 -> buffer -> OUTP, OUTN
                                                                          ^              |
                                            vga_driver <- EN[3:0], SGN[3:0]              +-> detector -> sampler -> strongarm
                                                   ^                                                                 |
                              W_EN, W_SGN, TEST, CLK, RST_N -> selftest logic <----------------------------------- CMP -> SO, DONE
```

## Results

The figures below are on the schematic with estimated wire loads, at maximum
magnitude, from the `signoff run` in `.ci/run` on a clean clone of commit
1152572 (whose circuits and benches equal those of the current commit). No
layout is extracted yet. The datasheet (doc/datasheet.rst) gives more figures
and the curves.

| Figure | Limit | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| S21, 26 to 43 GHz, least (dB) | at least 10 | 19.36 | 16.76 | 15.07 | 22.32 | 21.71 |
| S11, largest in band (dB) | at most -7 | -11.53 | -12.78 | -10.75 | -8.78 | -10.46 |
| Noise figure, largest in band (dB) | at most 6.5 | 3.35 | 3.41 | 6.02 | 2.10 | 3.68 |
| Stability factor mu, 1 to 100 GHz | at least 1 | 1.087 | 1.116 | 1.130 | 1.056 | 1.066 |
| Gain step error, w = 2 to 12 (dB) | at most 1 | 0.22 | 0.27 | 0.40 | 0.11 | 0.18 |
| Gain step error, w = 1 (dB) | at most 2 | 0.23 | 0.30 | 0.44 | 0.12 | 0.19 |
| Transient gain at 35 GHz, both signs (dB) | at least 10 | 20.92 | 18.26 | 15.98 | 24.05 | 23.06 |
| Largest npn13G2 Vce, receive (V) | at most 1.6 | 1.346 | 1.374 | 1.321 | 1.446 | 1.356 |
| Self-test passes (1 = pass) | at least 1 | 1 | 1 | 0 | 1 | 1 |
| Largest null over unit-1 reading | at most 0.25 | 0.017 | 0.072 | 0.053 | 0.070 | 0.018 |
| Unit-1 detector reading (mV) | at least 5 | 115.8 | 65.0 | 10.8 | 208.7 | 95.3 |
| Largest npn13G2 Vce, self-test (V) | at most 1.6 | 1.452 | 1.410 | 1.329 | 1.532 | 1.397 |
| Largest sg13_lv terminal voltage, self-test (V) | at most 1.32 | 1.287 | 1.252 | 1.170 | 1.401 | 1.383 |
| Hold droop over 4 us at 10 MHz (mV) | at most 0.25 | 0.031 | 0.029 | 0.031 | 0.015 | 0.016 |

The self-test runs the whole circuit with the logic co-simulated at 400 MHz,
and DONE rises at 81.3 ns at every corner. At slow_hot the null -6+3+2+1 reads
0.57 mV against a threshold of 2.7 mV and is decided "above", because a code
then takes a little longer than a 5 ns step to reach the comparator's latch.
At the fast corners the kit's standard cells ring past the 1.32 V rail. Both
rows are pending. Each self-test corner took 20 to 31 minutes in that CI run,
and the whole `.ci/run` took 39 minutes.

Supply power at typical is 62.4 mW (limit 70 mW). Over 20 fixed-seed mismatch
samples at typical the gain step error is at most 0.38 dB, and the comparator's
offset after autozero has a sigma of 0.19 mV (limit 0.25 mV, a twentieth of the
smallest unit-1 reading the project allows). IP1dB at typical is -24.6 dBm
(stretch limit -30 dBm), and the phase spread across magnitudes is at most
0.47 degrees (stretch limit 6). Rows not met or not built yet are listed in
`signoff/pending`.

## Set-up

The project needs ngspice 45 with d_cosim, Icarus Verilog, the IHP SG13G2 kit
under `$PDK_ROOT`, Python 3.11 with the packages in `requirements.txt`, and
`signoff`, the sign-off command of this machine. `signoff` is a tool that the
project needs, not part of it. The last line of a `signoff run` is its
verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`.

Run every bench at the typical corner and print the table of figures (the
main job):

    make typical

Run the tests of the measurement code (the command that CI runs):

    make test

Both commands first install the Python packages of `requirements.txt`.
`make signoff` runs the whole sign-off of every configuration in `signoff/`,
at every corner and over mismatch, and `.ci/run` installs the packages, builds
the logic, runs the tests and the sign-off, and prints `signoff/pending`.
`make crossings` runs each block's shortest bench at the crossings of the
specification's ranges and records the result in doc/records.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one block a file as a hand-written SPICE subcircuit, the top level `oshbeam.sp`, and the lumped inductor, transformer and wire models |
| rtl/ | `selftest.sv`, the self-test sequencer and the mission-mode weight pass-through |
| benches/ | ngspice decks of the benches, and the logic testbench; benches/blocks/ holds the block decks and their records configuration |
| measure/ | post-processing of the benches (scikit-rf for S-parameters) |
| sizing/ | gm/IC and fT tables of npn13G2 and the transformer stagger |
| signoff/ | the sign-off configuration, the copy of the locked limits, and the pending list |
| doc/ | the datasheet, the design review and the design notes |
| tests/ | tests of the measurement code, with their cases |

scikit-rf is used as served by PyPI (2.3.0).
