| Test input: the fast corner of a three-file merge, tt.ibs with other values.
[IBIS Ver]      5.1
[Comment Char]  |_char
[File Name]     ff.ibs
[File Rev]      0.1
[Notes]
Single-corner file, fast corner.

[Component]     case_chip
[Manufacturer]  ubis-ledger test cases
[Package]
R_pkg  0.0  NA  NA
L_pkg  0.0  NA  NA
C_pkg  0.0  NA  NA
[Pin]  signal_name  model_name
A1     PAD          case_selector
A2     VDD          POWER
A3     GND          GND

[Model Selector]  case_selector
fast  fast edge
slow  slow edge

[Model]  fast
Model_type  I/O
Vmeas       = 1.8
C_comp      1.20pF  NA  NA

[Temperature Range]  -40.0  NA  NA
[Voltage Range]        3.6  NA  NA
[Pullup Reference]     3.6  NA  NA

[Pulldown]
| Voltage  I(typ)  I(min)  I(max)
-3.3  -103.0m  NA  NA
 0.0    0.0   NA  NA
 3.3   60.0m  NA  NA
 6.6   65.0m  NA  NA

[Pullup]
-3.3   96.0m  NA  NA
 0.0    0.0   NA  NA
 3.3  -55.0m  NA  NA
 6.6  -61.0m  NA  NA

[Ramp]
dV/dt_r  2.21/0.33n  NA  NA
dV/dt_f  2.20/0.31n  NA  NA
R_load = 50

[Rising Waveform]
R_fixture = 50
V_fixture = 0.0
0.0    0.0   NA  NA
0.4n   0.9   NA  NA
1.6n   1.80  NA  NA

[Rising Waveform]
R_fixture = 50
V_fixture = 3.6
0.0    1.79  NA  NA
0.4n   2.90  NA  NA
1.6n   3.60  NA  NA

[Model Spec]
Vmeas  1.8  NA  NA

[Model]  slow
Model_type  I/O
C_comp      1.70pF  NA  NA

[Voltage Range]  3.6  NA  NA

[Pulldown]
-3.3  -52.0m  NA  NA
 0.0    0.0   NA  NA
 3.3   31.0m  NA  NA

[Pullup]
-3.3   47.0m  NA  NA
 0.0    0.0   NA  NA
 3.3  -27.0m  NA  NA

[Ramp]
dV/dt_r  1.79/0.66n  NA  NA
dV/dt_f  1.78/0.62n  NA  NA
R_load = 50

[End]
