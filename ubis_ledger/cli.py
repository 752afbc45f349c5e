import argparse
import sys
from pathlib import Path

from .check.checker import CheckError
from .check.limits import LimitsError
from .extract.corners import CornerError
from .extract.dc import ExtractionError
from .extract.modes import ModeError, samples
from .extract.ramp import RampError
from .ibis.edits import iq_summary_lines
from .ibis.errors import IbisError
from .playback.bench import PlaybackError
from .spice.deck import DeckError
from .spice.prep import PrepError
from .spice.runner import RunError


class UsageError(Exception):
    pass


ERRORS = (CheckError, CornerError, DeckError, ExtractionError, FileExistsError, FileNotFoundError, IbisError,
          LimitsError, ModeError, PlaybackError, PrepError, RampError, RunError, RuntimeError, UsageError)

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
    written, merged, wall = extract_all(samples(args.sample), Path(args.build))
    for name, (path, costs) in written.items():
        minutes = sum(c["run_seconds"] for c in costs) / 60
        print(f"{name}: {path} ({minutes:.1f} minutes of ngspice runs)")
    print(f"tt, ss and ff merged: {merged}")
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


def command_check(args):
    from .check.checker import level_line, result_lines, run_check
    directories = dict(pair_of(text, "--fine", "COLUMN=DIR") for text in args.fine)
    source = Path(args.file)
    if args.out and Path(args.out).resolve() == source.resolve():
        raise FileExistsError(f"{args.out} is the file checked; write the annotated copy to a new file")
    report = Path(args.report) if args.report else Path("build/check") / f"{source.stem}_iq.md"
    command = " ".join(["ubis check", args.file, *(f"--fine {t}" for t in args.fine),
                        *(["-o", args.out] if args.out else [])])
    check, again = run_check(source, directories, args.out, report, command)
    for line in result_lines(check):
        print(line)
    for name in check.model_names():
        print(f"IQ level of [Model] {name}: {level_line(check, name)}")
    print(f"IQ level of {source.name}: {check.overall()[0]} (IBISCHK was not run; ubis-ledger's parser stands in "
          f"for item 2.1)")
    print(f"wrote {report}")
    if again is not None:
        for what, status, reason in again.results:
            print(f"re-check {what}: {status} {reason}")
        if again.passed:
            print(f"wrote {args.out}")
        else:
            print(f"ubis: the annotated file failed the re-check, so {args.out} was not written", file=sys.stderr)
    return 1 if check.failed() or (again is not None and not again.passed) else 0


def read_ibis(path):
    from .ibis import parse_file
    return parse_file(path)


def write_ibis(ibis_file, out, inputs, removed_summary=0):
    """Write an edit's result to a new file, never over one of its inputs."""
    from .ibis import unmodelled, write_text
    out = Path(out)
    if any(out.resolve() == Path(source).resolve() for source in inputs):
        raise FileExistsError(f"{out} is an input of this command; write the result to a new file")
    text = write_text(ibis_file)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"wrote {out}")
    for entry in unmodelled(ibis_file):
        print(f"kept as text, not modelled: {entry}")
    if removed_summary:
        print(f"removed the |IQ summary ({removed_summary} lines), since the model data changed and it no "
              f"longer describes the file; ubis check -o writes a new one")
    name = ibis_file.header.get("File Name")
    if isinstance(name, str) and name.lower() != out.name.lower():
        print(f"note: [File Name] is {name} and the file is {out.name}; ubis edit header --set "
              f"'File Name={out.name.lower()}' makes them agree")
    return 0


def command_fmt(args):
    return write_ibis(read_ibis(args.file), args.out, [args.file])


def command_subset(args):
    from .ibis import subset
    source = read_ibis(args.file)
    replacements = dict(pair_of(text, "--replace", "OLD=NEW") for text in args.replace)
    result = subset(source, [name for name in args.keep.split(",") if name], replacements)
    return write_ibis(result, args.out, [args.file], iq_summary_lines(source) - iq_summary_lines(result))


def command_merge(args):
    from .ibis import merge
    sources = [read_ibis(path) for path in (args.typ, args.min, args.max)]
    result = merge(*sources)
    removed = iq_summary_lines(sources[0]) - iq_summary_lines(result)
    return write_ibis(result, args.out, [args.typ, args.min, args.max], removed)


def command_scale(args):
    from .ibis import scale
    source = read_ibis(args.file)
    result = scale(source, args.model, args.table, args.column, args.factor, args.letter, args.index)
    return write_ibis(result, args.out, [args.file], iq_summary_lines(source) - iq_summary_lines(result))


def command_header(args):
    from .ibis import set_header
    values = {}
    for text in args.set:
        name, value = pair_of(text, "--set", "KEYWORD=VALUE")
        if value.startswith("@"):
            value = Path(value[1:]).read_text()
        values[name] = value
    if not values:
        raise UsageError("give at least one --set KEYWORD=VALUE")
    return write_ibis(set_header(read_ibis(args.file), values), args.out, [args.file])


def pair_of(text, option, form):
    name, equals, value = text.partition("=")
    if not equals or not name.strip():
        raise UsageError(f"{option} {text!r} is not of the form {form}")
    return name.strip(), value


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

    fmt = verbs.add_parser("fmt", help="parse an IBIS file and write it back in the project's layout")
    fmt.add_argument("file")
    fmt.add_argument("-o", "--out", required=True)
    fmt.set_defaults(func=command_fmt)

    check = verbs.add_parser("check", help="check an IBIS file against the IQ rules, and write its |IQ summary")
    check.add_argument("file")
    check.add_argument("-o", "--out", help="write a copy with the |IQ summary after [Notes]")
    check.add_argument("--report", help="the Markdown report; default build/check/STEM_iq.md")
    check.add_argument("--fine", action="append", default=[], metavar="COLUMN=DIR",
                       help="the fine sweeps of a column, DIR/MODEL_dc.npz as ubis models writes them, "
                            "for example typ=build/models/tt")
    check.set_defaults(func=command_check)

    edit = verbs.add_parser("edit", help="edit an IBIS file into a new file")
    edits = edit.add_subparsers(dest="edit", required=True)

    subset = edits.add_parser("subset", help="keep the named [Model]s")
    subset.add_argument("file")
    subset.add_argument("--keep", required=True, help="model names joined by commas")
    subset.add_argument("--replace", action="append", default=[], metavar="OLD=NEW",
                        help="point selectors and pins that named the removed OLD at NEW")
    subset.add_argument("-o", "--out", required=True)
    subset.set_defaults(func=command_subset)

    merge = edits.add_parser("merge", help="join three single-corner files into typ, min and max")
    merge.add_argument("typ", help="the file whose typ column becomes typ (tt)")
    merge.add_argument("min", help="the file whose typ column becomes min (ss)")
    merge.add_argument("max", help="the file whose typ column becomes max (ff)")
    merge.add_argument("-o", "--out", required=True)
    merge.set_defaults(func=command_merge)

    scale = edits.add_parser("scale", help="multiply one table column, or write it with another scale letter")
    scale.add_argument("file")
    scale.add_argument("--model", required=True)
    scale.add_argument("--table", required=True, help="Pulldown, Pullup, GND Clamp, POWER Clamp, "
                                                      "Rising Waveform or Falling Waveform")
    scale.add_argument("--index", type=int, default=0, help="which waveform of that kind, from 0")
    scale.add_argument("--column", required=True, help="voltage, time, typ, min or max")
    how = scale.add_mutually_exclusive_group(required=True)
    how.add_argument("--factor", help="for example 1e-3 for a table written in mA")
    how.add_argument("--letter", help="scale letter such as m or u; an empty string writes plain digits")
    scale.add_argument("-o", "--out", required=True)
    scale.set_defaults(func=command_scale)

    header = edits.add_parser("header", help="set header keywords")
    header.add_argument("file")
    header.add_argument("--set", action="append", default=[], metavar="KEYWORD=VALUE",
                        help="for example 'File Rev=0.2'; VALUE @PATH reads the text of a file")
    header.add_argument("-o", "--out", required=True)
    header.set_defaults(func=command_header)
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
