import numpy as np
import pytest

from ubis_ledger.extract.ramp import (RATE, RampError, compare_with_dc, ramp_currents, ramp_plan, ramp_source,
                                      validation_volts)
from ubis_ledger.spice.raw import RawPlot
from ubis_ledger.spice.runner import Run

CAPACITANCE = 1e-12


def synthetic_run(volts, drop=None, shift=0.0):
    """A run whose pad current is a diode-like curve plus C dV/dt, sampled on the ramp's own corners."""
    ramp = ramp_plan(volts)
    time = np.sort(np.concatenate([[0.0], ramp.up_times, ramp.down_times, [ramp.stop]]))
    pad = np.interp(time, np.concatenate([[0.0], ramp.up_times, ramp.down_times[::-1], [ramp.stop]]),
                    np.concatenate([[ramp.volts[0]], ramp.volts, ramp.volts[::-1], [ramp.volts[0]]]))
    static = 1e-3 * np.expm1(pad / 0.5)
    rising = np.isin(time, ramp.up_times)
    falling = np.isin(time, ramp.down_times)
    # current into the pad is -i(vpad); the capacitor takes +C dV/dt
    into_pad = static + CAPACITANCE * RATE * (rising.astype(float) - falling.astype(float))
    if drop is not None:
        keep = np.ones(len(time), bool)
        keep[np.flatnonzero(np.isclose(time, ramp.up_times[drop]))] = False
        time, pad, into_pad = time[keep], pad[keep], into_pad[keep]
    plot = RawPlot("t", "Transient Analysis", "real", ["time", "v(pad)", "i(vpad)"], ["s", "V", "A"],
                   {"time": time, "v(pad)": pad + shift, "i(vpad)": -into_pad})
    run = Run("synthetic", None, "")
    run.ramp = ramp
    run.plots["out.raw"] = [plot]
    return run, 1e-3 * np.expm1(ramp.volts / 0.5)


def test_up_and_down_ramps_cancel_the_capacitive_current():
    run, static = synthetic_run([-0.5, -0.2, 0.0, 0.3, 0.6])
    np.testing.assert_allclose(ramp_currents(run), static, rtol=0, atol=1e-15)


def test_a_listed_voltage_without_its_time_point_fails():
    run, _ = synthetic_run([-0.5, 0.0, 0.5], drop=1)
    with pytest.raises(RampError, match="1 listed voltages have no time point"):
        ramp_currents(run)


def test_a_pad_off_its_listed_voltage_fails():
    run, _ = synthetic_run([-0.5, 0.0, 0.5], shift=1e-3)
    with pytest.raises(RampError, match="not at the listed voltages"):
        ramp_currents(run)


def test_repeated_or_single_voltages_fail():
    with pytest.raises(RampError):
        ramp_plan([0.1, 0.1, 0.2])
    with pytest.raises(RampError):
        ramp_plan([0.1])


def test_ramp_times_follow_the_rate_and_the_source_lists_every_corner():
    ramp = ramp_plan([0.0, 1.0, 0.5])
    assert ramp.up_times[2] - ramp.up_times[0] == pytest.approx(1.0 / RATE)
    assert ramp.down_times[0] - ramp.down_times[2] == pytest.approx(1.0 / RATE)
    assert ramp_source(ramp).startswith("pwl(") and ramp_source(ramp).count("\n+ ") == 2


def test_dc_comparison_takes_the_worst_point_in_either_order():
    assert compare_with_dc([1.0, 2.0, 3.0], [1.0, 2.004, 3.001], 4.0) == pytest.approx((0.001, 1))
    assert compare_with_dc([3.0, 2.0, 1.0], [3.001, 2.004, 1.0], 4.0) == pytest.approx((0.001, 1))


def test_dc_comparison_refuses_mismatched_or_empty_input():
    with pytest.raises(RampError):
        compare_with_dc([1.0], [1.0, 2.0], 1.0)
    with pytest.raises(RampError):
        compare_with_dc([], [], 1.0)
    with pytest.raises(RampError):
        compare_with_dc([1.0], [1.0], 0.0)


def test_validation_points_spread_over_the_list():
    points = validation_volts(np.arange(100) * 0.1)
    assert len(points) == 10 and points[0] == 0.0 and points[-1] == pytest.approx(9.9)
    assert len(validation_volts([0.0, 0.1, 0.2])) == 3
