# ubis-ledger

ubis-ledger builds IBIS models of the sky130 `sky130_fd_io__top_gpiov2` pad
from ngspice runs of the kit's transistor netlist, and proves each model by
playing the written file back in ngspice against the same transistors on loads
that extraction never used. The question behind it is whether the IBIS Quality
(IQ) level of a model predicts how well it replays its own pad.

The data flows one way.

```
kit netlist --ubis prep--> build/netlist --decks--> ngspice runs --raw--> NumPy tables
  --reduce--> build/models/CORNER/gpiov2_CORNER.ibs --playback--> errors per corner
```

## Commands

| Command | What it does |
|---|---|
| `make models` | Installs the Python packages, prepares the netlist and writes the CI sample |
| `make check` | The test command: writes the sample afresh, runs the tests, then `signoff run signoff/ubis.toml` |
| `make bench` | Times each step of the sample and prints it beside the architecture's budget |
| `make models-all` | Every built drive mode (only dm110_fast so far) |

`.ci/run` checks that ngspice, signoff and the kit are present, installs what
the project imports, prints `signoff/pending` and calls `make check`.

The CI sample is the dm110_fast model (DM=110, SLOW=0) at the tt, ss and ff
corners. Each corner is written as its own file for now, with that corner's
data in the typ column.

## What the machine needs

| Need | Where it comes from |
|---|---|
| ngspice 45 | on the machine |
| The sky130 kit | `$PDK_ROOT/sky130A` (netlist, combined models, gpiov2 Liberty) |
| `signoff` | on the machine; the project's sign-off command |
| Python 3.11 with NumPy, lark, matplotlib, pytest | installed by `make` from PyPI |

`signoff` is the project's sign-off. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item stands in
`signoff/pending`.

The PyPI package named pybis is unrelated to IBIS. The IBIS parser of
pyibis-ami will serve as the peer parser when the file layer is complete.

## Corners

Supplies and temperatures are read from the kit's gpiov2 Liberty headers, and a
test compares them with the locked `signoff/ubis.limits.toml`.

| Corner | Liberty header | VCCD (V) | VDDIO (V) | Temperature (C) |
|---|---|---|---|---|
| tt | tt_tt_025C_1v80_3v30 | 1.80 | 3.30 | 25 |
| ss | ss_ss_100C_1v60_3v00 | 1.60 | 3.00 | 100 |
| ff | ff_ff_n40C_1v95_5v50 | 1.95 | 5.50 | -40 |

## Layout

| Path | Contents |
|---|---|
| `ubis_ledger/ibis/` | IBIS numbers, data model, lark grammar, parser and writer |
| `ubis_ledger/spice/` | Netlist preparation, deck rendering, the ngspice runner and raw reader, the substitution bound |
| `ubis_ledger/extract/` | Corners, drive modes, DC sweeps, knees, row reduction, waveforms, C_comp, model assembly |
| `ubis_ledger/playback/` | Behavioural driver, switching coefficients, loads, timing and the playback bench |
| `ubis_ledger/report/` | Histograms and `make bench` |
| `decks/` | SPICE deck templates and `substitutions.toml` |
| `signoff/` | `ubis.toml`, the locked `ubis.limits.toml` and `pending` |
| `tests/` | Unit tests, `cases/` with the project's own inputs |
| `doc/` | The design review table and short result reports |
