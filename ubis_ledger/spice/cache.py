import functools
import hashlib
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from .raw import RawError, read_raw

INCLUDE = re.compile(r'^(?P<head>[ \t]*\.(?:include|inc|lib)[ \t]+)(?P<quote>"?)(?P<path>[^"\s]+)(?P=quote)',
                     re.IGNORECASE | re.MULTILINE)
KEY_FILE = "deck.key"

_digests = {}


class CacheError(Exception):
    pass


def file_digest(path):
    """SHA-256 of a file's bytes, kept while its size and time stay the same."""
    path = Path(path)
    try:
        status = path.stat()
    except FileNotFoundError:
        raise CacheError(f"the deck reads {path}, which is missing") from None
    known = _digests.get(path)
    stamp = (status.st_size, status.st_mtime_ns)
    if known is None or known[0] != stamp:
        known = (stamp, hashlib.sha256(path.read_bytes()).hexdigest())
        _digests[path] = known
    return known[1]


@functools.lru_cache(maxsize=None)
def ngspice_version(program):
    """The banner of `ngspice -v`, which names the version and the solver it was built with."""
    try:
        done = subprocess.run([program, "-v"], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                              errors="replace", timeout=60)
    except FileNotFoundError:
        raise CacheError(f"{program} was not found (set NGSPICE or install ngspice)") from None
    lines = [line for line in done.stdout.splitlines() if "ngspice" in line.lower() or "compiled" in line.lower()]
    if not lines:
        raise CacheError(f"{program} -v printed no version")
    return "\n".join(lines)


def deck_key(deck, settings, program, folder):
    """A hash of what a run reads: the deck, the files it includes by their contents, the ngspice
    settings and the ngspice version. Paths do not enter it, so a copy of the project finds its runs.

    Only the files the deck names itself are read. What they include in turn (the kit's model files) is
    taken as fixed, since the kit is installed read-only.
    """
    def named(match):
        path = Path(match["path"])
        path = path if path.is_absolute() else Path(folder) / path
        return f"{match['head']}sha256:{file_digest(path)}"

    digest = hashlib.sha256()
    for part in (ngspice_version(program), settings, INCLUDE.sub(named, deck)):
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()


def read_outputs(folder, outputs):
    return {name: read_raw(Path(folder) / name) for name in outputs}


# Runs kept in their own folders
def write_kept(folder, key, seconds):
    (Path(folder) / KEY_FILE).write_text(f"{key}\n{seconds:.3f}\n")


def kept_run(folder, key, outputs):
    """The plots and seconds of a run kept in its folder with this key, or a reason why there is none."""
    path = Path(folder) / KEY_FILE
    if not path.exists():
        return None, f"{path} is missing"
    lines = path.read_text().split()
    if len(lines) != 2:
        return None, f"{path} does not hold a key and a time"
    if lines[0] != key:
        return None, f"the deck or a file it reads has changed since the run in {folder}"
    try:
        return (read_outputs(folder, outputs), float(lines[1])), None
    except (RawError, OSError, ValueError) as error:
        return None, f"the kept output in {folder} cannot be read ({error})"


# Shared cache under the build folder
def cached_run(cache, key, outputs):
    """The plots of a cached run, None when there is none, or a reason why the entry is unreadable."""
    entry = Path(cache) / key
    if not entry.is_dir():
        return None, None
    try:
        return read_outputs(entry, outputs), None
    except (RawError, OSError) as error:
        return None, f"the cache entry {entry} cannot be read ({error})"


def store(cache, key, folder, outputs):
    """Copy a finished run into the cache. A new entry is filled beside it and then renamed, so a reader
    never sees half an entry."""
    cache = Path(cache)
    cache.mkdir(parents=True, exist_ok=True)
    entry = cache / key
    filling = Path(tempfile.mkdtemp(prefix=f".{key[:12]}-", dir=cache))
    for name in (*outputs, "deck.sp", "ngspice.log"):
        shutil.copy2(Path(folder) / name, filling / name)
    if entry.exists():
        shutil.rmtree(entry)
    try:
        os.rename(filling, entry)
    except OSError:
        # Another process stored the same run first.
        shutil.rmtree(filling, ignore_errors=True)
