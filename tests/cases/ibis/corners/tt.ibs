| Hand-written test input: the typical corner of a three-file merge.
[IBIS Ver]      5.1
[Comment Char]  |_char
[File Name]     tt.ibs
[File Rev]      0.1
[Notes]
Single-corner file, typical corner.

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
Vmeas       = 1.65
C_comp      1.50pF  NA  NA

[Temperature Range]   25.0  NA  NA
[Voltage Range]        3.3  NA  NA
[Pullup Reference]     3.3  NA  NA

[Pulldown]
| Voltage  I(typ)  I(min)  I(max)
-3.3  -80.0m  NA  NA
 0.0    0.0   NA  NA
 3.3   50.0m  NA  NA
 6.6   55.0m  NA  NA

[Pullup]
-3.3   75.0m  NA  NA
 0.0    0.0   NA  NA
 3.3  -45.0m  NA  NA
 6.6  -50.0m  NA  NA

[Ramp]
dV/dt_r  1.98/0.41n  NA  NA
dV/dt_f  1.97/0.39n  NA  NA
R_load = 50

[Rising Waveform]
R_fixture = 50
V_fixture = 0.0
0.0    0.0   NA  NA
0.4n   0.8   NA  NA
1.6n   1.65  NA  NA

[Rising Waveform]
R_fixture = 50
V_fixture = 3.3
0.0    1.70  NA  NA
0.4n   2.70  NA  NA
1.6n   3.30  NA  NA

[Model Spec]
Vmeas  1.65  NA  NA

[Model]  slow
Model_type  I/O
C_comp      1.60pF  NA  NA

[Voltage Range]  3.3  NA  NA

[Pulldown]
-3.3  -40.0m  NA  NA
 0.0    0.0   NA  NA
 3.3   25.0m  NA  NA

[Pullup]
-3.3   38.0m  NA  NA
 0.0    0.0   NA  NA
 3.3  -22.0m  NA  NA

[Ramp]
dV/dt_r  1.60/0.82n  NA  NA
dV/dt_f  1.59/0.78n  NA  NA
R_load = 50

[End]
