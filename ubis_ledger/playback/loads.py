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


def fixture_load(r_fixture, v_fixture):
    return Load("fixture", f"Rfixture pad fixture {r_fixture:g}\nVfixture fixture 0 {v_fixture:g}", "pad")
