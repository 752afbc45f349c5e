import shutil
from pathlib import Path

import pytest

from ubis_ledger.cli import main
from ubis_ledger.ibis import parse_file, write_text

CASES = Path(__file__).parent / "cases" / "ibis"
EVERY = CASES / "every_keyword.ibs"


@pytest.fixture
def every(tmp_path):
    path = tmp_path / "every_keyword.ibs"
    shutil.copy(EVERY, path)
    return path


def test_fmt_writes_the_file_back(every, tmp_path, capsys):
    out = tmp_path / "formatted.ibs"
    assert main(["fmt", str(every), "-o", str(out)]) == 0
    assert out.read_text() == write_text(parse_file(EVERY))
    assert parse_file(out) == parse_file(EVERY)
    printed = capsys.readouterr().out
    assert "kept as text, not modelled: [Diff Pin] in [Component] case_chip" in printed
    assert "[File Name] is every_keyword.ibs and the file is formatted.ibs" in printed


def test_fmt_refuses_to_write_over_its_input(every, capsys):
    before = every.read_text()
    assert main(["fmt", str(every), "-o", str(every)]) == 2
    assert "is an input of this command" in capsys.readouterr().err
    assert every.read_text() == before


def test_parse_error_names_file_and_line(tmp_path, capsys):
    path = tmp_path / "broken.ibs"
    path.write_text(EVERY.read_text().replace("R_load = 50", "R_load = 5.0.1"))
    assert main(["fmt", str(path), "-o", str(tmp_path / "out.ibs")]) == 2
    error = capsys.readouterr().err
    line = EVERY.read_text()[:EVERY.read_text().index("R_load = 50")].count("\n") + 1
    assert f"{path} line {line}: '5.0.1' is not a number" in error
    assert not (tmp_path / "out.ibs").exists()


def test_edit_verbs_write_new_files(every, tmp_path):
    before = every.read_text()
    out = tmp_path / "out"
    assert main(["edit", "subset", str(every), "--keep", "weak", "--replace", "strong=weak",
                 "-o", str(out / "subset.ibs")]) == 0
    assert [m.name for m in parse_file(out / "subset.ibs").models] == ["weak"]

    assert main(["edit", "scale", str(every), "--model", "strong", "--table", "Pulldown", "--column", "typ",
                 "--factor", "1e-3", "-o", str(out / "scaled.ibs")]) == 0
    assert parse_file(out / "scaled.ibs").model("strong").tables["Pulldown"].rows[0].typ.value == -85.1e-6

    notes = tmp_path / "notes.txt"
    notes.write_text("First line.\nSecond line.\n")
    assert main(["edit", "header", str(every), "--set", "File Rev=2.0", "--set", f"Notes=@{notes}",
                 "-o", str(out / "header.ibs")]) == 0
    header = parse_file(out / "header.ibs").header
    assert (header["File Rev"], header["Notes"]) == ("2.0", ["First line.", "Second line."])
    assert every.read_text() == before


def test_merge_verb(tmp_path):
    out = tmp_path / "merged.ibs"
    files = [str(CASES / "corners" / f"{name}.ibs") for name in ("tt", "ss", "ff")]
    assert main(["edit", "merge", *files, "-o", str(out)]) == 0
    assert parse_file(out).model("fast").c_comp.values() == (1.5e-12, 1.2e-12, 1.9e-12)


@pytest.mark.parametrize("arguments, found", [
    (["edit", "subset", "{every}", "--keep", "weak"], "case_selector names strong"),
    (["edit", "subset", "{every}", "--keep", "weak", "--replace", "strong"], "not of the form OLD=NEW"),
    (["edit", "header", "{every}", "--set", "Pin=3"], "not a header keyword"),
    (["edit", "header", "{every}"], "at least one --set"),
    (["edit", "scale", "{every}", "--model", "none", "--table", "Pullup", "--column", "typ", "--factor", "2"],
     "no [Model] none"),
])
def test_edit_errors_exit_with_a_message(every, tmp_path, capsys, arguments, found):
    out = tmp_path / "out.ibs"
    assert main([a.format(every=every) for a in arguments] + ["-o", str(out)]) == 2
    assert found in capsys.readouterr().err
    assert not out.exists()
