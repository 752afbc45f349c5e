import argparse
import sys
from pathlib import Path

from .extract.corners import CornerError
from .extract.dc import ExtractionError
from .extract.modes import ModeError, samples
from .extract.ramp import RampError
from .ibis.errors import IbisError
from .playback.bench import PlaybackError
from .spice.deck import DeckError
from .spice.prep import PrepError
from .spice.runner import RunError

ERRORS = (CornerError, DeckError, ExtractionError, FileNotFoundError, IbisError, ModeError, PlaybackError,
          PrepError, RampError, RunError, RuntimeError)

KIT_NETLIST = "libs.ref/sky130_fd_io/spice/sky130_fd_io.spice"


def command_prep(args):
    from .extract.corners import kit_dir
    from .spice.prep import prepare
    kit = kit_dir(args.kit)
    result = prepare(kit / KIT_NETLIST, args.substitutions, args.out)
    print(f"wrote {args.out}: {result['kept']} of {result['total']} subcircuits, "
          f"{len(result['substitutions'])} substitution(s)")
    return 0


def command_models(args):
    from .extract.models import extract_all
    results, wall = extract_all(samples(args.sample), args.corners.split(","), Path(args.build))
    for name, (path, costs) in sorted(results.items()):
        minutes = sum(c["run_seconds"] for c in costs) / 60
        print(f"{name}: {path} ({minutes:.1f} minutes of ngspice runs)")
    print(f"models written in {wall / 60:.1f} minutes")
    return 0


def command_playback(args):
    from .playback.bench import playback_main
    return playback_main(args)


def command_bench(args):
    from .report.bench import bench_main
    return bench_main(args)


def command_report(args):
    from .report.sample import write_report
    out = write_report(args.build, args.out, args.model, args.run)
    print(f"wrote {out}")
    return 0


def parser():
    top = argparse.ArgumentParser(prog="ubis", description="IBIS models of the sky130 gpiov2 pad from ngspice runs")
    verbs = top.add_subparsers(dest="verb", required=True)

    prep = verbs.add_parser("prep", help="write the prepared netlist")
    prep.add_argument("--kit", default="sky130")
    prep.add_argument("--substitutions", default="decks/substitutions.toml")
    prep.add_argument("--out", default="build/netlist/sky130_fd_io__top_gpiov2.sp")
    prep.set_defaults(func=command_prep)

    models = verbs.add_parser("models", help="extract and write the models")
    models.add_argument("--sample", default="ci", help="ci, all, or model names joined by commas")
    models.add_argument("--corners", default="tt,ss,ff")
    models.add_argument("--build", default="build")
    models.set_defaults(func=command_models)

    playback = verbs.add_parser("playback", help="play the written models back against the transistors")
    playback.add_argument("--sample", default="ci")
    playback.add_argument("--model", help="one model, in place of --sample")
    playback.add_argument("--corner", default=None, help="default: SIGNOFF_CORNER, else tt")
    playback.add_argument("--build", default="build")
    playback.add_argument("--signoff", action="store_true",
                          help="take the header and netlist from signoff's environment")
    playback.set_defaults(func=command_playback)

    bench = verbs.add_parser("bench", help="time the sample's steps against the budget")
    bench.add_argument("--build", default="build")
    bench.set_defaults(func=command_bench)

    report = verbs.add_parser("report", help="write the sample's short results report from the build")
    report.add_argument("--build", default="build")
    report.add_argument("--model", default="dm110_fast")
    report.add_argument("--run", default="make check", help="the command whose build is reported")
    report.add_argument("--out", default="doc/sample_report.md")
    report.set_defaults(func=command_report)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        return args.func(args)
    except ERRORS as error:
        print(f"ubis: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
