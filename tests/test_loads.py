import re

from ubis_ledger.playback.loads import playback_loads, unseen_loads
from ubis_ledger.spice.deck import load

DECK_NODES = set(re.findall(r"\b[a-z_]+\b", load("gpiov2_pad.sp")[0] + load("ibis_tran.sp")[0]))


def test_the_drawn_load_is_a_fixed_case_of_tt_alone():
    assert [l.name for l in playback_loads("tt", 3.3)] == ["cap10p", "line", "thevenin", "drawn_rc"]
    for corner, vddio in (("ss", 3.0), ("ff", 5.5)):
        assert playback_loads(corner, vddio) == unseen_loads(vddio)


def test_drawn_load_values_and_probe():
    drawn = playback_loads("tt", 3.3)[-1]
    elements = {line.split()[0]: line.split()[1:] for line in drawn.text.splitlines()}
    assert elements == {"Rseries": ["pad", "capacitor", "38.4"], "Cdrawn": ["capacitor", "0", "14.3p"],
                        "Rpull": ["capacitor", "pull", "186"], "Vpull": ["pull", "0", "3.298"]}
    assert drawn.probe == "capacitor"
    assert not {"capacitor", "pull"} & DECK_NODES
