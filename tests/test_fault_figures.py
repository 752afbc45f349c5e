import copy

import numpy as np
import pytest

from helpers import number, simple_model, waveform
from ubis_ledger.check.rules import rule_monotonic
from ubis_ledger.playback.bench import current_percent
from ubis_ledger.playback.driver import table_current
from ubis_ledger.playback.offgrid import offgrid_points
from ubis_ledger.playback.switching import solve_switching
from ubis_ledger.playback.timing import allowance, time_ratio

VCC = 3.3
TABLES = {
    "Pullup": [(-3.3, 0.066, None, None), (0.0, 0.0, None, None), (6.6, -0.132, None, None)],
    "Pulldown": [(-3.3, -0.033, None, None), (0.0, 0.0, None, None), (6.6, 0.066, None, None)],
}
TIMES = np.linspace(0, 2e-9, 201)
OUT_HALF = 50e-12


def pad_voltage(ku, kd, v_load, r_load):
    # Ku * -(Vcc - V)/50 + Kd * V/100 = (v_load - V)/r_load, solved for V
    return (v_load / r_load + VCC * ku / 50) / (ku / 50 + kd / 100 + 1 / r_load)


def coefficients(rising):
    up = np.clip((TIMES - 0.2e-9) / 1e-9, 0, 1)
    return (up, 1 - up) if rising else (1 - up, up)


def edge(rising):
    ku, kd = coefficients(rising)
    return [waveform(50, v, [(t, x, None, None) for t, x in zip(TIMES, pad_voltage(ku, kd, v, 50))])
            for v in (0.0, VCC)]


def pad_model(swapped=False):
    rising, falling = edge(True), edge(False)
    if swapped:
        rising, falling = falling, rising
    return simple_model(TABLES, ccomp=0.0, rising=rising, falling=falling)


def played(model, rising):
    """The pad into 100 ohm to Vcc/2, from the model's own coefficients, as the behavioural driver gives it."""
    solved = solve_switching(model, "rising" if rising else "falling", "typ", VCC)
    return solved.time, pad_voltage(solved.ku, solved.kd, VCC / 2, 100)


@pytest.mark.parametrize("rising", (True, False))
def test_time_figure_of_edges_written_in_swapped_order(rising):
    ku, kd = coefficients(rising)
    transistor = (TIMES, pad_voltage(ku, kd, VCC / 2, 100))
    good = time_ratio(transistor, played(pad_model(), rising), VCC / 2, rising, OUT_HALF)[0]
    swapped, t_spice, t_ibis = time_ratio(transistor, played(pad_model(swapped=True), rising), VCC / 2, rising,
                                          OUT_HALF)
    assert good <= 1.0

    # The swapped model never crosses Vmeas in the edge's direction, so the figure is the window over the
    # allowance.
    assert np.isnan(t_ibis)
    assert swapped == pytest.approx(TIMES[-1] / allowance(t_spice))
    assert swapped > 40


def scaled(model, factor):
    model = copy.deepcopy(model)
    for table in model.tables.values():
        for row in table.rows:
            row.typ = number(row.typ.value * factor)
    return model


@pytest.mark.parametrize("factor", (1.0, 1000.0))
def test_current_figure_of_a_table_scaled_by_1000(factor):
    truth = pad_model()
    written = scaled(truth, factor)
    pad = offgrid_points(truth.tables["Pulldown"].voltage)
    spice = table_current(truth, "Pulldown", "typ", pad)
    ibis = table_current(written, "Pulldown", "typ", pad)
    largest = np.max(np.abs(written.tables["Pulldown"].column("typ")))
    worst = max(current_percent(s, i, largest) for s, i in zip(spice, ibis))
    if factor == 1.0:
        assert worst == pytest.approx(0.0, abs=1e-9)
    else:
        # At the point of the largest current the error is 999 of 1000 parts of it.
        assert worst == pytest.approx(99.9 * np.max(np.abs(spice)) / 0.066, rel=1e-6)
        assert worst > 3.0


@pytest.mark.parametrize("negated", (False, True))
def test_monotonic_rule_on_a_negated_pulldown(negated):
    model = pad_model()
    if negated:
        for row in model.tables["Pulldown"].rows:
            row.typ = number(-row.typ.value)
    statuses = {result.status for result in rule_monotonic(model)}
    assert statuses == ({"FAIL"} if negated else {"PASS"})
