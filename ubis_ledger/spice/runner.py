import os
import re
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from .cache import KEY_FILE, CacheError, cached_run, deck_key, kept_run, store, write_kept
from .raw import RawError, read_raw

SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""
ERROR_LINE = re.compile(r"^\s*(error\b|fatal\b|.*\btimestep too small|.*\bsimulation\(s\) aborted|"
                        r".*could not find a valid modelname|.*singular matrix|.*no such vector)", re.I)


class RunError(Exception):
    pass


_slots = None
_slots_lock = threading.Lock()
_kept_only = False


def workers():
    """UBIS_WORKERS if set, else the cores this process may run on."""
    if os.environ.get("UBIS_WORKERS"):
        return max(1, int(os.environ["UBIS_WORKERS"]))
    return len(os.sched_getaffinity(0))


def slots():
    """One process-wide limit on ngspice processes, so corners may run side by side."""
    global _slots
    with _slots_lock:
        if _slots is None:
            _slots = threading.BoundedSemaphore(workers())
        return _slots


def use_kept_runs(flag=True):
    """From now on every run must be found kept in its folder with an unchanged deck, and none is made."""
    global _kept_only
    _kept_only = flag


@dataclass
class Run:
    label: str
    folder: Path
    deck: str
    outputs: tuple = ("out.raw",)
    plots: dict = field(default_factory=dict)
    seconds: float = 0.0
    cache: Path | None = None
    reuse: bool = True
    source: str = "ran"


def ngspice_path():
    return os.environ.get("NGSPICE", "ngspice")


def execute(run):
    """One ngspice process, one thread, in the run's own folder.

    A run kept in its folder (under use_kept_runs) or found in its cache is read instead. A finished run
    leaves its key in the folder and, with a cache, a copy there.
    """
    folder = Path(run.folder)
    try:
        key = deck_key(run.deck, SPICEINIT, ngspice_path(), folder)
    except CacheError as error:
        raise RunError(f"{run.label}: {error}") from None

    if _kept_only:
        found, reason = kept_run(folder, key, run.outputs)
        if found is None:
            raise RunError(f"{run.label}: no kept run to read, since {reason}; run ubis models without --rewrite")
        run.plots, run.seconds = found
        run.source = "kept"
        return run

    if run.cache is not None and run.reuse:
        plots, reason = cached_run(run.cache, key, run.outputs)
        if plots is not None:
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "deck.sp").write_text(run.deck)
            for name in run.outputs:
                shutil.copyfile(Path(run.cache) / key / name, folder / name)
            run.plots = plots
            run.source = "cached"
            return run
        if reason:
            print(f"  {run.label}: {reason}; running it afresh", file=sys.stderr, flush=True)

    folder.mkdir(parents=True, exist_ok=True)
    (folder / KEY_FILE).unlink(missing_ok=True)
    for name in run.outputs:
        (folder / name).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(run.deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    start = time.monotonic()
    try:
        result = subprocess.run([ngspice_path(), "-b", "deck.sp"], cwd=folder, env=env,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
    except FileNotFoundError:
        raise RunError(f"{run.label}: ngspice was not found (set NGSPICE or install ngspice)")
    run.seconds = time.monotonic() - start
    (folder / "ngspice.log").write_text(result.stdout)
    errors = [line.strip() for line in result.stdout.splitlines() if ERROR_LINE.match(line)]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit code {result.returncode}"
        raise RunError(f"{run.label}: ngspice failed ({detail}); see {folder / 'ngspice.log'}")
    for name in run.outputs:
        try:
            run.plots[name] = read_raw(folder / name)
        except RawError as error:
            raise RunError(f"{run.label}: ngspice gave no data ({error})")
    write_kept(folder, key, run.seconds)
    if run.cache is not None:
        store(run.cache, key, folder, run.outputs)
    return run


def run_all(runs, quiet=False):
    """Run decks side by side; every run is tried, then all failures are reported together."""
    runs = list(runs)
    if not runs:
        return []
    done = 0
    failures = []
    start = time.monotonic()

    def one(run):
        with slots():
            try:
                return execute(run), None
            except RunError as error:
                return run, error

    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        for future in as_completed([pool.submit(one, run) for run in runs]):
            run, error = future.result()
            done += 1
            if error:
                failures.append(error)
            if not quiet:
                if error:
                    state = "FAILED"
                elif run.source == "ran":
                    state = f"{run.seconds:6.1f} s"
                else:
                    state = f"{run.source:>8}"
                print(f"  [{done}/{len(runs)}] {run.label:<48} {state}   "
                      f"({time.monotonic() - start:.0f} s so far)", file=sys.stderr, flush=True)
    if failures:
        raise RunError("\n".join(str(f) for f in failures))
    return runs
