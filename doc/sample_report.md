# dm110_fast sample results

Written by `ubis report` from the build of `.ci/run on a clean clone, held to two cores`, at commit b60ad42, with ngspice-45, on 2026-12-20. Run the same to renew it.

## Playback

Time figures are the difference in time to Vmeas over max(5%, 2 ps), so 1.0 is the bound. Currents are shares of the largest current of the table that governs the point, whose bound is 3%, and the local column gives the same errors of the driving states between 0 and VDDIO as shares of the current there. The fixture replay is a share of the swing, held to 1% by the project's tests. The timing-load margin is the least distance of the levels before and after an edge from Vmeas in the file's own timing load, as a share of the swing (at least 0.1). The last column compares the transistor ramp pair with true DC at ten points a state, as a share of the governing table's largest current (at most 0.1%).

| Corner | Time ratio | Current (%) | Local current, 0 to VDDIO (%) | Fixture (%) | Timing-load margin | Ramp against DC (%) |
|---|---|---|---|---|---|---|
| tt | 0.153 (thevenin, rising) | 0.151 ([Pullup] at -7.251 V) | 3.200 ([Pulldown] at 0.051 V) | 0.362 | 0.403 | 0.0147 |
| ss | 0.300 (line, falling) | 0.623 ([Pullup] at -7.851 V) | 7.031 ([Pulldown] at 0.051 V) | 0.315 | 0.384 | 0.0263 |
| ff | 0.421 (thevenin, rising) | 0.169 ([Pullup] at 6.239 V) | 0.795 ([Pullup] at 5.449 V) | 0.450 | 0.443 | 0.0056 |

## Listed misses

These cases miss the time bound. They stand in `signoff/pending` and are left out of the figures above.

| Corner | Load | Edge | Transistor (ps) | Model (ps) | Time ratio |
|---|---|---|---|---|---|
| ss | thevenin | falling | 2051.2 | 1846.6 | 1.995 |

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
| tt | coarse | 582 | 3 | 230 |
| tt | fine | 157 | 3 | 82 |
| tt | dc_check | 30 | 3 | 56 |
| tt | waveforms | 4430 | 5 | 242 |
| tt | ccomp | 216 | 2 | 35 |
| ss | coarse | 573 | 3 | 232 |
| ss | fine | 201 | 3 | 104 |
| ss | dc_check | 30 | 3 | 52 |
| ss | waveforms | 4329 | 5 | 275 |
| ss | ccomp | 1 | 1 | 13 |
| ff | coarse | 648 | 3 | 234 |
| ff | fine | 140 | 3 | 83 |
| ff | dc_check | 30 | 3 | 146 |
| ff | waveforms | 3835 | 4 | 246 |
| ff | ccomp | 1 | 1 | 16 |

Histograms of the three playback errors per corner are drawn under `build/report/`.
