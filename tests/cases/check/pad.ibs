| Hand-written test input for the IQ rules. One three-column model that
| passes every header and model rule but iv-points, and has no waveform.
[IBIS Ver]      5.1
[Comment Char]  |_char
[File Name]     pad.ibs
[File Rev]      0.1
[Source]        ubis-ledger test cases
[Notes]
Made-up numbers in the shape of a 3.3 V push-pull pad.

[Component]     case_chip
[Manufacturer]  ubis-ledger test cases
[Package]
| variable  typ  min  max
R_pkg       0.0  0.0  0.0
L_pkg       0.0  0.0  0.0
C_pkg       0.0  0.0  0.0
[Pin]  signal_name  model_name
A1     PAD          pad
A2     VDD          POWER
A3     GND          GND

[Model]  pad
Model_type  I/O
Polarity    Non-Inverting
Enable      Active-Low
Vmeas       = 1.65
C_comp      1.10pF  1.05pF  1.16pF

[Temperature Range]   25.0  100.0  -40.0
[Voltage Range]        3.3    3.0    3.6

[Pulldown]
| Voltage   I(typ)    I(min)    I(max)
-3.6      -90.0m    -65.0m   -110.0m
-1.0      -42.0m    -30.0m    -51.0m
 0.0        0.0       0.0       0.0
 1.0       29.0m     21.0m     35.0m
 2.0       44.0m     32.0m     54.0m
 3.0       49.0m     35.0m     60.0m
 3.6       50.5m     36.2m     62.0m
 7.2       54.0m     39.0m     66.0m

[Pullup]
| Voltage   I(typ)    I(min)    I(max)
-3.6       83.0m     60.0m    101.0m
-1.0       40.0m     29.0m     49.0m
 0.0        0.0       0.0       0.0
 1.0      -24.0m    -17.0m    -29.0m
 2.0      -38.0m    -27.0m    -46.0m
 3.0      -45.0m    -32.0m    -55.0m
 3.6      -47.0m    -33.5m    -57.5m
 7.2      -50.0m    -36.0m    -61.0m

[GND Clamp]
| Voltage   I(typ)    I(min)    I(max)
-3.6     -200.0m   -165.0m   -232.0m
-1.0      -24.0m    -18.1m    -30.3m
-0.6     -102.0u    -66.1u   -170.0u
-0.3       -2.2n     -1.5n     -3.3n
 0.0        0.0       0.0       0.0

[POWER Clamp]
| Voltage   I(typ)    I(min)    I(max)
-3.6      186.0m    154.0m    218.0m
-1.0       22.1m     16.6m     28.0m
-0.6       98.1u     63.0u    162.0u
-0.3        2.0n      1.4n      3.1n
 0.0        0.0       0.0       0.0

[Ramp]
| variable  typ          min          max
dV/dt_r     1.98/0.41n   1.75/0.58n   2.21/0.33n
dV/dt_f     1.97/0.39n   1.74/0.55n   2.20/0.31n
R_load = 50

[End]
