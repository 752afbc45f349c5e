import json
import sys
import threading
import time
from dataclasses import asdict
from pathlib import Path

import numpy as np

from ..ibis import write_text
from ..spice.setup import Setup, kit_header
from .assemble import build_file, build_model
from .ccomp import check_ccomp_by_ramp, extract_ccomp
from .corners import corners as kit_corners
from .dc import AXES, ExtractionError, Pass, extract_dc
from .modes import drive_mode
from .waveforms import extract_waveforms, step_halving

# The step-halving run and the second C_comp simulation are made at one corner.
CHECK_CORNER = "tt"

BUILD = Path("build")


def corner_file(corner, build=BUILD):
    return build / "models" / corner.name / f"gpiov2_{corner.name}.ibs"


def netlist_path(build=BUILD):
    return (build / "netlist" / "sky130_fd_io__top_gpiov2.sp").resolve()


def extract_corner(mode_names, corner, build=BUILD, quiet=False):
    """All runs of one corner for the named modes, written as one single-corner file."""
    netlist = netlist_path(build)
    if not netlist.exists():
        raise FileNotFoundError(f"{netlist} is missing; run 'ubis prep' first")
    setup = Setup(kit_header(corner), netlist, (build / "runs").resolve())
    out = corner_file(corner, build)
    out.parent.mkdir(parents=True, exist_ok=True)
    models = []
    costs = []
    for name in mode_names:
        mode = drive_mode(name)
        dc = extract_dc(mode, corner, setup, quiet)
        edges, wave_cost = extract_waveforms(mode, corner, setup, dc.currents, quiet)
        ccomp, ccomp_cost = extract_ccomp(mode, corner, setup, quiet)
        halving = ramp = None
        if corner.name == CHECK_CORNER:
            halving, halving_cost = step_halving(mode, corner, setup, edges, quiet)
            ramp, ramp_cost = check_ccomp_by_ramp(mode, corner, setup, ccomp, quiet)
            wave_cost = merge_costs(wave_cost, halving_cost)
            ccomp_cost = merge_costs(ccomp_cost, ramp_cost)
        model = build_model(mode, corner, dc, edges, ccomp)
        models.append((mode, model, ccomp))
        costs += [dict(asdict(p), model=name, corner=corner.name) for p in dc.passes + [wave_cost, ccomp_cost]]
        save_fine_data(out.parent / f"{name}_dc.npz", dc)
        summary = {"model": name, "corner": corner.name, "ccomp_pf": ccomp.farads * 1e12,
                   "ccomp_phase_degrees": ccomp.phase_degrees,
                   "liberty_pad_pf": corner.pad_capacitance_pf, "step_halving": halving,
                   "ccomp_ramp": ramp,
                   "ramp_against_dc": [asdict(v) for v in dc.validations],
                   "windows": {t: [[w.low, w.high] for w in ws] for t, ws in dc.windows.items()}}
        (out.parent / f"{name}_summary.json").write_text(json.dumps(summary, indent=1) + "\n")
    mode, model, ccomp = models[0]
    ibis = build_file(out.name, mode, corner, model, ccomp)
    ibis.models = [m for _, m, _ in models]
    ibis.selectors[0].entries = [(m.name, f"DM={m.dm} SLOW={m.slow}") for m, _, _ in models]
    out.write_text(write_text(ibis))
    (out.parent / "costs.json").write_text(json.dumps(costs, indent=1) + "\n")
    if not quiet:
        print(f"wrote {out}", file=sys.stderr, flush=True)
    return out, costs


def merge_costs(first, second):
    return Pass(first.name, first.points + second.points, first.runs + second.runs,
                first.run_seconds + second.run_seconds, first.wall_seconds + second.wall_seconds)


def fine_key(name):
    return name.replace(" ", "_").lower()


def save_fine_data(path, dc):
    arrays = {}
    for name, (x, y) in dc.tables.items():
        key = fine_key(name)
        arrays[f"{key}_voltage"] = x
        arrays[f"{key}_current"] = y
        arrays[f"{key}_windows"] = np.array([[w.low, w.high] for w in dc.windows[name]]).reshape(-1, 2)
    np.savez(path, **arrays)


def read_fine_data(path):
    """The fine tables a model was reduced from, as (voltage, current, windows) for each table."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing; 'ubis models' writes it with the model")
    try:
        data = np.load(path, allow_pickle=False)
        arrays = {name: data[name] for name in data.files}
    except (OSError, ValueError, EOFError) as error:
        raise ExtractionError(f"{path} is not a fine data file ({error})")
    tables = {}
    for name in AXES:
        key = fine_key(name)
        missing = [f"{key}_{part}" for part in ("voltage", "current", "windows") if f"{key}_{part}" not in arrays]
        if missing:
            raise ExtractionError(f"{path} lacks {', '.join(missing)}")
        x, y, windows = (arrays[f"{key}_{part}"] for part in ("voltage", "current", "windows"))
        if x.ndim != 1 or x.shape != y.shape or len(x) < 2:
            raise ExtractionError(f"{path}: [{name}] voltages and currents are not two columns of one length")
        if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y)) and np.all(np.diff(x) > 0)):
            raise ExtractionError(f"{path}: [{name}] holds a voltage out of order or a value that is not a number")
        if windows.ndim != 2 or windows.shape[1] != 2 or np.any(windows[:, 1] <= windows[:, 0]):
            raise ExtractionError(f"{path}: [{name}] windows are not (low, high) pairs")
        tables[name] = (x, y, windows)
    return tables


def extract_all(mode_names, corner_names, build=BUILD, quiet=False):
    """Corners run side by side; the process-wide run limit keeps the cores shared."""
    chosen = kit_corners(corner_names)
    results = {}
    errors = {}

    def work(corner):
        try:
            results[corner.name] = extract_corner(mode_names, corner, build, quiet)
        except Exception as error:  # reported by corner below
            errors[corner.name] = error

    start = time.monotonic()
    threads = [threading.Thread(target=work, args=(c,)) for c in chosen]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if errors:
        lines = [f"{name}: {error}" for name, error in errors.items()]
        raise RuntimeError("extraction failed\n" + "\n".join(lines))
    return results, time.monotonic() - start
