# oshbeam

oshbeam is one receive element of a Cartesian phased array for 5G NR between
26 and 43 GHz, on IHP SG13G2. It takes one antenna element from its pad to one
axis of the array's weight: a low-noise front end, a VGA of current-steered Gm
units weighted 1, 2, 3 and 6, each with its own sign bit, and a 50 ohm
emitter-follower buffer. Every stage is coupled by a transformer whose two
windings resonate with the capacitance that they see (double-resonant
coupling; T2 and T3 loosely, T1 tightly), and the stages are staggered so that
each lifts the band edges that the one before it loses. A self-test path (an HBT power detector, a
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

The figures below come from the `signoff run` in `.ci/run` on a clean clone of
commit a43b6c0, at maximum magnitude. Every bench of the whole chain
(S-parameters, noise, steps, receive, TONE_ON switching, power and the
self-test) simulates the
VGA unit array from its extracted layout and the other blocks as schematics
with estimated wire loads. The hold droop and the comparator's offset are
simulated on the schematics of the sampler and the comparator alone, the
detector's margin on the detector's schematic alone, and the
array's own step error on the extracted array alone
(`signoff run signoff/vga_array.toml`, which passes DRC, LVS and extraction).
The datasheet (doc/datasheet.rst) gives more figures and the curves.

| Figure | Limit | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| S21, 26 to 43 GHz, least (dB) | at least 10 | 20.27 | 17.42 | 15.08 | 23.36 | 22.80 |
| S11, largest in band (dB) | at most -7 | -11.54 | -12.78 | -10.76 | -8.78 | -10.46 |
| Noise figure, largest in band (dB) | at most 6.5 | 3.39 | 3.57 | 6.31 | 2.10 | 3.67 |
| Stability factor mu, 1 to 100 GHz | at least 1 | 1.087 | 1.116 | 1.130 | 1.056 | 1.066 |
| Gain step error, w = 2 to 12 (dB) | at most 1 | 0.34 | 0.38 | 0.56 | 0.19 | 0.29 |
| Gain step error, w = 1 (dB) | at most 2 | 0.37 | 0.42 | 0.61 | 0.21 | 0.32 |
| Gain step error of the array alone, w = 2 to 12 (dB) | at most 1 | 0.34 | 0.40 | 0.61 | 0.19 | 0.29 |
| Transient gain at 35 GHz, both signs (dB) | at least 10 | 22.34 | 19.13 | 16.96 | 25.85 | 24.94 |
| Largest npn13G2 Vce, receive (V) | at most 1.6 | 1.384 | 1.374 | 1.206 | 1.555 | 1.405 |
| Self-test passes (1 = pass) | at least 1 | 1 | 1 | 1 | 1 | 1 |
| Largest null over unit-1 reading | at most 0.25 | 0.004 | 0.006 | 0.056 | 0.031 | 0.010 |
| Unit-1 detector reading (mV) | at least 5 | 268.5 | 165.0 | 23.2 | 347.6 | 178.7 |
| Largest npn13G2 Vce, self-test (V) | at most 1.6 | 1.448 | 1.408 | 1.226 | 1.593 | 1.416 |
| Largest npn13G2 Vce, TONE_ON on and off (V) | at most 1.6 | 1.386 | 1.367 | 1.195 | 1.560 | 1.407 |
| Largest sg13_lv terminal voltage, self-test (V) | at most 1.32 | 1.274 | 1.184 | 1.156 | 1.395 | 1.377 |
| Detector margin over its noise at the decision | at least 6 | 189.4 | 96.1 | 11.8 | 268.0 | 125.5 |
| Hold droop over 4 us at 10 MHz (mV) | at most 0.25 | 0.030 | 0.029 | 0.031 | 0.015 | 0.016 |
| Model gain against transistors, 35 GHz, 24 weights, largest gap (dB) | at most 0.5 | 0.019 | 0.020 | 0.052 | 0.009 | 0.021 |
| Unit-1 reading of the fitted model (mV) | at least 5 | 293.3 | 183.2 | 27.2 | 370.0 | 198.9 |
| Largest null over unit-1 reading, fitted model | at most 0.25 | 0.0125 | 0.0346 | 0.0118 | 0.0242 | 0.0003 |

The self-test runs the whole circuit with the logic co-simulated at 400 MHz,
and DONE rises at 93.8 ns. In that CI run it passed at every corner, with
analysis times of 7.8 (typical) to 13.7 minutes (fast_cold), eight runs
side by side. The bench runs ngspice at a truncation-error tolerance of 2
(option xtrtol), which about halves its time against the tolerance of 1 that
ngspice takes by default beside the logic's XSPICE bridges (see the design
notes). `.ci/run` passed in 21.4 minutes on that clean clone. At the fast
corners VDD_LV is 1.32 V, the thin-oxide limit itself, and
a kit cell switching on that rail overshoots it on every edge, so that row is
unmet and recorded as out of reach with the records of three attempts
(doc/records/thin_oxide); it stays in `signoff/pending` with its best figure
(1.377 V at fast_hot, 1.395 V at fast_cold).

The self-test is also designed for a real die's noise and mismatch. The
detector starts with a tuned 35 GHz preamplifier that is on only during the
self-test, stores its rectifier's offset on a thick-oxide follower's gate
before the zero sample, and keeps every decision's margin at least six times
the rms noise at the decision (.noise estimate, detector bench, least
11.8 at slow_hot). Its unit-1 reading holds over 20 fixed-seed mismatch
samples at slow_hot, typical and fast_cold (15.4 mV at least), and the
sampler, comparator and logic decide every code right on 20 samples at
slow_hot and at fast_hot with the detector's noise added (core_mismatch). The
whole-chip self-test passed on all 8 fixed-seed mismatch samples at slow_hot
and all 8 at typical (`make selftest-mismatch` on commit 3d20b24, before the
preamplifier's tail switches, unit-1 reading 16.1 mV at least, doc/records).
The datasheet's section "Self-test on silicon" gives the figures.

The preamplifier's tails are switched from the 1.2 V side, so no npn13G2
passes 1.6 V while TONE_ON rises or falls. The `tone_switching` bench drives
TONE_ON on and off through a kit buffer with the whole chip on transistors,
and its largest Vce at fast_cold (1.560 V) is the rectifier pair's own level.
Over 20 fixed-seed mismatch samples at fast_cold the preamplifier stays below
1.46 V, but the rectifier pair is at 1.602 V on one sample before TONE_ON
first rises, so that row is unmet and listed in `signoff/pending`.

The model (`model/oshbeam.va`, OpenVAF) takes its parameters from block
simulations at each corner and is compared with the transistor chain at every
signed weight; the model rows above come from that comparison, with the
extracted array in the block runs. The self-test logic passes its
self-checking bench around the model (the nominal circuit and 27 single-unit
faults, 0 failures), has no unknown output after reset in Icarus, and routes
in the stock OpenROAD flow with no violation and 0.166 ns of slack at the slow
corner and 0.119 ns at the fast corner at 400 MHz with a 5% derate. Four
planted faults (a crossed steering pair, a small test capacitor, a slip in the
layout's cell order and one in the logic's code table) are each caught.

Supply power at typical is 62.9 mW (limit 70 mW). Over 20 fixed-seed mismatch
samples at typical the gain step error is at most 0.57 dB for w = 2 to 12 and
0.64 dB for w = 1, and the comparator's offset after autozero has a sigma of
0.19 mV (limit 0.25 mV, a twentieth of the smallest unit-1 reading the project
allows). IP1dB at typical is -25.8 dBm (stretch limit -30 dBm), and the phase
spread across magnitudes is at most 0.90 degrees (stretch limit 6). Rows not
met are listed in `signoff/pending` with their best figures.

## Set-up

The project needs ngspice 45 with d_cosim, Icarus Verilog, OpenVAF, Yosys,
OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, the IHP SG13G2 kit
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
specification's ranges, `make blocks` the chain and detector block benches at
every corner, `make selftest-faults` six planted unit faults through the
transistor self-test, `make records` the model's compression at every corner,
`make logic-records` the logic bench around the model at every corner and at
10 MHz, `make core-records` the sampler, comparator and logic at 10 MHz over
mismatch samples with the detector's noise, `make selftest-mismatch` the
whole-chip self-test over 8 mismatch samples at slow_hot and typical, and
`make sizing` the transformer stagger; each records its result in doc/records.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one block a file as a hand-written SPICE subcircuit, the top level `oshbeam.sp`, and the lumped inductor, transformer and wire models |
| layout/ | the gdstk script of the drawn VGA unit array and its plot |
| rtl/ | `selftest.sv`, the self-test sequencer and the mission-mode weight pass-through |
| model/ | the Verilog-A model of the chain and detector, the sampler and comparator models of the logic bench, and the fit from block runs |
| flow/ | the stock OpenROAD flow script, its configuration and constraints |
| benches/ | ngspice decks of the benches, the logic benches and the records configuration; benches/blocks/ holds the block decks and their configuration |
| measure/ | post-processing of the benches (scikit-rf for S-parameters) |
| sizing/ | gm/IC and fT tables of npn13G2 and the transformer stagger |
| signoff/ | the sign-off configuration, the copy of the locked limits, and the pending list |
| doc/ | the datasheet, the design review and the design notes |
| tests/ | tests of the measurement, fitting and parsing code, with their cases and the planted faults |

scikit-rf is used as served by PyPI (2.3.0).
