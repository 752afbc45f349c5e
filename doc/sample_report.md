# dm110_fast sample results

Written by `ubis report` from the build of `.ci/run on a clean clone at 2545853, held to two cores`, at commit f642809, with ngspice-45, on 2026-12-20. Run the same to renew it.

## Playback

Time figures are the difference in time to Vmeas over max(5%, 2 ps), so 1.0 is the bound. Currents are shares of the largest current of the table that governs the point, whose bound is 3%, and the local column gives the same errors of the driving states between 0 and VDDIO as shares of the current there. The scatter beside it is the largest difference of that state's ramp pair from true DC at the ten check points of extraction. The fixture replay is a share of the swing, held to 1% by the project's tests. The timing-load margin is the least distance of the levels before and after an edge from Vmeas in the file's own timing load, as a share of the swing (at least 0.1). The last column compares the transistor ramp pair with true DC at ten points a state, as a share of the governing table's largest current (at most 0.1%).

| Corner | Time ratio | Current (%) | Local current, 0 to VDDIO (%) | Scatter (mA) | Fixture (%) | Timing-load margin | Ramp against DC (%) |
|---|---|---|---|---|---|---|---|
| tt | 0.333 (drawn_rc, rising) | 0.140 ([Pullup] at 4.234 V) | 2.075 ([Pulldown] at 0.051 V) | 0.0966 | 0.364 | 0.404 | 0.0147 |
| ss | 0.293 (line, falling) | 0.266 ([Pullup] at -1.351 V) | 2.116 ([Pulldown] at 0.051 V) | 0.1265 | 0.315 | 0.384 | 0.0263 |
| ff | 0.419 (thevenin, rising) | 0.169 ([Pullup] at 6.239 V) | 1.254 ([Pulldown] at 0.051 V) | 0.0769 | 0.450 | 0.443 | 0.0133 |

## Listed misses

These cases miss the time bound. They stand in `signoff/pending` and are left out of the figures above.

| Corner | Load | Edge | Transistor (ps) | Model (ps) | Time ratio |
|---|---|---|---|---|---|
| tt | drawn_rc | falling | 5037.3 | 4722.2 | 1.251 |

## Switching coefficients

The least Ku and Kd that the two-equation solve gives over each edge's whole table, with the time from the start of the OUT ramp where each occurs.

| Corner | Edge | Least Ku | At (ps) | Least Kd | At (ps) |
|---|---|---|---|---|---|
| tt | rising | -0.05016 | 942.8 | +0.00002 | 23427.1 |
| tt | falling | +0.00008 | 24963.1 | -0.02110 | 890.6 |
| ss | rising | -0.04630 | 1271.1 | +0.00002 | 13524.1 |
| ss | falling | -0.00009 | 1935.7 | -0.02150 | 1215.2 |
| ff | rising | -0.04934 | 584.0 | +0.00004 | 24255.7 |
| ff | falling | +0.00011 | 25000.0 | -0.02442 | 580.4 |

## Tables between 0 and VDDIO

Each fine point between 0 and VDDIO is held to 1% of its current or the ramp-pair scatter of its state, whichever is larger. The figure is the worst error of the written rows over that allowance, so 1.0 is the bound.

| Corner | Table | Figure | At (V) | Error (mA) | Current there (mA) | Scatter (mA) |
|---|---|---|---|---|---|---|
| tt | [GND Clamp] | 0.109 | 2.000 | 0.00181 | 0.00181 | 0.01662 |
| tt | [POWER Clamp] | 0.000 | 0.000 | 0.00000 | 0.00000 | 0.01662 |
| tt | [Pullup] | 0.165 | 1.800 | 0.05025 | -30.49148 | 0.01217 |
| tt | [Pulldown] | 0.124 | 1.900 | 0.08845 | 71.34005 | 0.09663 |
| ss | [GND Clamp] | 0.266 | 1.800 | 0.00098 | -0.00099 | 0.00369 |
| ss | [POWER Clamp] | 0.000 | 0.000 | 0.00000 | 0.00000 | 0.00369 |
| ss | [Pullup] | 0.205 | 1.700 | 0.04406 | -21.50626 | 0.01600 |
| ss | [Pulldown] | 0.207 | 1.300 | 0.09510 | 45.96980 | 0.12650 |
| ff | [GND Clamp] | 0.030 | 2.800 | 0.00123 | 0.00122 | 0.04072 |
| ff | [POWER Clamp] | 0.000 | 0.000 | 0.00000 | 0.00000 | 0.04072 |
| ff | [Pullup] | 0.234 | 0.700 | 0.07769 | -33.18669 | 0.03501 |
| ff | [Pulldown] | 0.125 | 2.400 | 0.21413 | 170.72473 | 0.07694 |

The playback's fresh points between the rows give the worst error of each driving table there, as a share of the transistor's current at that point, with the same scatter beside it.

| Corner | Table | Local error (%) | At (V) | Error (mA) | Scatter (mA) |
|---|---|---|---|---|---|
| tt | [Pullup] | 1.399 | 3.2487 | 0.02138 | 0.01217 |
| tt | [Pulldown] | 2.075 | 0.0512 | 0.10155 | 0.09663 |
| ss | [Pullup] | 1.391 | 2.9487 | 0.01558 | 0.01600 |
| ss | [Pulldown] | 2.116 | 0.0512 | 0.07156 | 0.12650 |
| ff | [Pullup] | 0.804 | 5.4488 | 0.02179 | 0.03501 |
| ff | [Pulldown] | 1.254 | 0.0512 | 0.10067 | 0.07694 |

## C_comp

C_comp is Im(Y)/(2 pi f) of the pad at 10 MHz with OE_N high, biased at VDDIO/2. The netlist has no layout parasitics, so the bond pad's own capacitance is missing from it.

| Corner | C_comp (pF) | Phase (degrees) | Liberty PAD (pF) | C_comp less Liberty (pF) |
|---|---|---|---|---|
| tt | 0.6060 | 89.82 | 1.1172 | -0.5112 |
| ss | 0.6023 | 89.77 | 1.1630 | -0.5607 |
| ff | 0.6122 | 89.86 | 1.0478 | -0.4356 |

## Checks made at one corner

At tt, halving both step limits moved the rising edge into 50 ohm to VDDIO by 0.089 ps, 0.0018 of its 48.4 ps allowance (the limit is 0.1). A slow ramp across the bias gave C_comp = 0.6077 pF against 0.6060 pF from the AC run, 0.27% apart.

## Extraction cost

Run seconds are each ngspice process's wall time, one thread each.

| Corner | Pass | Points | Runs | Run seconds |
|---|---|---|---|---|
| tt | coarse | 582 | 3 | 118 |
| tt | fine | 157 | 3 | 37 |
| tt | dc_check | 30 | 3 | 32 |
| tt | waveforms | 4430 | 5 | 107 |
| tt | ccomp | 216 | 2 | 19 |
| ss | coarse | 573 | 3 | 119 |
| ss | fine | 201 | 3 | 37 |
| ss | dc_check | 30 | 3 | 33 |
| ss | waveforms | 4329 | 5 | 125 |
| ss | ccomp | 1 | 1 | 7 |
| ff | coarse | 648 | 3 | 114 |
| ff | fine | 140 | 3 | 41 |
| ff | dc_check | 30 | 3 | 71 |
| ff | waveforms | 3835 | 4 | 115 |
| ff | ccomp | 1 | 1 | 9 |

Histograms of the three playback errors per corner are drawn under `build/report/`.
