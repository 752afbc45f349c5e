import pytest

from ubis_ledger.check.rules import combined_curve, worst_fall
from ubis_ledger.ibis.model import IVTable, Model, Row, Triple
from ubis_ledger.ibis.numbers import Number


def table(points):
    return IVTable([Row(Number.of(v), Number.of(i), Number.of(None), Number.of(None)) for v, i in points])


def model(tables, vcc=3.3):
    result = Model("m", "I/O")
    result.voltage_range = Triple(Number.of(vcc), Number.of(None), Number.of(None))
    result.tables = tables
    return result


def value_at(curve, pad):
    pads, currents = curve
    return currents[list(pads).index(pytest.approx(pad))]


# Pull-down side
def test_pulldown_side_sums_off_the_grid_and_in_the_last_interval():
    curve = combined_curve(model({"Pulldown": table([(0.0, 0.0), (1.0, 0.01), (2.0, 0.05)]),
                                  "GND Clamp": table([(-1.0, -0.3), (0.5, 0.001), (3.0, 0.002)])}),
                           "pull-down", "typ")
    assert value_at(curve, 0.5) == pytest.approx(0.005 + 0.001)
    assert value_at(curve, 2.0) == pytest.approx(0.05 + 0.001 + 0.001 * 1.5 / 2.5)
    assert value_at(curve, 3.0) == pytest.approx(0.05 + 0.002)
    assert value_at(curve, -1.0) == pytest.approx(0.0 - 0.3)


# Pull-up side
def test_pullup_side_is_vcc_less_the_table_voltage():
    curve = combined_curve(model({"Pullup": table([(-1.0, 0.02), (0.3, -0.004), (3.3, -0.03)]),
                                  "POWER Clamp": table([(-2.0, 0.5), (0.0, 0.0)])}, vcc=3.3),
                           "pull-up", "typ")
    assert value_at(curve, 0.0) == pytest.approx(-0.03 + 0.0)
    assert value_at(curve, 3.0) == pytest.approx(-0.004 + 0.0)
    assert value_at(curve, 4.3) == pytest.approx(0.02 + 0.5 * 1.0 / 2.0)
    assert value_at(curve, 5.3) == pytest.approx(0.02 + 0.5)


def test_no_table_gives_no_curve():
    assert combined_curve(model({}), "pull-up", "typ") is None


# Falls
@pytest.mark.parametrize("currents, fall, at", [
    ([0.0, 0.3, 0.1, 0.4, 0.35], 0.2, 2.0),
    ([0.0, 0.3, 0.25, 0.4, 0.1], 0.3, 4.0),
    ([0.0, 0.1, 0.2, 0.3, 0.4], 0.0, 0.0),
])
def test_worst_fall_takes_the_largest_of_unequal_falls(currents, fall, at):
    import numpy as np
    found, where = worst_fall(np.arange(5.0), np.array(currents))
    assert found == pytest.approx(fall)
    assert where == pytest.approx(at)
