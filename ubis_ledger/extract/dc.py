import time
from dataclasses import dataclass, field

import numpy as np

from ..spice.deck import pwl_pairs, render_deck
from ..spice.runner import Run, run_all
from .knees import knee_windows
from .modes import STATES, pad_fields

# Voltages are whole multiples of 2.5 mV. The coarse pass steps 100 mV and the
# fine pass 10 mV. A knee narrower than ten 10 mV rows gets 5 mV, then 2.5 mV.
LATTICE = 0.0025
COARSE_STEP = 40
FINE_STEPS = (4, 2, 1)
SEGMENT_POINTS = 200
ROWS_PER_WINDOW = 10
MAX_PAD = 11.0

# Table axes are shared by all corners and fixed by the largest supply (5.5 V).
AXES = {
    "Pulldown": (-5.5, 11.0, "pad"),
    "Pullup": (-5.5, 11.0, "vcc"),
    "GND Clamp": (-5.5, 5.5, "pad"),
    "POWER Clamp": (-5.5, 0.0, "vcc"),
}
TABLE_STATES = {
    "Pulldown": ("low", "tri"),
    "Pullup": ("high", "tri"),
    "GND Clamp": ("tri",),
    "POWER Clamp": ("tri",),
}


class ExtractionError(Exception):
    pass


def step_of(volts):
    return int(round(volts / LATTICE))


@dataclass
class Pass:
    name: str
    points: int
    runs: int
    cpu_seconds: float
    wall_seconds: float


@dataclass
class DCResult:
    currents: dict
    tables: dict
    windows: dict
    passes: list = field(default_factory=list)


def sweep_range(corner):
    """Pad steps from VDDIO - 11 V to 11 V, so every table axis is filled at this corner."""
    return step_of(corner.vddio - MAX_PAD), step_of(MAX_PAD)


def sweep_runs(mode, corner, setup, state, steps, tag, probes=()):
    runs = []
    steps = sorted(steps)
    for index, start in enumerate(range(0, len(steps), SEGMENT_POINTS)):
        segment = steps[start:start + SEGMENT_POINTS]
        volts = [s * LATTICE for s in segment]
        # a lone point still needs two pwl pairs
        xs = list(range(len(volts))) if len(volts) > 1 else [0, 1]
        ys = volts if len(volts) > 1 else volts * 2
        label = f"{mode.name}/{corner.name}/dc_{tag}_{state}_{index}"
        levels = STATES[state]
        pad = render_deck("gpiov2_pad.sp", pad_fields(mode, corner, levels["oe_n"], levels["out"]))
        deck = render_deck("dc_sweep.sp", {
            "label": label, "header": setup.header, "netlist": setup.netlist, "pad": pad,
            "points": pwl_pairs(xs, ys), "last": len(volts) - 1, "probes": " ".join(probes)})
        run = Run(label, setup.root / mode.name / corner.name / f"dc_{tag}_{state}_{index}", deck)
        run.steps = segment
        run.state = state
        runs.append(run)
    return runs


def collect(runs, currents):
    for run in runs:
        plot = run.plots["out.raw"][0]
        pad = plot["v(pad)"]
        current = plot["i(vsense)"]
        if len(pad) < len(run.steps):
            raise ExtractionError(f"{run.label}: {len(pad)} points came back for {len(run.steps)} asked")
        for k, step in enumerate(run.steps):
            if abs(pad[k] - step * LATTICE) > 1e-6:
                raise ExtractionError(f"{run.label}: pad at {pad[k]:.6f} V where {step * LATTICE:.4f} V was asked")
            currents[run.state][step] = float(current[k])


def table_curve(name, currents, corner):
    """A table on its own axis (rising), from the measured states, by the clamp split of the architecture."""
    low, high, reference = AXES[name]
    vcc = step_of(corner.vddio)
    states = TABLE_STATES[name]
    common = set(currents[states[0]])
    for state in states[1:]:
        common &= set(currents[state])
    tri = currents["tri"]
    if vcc not in tri:
        raise ExtractionError(f"{corner.name}: no tri-state point at VDDIO")
    rows = []
    for step in sorted(common):
        x = (step if reference == "pad" else vcc - step) * LATTICE
        if x < low - 1e-9 or x > high + 1e-9:
            continue
        if name == "Pulldown":
            value = currents["low"][step] - tri[step]
        elif name == "Pullup":
            value = currents["high"][step] - tri[step]
        elif name == "GND Clamp":
            value = tri[step] if step <= vcc else tri[vcc]
        else:
            value = tri[step] - tri[vcc]
        rows.append((round(x, 6), value))
    rows.sort()
    x = np.array([r[0] for r in rows])
    y = np.array([r[1] for r in rows])
    if len(x) < 2 or abs(x[0] - low) > 1e-9 or abs(x[-1] - high) > 1e-9:
        raise ExtractionError(f"{corner.name}: [{name}] data does not reach both ends of {low} to {high} V")
    return x, y


def to_pad_steps(name, low, high, corner):
    """A window on a table axis as pad steps, widened to whole steps."""
    reference = AXES[name][2]
    if reference == "pad":
        return int(np.floor(low / LATTICE)), int(np.ceil(high / LATTICE))
    vcc = step_of(corner.vddio)
    return vcc - int(np.ceil(high / LATTICE)), vcc - int(np.floor(low / LATTICE))


def extract_dc(mode, corner, setup, quiet=False):
    currents = {state: {} for state in STATES}
    first, last = sweep_range(corner)
    coarse = list(range(first, last + 1, COARSE_STEP))
    if coarse[-1] != last:
        raise ExtractionError(f"{corner.name}: sweep ends {last * LATTICE} V off the coarse lattice")
    passes = []

    runs = []
    for state in STATES:
        runs += sweep_runs(mode, corner, setup, state, coarse, "coarse")
    passes.append(_timed_pass("coarse", runs, currents, setup, quiet))

    for round_number, fine_step in enumerate(FINE_STEPS + (None,), start=1):
        tables = {name: table_curve(name, currents, corner) for name in AXES}
        windows = {name: knee_windows(*tables[name]) for name in AXES}
        short = [(name, w) for name, found in windows.items() for w in found
                 if np.count_nonzero(w.contains(tables[name][0])) < ROWS_PER_WINDOW]
        if not short:
            return DCResult(currents, tables, windows, passes)
        if fine_step is None:
            break
        margin = COARSE_STEP if round_number == 1 else 2 * fine_step
        wanted = {state: set() for state in STATES}
        for name, window in short:
            low, high = to_pad_steps(name, window.low, window.high, corner)
            start = max(first, (low - margin) // fine_step * fine_step)
            for step in range(start, min(last, high + margin) + 1, fine_step):
                for state in TABLE_STATES[name]:
                    if step not in currents[state]:
                        wanted[state].add(step)
        runs = []
        for state, steps in wanted.items():
            if steps:
                runs += sweep_runs(mode, corner, setup, state, steps, f"fine{round_number}")
        if runs:
            passes.append(_timed_pass(f"fine{round_number}", runs, currents, setup, quiet))
    detail = ", ".join(f"[{n}] {w.low:.4f} to {w.high:.4f} V" for n, w in short)
    raise ExtractionError(f"{mode.name}/{corner.name}: down to a {LATTICE * 1e3:g} mV lattice these windows "
                          f"still hold fewer than {ROWS_PER_WINDOW} points: {detail}")


def _timed_pass(name, runs, currents, setup, quiet):
    start = time.monotonic()
    run_all(runs, quiet)
    collect(runs, currents)
    points = sum(len(r.steps) for r in runs)
    return Pass(name, points, len(runs), sum(r.seconds for r in runs), time.monotonic() - start)
