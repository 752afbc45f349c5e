import shutil

import numpy as np
import pytest

from ubis_ledger.spice.cache import CacheError, deck_key
from ubis_ledger.spice.runner import Run, RunError, SPICEINIT, execute, ngspice_path, use_kept_runs

DECK = """* divider
.include "{netlist}"
V1 top 0 {volts}
X1 top mid divider
.control
set filetype=binary
op
write out.raw v(mid)
.endc
.end
"""
NETLIST = """.subckt divider a b
R1 a b 1k
R2 b 0 {lower}
.ends
"""


def netlist(folder, lower="3k"):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "divider.sp"
    path.write_text(NETLIST.format(lower=lower))
    return path


def key(deck, folder):
    return deck_key(deck, SPICEINIT, ngspice_path(), folder)


def test_key_follows_contents_not_paths(tmp_path):
    first, second = netlist(tmp_path / "a"), netlist(tmp_path / "b" / "deeper")
    assert key(DECK.format(netlist=first, volts=1), tmp_path) == key(DECK.format(netlist=second, volts=1), tmp_path)

    changed = netlist(tmp_path / "c", lower="3.1k")
    assert key(DECK.format(netlist=changed, volts=1), tmp_path) != key(DECK.format(netlist=first, volts=1), tmp_path)
    assert key(DECK.format(netlist=first, volts=2), tmp_path) != key(DECK.format(netlist=first, volts=1), tmp_path)


def test_relative_include_is_read_from_the_run_folder(tmp_path):
    netlist(tmp_path / "run")
    netlist(tmp_path / "other", lower="5k")
    deck = DECK.format(netlist="divider.sp", volts=1)
    assert key(deck, tmp_path / "run") != key(deck, tmp_path / "other")


def test_missing_include_fails(tmp_path):
    with pytest.raises(CacheError, match="missing"):
        key(DECK.format(netlist=tmp_path / "none.sp", volts=1), tmp_path)


def divider_run(tmp_path, name, volts=1.0, cache=None, lower="3k"):
    path = netlist(tmp_path / "netlist", lower)
    return Run(name, tmp_path / "runs" / name, DECK.format(netlist=path, volts=volts), cache=cache)


def middle(run):
    return float(np.ravel(run.plots["out.raw"][0]["v(mid)"])[0])


def test_cached_run_is_read_back_and_a_garbled_entry_is_made_again(tmp_path):
    cache = tmp_path / "cache"
    first = execute(divider_run(tmp_path, "first", cache=cache))
    assert first.source == "ran" and middle(first) == pytest.approx(0.75)

    again = execute(divider_run(tmp_path, "again", cache=cache))
    assert again.source == "cached" and middle(again) == pytest.approx(0.75)
    assert (tmp_path / "runs" / "again" / "out.raw").exists()

    entries = [entry for entry in cache.iterdir() if not entry.name.startswith(".")]
    assert len(entries) == 1
    (entries[0] / "out.raw").write_bytes(b"not a raw file")
    remade = execute(divider_run(tmp_path, "remade", cache=cache))
    assert remade.source == "ran" and middle(remade) == pytest.approx(0.75)
    assert execute(divider_run(tmp_path, "read", cache=cache)).source == "cached"

    fresh = divider_run(tmp_path, "fresh", cache=cache)
    fresh.reuse = False
    assert execute(fresh).source == "ran"


def test_changed_netlist_misses_the_cache(tmp_path):
    cache = tmp_path / "cache"
    execute(divider_run(tmp_path, "first", cache=cache))
    changed = execute(divider_run(tmp_path, "changed", cache=cache, lower="1k"))
    assert changed.source == "ran" and middle(changed) == pytest.approx(0.5)


@pytest.fixture
def kept_only():
    """Ends every test that sets use_kept_runs with it unset, even a failed one."""
    yield
    use_kept_runs(False)


def test_kept_run_is_read_from_its_own_folder_after_a_move(tmp_path, kept_only):
    use_kept_runs(False)
    made = execute(divider_run(tmp_path / "project", "kept"))
    use_kept_runs()

    # A copy of the project elsewhere finds its runs, since the key holds no path.
    shutil.copytree(tmp_path / "project", tmp_path / "copy")
    read = execute(divider_run(tmp_path / "copy", "kept"))
    assert read.source == "kept" and middle(read) == pytest.approx(0.75)
    assert read.seconds == pytest.approx(made.seconds, abs=1e-3)


def test_kept_run_with_a_changed_deck_or_no_key_fails(tmp_path, kept_only):
    use_kept_runs(False)
    execute(divider_run(tmp_path, "kept"))
    use_kept_runs()
    with pytest.raises(RunError, match="has changed"):
        execute(divider_run(tmp_path, "kept", volts=2.0))
    with pytest.raises(RunError, match="deck.key is missing"):
        execute(divider_run(tmp_path, "never"))

    (tmp_path / "runs" / "kept" / "out.raw").write_bytes(b"garbled")
    with pytest.raises(RunError, match="cannot be read"):
        execute(divider_run(tmp_path, "kept"))
