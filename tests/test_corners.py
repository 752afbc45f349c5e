import tomllib
from pathlib import Path

import pytest

from ubis_ledger.extract.corners import CornerError, choose_header, corners, read_header

LIMITS = Path(__file__).parents[1] / "signoff" / "ubis.limits.toml"


def test_corners_from_liberty_equal_the_locked_limits():
    locked = {c["name"]: c for c in tomllib.loads(LIMITS.read_text())["corner"]}
    chosen = {c.name: c for c in corners()}
    assert set(chosen) == set(locked) == {"tt", "ss", "ff"}
    for name, corner in chosen.items():
        assert locked[name]["process"] == corner.process
        assert locked[name]["vdd"] == pytest.approx(corner.vccd, abs=1e-9)
        assert locked[name]["params"]["vddio"] == pytest.approx(corner.vddio, abs=1e-9)
        assert locked[name]["temp"] == pytest.approx(corner.temp, abs=1e-9)


def test_headers_chosen_by_the_architecture_rule():
    assert [c.header for c in corners()] == [
        "tt_tt_025C_1v80_3v30", "ss_ss_100C_1v60_3v00", "ff_ff_n40C_1v95_5v50"]
    assert [c.column for c in corners()] == ["typ", "min", "max"]


def test_pad_capacitance_read_from_liberty():
    assert [c.pad_capacitance_pf for c in corners()] == [1.117215, 1.163007, 1.047768]


def test_unknown_process_fails():
    with pytest.raises(CornerError, match="not one of"):
        choose_header("sf")


def test_header_without_operating_conditions_fails(tmp_path):
    path = tmp_path / "cut.lib"
    path.write_text('library (x) {\n voltage_map("VCCD", 1.8);\n voltage_map("VDDIO", 3.3);\n}\n')
    with pytest.raises(CornerError, match="operating_conditions"):
        read_header(path)
