from pathlib import Path

import pytest

from ubis_ledger.ibis import IbisParseError, parse_file, parse_text

CASE = Path(__file__).parent / "cases" / "ibis" / "single_corner.ibs"


def failure(text):
    with pytest.raises(IbisParseError) as error:
        parse_text(text, "case.ibs")
    return error.value


def edited(old, new):
    text = CASE.read_text()
    assert text.count(old) == 1, old
    number = text[:text.index(old)].count("\n") + 1
    return text.replace(old, new), number


def assert_names_the_line(error, number, found, expected):
    message = str(error)
    assert message.startswith(f"case.ibs line {number}: ")
    assert found in error.problem
    assert expected in error.expected
    assert error.line in message


def test_tab():
    text, number = edited("R_load = 50", "R_load =\t50")
    assert_names_the_line(failure(text), number, "tab", "spaces only")


def test_over_long_line():
    text, number = edited("[File Rev]      0.1", "[File Rev]      0.1".ljust(81, "x"))
    assert_names_the_line(failure(text), number, "81 characters", "at most 80")


def test_line_of_exactly_80_characters_is_read():
    text, _ = edited("[File Rev]      0.1", "[File Rev]      " + "1" * 64)
    assert parse_text(text).header["File Rev"] == "1" * 64


def test_number_that_does_not_parse():
    text, number = edited("-4.20117e-02", "-4.2.0117e-02")
    assert_names_the_line(failure(text), number, "'-4.2.0117e-02' is not a number", "a number such as")


def test_row_with_wrong_column_count():
    text, number = edited("  -1.03311e-01\n", "\n")
    assert_names_the_line(failure(text), number, "a row of 3 columns", "4 columns")


def test_pin_row_with_wrong_column_count():
    text, number = edited("PAD    PAD          gpiov2_pad", "PAD    PAD          gpiov2_pad  0.1")
    assert_names_the_line(failure(text), number, "pin row of 4 columns", "3 columns")


@pytest.mark.parametrize("old, new, found, expected", [
    ("[Pulldown]\n", "[Pin]  signal_name  model_name\n", "[Pin] inside [Model]", "[Component] before it"),
    ("[Component]     sky130_fd_io__top_gpiov2\n", "[Pullup]\n", "[Pullup] inside the file header",
     "[Model] before it"),
    ("[Model Selector]  gpiov2_pad\n", "[Model Selector]  gpiov2_pad\n[Ramp]\n", "[Ramp] inside [Model Selector]",
     "[Model] before it"),
], ids=["pin in a model", "table in the header", "ramp in a selector"])
def test_keyword_inside_the_wrong_section(old, new, found, expected):
    text, number = edited(old, new)
    error = failure(text)
    assert_names_the_line(error, error.line_number, found, expected)
    assert error.line_number in (number, number + 1)


def test_truncated_file():
    text = CASE.read_text()
    cut = text[:text.index("[Falling Waveform]")]
    error = failure(cut)
    assert_names_the_line(error, cut.count("\n"), "ends without [End]", "[End]")


def test_empty_file():
    error = failure("")
    assert "ends without [End]" in error.problem


def test_line_after_end():
    text = CASE.read_text() + "[Model]  late\n"
    error = failure(text)
    assert_names_the_line(error, text.count("\n"), "after [End]", "only blank and comment lines")


def test_text_before_the_first_keyword():
    error = failure("free text\n" + CASE.read_text())
    assert_names_the_line(error, 1, "before the first keyword", "[IBIS Ver]")


def test_second_table_of_one_kind():
    text, number = edited("[Pullup]\n", "[Pulldown]\n")
    assert_names_the_line(failure(text), number, "a second [Pulldown]", "one [Pulldown] per model")


def test_model_without_model_type():
    text, number = edited("Model_type  I/O\n", "")
    error = failure(text)
    assert "has no Model_type" in error.problem


def test_unknown_waveform_subparameter():
    text, number = edited("R_fixture = 50\nV_fixture = 0.0\n| time            V(typ)       V(min)       "
                          "V(max)\n0.00000e+00  1.20000e-06", "R_fixture = 50\nV_fix = 0.0\n| time            "
                          "V(typ)       V(min)       V(max)\n0.00000e+00  1.20000e-06")
    assert_names_the_line(failure(text), number + 1, "waveform subparameter V_fix", "R_fixture")


def test_other_comment_character_is_refused():
    text, number = edited("[Comment Char]  |_char", "[Comment Char]  !_char")
    assert_names_the_line(failure(text), number, "comment character", "|_char")


def test_file_that_is_not_text(tmp_path):
    path = tmp_path / "binary.ibs"
    path.write_bytes(b"[IBIS Ver] 5.1\n\xff\xfe\n[End]\n")
    with pytest.raises(IbisParseError) as error:
        parse_file(path)
    assert f"{path} line 2:" in str(error.value)


def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        parse_file(tmp_path / "absent.ibs")


def test_model_name_of_two_words():
    text, number = edited("[Model]  dm110_fast", "[Model]  dm110 fast")
    assert_names_the_line(failure(text), number, "name of 2 words", "one word")
