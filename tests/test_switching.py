import numpy as np
import pytest

from helpers import simple_model, waveform
from ubis_ledger.playback.switching import Switching, SwitchingError, least_coefficients, solve_switching

VCC = 3.3
TABLES = {
    "Pullup": [(-5.5, 0.055, 0.0, 0.0), (11.0, -0.11, 0.0, 0.0)],
    "Pulldown": [(-5.5, -0.11, 0.0, 0.0), (11.0, 0.22, 0.0, 0.0)],
}


def pad_voltage(ku, kd, v_fixture, r_fixture=50.0):
    # Ku * -(Vcc - V)/100 + Kd * V/50 = (Vf - V)/r, solved for V
    return (v_fixture / r_fixture + VCC * ku / 100) / (ku / 100 + kd / 50 + 1 / r_fixture)


def edge_waveforms(ku, kd, times):
    rows = {}
    for name, v_fixture in (("gnd", 0.0), ("vddio", VCC)):
        v = pad_voltage(ku, kd, v_fixture)
        rows[name] = waveform(50, v_fixture, [(t, x, None, None) for t, x in zip(times, v)])
    return [rows["gnd"], rows["vddio"]]


def test_known_coefficients_come_back_from_two_fixtures():
    times = np.linspace(0, 2e-9, 21)
    ku = np.clip(times / 1e-9, 0, 1)
    kd = 1 - np.clip((times - 0.2e-9) / 1e-9, 0, 1)
    model = simple_model(TABLES, ccomp=0.0, rising=edge_waveforms(ku, kd, times))
    solved = solve_switching(model, "rising", "typ", VCC)
    np.testing.assert_allclose(solved.time, times)
    np.testing.assert_allclose(solved.ku, ku, atol=2e-5)
    np.testing.assert_allclose(solved.kd, kd, atol=2e-5)


def test_two_equal_fixtures_are_singular():
    times = np.linspace(0, 1e-9, 5)
    same = edge_waveforms(np.ones(5), np.zeros(5), times)[0]
    model = simple_model(TABLES, ccomp=0.0, rising=[same, same])
    with pytest.raises(SwitchingError, match="singular"):
        solve_switching(model, "rising", "typ", VCC)


def test_one_waveform_is_not_enough():
    times = np.linspace(0, 1e-9, 5)
    model = simple_model(TABLES, ccomp=0.0, rising=edge_waveforms(np.ones(5), np.zeros(5), times)[:1])
    with pytest.raises(SwitchingError, match="needs two"):
        solve_switching(model, "rising", "typ", VCC)


def switching(ku, kd):
    return Switching(np.array([0.0, 1e-9]), np.array(ku), np.array(kd))


def test_least_coefficients_in_both_orders():
    first = least_coefficients(switching([-0.02, -0.01], [0.3, -0.05]))
    assert first["ku"] == (-0.02, 0.0)
    assert first["kd"] == (-0.05, 1e-9)
    second = least_coefficients(switching([-0.01, -0.02], [-0.05, 0.3]))
    assert second["ku"] == (-0.02, 1e-9)
    assert second["kd"] == (-0.05, 0.0)


def test_least_coefficients_of_a_garbled_table_fail():
    with pytest.raises(SwitchingError, match="not numbers"):
        least_coefficients(switching([0.0, np.nan], [0.0, 0.0]))
    with pytest.raises(SwitchingError, match="empty"):
        least_coefficients(Switching(np.array([]), np.array([]), np.array([])))
