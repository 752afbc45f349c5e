from pathlib import Path

import numpy as np
import pytest

from ubis_ledger.extract.corners import choose_header
from ubis_ledger.extract.dc import AXES
from ubis_ledger.extract.modes import CI_SAMPLE, drive_mode
from ubis_ledger.extract.models import read_fine_data
from ubis_ledger.ibis import parse_file
from ubis_ledger.playback.bench import Bench
from ubis_ledger.playback.driver import driver_subckt, table_current
from ubis_ledger.playback.switching import waveform_points
from ubis_ledger.report.sample import local_rows
from ubis_ledger.spice.runner import Run, execute, run_all

BUILD = Path(__file__).parents[1] / "build" / "models"
CORNERS = ("tt", "ss", "ff")
FIXTURE_LIMIT_PCT = 1.0


def written(corner):
    path = BUILD / corner / f"gpiov2_{corner}.ibs"
    if not path.exists():
        pytest.fail(f"{path} is missing; 'make models' writes the CI sample before these tests run")
    return parse_file(path)


def fine_windows(corner, model, table):
    return read_fine_data(BUILD / corner / f"{model}_dc.npz")[table][2]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", CI_SAMPLE)
def test_written_tables_keep_the_row_rules(corner, name):
    model = written(corner).model(name)
    assert set(model.tables) == {"Pulldown", "Pullup", "GND Clamp", "POWER Clamp"}
    for keyword, table in model.tables.items():
        voltage = table.voltage
        typ = table.column("typ")
        assert len(voltage) <= 100
        assert (voltage[0], voltage[-1]) == pytest.approx(AXES[keyword][:2], abs=1e-9)
        assert not np.isnan(typ[0]) and not np.isnan(typ[-1])
        for low, high in fine_windows(corner, name, keyword):
            inside = np.count_nonzero((voltage >= low) & (voltage <= high))
            assert inside >= 10, f"[{keyword}] window {low:.4f} to {high:.4f} V holds {inside} rows"
    waveforms = model.rising + model.falling
    assert len(model.rising) == 2 and len(model.falling) == 2
    for waveform in waveforms:
        t, v = waveform_points(waveform, "typ")
        assert len(t) <= 1000
        share = (v - v[0]) / (v[-1] - v[0])
        across = np.count_nonzero((share >= 0.1) & (share <= 0.9))
        assert across >= 10, f"{across} rows across a transition"


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", CI_SAMPLE)
def test_fixture_replay_within_one_percent(corner, name, tmp_path):
    model = written(corner).model(name)
    bench = Bench(drive_mode(name), choose_header(corner), model, "typ", None, tmp_path)
    run_all(bench.plan(("fixture",)), quiet=True)
    rows = bench.fixture_rows()
    assert len(rows) == 4
    for row in rows:
        assert row.percent <= FIXTURE_LIMIT_PCT, f"{row.edge} into {row.fixture}: {row.percent:.3f}%"


def test_written_pullup_into_50_ohm_matches_the_load_line(tmp_path):
    model = written("tt").model(CI_SAMPLE[0])
    vcc = model.voltage_range.typ.value

    # By hand from the written rows: bisect I(V) + V/50 = 0, with the pull-up
    # and both clamps read from the file by linear interpolation.
    def balance(v):
        v = np.array([v])
        total = (table_current(model, "Pullup", "typ", vcc - v) + table_current(model, "GND Clamp", "typ", v)
                 + table_current(model, "POWER Clamp", "typ", vcc - v))
        return float(total[0] + v[0] / 50)

    low, high = 0.0, vcc
    for _ in range(60):
        middle = 0.5 * (low + high)
        if balance(low) * balance(middle) <= 0:
            high = middle
        else:
            low = middle
    by_hand = 0.5 * (low + high)

    deck = "\n".join(["* written pull-up into 50 ohm to ground", f"Vvddio vddio 0 {vcc}",
                      driver_subckt(model, "typ"), "Xdriver pad vddio ku kd ubis_driver",
                      "Vku ku 0 1", "Vkd kd 0 0", "Rload pad 0 50", ".control", "set filetype=binary",
                      "op", "write out.raw v(pad)", ".endc", ".end"])
    simulated = execute(Run("load line", tmp_path / "op", deck)).plots["out.raw"][0]["v(pad)"][0]
    assert abs(simulated - by_hand) / by_hand < 0.005


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", CI_SAMPLE)
def test_written_tables_hold_the_local_bound_between_0_and_vddio(corner, name):
    rows = local_rows(BUILD.parent, corner, name)
    assert {r["table"] for r in rows} == {"Pulldown", "Pullup", "GND Clamp", "POWER Clamp"}
    for row in rows:
        assert row["ratio"] <= 1.0, f"[{row['table']}] at {row['at']:.3f} V: {row['ratio']:.3f} of its allowance"
