import numpy as np
import pytest

from ubis_ledger.check.double_count import beyond_rail, clamp_share, rule_double_count
from ubis_ledger.check.items import FAIL, NA, PASS
from ubis_ledger.check.limits import limit
from ubis_ledger.ibis.model import IVTable, Model, Row, Triple
from ubis_ledger.ibis.numbers import Number

from helpers import with_clamps_added

VCC = 3.3
NUDGE = 1e-6

# A diode clamp in the shape of our pad's, and a driver that bends over past
# the rail as a parabola, which the fit takes exactly, on rows 0.3 V apart from
# -Vcc to 2*Vcc.
VOLTAGE = np.round(np.arange(-3.3, 6.61, 0.3), 6)
CLAMP_ROWS = ((-3.3, -1.8), (-1.0, -0.24), (-0.6, -1.0e-3), (-0.3, -2.2e-8), (0.0, 0.0), (6.6, 0.0))


def clamp_at(voltage):
    x, y = zip(*CLAMP_ROWS)
    return np.interp(voltage, x, y)


def channel(voltage):
    return np.where(voltage < 0, 0.06 * voltage + 0.008 * voltage ** 2, 0.08 * np.tanh(voltage / 1.2))


def table(voltage, current):
    return IVTable([Row(Number.of(v, 12), Number.of(i, 12), Number.of(None), Number.of(None))
                    for v, i in zip(voltage, current)])


def pad(share_down=0.0, share_up=0.0, voltage=VOLTAGE, clamp_scale=1.0, voltage_range=VCC):
    """Pull-down and pull-up sides alike, each carrying the given share of its clamp's current."""
    clamp = clamp_scale * clamp_at(voltage)
    tables = {"Pulldown": table(voltage, channel(voltage) + share_down * clamp),
              "GND Clamp": table(voltage, clamp),
              "Pullup": table(voltage, -channel(voltage) - share_up * clamp),
              "POWER Clamp": table(voltage, -clamp)}
    vcc = None if voltage_range is None else Triple(Number.of(voltage_range), Number.of(None), Number.of(None))
    return Model("case", "I/O", voltage_range=vcc, tables=tables)


def one(model):
    [result] = rule_double_count(model)
    return result


def test_clean_tables_pass():
    result = one(pad())
    assert result.status == PASS and "carries 0.00 of [GND Clamp]" in result.reason.replace("-0.00", "0.00")


def test_clamp_added_back_fails():
    result = one(pad(1.0, 1.0))
    assert result.status == FAIL and "carries 1.00 of [GND Clamp]" in result.reason


@pytest.mark.parametrize("down, up", [(1.0, 0.0), (0.0, 1.0)])
def test_either_side_with_its_clamp_added_back_fails(down, up):
    assert one(pad(down, up)).status == FAIL


def test_share_just_below_and_past_the_limit():
    most = limit("double_count", "share")
    assert one(pad(most * (1 - NUDGE), most * (1 - NUDGE))).status == PASS
    assert one(pad(most * (1 + NUDGE), 0.0)).status == FAIL


def test_fit_recovers_the_share_of_a_parabola_plus_clamp():
    past = np.linspace(0.0, 3.3, 12)
    clamp = clamp_at(-past)
    driver = 0.01 - 0.02 * past + 0.003 * past ** 2 + 0.37 * clamp
    assert clamp_share(past, driver, clamp) == pytest.approx(0.37, abs=1e-9)


def test_too_few_rows_beyond_the_rail_is_na():
    needed = int(limit("double_count", "rows"))
    enough = np.round(np.concatenate([np.linspace(-1.2, 0.0, needed), [3.3, 6.6]]), 6)
    short = np.round(np.concatenate([np.linspace(-1.2, 0.0, needed - 1), [3.3, 6.6]]), 6)
    assert one(pad(1.0, 1.0, enough)).status == FAIL
    result = one(pad(1.0, 1.0, short))
    assert result.status == NA and f"{needed - 1} rows beyond its rail" in result.reason


def test_clamp_just_under_the_floor_is_na():
    floor = limit("double_count", "clamp_floor")
    largest = np.max(np.abs(clamp_at(VOLTAGE)))
    assert one(pad(1.0, 1.0, clamp_scale=floor * (1 + NUDGE) / largest)).status == FAIL
    assert one(pad(1.0, 1.0, clamp_scale=floor * (1 - NUDGE) / largest)).status == NA


def test_missing_clamp_table_is_na():
    model = pad(1.0, 1.0)
    del model.tables["GND Clamp"], model.tables["POWER Clamp"]
    result = one(model)
    assert result.status == NA and "no [GND Clamp] data" in result.reason


def test_pullup_without_vcc_fails():
    result = one(pad(voltage_range=None))
    assert result.status == FAIL and "gives no Vcc" in result.reason


def test_clamp_read_at_the_driver_pad_voltages_with_its_own_reference():
    model = pad(0.0, 1.0)
    model.references["POWER Clamp Reference"] = Triple(Number.of(VCC + 0.5), Number.of(None), Number.of(None))
    past, driver, clamp = beyond_rail(model, "pull-up", "typ")
    assert np.all(past >= 0)
    assert clamp == pytest.approx(np.interp(0.5 - past, VOLTAGE, -clamp_at(VOLTAGE)))


# The DDR4 fixture sweeps its drivers only to -Vcc of 1.2 V, where its clamps
# barely bend, so the fit can hardly tell them from the channel. With a clamp
# added back, the rule at 8f3e790 finds a share of -0.70 to 0.78, and only the
# pull-down of ansys_ddr4_r48 fails in every column.
MISSED = pytest.mark.xfail(strict=True, reason="listed miss: on the DDR4 fixture, swept only 1.2 V past the rail, "
                                               "double-count does not find this clamp added back in every column")


@pytest.mark.parametrize("name, side", [
    pytest.param("ansys_ddr4_r34", "pull-down", marks=MISSED), pytest.param("ansys_ddr4_r34", "pull-up", marks=MISSED),
    ("ansys_ddr4_r48", "pull-down"), pytest.param("ansys_ddr4_r48", "pull-up", marks=MISSED),
])
def test_clamp_added_back_to_a_ddr4_fixture_driver_fails(name, side):
    from pathlib import Path

    from ubis_ledger.ibis import parse_file
    path = Path(__file__).parent / "fixtures" / "ibis" / "ansys-pyaedt-ddr4.ibs"
    model = parse_file(path).model(name)
    assert {r.status for r in rule_double_count(model)} == {PASS}
    assert {r.status for r in rule_double_count(with_clamps_added(model, [side]))} == {FAIL}
