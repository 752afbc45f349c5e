import math
import time
from dataclasses import dataclass

from ..spice.deck import render_deck
from ..spice.runner import Run, run_all
from .dc import ExtractionError, Pass
from .modes import pad_fields

FREQUENCY = 10e6
PHASE_LIMIT_DEGREES = 1.0


@dataclass
class CComp:
    farads: float
    phase_degrees: float
    frequency: float


def ccomp_from_admittance(current, frequency):
    """C_comp from the pad current under 1 V AC (into the pad), with the phase checked."""
    phase = math.degrees(math.atan2(current.imag, current.real))
    if abs(phase - 90.0) > PHASE_LIMIT_DEGREES:
        raise ExtractionError(f"pad admittance phase is {phase:.2f} degrees at {frequency:g} Hz, "
                              f"more than {PHASE_LIMIT_DEGREES} degree from 90")
    return CComp(current.imag / (2 * math.pi * frequency), phase, frequency)


def extract_ccomp(mode, corner, setup, quiet=False):
    start = time.monotonic()
    label = f"{mode.name}/{corner.name}/ac_ccomp"
    pad = render_deck("gpiov2_pad.sp", pad_fields(mode, corner, 1, 0))
    deck = render_deck("ac_ccomp.sp", {
        "label": label, "header": setup.header, "netlist": setup.netlist, "pad": pad,
        "bias": f"{corner.vddio / 2:g}", "frequency": f"{FREQUENCY:g}"})
    run = Run(label, setup.root / mode.name / corner.name / "ac_ccomp", deck)
    run_all([run], quiet)
    plot = run.plots["out.raw"][0]
    # i(vbias) flows from the pad into the source, so the current into the pad is its negative
    current = -complex(plot["i(vbias)"][0])
    result = ccomp_from_admittance(current, FREQUENCY)
    return result, Pass("ccomp", 1, 1, run.seconds, time.monotonic() - start)
