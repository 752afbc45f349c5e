| Hand-written test input for the IQ rules. The C_comp line holds a value
| that is no number, so the parser refuses the file.
[IBIS Ver]      5.1
[File Name]     garbled.ibs
[File Rev]      0.1

[Component]     case_chip
[Manufacturer]  ubis-ledger test cases
[Package]
R_pkg  0.0  0.0  0.0
L_pkg  0.0  0.0  0.0
C_pkg  0.0  0.0  0.0
[Pin]  signal_name  model_name
A1     PAD          pad

[Model]  pad
Model_type  I/O
C_comp      1..1pF  NA  NA

[Voltage Range]  3.3  NA  NA

[End]
