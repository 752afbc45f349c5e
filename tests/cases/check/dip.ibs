| Hand-written test input for the IQ rules. The typ pull-up falls by 1.4 mA
| between pad 0 and 1.65 V, and the comment before [Pullup] documents it.
[IBIS Ver]      5.1
[Comment Char]  |_char
[File Name]     dip.ibs
[File Rev]      0.1
[Source]        ubis-ledger test cases

[Component]     case_chip
[Manufacturer]  ubis-ledger test cases
[Package]
R_pkg  0.0  NA  NA
L_pkg  0.0  NA  NA
C_pkg  0.0  NA  NA
[Pin]  signal_name  model_name
A1     PAD          pad
A2     VDD          POWER
A3     GND          GND

[Model]  pad
Model_type  I/O
Polarity    Non-Inverting
Enable      Active-Low
C_comp      1.10pF  NA  NA

[Temperature Range]   25.0  NA  NA
[Voltage Range]        3.3  NA  NA

[Pulldown]
-3.3   -85.1m  NA  NA
 0.0     0.0   NA  NA
 1.65   36.6m  NA  NA
 3.3    49.1m  NA  NA
 6.6    53.0m  NA  NA

| [Pullup] with [POWER Clamp] is non-monotonic in the typ column, falling by
| up to 1.5 mA, at pad 1.65 V.
[Pullup]
-3.3    79.0m  NA  NA
 0.0     0.0   NA  NA
 1.65  -47.0m  NA  NA
 3.3   -45.6m  NA  NA
 6.6   -50.1m  NA  NA

[POWER Clamp]
-3.3   169.0m  NA  NA
-1.0    22.1m  NA  NA
-0.6    98.1u  NA  NA
-0.3     2.0n  NA  NA
 0.0     0.0   NA  NA

[Ramp]
dV/dt_r     1.98/0.41n   NA   NA
dV/dt_f     1.97/0.39n   NA   NA
R_load = 50

[End]
