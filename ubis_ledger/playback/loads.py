from dataclasses import dataclass


@dataclass(frozen=True)
class Load:
    name: str
    text: str
    probe: str


def unseen_loads(vddio):
    """Loads that extraction never used, for push-pull and open-source models."""
    return [
        Load("cap10p", "Cload pad 0 10p", "pad"),
        Load("line", "Tline pad 0 far 0 Z0=50 TD=1n\nCfar far 0 5p", "far"),
        Load("thevenin", f"Rload pad midpoint 100\nVmidpoint midpoint 0 {vddio / 2:g}", "pad"),
    ]


# A series resistor into a capacitor, with a resistor to a voltage at the
# capacitor, drawn at review with seed 20261220. Its falling edge crossed Vmeas
# 316 ps early at tt, so it stays as a fixed case of that corner.
CORNER_LOADS = {
    "tt": [Load("drawn_rc", "Rseries pad capacitor 38.4\nCdrawn capacitor 0 14.3p\n"
                            "Rpull capacitor pull 186\nVpull pull 0 3.298", "capacitor")],
}


def playback_loads(corner, vddio):
    """The unseen loads of every corner, and the fixed cases of this one."""
    return unseen_loads(vddio) + CORNER_LOADS.get(corner, [])


def fixture_load(r_fixture, v_fixture):
    return Load("fixture", f"Rfixture pad fixture {r_fixture:g}\nVfixture fixture 0 {v_fixture:g}", "pad")
