import os
import shutil
from pathlib import Path

import pytest

from ubis_ledger import cli
from ubis_ledger.ibis import parse_file

CASES = Path(__file__).parent / "cases" / "ibis"
SCALE = ["--model", "strong", "--table", "Pulldown", "--column", "typ"]


@pytest.fixture(autouse=True)
def in_tmp_path(tmp_path, monkeypatch):
    """Run from tmp_path, so that a default report under build/check lands where the tests look."""
    monkeypatch.chdir(tmp_path)


@pytest.fixture
def single(tmp_path):
    path = tmp_path / "single_corner.ibs"
    shutil.copy(CASES / "single_corner.ibs", path)
    return path


@pytest.fixture
def every(tmp_path):
    path = tmp_path / "every_keyword.ibs"
    shutil.copy(CASES / "every_keyword.ibs", path)
    return path


def state(folder):
    """Every path under folder, with the bytes and modification time of each file."""
    found = {}
    for path in sorted(folder.rglob("*")):
        if path.is_symlink():
            found[path] = os.readlink(path)
        elif path.is_file():
            found[path] = (path.read_bytes(), os.stat(path).st_mtime_ns)
        else:
            found[path] = "folder"
    return found


def refused(argv, capsys, folder, absent=()):
    """Run ubis, expect exit 2 and one line on stderr, and return that line; nothing under folder changes."""
    before = state(folder)
    code = cli.main([str(argument) for argument in argv])
    printed = capsys.readouterr()
    assert code == 2
    assert "Traceback" not in printed.err
    lines = printed.err.splitlines()
    assert len(lines) == 1 and lines[0].startswith("ubis: ")
    assert state(folder) == before
    for path in absent:
        assert not Path(path).exists()
    return lines[0]


def broken_copy(single):
    broken = single.with_name("broken.ibs")
    broken.write_text(single.read_text().replace("C_comp      1.56700e-12", "C_comp      1.5.67e-12"))
    return broken


# Outputs that name an input
def test_check_report_over_the_file_checked(single, tmp_path, capsys):
    line = refused(["check", single, "--report", single], capsys, tmp_path)
    assert "is the file checked" in line


def test_check_annotated_copy_and_report_on_one_path(single, tmp_path, capsys):
    out = tmp_path / "out.ibs"
    line = refused(["check", single, "-o", out, "--report", out], capsys, tmp_path, [out])
    assert "is the annotated copy; write the report to another file" in line


def test_check_default_report_is_the_file_checked(single, tmp_path, capsys):
    report = tmp_path / "build" / "check" / "single_corner_iq.md"
    report.parent.mkdir(parents=True)
    report.symlink_to(single)
    line = refused(["check", single], capsys, tmp_path)
    assert "same file as" in line


def test_fmt_over_a_hard_link_to_its_input(single, tmp_path, capsys):
    link = tmp_path / "link.ibs"
    os.link(single, link)
    line = refused(["fmt", single, "-o", link], capsys, tmp_path)
    assert f"is an input of this command, since it is the same file as {single}" in line


@pytest.mark.parametrize("verb", [["fmt"], ["check"]])
def test_output_a_symlink_to_the_input(single, tmp_path, capsys, verb):
    link = tmp_path / "link.ibs"
    link.symlink_to(single)
    line = refused([*verb, single, "-o", link], capsys, tmp_path, [tmp_path / "build"])
    assert "same file as" in line


def test_merge_output_names_one_of_its_inputs(single, tmp_path, capsys):
    inputs = [tmp_path / f"{column}.ibs" for column in ("typ", "min", "max")]
    for path in inputs:
        shutil.copy(single, path)
    line = refused(["edit", "merge", *inputs, "-o", inputs[1]], capsys, tmp_path)
    assert f"{inputs[1]} is an input of this command" in line


# Inputs and outputs that cannot be used
def test_missing_input(tmp_path, capsys):
    out = tmp_path / "out.ibs"
    line = refused(["fmt", tmp_path / "none.ibs", "-o", out], capsys, tmp_path, [out])
    assert "none.ibs does not exist" in line


@pytest.mark.parametrize("verb", [["fmt"], ["check"], ["edit", "scale"]])
def test_input_that_is_a_folder(tmp_path, capsys, verb):
    folder = tmp_path / "folder"
    folder.mkdir()
    out = tmp_path / "out.ibs"
    options = SCALE + ["--factor", "2"] if verb[-1] == "scale" else []
    line = refused([*verb, folder, *options, "-o", out], capsys, tmp_path, [out, tmp_path / "build"])
    assert "folder is a folder, expected an IBIS file" in line


def test_output_that_is_a_folder(single, tmp_path, capsys):
    folder = tmp_path / "folder"
    folder.mkdir()
    line = refused(["fmt", single, "-o", folder], capsys, tmp_path)
    assert "folder is a folder, expected a file to write" in line


@pytest.mark.parametrize("option", ["-o", "--report"])
def test_output_whose_parent_is_a_regular_file(single, tmp_path, capsys, option):
    plain = tmp_path / "plain"
    plain.write_text("a file, not a folder\n")
    out = plain / "more" / "out.ibs"
    line = refused(["check", single, option, out], capsys, tmp_path, [tmp_path / "build"])
    assert f"since {plain} is a file, expected a folder" in line


def test_header_value_from_a_missing_file(single, tmp_path, capsys):
    out = tmp_path / "out.ibs"
    line = refused(["edit", "header", single, "--set", f"Notes=@{tmp_path / 'none.txt'}", "-o", out], capsys,
                   tmp_path, [out])
    assert "--set Notes reads" in line and "none.txt, which is missing" in line


def test_failed_move_leaves_no_file(single, tmp_path, capsys, monkeypatch):
    def refuse(source, target):
        raise PermissionError(13, "Permission denied", str(target))

    monkeypatch.setattr(os, "replace", refuse)
    out = tmp_path / "out.ibs"
    line = refused(["fmt", single, "-o", out], capsys, tmp_path, [out])
    assert line == f"ubis: {out}: Permission denied"


def test_failed_write_names_the_output_and_not_the_temporary_file(single, tmp_path, capsys, monkeypatch):
    opened = open

    def refuse(path, *arguments, **options):
        if str(path).endswith(".tmp"):
            raise PermissionError(13, "Permission denied", str(path))
        return opened(path, *arguments, **options)

    monkeypatch.setattr("builtins.open", refuse)
    out = tmp_path / "out.ibs"
    line = refused(["fmt", single, "-o", out], capsys, tmp_path, [out])
    assert line == f"ubis: {out}: Permission denied"


# Files that do not read
@pytest.mark.parametrize("verb", [["fmt"], ["check"]])
def test_input_that_is_not_utf8(tmp_path, capsys, verb):
    garbled = tmp_path / "garbled.ibs"
    garbled.write_bytes(b"[IBIS Ver] 5.1\n\xff\xfe\n")
    out = tmp_path / "out.ibs"
    line = refused([*verb, garbled, "-o", out], capsys, tmp_path, [out, tmp_path / "build"])
    assert line.startswith(f"ubis: {garbled} line 2: bytes that are not UTF-8 text, expected")


def test_file_that_does_not_parse_gives_one_line_from_every_verb(single, tmp_path, capsys):
    broken = broken_copy(single)
    out = tmp_path / "out.ibs"
    verbs = [["fmt", broken], ["edit", "scale", broken, *SCALE, "--factor", "2"], ["check", broken]]
    lines = {refused([*verb, "-o", out], capsys, tmp_path, [out, tmp_path / "build"]) for verb in verbs}
    assert len(lines) == 1
    assert lines.pop().startswith(f"ubis: {broken} line 32: '1.5.67e-12' is not a number, expected")


def test_result_that_does_not_parse_is_not_written(single, tmp_path, capsys, monkeypatch):
    monkeypatch.setattr("ubis_ledger.ibis.write_text", lambda ibis_file: "[IBIS Ver] 5.1\nC_comp 1.5.6\n[End]\n")
    out = tmp_path / "out.ibs"
    line = refused(["fmt", single, "-o", out], capsys, tmp_path, [out])
    assert f"{out} was not written, because its text does not parse: {out} line 2" in line


# Scale factors
@pytest.mark.parametrize("factor, column, found", [
    ("0", "typ", "a factor of 0"),
    ("-0.0", "typ", "a factor of 0"),
    ("1e-400", "typ", "[Model] strong [Pulldown] column typ, row 1: -85.1mA times 1E-400 underflows to 0"),
    ("1e400", "typ", "row 1: -85.1mA times 1E+400 overflows to infinity"),
    ("1e308", "voltage", "[Model] strong [Pulldown] column voltage, row 1: -3.3 times 1E+308 overflows"),
])
def test_scale_refuses_a_factor_that_loses_the_values(every, tmp_path, capsys, factor, column, found):
    out = tmp_path / "out.ibs"
    options = ["--model", "strong", "--table", "Pulldown", "--column", column, "--factor", factor]
    line = refused(["edit", "scale", every, *options, "-o", out], capsys, tmp_path, [out])
    assert found in line


def test_scale_takes_a_negative_factor_and_keeps_na(every, tmp_path, capsys):
    out = tmp_path / "out.ibs"
    options = ["--model", "strong", "--table", "Pulldown", "--column", "min", "--factor", "-2"]
    assert cli.main(["edit", "scale", str(every), *options, "-o", str(out)]) == 0
    rows = parse_file(out).model("strong").tables["Pulldown"].rows
    assert rows[0].min.value == pytest.approx(0.1224)
    assert rows[4].min.text == "NA"


# Files the specification forbids
FORBIDDEN = {
    "rows out of order": (" 1.65000e+00   3.65907e-02", "-5.00000e-01   3.65907e-02",
                          "line 42: voltage -5.00000e-01 after 0.00000e+00 in [Pulldown] of [Model] dm110_fast"),
    "repeated voltage": ("-1.00000e+00  -4.20117e-02", "-3.30000e+00  -4.20117e-02",
                         "line 40: voltage -3.30000e+00 after -3.30000e+00"),
    "undefined model": ("PAD    PAD          gpiov2_pad", "PAD    PAD          dm999",
                        "line 18: [Pin] PAD names dm999, which no [Model] or [Model Selector] defines"),
    "two models of one name": ("[Model Selector]  gpiov2_pad\ndm110_fast  strong push-pull, fast slew\n",
                               "[Model Selector]  gpiov2_pad\ndm110_fast  strong push-pull, fast slew\n\n"
                               "[Model]  dm110_fast\nModel_type  I/O\n",
                               "line 26: a second [Model] dm110_fast"),
    "table of 101 rows": ("[Pulldown]\n", "[Pulldown]\n" + "".join(f"{-9 + index * 0.01:.2f}  0.0  NA  NA\n"
                                                                     for index in range(101)),
                          "line 138: row 101 of [Pulldown] of [Model] dm110_fast, expected at most 100 rows"),
}


@pytest.mark.parametrize("case", FORBIDDEN)
def test_forbidden_file_is_refused_alike_by_every_verb(single, tmp_path, capsys, case):
    old, new, found = FORBIDDEN[case]
    text = single.read_text()
    assert text.count(old) == 1
    bad = tmp_path / "bad.ibs"
    bad.write_text(text.replace(old, new))
    out = tmp_path / "out.ibs"
    verbs = [["fmt", bad], ["edit", "scale", bad, "--model", "dm110_fast", "--table", "Pullup", "--column", "typ",
                            "--factor", "2"], ["edit", "header", bad, "--set", "File Rev=0.2"], ["check", bad]]
    lines = {refused([*verb, "-o", out], capsys, tmp_path, [out, tmp_path / "build"]) for verb in verbs}
    assert len(lines) == 1
    assert lines.pop().startswith(f"ubis: {bad} {found}")


def test_playback_without_its_bounds_stops_with_one_line(tmp_path, capsys):
    assert cli.main(["playback", "--corner", "tt"]) == 2
    lines = capsys.readouterr().err.strip().splitlines()
    assert lines == ["ubis: signoff/ubis.toml is missing; playback takes its bounds from the [[spec]] rows there"]


@pytest.mark.parametrize("error", ("TimingError", "SwitchingError"))
def test_playback_bench_error_stops_with_one_line(monkeypatch, capsys, error):
    from ubis_ledger.playback import bench, switching, timing
    kind = getattr(timing, error, None) or getattr(switching, error)

    def failing(args):
        raise kind("load does not suit this edge")

    monkeypatch.setattr(bench, "playback_main", failing)
    assert cli.main(["playback", "--corner", "tt"]) == 2
    assert capsys.readouterr().err.strip().splitlines() == ["ubis: load does not suit this edge"]
