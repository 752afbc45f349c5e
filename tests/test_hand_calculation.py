from helpers import simple_model
from ubis_ledger.playback.driver import driver_subckt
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
