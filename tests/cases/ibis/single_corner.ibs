[IBIS Ver]      5.1
[Comment Char]  |_char
[File Name]     single_corner.ibs
[File Rev]      0.1
[Source]        ngspice DC sweeps and transients of sky130_fd_io__top_gpiov2
[Notes]
Typical corner only, so most min and max columns are NA.
The I-V and waveform tables carry test values in every column.

[Component]     sky130_fd_io__top_gpiov2
[Manufacturer]  SkyWater
[Package]
| variable    typ  min  max
R_pkg    0.2  NA  NA
L_pkg  1.0nH  NA  NA
C_pkg  0.5pF  NA  NA
[Pin]  signal_name  model_name
PAD    PAD          gpiov2_pad

[Model Selector]  gpiov2_pad
dm110_fast  strong push-pull, fast slew

[Model]  dm110_fast
Model_type  I/O
Polarity    Non-Inverting
Enable      Active-Low
Vinl        = 0.8V
Vinh        = 2.0V
Vmeas       = 1.65V
Cref        = 0pF
Rref        = 50Ohm
C_comp      1.56700e-12  NA  NA

[Temperature Range]         25.0  NA  NA
[Voltage Range]      3.30000e+00  NA  NA

[Pulldown]
| Voltage           I(typ)        I(min)        I(max)
-3.30000e+00  -8.51230e-02  -6.12040e-02  -1.03311e-01
-1.00000e+00  -4.20117e-02  -3.01552e-02  -5.11820e-02
 0.00000e+00   1.20000e-09   9.00000e-10   2.10000e-09
 1.65000e+00   3.65907e-02   2.63310e-02   4.48102e-02
 3.30000e+00   4.91022e-02   3.50718e-02   6.02291e-02
 6.60000e+00   5.30118e-02   3.79925e-02   6.51183e-02

[Pullup]
| Voltage           I(typ)        I(min)        I(max)
-3.30000e+00   7.90311e-02   5.70082e-02   9.66712e-02
-1.00000e+00   4.01127e-02   2.88731e-02   4.90016e-02
 0.00000e+00  -1.50000e-09  -1.10000e-09  -2.40000e-09
 1.65000e+00  -3.12290e-02  -2.24512e-02  -3.81977e-02
 3.30000e+00  -4.55619e-02  -3.27700e-02  -5.57013e-02
 6.60000e+00  -5.01223e-02  -3.60014e-02  -6.13356e-02

[GND Clamp]
| Voltage           I(typ)        I(min)        I(max)
-3.30000e+00  -1.81722e-01  -1.50337e-01  -2.10912e-01
-1.00000e+00  -2.40518e-02  -1.81006e-02  -3.02714e-02
-6.00000e-01  -1.02113e-04  -6.61027e-05  -1.70211e-04
-3.00000e-01  -2.20014e-09  -1.51004e-09  -3.30617e-09
 0.00000e+00   0.00000e+00   1.00000e-12  -1.00000e-12

[POWER Clamp]
| Voltage          I(typ)        I(min)       I(max)
-3.30000e+00  1.69233e-01   1.40227e-01  1.98104e-01
-1.00000e+00  2.21102e-02   1.66371e-02  2.80114e-02
-6.00000e-01  9.81106e-05   6.30129e-05  1.62273e-04
-3.00000e-01  2.00117e-09   1.40025e-09  3.10091e-09
 0.00000e+00  0.00000e+00  -1.00000e-12  1.00000e-12

[Ramp]
| variable          typ         min         max
dV/dt_r  1.98/0.412n  1.75/0.58n  2.21/0.33n
dV/dt_f  1.97/0.387n  1.74/0.55n  2.20/0.31n
R_load = 50

[Rising Waveform]
R_fixture = 50
V_fixture = 0.0
| time            V(typ)       V(min)       V(max)
0.00000e+00  1.20000e-06  9.00000e-07  1.50000e-06
2.00000e-10  1.12044e-01  8.20131e-02  1.40022e-01
4.00000e-10  8.01173e-01  6.11042e-01  9.70215e-01
8.00000e-10  1.51102e+00  1.30211e+00  1.66017e+00
1.60000e-09  1.64991e+00  1.58822e+00  1.70113e+00

[Rising Waveform]
R_fixture = 50
V_fixture = 3.3
| time            V(typ)       V(min)       V(max)
0.00000e+00  1.70112e+00  1.61014e+00  1.79921e+00
2.00000e-10  1.90117e+00  1.77025e+00  2.02218e+00
4.00000e-10  2.70224e+00  2.45518e+00  2.90011e+00
8.00000e-10  3.25118e+00  3.10225e+00  3.31004e+00
1.60000e-09  3.29991e+00  3.27714e+00  3.29999e+00

[Falling Waveform]
R_fixture = 50
V_fixture = 0.0
| time            V(typ)       V(min)       V(max)
0.00000e+00  1.64992e+00  1.58817e+00  1.70121e+00
2.00000e-10  1.40223e+00  1.50118e+00  1.30027e+00
4.00000e-10  6.10024e-01  8.02215e-01  4.51173e-01
8.00000e-10  5.21022e-02  1.20117e-01  1.80116e-02
1.60000e-09  1.10000e-05  3.20000e-05  4.00000e-06

[Falling Waveform]
R_fixture = 50
V_fixture = 3.3
| time            V(typ)       V(min)       V(max)
0.00000e+00  3.29999e+00  3.29998e+00  3.29997e+00
2.00000e-10  3.10112e+00  3.20117e+00  2.98124e+00
4.00000e-10  2.41023e+00  2.70118e+00  2.18226e+00
8.00000e-10  1.79118e+00  1.85012e+00  1.73344e+00
1.60000e-09  1.70113e+00  1.61002e+00  1.79907e+00

[Model Spec]
| subparameter   typ  min  max
Vmeas  1.65  NA  NA

[End]
