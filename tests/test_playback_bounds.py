import math
from pathlib import Path

import pytest

from ubis_ledger.playback.bounds import BoundsError, miss_lines, read_bounds

ROOT = Path(__file__).parents[1]
LIMITS = """
[[spec]]
name = "playback_time"
figure = "playback.time_ratio"
max = 1.0

[[spec]]
name = "playback_current"
figure = "playback.current_pct"
max = 3.0
"""
CONFIGURATION = """include = "limits.toml"

[[spec]]
name = "timing_reference"
figure = "playback.reference_margin"
min = 0.1
"""


@pytest.fixture
def project(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "ubis.toml").write_text(CONFIGURATION)
    return tmp_path


def test_project_bounds_are_the_specification_rows(monkeypatch):
    monkeypatch.chdir(ROOT)
    bounds = read_bounds()
    assert (bounds["time_ratio"].high, bounds["current_pct"].high) == (1.0, 3.0)
    assert bounds["reference_margin"].low == 0.1


def time(ratio, load="cap10p"):
    return {"load": load, "edge": "rising", "t_spice_ps": 800.0, "t_ibis_ps": 810.0, "ratio": ratio}


def current(percent, pad=1.0):
    return {"table": "Pulldown", "state": "low", "pad": pad, "i_spice": 0.01, "i_ibis": 0.011, "percent": percent}


def reference(margin, edge="rising"):
    return {"edge": edge, "before": margin, "after": 0.5, "margin": margin}


def report(times=(0.5,), currents=(1.0,), margins=(0.4,)):
    return {"m": {"time": [time(r, f"load{i}") for i, r in enumerate(times)],
                  "current": [current(p, float(i)) for i, p in enumerate(currents)],
                  "reference": [reference(m, f"edge{i}") for i, m in enumerate(margins)]}}


def test_figures_at_their_bounds_pass_and_just_past_them_miss(project):
    bounds = read_bounds("ubis.toml")
    assert miss_lines(report((1.0,), (3.0,), (0.1,)), "tt", bounds) == []
    lines = miss_lines(report((1.0001,), (3.0001,), (0.0999,)), "tt", bounds)
    assert [line.split()[2] for line in lines] == ["time_ratio", "current_pct", "reference_margin"]
    assert "above 1 (playback_time)" in lines[0] and "1 of 1 cases past it" in lines[0]
    assert "below 0.1 (timing_reference)" in lines[2]


@pytest.mark.parametrize("order", (1, -1))
def test_miss_line_names_the_worst_case_in_either_order(project, order):
    bounds = read_bounds("ubis.toml")
    lines = miss_lines(report((2.0, 5.0, 0.5)[::order], (4.0, 9.0)[::order], (0.05, -0.3)[::order]), "tt", bounds)
    assert "time_ratio 5 above" in lines[0] and "2 of 3 cases" in lines[0]
    assert "current_pct 9 above" in lines[1]
    assert "reference_margin -0.3 below" in lines[2]


def test_a_figure_that_is_not_a_number_misses(project):
    lines = miss_lines(report((math.nan, 0.2)), "tt", read_bounds("ubis.toml"))
    assert len(lines) == 1 and "time_ratio nan" in lines[0]


def test_missing_or_garbled_configuration_fails(project):
    with pytest.raises(BoundsError, match="missing"):
        read_bounds("none.toml")
    (project / "ubis.toml").write_text("include = [\n")
    with pytest.raises(BoundsError, match="cannot be read"):
        read_bounds("ubis.toml")


def test_missing_included_file_fails(project):
    (project / "limits.toml").unlink()
    with pytest.raises(BoundsError, match="limits.toml is missing"):
        read_bounds("ubis.toml")


@pytest.mark.parametrize("row, message", [
    ('figure = "playback.time_ratio"\nmax = 1.0', "bounded twice"),
    ('figure = "playback.slew_ratio"\nmax = 1.0', "does not measure"),
    ('figure = "playback.reference_margin"', "one number"),
    ('figure = "playback.reference_margin"\nmin = 0.1\nmax = 2.0', "one number"),
    ('figure = "playback.reference_margin"\nmin = "0.1"', "one number"),
])
def test_bad_spec_rows_fail(project, row, message):
    (project / "ubis.toml").write_text(f'include = "limits.toml"\n\n[[spec]]\nname = "row"\n{row}\n')
    with pytest.raises(BoundsError, match=message):
        read_bounds("ubis.toml")


def test_configuration_without_a_playback_figure_fails(project):
    (project / "ubis.toml").write_text('include = "limits.toml"\n')
    with pytest.raises(BoundsError, match="bound no playback.reference_margin"):
        read_bounds("ubis.toml")
