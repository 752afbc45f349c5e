import json
import resource
import subprocess
import sys
import time
from pathlib import Path

# CPU minutes per step for the CI sample, from the architecture's budget table.
BUDGET = {
    "DC extraction": 15,
    "Waveforms and C_comp": 12,
    "Playback": 20,
    "Unit tests": 2,
}


DC_PASSES = ("coarse", "fine", "dc_check")


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def timed(command):
    """Wall and CPU seconds of one command and all its children."""
    cpu = children_cpu()
    start = time.monotonic()
    print(f"$ {' '.join(command)}", file=sys.stderr, flush=True)
    result = subprocess.run(command)
    if result.returncode != 0:
        raise RuntimeError(f"'{' '.join(command)}' failed with exit code {result.returncode}")
    return time.monotonic() - start, children_cpu() - cpu


def bench_main(args):
    build = Path(args.build)
    python = sys.executable
    rows = []

    wall, cpu = timed([python, "-m", "ubis_ledger.cli", "models", "--build", str(build)])
    costs = []
    for path in sorted((build / "models").glob("*/costs.json")):
        costs += json.loads(path.read_text())
    run_seconds = {"dc": 0.0, "rest": 0.0}
    for cost in costs:
        run_seconds["dc" if cost["name"] in DC_PASSES else "rest"] += cost["run_seconds"]
    share = run_seconds["dc"] / max(sum(run_seconds.values()), 1e-9)
    rows.append(("DC extraction", cpu * share, wall * share))
    rows.append(("Waveforms and C_comp", cpu * (1 - share), wall * (1 - share)))

    playback_wall, playback_cpu = 0.0, 0.0
    for corner in ("tt", "ss", "ff"):
        wall, cpu = timed([python, "-m", "ubis_ledger.cli", "playback", "--corner", corner, "--build", str(build)])
        playback_wall += wall
        playback_cpu += cpu
    rows.append(("Playback", playback_cpu, playback_wall))

    wall, cpu = timed([python, "-m", "pytest", "-q"])
    rows.append(("Unit tests", cpu, wall))

    print()
    print("| Step | CPU minutes | Wall minutes | Budget, CPU minutes |")
    print("|---|---|---|---|")
    for name, cpu, wall in rows:
        print(f"| {name} | {cpu / 60:.1f} | {wall / 60:.1f} | {BUDGET[name]} |")
    total_cpu = sum(r[1] for r in rows)
    print(f"| Total | {total_cpu / 60:.1f} | {sum(r[2] for r in rows) / 60:.1f} | {sum(BUDGET.values())} |")
    print()
    print("DC extraction and waveforms run in one command; its CPU and wall time are split by the runs' own times.")
    print("DC passes, from the runs' own times:")
    for cost in costs:
        print(f"  {cost['model']} {cost['corner']} {cost['name']}: {cost['points']} points in {cost['runs']} runs, "
              f"{cost['run_seconds'] / 60:.1f} run minutes")
    print("The signoff faults (10 CPU minutes in the budget) are not built yet and are not timed.")
    return 0
