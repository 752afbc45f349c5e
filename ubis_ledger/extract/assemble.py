import textwrap

import numpy as np

from ..ibis.model import (Component, IbisFile, IVTable, Model, ModelSelector, Pin, Ramp, Row,
                          Triple, Waveform)
from ..ibis.numbers import Number
from .dc import GOVERNING_STATE
from .reduce import local_allowance, reduce_rows

IBIS_VERSION = "5.1"
TABLE_ROWS = 100
ROWS_PER_WINDOW = 10
SELECTOR = "gpiov2_pad"
COMPONENT = "sky130_fd_io__top_gpiov2"
RAMP_LOAD = 50.0
# The timing load is 50 ohm to VDDIO/2: into 50 ohm to GND the pull-up of
# dm110_fast stops at 1.52 V at tt, short of Vmeas (second review, case 3).
REFERENCE_LOAD = 50.0
TABLE_ORDER = ("Pulldown", "Pullup", "GND Clamp", "POWER Clamp")
NOTE_WIDTH = 76


def na():
    return Number.of(None)


def single(value):
    """A typ-only Triple: this corner's value under typ, NA under min and max."""
    return Triple(Number.of(value), na(), na())


def reduced_tables(dc, corner):
    """Each table cut to its rows, with every fine point between 0 and VDDIO held to 1% of its current or
    the ramp-pair scatter of its state, whichever is larger.

    The clamps are held there too. They carry only leakage between the rails, which a share of their
    largest current (amperes) never sees, and a row too few there left a phantom current that the
    switching solve paid back in Ku and Kd.
    """
    tables = {}
    for name in TABLE_ORDER:
        x, y = dc.tables[name]
        windows = [(w.low, w.high) for w in dc.windows[name]]
        allowance = local_allowance(x, y, 0.0, corner.vddio, dc.scatter(GOVERNING_STATE[name]))
        rows = reduce_rows(x, [y], windows, TABLE_ROWS, ROWS_PER_WINDOW, [allowance])
        tables[name] = (x[rows], y[rows])
    return tables


def ramp_text(edge):
    swing = edge.end_level - edge.start_level
    share = (edge.voltage - edge.start_level) / swing
    t20 = edge.time[np.flatnonzero(share >= 0.2)[0]]
    t80 = edge.time[np.flatnonzero(share >= 0.8)[0]]
    return f"{abs(0.6 * swing):.4f}/{(t80 - t20) * 1e9:.4f}n"


def model_notes(mode, corner, ccomp):
    paragraphs = [
        f"Built by ubis-ledger from ngspice runs of the kit's transistor netlist of {COMPONENT}, "
        f"drive mode {mode.name} (DM={mode.dm}, SLOW={mode.slow}).",
        f"Single-corner file: the typ column holds corner {corner.name} ({corner.header}, VCCD "
        f"{corner.vccd:.2f} V, VDDIO {corner.vddio:.2f} V, {corner.temp:g} C). Min and max columns are NA.",
        f"The netlist has no layout parasitics, so C_comp lacks the bond pad's own capacitance "
        f"({ccomp.farads * 1e12:.3f} pF here against {corner.pad_capacitance_pf:.3f} pF for PAD in the kit's "
        f"Liberty of the same corner).",
        "Die-level model: the package values are zero because no package is modelled.",
        "Vinl and Vinh are not given, because the input thresholds are not extracted yet.",
    ]
    return [line for paragraph in paragraphs for line in textwrap.wrap(paragraph, NOTE_WIDTH)]


def build_model(mode, corner, dc, edges, ccomp):
    tables = {}
    for name, (x, y) in reduced_tables(dc, corner).items():
        tables[name] = IVTable([Row(Number.of(a), Number.of(b), na(), na()) for a, b in zip(x, y)])
    rising, falling = [], []
    for edge in edges:
        rows = [Row(Number.of(edge.time[i]), Number.of(edge.voltage[i]), na(), na()) for i in edge.rows]
        fixture = {"R_fixture": Number.of(edge.fixture.r_fixture), "V_fixture": Number.of(edge.fixture.v_fixture)}
        (rising if edge.edge == "rising" else falling).append(Waveform(fixture, rows))
    ramp_rise = next(e for e in edges if e.edge == "rising" and e.fixture.name == "gnd")
    ramp_fall = next(e for e in edges if e.edge == "falling" and e.fixture.name == "vddio")
    return Model(
        name=mode.name,
        model_type=mode.model_type,
        polarity="Non-Inverting",
        enable="Active-Low",
        vmeas=Number.of(corner.vddio / 2),
        vref=Number.of(corner.vddio / 2),
        cref=Number.of(0.0),
        rref=Number.of(REFERENCE_LOAD),
        c_comp=single(ccomp.farads),
        temperature_range=single(corner.temp),
        voltage_range=single(corner.vddio),
        tables=tables,
        ramp=Ramp([ramp_text(ramp_rise), "NA", "NA"], [ramp_text(ramp_fall), "NA", "NA"], Number.of(RAMP_LOAD)),
        rising=rising,
        falling=falling,
        model_spec={"Vmeas": single(corner.vddio / 2), "Vref": single(corner.vddio / 2)},
    )


def build_file(file_name, mode, corner, model, ccomp):
    header = {
        "IBIS Ver": IBIS_VERSION,
        "Comment Char": "|_char",
        "File Name": file_name,
        "File Rev": "0.1",
        "Source": ["ngspice runs of the sky130 kit's sky130_fd_io__top_gpiov2 netlist,",
                   "made by ubis-ledger"],
        "Notes": model_notes(mode, corner, ccomp),
        "Disclaimer": ["These models are simulation results, not silicon measurements."],
    }
    package = {name: Triple(Number.of(0.0), na(), na()) for name in ("R_pkg", "L_pkg", "C_pkg")}
    component = Component(COMPONENT, "SkyWater sky130 open kit (sky130_fd_io)", package, [
        Pin("PAD", "PAD", SELECTOR),
        Pin("VDDIO", "VDDIO", "POWER"),
        Pin("VSSIO", "VSSIO", "GND"),
    ])
    selector = ModelSelector(SELECTOR, [(mode.name, f"DM={mode.dm} SLOW={mode.slow}")])
    return IbisFile(header, [component], [selector], [model], [])
