import math
from pathlib import Path

import numpy as np
import pytest

from ubis_ledger.spice.raw import RawError, read_raw

CASES = Path(__file__).parent / "cases" / "raw"


def test_dc_divider_reads_back():
    plot = read_raw(CASES / "divider.raw")[0]
    assert plot.names == ["v(v-sweep)", "v(out)", "i(v1)"]
    np.testing.assert_allclose(plot["v(v-sweep)"], [0, 0.5, 1, 1.5, 2])
    np.testing.assert_allclose(plot["v(out)"], 0.75 * plot["v(v-sweep)"], rtol=1e-12)
    # the source delivers in/4k, which ngspice reports as negative
    np.testing.assert_allclose(plot["i(v1)"], -plot["v(v-sweep)"] / 4000, rtol=1e-12)


def test_ac_divider_is_complex_and_matches_hand_value():
    plot = read_raw(CASES / "divider_ac.raw")[0]
    frequency = plot["frequency"].real
    expected = 0.75 / (1 + 1j * 2 * math.pi * frequency * 750 * 1e-12)
    np.testing.assert_allclose(plot["v(out)"], expected, rtol=1e-9)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(RawError, match="missing"):
        read_raw(tmp_path / "none.raw")


def test_truncated_raw_file_fails(tmp_path):
    blob = (CASES / "divider.raw").read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(blob[:-9])
    with pytest.raises(RawError, match="truncated"):
        read_raw(cut)


def test_garbled_header_fails(tmp_path):
    blob = (CASES / "divider.raw").read_bytes().replace(b"No. Points:", b"No Points", 1)
    bad = tmp_path / "bad.raw"
    bad.write_bytes(blob)
    with pytest.raises(RawError):
        read_raw(bad)


def test_unknown_vector_names_the_plot():
    plot = read_raw(CASES / "divider.raw")[0]
    with pytest.raises(RawError, match="no vector v\\(nothing\\)"):
        plot["v(nothing)"]
