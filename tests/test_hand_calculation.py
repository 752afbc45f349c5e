import pytest

from helpers import simple_model, waveform
from ubis_ledger.playback.driver import driver_subckt
from ubis_ledger.playback.switching import solve_switching
from ubis_ledger.spice.runner import Run, execute

TABLES = {
    "Pullup": [(-3.3, 0.05, 0.05, 0.05), (0.0, 0.0, 0.0, 0.0), (1.0, -0.02, -0.02, -0.02),
               (2.0, -0.035, -0.035, -0.035), (3.3, -0.045, -0.045, -0.045), (6.6, -0.06, -0.06, -0.06)],
    "Pulldown": [(-3.3, -0.1, -0.1, -0.1), (0.0, 0.0, 0.0, 0.0), (3.3, 0.09, 0.09, 0.09), (6.6, 0.1, 0.1, 0.1)],
    "GND Clamp": [(-3.3, -1.0, -1.0, -1.0), (-0.5, 0.0, 0.0, 0.0), (3.3, 0.0, 0.0, 0.0)],
    "POWER Clamp": [(-3.3, 1.0, 1.0, 1.0), (-0.5, 0.0, 0.0, 0.0), (0.0, 0.0, 0.0, 0.0)],
}


def test_driver_level_into_50_ohm_to_ground_matches_the_load_line(tmp_path):
    model = simple_model(TABLES)
    deck = "\n".join([
        "* hand calculation of the pull-up into 50 ohm to ground",
        "Vvddio vddio 0 3.3",
        driver_subckt(model, "typ"),
        "Xdriver pad vddio ku kd ubis_driver",
        "Vku ku 0 1",
        "Vkd kd 0 0",
        "Rload pad 0 50",
        ".control",
        "set filetype=binary",
        "op",
        "write out.raw v(pad)",
        ".endc",
        ".end",
    ])
    run = execute(Run("hand", tmp_path / "hand", deck))
    simulated = run.plots["out.raw"][0]["v(pad)"][0]

    # By hand: the pad sits where Vcc - V lies between the pull-up rows at 1 V
    # and 2 V, and both clamps are flat there, so
    #   Ipu = -0.02 - 0.015 * ((3.3 - V) - 1) = -0.0545 + 0.015 V
    # and the load takes -V / 50 out of the pad: -0.0545 + 0.015 V = -0.02 V.
    by_hand = 0.0545 / 0.035
    assert abs(simulated - by_hand) / by_hand < 0.005
    assert 1.3 < 3.3 - simulated < 2.0


def test_switching_coefficients_at_one_time_point_match_the_fixture_equations():
    # One rising edge: 50 ohm to 0 V and 50 ohm to 3.3 V, C_comp 1 pF, no
    # clamps, rows at 0, 1 and 2 ns.
    pullup = [(-3.3, 0.05, 0.05, 0.05), (0.0, 0.0, 0.0, 0.0), (1.0, -0.02, -0.02, -0.02),
              (2.0, -0.035, -0.035, -0.035), (3.3, -0.045, -0.045, -0.045), (6.6, -0.06, -0.06, -0.06)]
    pulldown = [(-3.3, -0.1, -0.1, -0.1), (0.0, 0.0, 0.0, 0.0), (3.3, 0.09, 0.09, 0.09), (6.6, 0.1, 0.1, 0.1)]
    to_ground = waveform(50, 0.0, [(0.0, 0.0, None, None), (1e-9, 1.0, None, None), (2e-9, 1.4, None, None)])
    to_vddio = waveform(50, 3.3, [(0.0, 0.5, None, None), (1e-9, 2.5, None, None), (2e-9, 3.0, None, None)])
    model = simple_model({"Pullup": pullup, "Pulldown": pulldown}, ccomp=1e-12, rising=[to_ground, to_vddio])

    # By hand at 1 ns. Into 50 ohm to 0 V the pad is at 1.0 V and rises at
    # 1.4 V / 2 ns = 0.7 V/ns:
    #   fixture current into the pad  (0 - 1.0) / 50           = -0.0200 A
    #   C_comp current                1 pF * 0.7 V/ns           =  0.0007 A
    #   e1 = -0.0200 - 0.0007                                   = -0.0207 A
    #   Ipu(3.3 - 1.0 = 2.3 V) = -0.035 - 0.01 * 0.3 / 1.3      = -0.0373077 A
    #   Ipd(1.0 V) = 0.09 / 3.3                                 =  0.0272727 A
    # Into 50 ohm to 3.3 V the pad is at 2.5 V and rises at 2.5 V / 2 ns:
    #   e2 = (3.3 - 2.5) / 50 - 1 pF * 1.25 V/ns                =  0.01475 A
    #   Ipu(0.8 V) = -0.02 * 0.8                                = -0.016 A
    #   Ipd(2.5 V) = 0.09 * 2.5 / 3.3                           =  0.0681818 A
    # Cramer's rule on Ku*Ipu + Kd*Ipd = e for the two fixtures:
    #   det = -0.0373077 * 0.0681818 - 0.0272727 * -0.016       = -0.00210734
    #   Ku  = (-0.0207 * 0.0681818 - 0.0272727 * 0.01475) / det =  0.860627
    #   Kd  = (-0.0373077 * 0.01475 - -0.0207 * -0.016) / det   =  0.418294
    # With the fixture voltages swapped the same rows give Ku = -2.13 and Kd = -1.25.
    solved = solve_switching(model, "rising", "typ", 3.3)
    assert solved.time[1] == 1e-9
    assert solved.ku[1] == pytest.approx(0.860627, rel=1e-5)
    assert solved.kd[1] == pytest.approx(0.418294, rel=1e-5)
