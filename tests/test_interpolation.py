import numpy as np
import pytest

from helpers import simple_model, waveform
from ubis_ledger.playback.driver import table_current
from ubis_ledger.playback.switching import waveform_value
from ubis_ledger.playback.timing import crossing

# corners all differ: first and last rows, and every column
PULLUP = [(-1.0, 0.30, 0.20, 0.40), (0.0, 0.0, 0.0, 0.0), (1.0, -0.10, -0.07, -0.13), (3.0, -0.25, -0.18, -0.31)]


def model():
    return simple_model({"Pullup": PULLUP})


@pytest.mark.parametrize("column, index", [("typ", 1), ("min", 2), ("max", 3)])
def test_iv_table_off_grid_and_in_last_interval(column, index):
    rows = np.array(PULLUP)
    x = np.array([-0.5, 0.25, 2.5])
    got = table_current(model(), "Pullup", column, x)
    expected = [
        rows[0, index] + 0.5 * (rows[1, index] - rows[0, index]),
        rows[1, index] + 0.25 * (rows[2, index] - rows[1, index]),
        rows[2, index] + 0.75 * (rows[3, index] - rows[2, index]),
    ]
    np.testing.assert_allclose(got, expected, rtol=1e-12)


def test_iv_table_extrapolates_with_end_slopes():
    got = table_current(model(), "Pullup", "typ", np.array([-2.0, 4.0]))
    np.testing.assert_allclose(got, [0.60, -0.325], rtol=1e-12)


def test_iv_table_inverse_lookup_between_rows():
    # voltage for a current between rows, in the last interval
    rows = np.array(PULLUP)
    current = -0.2
    found = crossing(rows[:, 0], rows[:, 1], current, rising=False)
    expected = rows[2, 0] + (current - rows[2, 1]) / (rows[3, 1] - rows[2, 1]) * (rows[3, 0] - rows[2, 0])
    assert found.found
    assert abs(found.time - expected) < 1e-12


def test_waveform_off_grid_in_time_and_voltage():
    rows = [(0.0, 0.10, 0.05, 0.20), (1e-9, 0.50, 0.30, 0.90), (2e-9, 2.0, 1.6, 2.4), (5e-9, 3.2, 2.9, 3.5)]
    wave = waveform(50, 0, rows)
    times = np.array([0.5e-9, 1.5e-9, 4e-9])
    np.testing.assert_allclose(waveform_value(wave, "max", times),
                               [0.55, 1.65, 2.4 + (3.5 - 2.4) * 2 / 3],
                               rtol=1e-12)
    np.testing.assert_allclose(waveform_value(wave, "min", times),
                               [0.175, 0.95, 1.6 + (2.9 - 1.6) * 2 / 3], rtol=1e-12)
    # voltage axis: the time at which typ passes 2.6 V, in the last interval
    t = np.array([r[0] for r in rows])
    v = np.array([r[1] for r in rows])
    found = crossing(t, v, 2.6, rising=True)
    assert found.found
    assert abs(found.time - (2e-9 + (2.6 - 2.0) / (3.2 - 2.0) * 3e-9)) < 1e-21
