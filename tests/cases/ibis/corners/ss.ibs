| Test input: the slow corner of a three-file merge, tt.ibs with other values.
[IBIS Ver]      5.1
[Comment Char]  |_char
[File Name]     ss.ibs
[File Rev]      0.1
[Notes]
Single-corner file, slow corner.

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
Vmeas       = 1.5
C_comp      1.90pF  NA  NA

[Temperature Range]  100.0  NA  NA
[Voltage Range]        3.0  NA  NA
[Pullup Reference]     3.0  NA  NA

[Pulldown]
| Voltage  I(typ)  I(min)  I(max)
-3.3  -60.0m  NA  NA
 0.0    0.0   NA  NA
 3.3   35.0m  NA  NA
 6.6   38.0m  NA  NA

[Pullup]
-3.3   57.0m  NA  NA
 0.0    0.0   NA  NA
 3.3  -33.0m  NA  NA
 6.6  -36.0m  NA  NA

[Ramp]
dV/dt_r  1.75/0.58n  NA  NA
dV/dt_f  1.74/0.55n  NA  NA
R_load = 50

[Rising Waveform]
R_fixture = 50
V_fixture = 0.0
0.0    0.0   NA  NA
0.4n   0.6   NA  NA
1.6n   1.50  NA  NA

[Rising Waveform]
R_fixture = 50
V_fixture = 3.0
0.0    1.61  NA  NA
0.4n   2.45  NA  NA
1.6n   3.00  NA  NA

[Model Spec]
Vmeas  1.5  NA  NA

[Model]  slow
Model_type  I/O
C_comp      1.55pF  NA  NA

[Voltage Range]  3.0  NA  NA

[Pulldown]
-3.3  -30.0m  NA  NA
 0.0    0.0   NA  NA
 3.3   18.0m  NA  NA

[Pullup]
-3.3   29.0m  NA  NA
 0.0    0.0   NA  NA
 3.3  -16.0m  NA  NA

[Ramp]
dV/dt_r  1.40/1.16n  NA  NA
dV/dt_f  1.39/1.10n  NA  NA
R_load = 50

[End]
