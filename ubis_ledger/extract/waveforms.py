import time
from dataclasses import dataclass

import numpy as np

from ..spice.deck import render_deck
from ..spice.runner import Run, run_all
from .dc import LATTICE, ExtractionError, Pass
from .modes import pad_fields
from .reduce import reduce_rows

RAMP = 100e-12
TIME_STEP = 10e-12
MAX_STEP = 100e-12
TRUNCATION = 1.0
# Where the fixture pulls the pad the way it is going, the pad settles in a
# couple of nanoseconds (1.4 ns at tt); where the driver must pull against the
# fixture it takes about 70 ns. Each window doubles until the pad has settled.
WINDOW_WITH_FIXTURE = 25e-9
WINDOW_AGAINST_FIXTURE = 100e-9
WINDOW_DOUBLINGS = 3
SETTLE_SHARE = 0.01
WAVEFORM_ROWS = 1000
ROWS_ACROSS_EDGE = 10
FIXTURE_OHMS = 50.0


@dataclass
class Fixture:
    name: str
    r_fixture: float
    v_fixture: float


@dataclass
class Edge:
    edge: str
    fixture: Fixture
    time: np.ndarray
    voltage: np.ndarray
    start_level: float
    end_level: float
    rows: np.ndarray = None


def fixtures(mode, corner):
    """The 50 ohm fixtures of a strong push-pull edge."""
    return [Fixture("gnd", FIXTURE_OHMS, 0.0), Fixture("vddio", FIXTURE_OHMS, corner.vddio)]


def first_window(edge, fixture):
    with_fixture = (edge == "rising") == (fixture.v_fixture > 0)
    return WINDOW_WITH_FIXTURE if with_fixture else WINDOW_AGAINST_FIXTURE


def out_source(edge, corner):
    start, end = (0.0, corner.vccd) if edge == "rising" else (corner.vccd, 0.0)
    return f"pwl(0 {start:g} {RAMP:.4g} {end:g})"


def dc_level(currents, state, fixture):
    """Pad voltage where the state's measured DC current meets the fixture's load line."""
    steps = sorted(currents[state])
    pad = np.array(steps) * LATTICE
    current = np.array([currents[state][s] for s in steps])
    balance = current - (fixture.v_fixture - pad) / fixture.r_fixture
    sign = np.sign(balance)
    crossings = np.flatnonzero(sign[:-1] * sign[1:] <= 0)
    if len(crossings) != 1:
        raise ExtractionError(f"state {state} into {fixture.name} fixture: {len(crossings)} DC solutions")
    k = crossings[0]
    return pad[k] - balance[k] * (pad[k + 1] - pad[k]) / (balance[k + 1] - balance[k])


def edge_run(mode, corner, setup, edge, fixture, window, tag="", max_step=MAX_STEP, trtol=TRUNCATION):
    label = f"{mode.name}/{corner.name}/tran_{edge}_{fixture.name}{tag}"
    pad = render_deck("gpiov2_pad.sp", pad_fields(mode, corner, 0, out_source(edge, corner)))
    deck = render_deck("tran_fixture.sp", {
        "label": label, "header": setup.header, "netlist": setup.netlist, "pad": pad,
        "r_fixture": f"{fixture.r_fixture:g}", "v_fixture": f"{fixture.v_fixture:g}",
        "tstep": f"{TIME_STEP:.3g}", "tstop": f"{window:.4g}", "tmax": f"{max_step:.3g}",
        "trtol": f"{trtol:g}"})
    run = Run(label, setup.root / mode.name / corner.name / f"tran_{edge}_{fixture.name}{tag}", deck)
    run.edge, run.fixture, run.window = edge, fixture, window
    return run


def settled(time_points, voltage, start_level, end_level):
    swing = abs(end_level - start_level)
    if swing == 0:
        raise ExtractionError("the edge has no swing")
    return abs(voltage[-1] - end_level) <= SETTLE_SHARE * swing, abs(voltage[0] - start_level) <= SETTLE_SHARE * swing


def transition_window(time_points, voltage, start_level, end_level):
    """First time past 10% of the swing to last time short of 90%."""
    share = (voltage - start_level) / (end_level - start_level)
    above = np.flatnonzero(share >= 0.1)
    below = np.flatnonzero(share <= 0.9)
    if len(above) == 0 or len(below) == 0:
        raise ExtractionError("the waveform never crosses 10% and 90% of its swing")
    return time_points[above[0]], time_points[below[-1]]


def extract_waveforms(mode, corner, setup, currents, quiet=False):
    start = time.monotonic()
    pending = [(edge, fixture, first_window(edge, fixture))
               for edge in ("rising", "falling") for fixture in fixtures(mode, corner)]
    edges = []
    runs_made = []
    for attempt in range(WINDOW_DOUBLINGS + 1):
        runs = [edge_run(mode, corner, setup, e, f, w) for e, f, w in pending]
        run_all(runs, quiet)
        runs_made += runs
        pending = []
        for run in runs:
            before, after = ("low", "high") if run.edge == "rising" else ("high", "low")
            start_level = dc_level(currents, before, run.fixture)
            end_level = dc_level(currents, after, run.fixture)
            plot = run.plots["out.raw"][0]
            t, v = plot["time"], plot["v(pad)"]
            end_ok, start_ok = settled(t, v, start_level, end_level)
            if not start_ok:
                raise ExtractionError(f"{run.label}: first value {v[0]:.4f} V is not within 1% of the swing "
                                      f"of the DC level {start_level:.4f} V")
            if not end_ok:
                if attempt == WINDOW_DOUBLINGS:
                    raise ExtractionError(f"{run.label}: not within 1% of its DC level {end_level:.4f} V "
                                          f"after {run.window * 1e9:.0f} ns (last {v[-1]:.4f} V)")
                pending.append((run.edge, run.fixture, 2 * run.window))
                continue
            low, high = sorted(transition_window(t, v, start_level, end_level))
            rows = reduce_rows(t, [v], [(low, high)], WAVEFORM_ROWS, ROWS_ACROSS_EDGE)
            edges.append(Edge(run.edge, run.fixture, t, v, start_level, end_level, rows))
        if not pending:
            break
    cost = Pass("waveforms", sum(len(e.time) for e in edges), len(runs_made),
                sum(r.seconds for r in runs_made), time.monotonic() - start)
    return edges, cost


def step_halving(mode, corner, setup, edges, quiet=False):
    """Rerun the first edge that crosses Vmeas with both step limits halved.

    tmax is halved and trtol quartered, since the truncation-limited step of
    the second-order method grows with the square root of trtol.
    """
    from ..playback.timing import allowance, crossing

    vmeas = corner.vddio / 2
    for edge in edges:
        rising = edge.edge == "rising"
        if (edge.start_level - vmeas) * (edge.end_level - vmeas) < 0:
            break
    else:
        raise ExtractionError(f"{mode.name}/{corner.name}: no fixture edge crosses Vmeas")
    start = time.monotonic()
    run = edge_run(mode, corner, setup, edge.edge, edge.fixture, edge.time[-1], "_halved",
                   MAX_STEP / 2, TRUNCATION / 4)
    run_all([run], quiet)
    plot = run.plots["out.raw"][0]
    first = crossing(edge.time, edge.voltage, vmeas, rising)
    second = crossing(plot["time"], plot["v(pad)"], vmeas, rising)
    if not (first.found and second.found):
        raise ExtractionError(f"{run.label}: the halved run lost the Vmeas crossing")
    delay = first.time - RAMP / 2
    result = {"edge": edge.edge, "fixture": edge.fixture.name, "delay_ps": delay * 1e12,
              "moved_ps": abs(second.time - first.time) * 1e12, "allowance_ps": allowance(delay) * 1e12}
    result["share_of_allowance"] = result["moved_ps"] / result["allowance_ps"]
    if result["share_of_allowance"] >= 0.1:
        raise ExtractionError(f"{run.label}: halving the step moved the Vmeas crossing by "
                              f"{result['moved_ps']:.2f} ps, a tenth of the allowance or more")
    return result, Pass("step_halving", len(plot["time"]), 1, run.seconds, time.monotonic() - start)
