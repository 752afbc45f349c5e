import copy
from pathlib import Path

import pytest

from ubis_ledger.ibis import (IbisEditError, Note, Number, merge, parse_file, parse_text, scale, set_header,
                              subset, write_text)
from ubis_ledger.ibis.edits import merge_rows
from ubis_ledger.ibis.model import Row

CASES = Path(__file__).parent / "cases" / "ibis"
EVERY = CASES / "every_keyword.ibs"


def corners():
    return [parse_file(CASES / "corners" / f"{name}.ibs") for name in ("tt", "ss", "ff")]


def column(table, name):
    return [None if getattr(row, name).value is None else getattr(row, name).value for row in table.rows]


# Subset
def test_subset_keeps_the_named_models_with_their_own_raw_blocks():
    source = parse_file(EVERY)
    before = copy.deepcopy(source)
    result = subset(source, ["weak"], {"strong": "weak"})
    assert source == before
    assert [m.name for m in result.models] == ["weak"]
    assert result.models[0].raw_blocks[0].keyword == "Receiver Thresholds"
    assert all(block.keyword != "Driver Schedule" for block in result.models[0].raw_blocks)
    assert result.selectors[0].entries == [("weak", "weak drive")]
    assert parse_text(write_text(result)) == result


def test_subset_refuses_a_selector_that_names_a_removed_model():
    with pytest.raises(IbisEditError, match="case_selector names strong"):
        subset(parse_file(EVERY), ["weak"])


def test_subset_moves_pins_to_the_replacement():
    source = parse_file(CASES / "single_corner.ibs")
    source.components[0].pins[0].model = "dm110_fast"
    source.selectors = []
    with pytest.raises(IbisEditError, match="pin PAD"):
        subset(source, [])
    source.models.append(copy.deepcopy(source.models[0]))
    source.models[1].name = "spare"
    result = subset(source, ["spare"], {"dm110_fast": "spare"})
    assert result.components[0].pins[0].model == "spare"


def test_subset_keeps_the_default_first_when_it_is_remapped():
    source = parse_file(EVERY)
    result = subset(source, ["weak"], {"strong": "weak"})
    assert result.selectors[0].entries[0][0] == "weak"
    assert len(result.selectors[0].entries) == 1


def test_subset_keeps_the_comment_of_the_entry_it_replaces():
    source = parse_file(EVERY)
    selector = source.selectors[0]
    selector.notes["strong"] = Note(("| chosen at reset",), "| the default")
    result = subset(source, ["weak"], {"strong": "weak"})
    assert result.selectors[0].notes["weak"] == Note(("| chosen at reset",), "| the default")
    assert parse_text(write_text(result)).selectors[0] == result.selectors[0]


def test_subset_joins_two_entries_comments_in_file_order():
    source = parse_file(EVERY)
    selector = source.selectors[0]
    selector.notes["strong"] = Note(("| chosen at reset",), "| the default")
    selector.notes["weak"] = Note(("| for long lines",), "| half strength")
    result = subset(source, ["weak"], {"strong": "weak"})
    assert result.selectors[0].entries == [("weak", "weak drive")]
    assert result.selectors[0].notes["weak"] == Note(("| chosen at reset", "| for long lines", "| half strength"),
                                                     "| the default")
    assert parse_text(write_text(result)).selectors[0] == result.selectors[0]


def test_subset_moves_the_comment_to_a_model_the_selector_did_not_name():
    source = parse_file(EVERY)
    source.selectors[0].entries = [("strong", "strong drive, fast edge")]
    result = subset(source, ["weak"], {"strong": "weak"})
    assert result.selectors[0].entries == [("weak", "strong drive, fast edge")]
    assert result.selectors[0].notes["weak"] == Note((), "| the default")
    assert "strong" not in result.selectors[0].notes


@pytest.mark.parametrize("keep, replacements, found", [
    (["absent"], {}, "no \\[Model\\] absent"),
    (["weak"], {"strong": "absent"}, "neither a kept model"),
    (["weak", "strong"], {"strong": "weak"}, "not a removed model"),
])
def test_subset_refuses_bad_names(keep, replacements, found):
    with pytest.raises(IbisEditError, match=found):
        subset(parse_file(EVERY), keep, replacements)


# Merge
def test_merge_with_coinciding_rows_takes_each_column_from_its_corner():
    typ, low, high = corners()
    result = merge(typ, low, high)
    model = result.model("fast")
    table = model.tables["Pulldown"]
    assert column(table, "typ") == [-0.08, 0.0, 0.05, 0.055]
    assert column(table, "min") == [-0.06, 0.0, 0.035, 0.038]
    assert column(table, "max") == [-0.103, 0.0, 0.06, 0.065]
    assert model.temperature_range.values() == (25.0, 100.0, -40.0)
    assert model.voltage_range.values() == (3.3, 3.0, 3.6)
    assert model.references["Pullup Reference"].values() == (3.3, 3.0, 3.6)
    assert model.ramp.dv_dt_r == ["1.98/0.41n", "1.75/0.58n", "2.21/0.33n"]
    assert model.model_spec["Vmeas"].values() == (1.65, 1.5, 1.8)
    assert model.vmeas.value == 1.65
    assert model.rising[1].fixture["V_fixture_min"].value == 3.0
    assert model.rising[1].fixture["V_fixture_max"].value == 3.6
    assert "V_fixture_min" not in model.rising[0].fixture
    assert column(model.rising[1], "max") == [1.79, 2.9, 3.6]
    assert result.components[0].package["R_pkg"].values() == (0.0, 0.0, 0.0)
    assert parse_text(write_text(result)) == result


def test_merge_puts_c_comp_in_value_order_whatever_the_corner_order():
    result = merge(*corners())

    # fast: ss is the largest and ff the smallest; slow: corner order and value order agree
    assert result.model("fast").c_comp.values() == (1.5e-12, 1.2e-12, 1.9e-12)
    assert result.model("slow").c_comp.values() == (1.6e-12, 1.55e-12, 1.7e-12)


def test_merge_on_different_grids_uses_the_union_with_na():
    typ, low, high = corners()
    rows = low.model("fast").tables["Pulldown"].rows
    rows.insert(2, Row(Number(1.5, "1.5"), Number(0.02, "20.0m"), Number(None, "NA"), Number(None, "NA")))
    table = merge(typ, low, high).model("fast").tables["Pulldown"]
    assert column(table, "x") == [-3.3, 0.0, 1.5, 3.3, 6.6]
    assert column(table, "typ")[2] is None and column(table, "max")[2] is None
    assert column(table, "min")[2] == 0.02


def test_merge_refuses_na_in_an_end_row():
    typ, low, high = corners()
    low.model("fast").tables["Pulldown"].rows.pop()
    with pytest.raises(IbisEditError, match="NA in its last row"):
        merge(typ, low, high)
    typ, low, high = corners()
    high.model("fast").tables["Pulldown"].rows.pop(0)
    with pytest.raises(IbisEditError, match="NA in its first row"):
        merge(typ, low, high)


def grid(points):
    return [Row(Number.of(x), Number.of(1.0), Number(None, "NA"), Number(None, "NA")) for x in points]


def test_merge_refuses_a_union_over_the_row_limit():
    # three grids with the same ends and 32 or 33 points of their own between them
    ends = [0.0, 100.0]
    inner = [[x + shift for x in range(1, 100, 3)] for shift in (0, 1, 2)]
    under = [grid(sorted(ends + points[:32])) for points in inner]
    assert len(merge_rows(under, 100, "case")) == 98
    over = [grid(sorted(ends + points)) for points in inner]
    with pytest.raises(IbisEditError, match="101 rows, over the limit of 100"):
        merge_rows(over, 100, "case")


def test_merge_refuses_files_that_are_not_single_corner():
    typ, low, high = corners()
    low.model("fast").tables["Pullup"].rows[0].max = Number(1.0, "1.0")
    with pytest.raises(IbisEditError, match="not a single-corner file"):
        merge(typ, low, high)


def test_merge_refuses_files_with_other_models():
    typ, low, high = corners()
    high.models.pop()
    with pytest.raises(IbisEditError, match="different models"):
        merge(typ, low, high)


def test_merge_refuses_a_fixture_that_differs():
    typ, low, high = corners()
    high.model("fast").rising[0].fixture["R_fixture"] = Number(25.0, "25")
    with pytest.raises(IbisEditError, match="R_fixture"):
        merge(typ, low, high)


# Scale
def test_scale_repairs_a_table_written_in_milliamperes():
    source = parse_file(CASES / "corners" / "tt.ibs")
    table = source.model("fast").tables["Pullup"]
    for row in table.rows:
        row.typ = Number(row.typ.value * 1e3, row.typ.text.replace("m", ""))
    result = scale(source, "fast", "Pullup", "typ", factor="1e-3")
    assert column(result.model("fast").tables["Pullup"], "typ") == [0.075, 0.0, -0.045, -0.05]
    assert column(result.model("fast").tables["Pullup"], "min") == [None] * 4
    assert column(source.model("fast").tables["Pullup"], "typ") == [75.0, 0.0, -45.0, -50.0]


def test_scale_letter_rewrites_the_text_and_keeps_the_values():
    source = parse_file(EVERY)
    result = scale(source, "strong", "pulldown", "max", letter="u")
    before = source.model("strong").tables["Pulldown"]
    after = result.model("strong").tables["Pulldown"]
    assert column(after, "max") == column(before, "max")
    assert [row.max.text for row in after.rows][:3] == ["-103300u", "0u", "44800u"]
    assert after.rows[2].remark == "| near Vmeas"
    assert parse_text(write_text(result)) == result


def test_scale_reaches_waveforms_and_their_time_column():
    result = scale(parse_file(EVERY), "strong", "Rising Waveform", "time", factor="1e3", index=1)
    assert column(result.model("strong").rising[1], "x") == [0.0, 4e-7, 1.6e-6]


@pytest.mark.parametrize("arguments, found", [
    (dict(table="Pullup", column="typ", factor="x"), "not a number"),
    (dict(table="Pullup", column="typ"), "either a factor or a scale letter"),
    (dict(table="Pullup", column="typ", factor="2", letter="m"), "either a factor or a scale letter"),
    (dict(table="Pullup", column="typ", letter="q"), "not an IBIS scale letter"),
    (dict(table="Pullup", column="mean", factor="2"), "column 'mean'"),
    (dict(table="Driver Schedule", column="typ", factor="2"), "no table \\[Driver Schedule\\]"),
    (dict(table="Falling Waveform", column="typ", factor="2", index=1), "so there is no number 1"),
])
def test_scale_refuses_bad_requests(arguments, found):
    with pytest.raises(IbisEditError, match=found):
        scale(parse_file(EVERY), "strong", **arguments)


# Header
def test_header_edit_sets_one_line_and_text_keywords():
    source = parse_file(EVERY)
    result = set_header(source, {"file rev": "2.0", "Notes": "First line.\nSecond line.", "Date": "none"})
    assert result.header["File Rev"] == "2.0"
    assert result.header["Notes"] == ["First line.", "Second line."]
    assert source.header["File Rev"] == "1.2"
    assert parse_text(write_text(result)) == result


def test_header_edit_puts_a_new_ibis_ver_first():
    source = parse_file(CASES / "corners" / "tt.ibs")
    del source.header["IBIS Ver"]
    text = write_text(set_header(source, {"IBIS Ver": "5.1", "Copyright": "none"}))
    lines = [line for line in text.splitlines() if line.startswith("[")]
    assert lines[0].startswith("[IBIS Ver]")
    copyright = next(i for i, line in enumerate(lines) if line.startswith("[Copyright]"))
    assert copyright < next(i for i, line in enumerate(lines) if line.startswith("[Component]"))


@pytest.mark.parametrize("values, found", [
    ({"Pin": "x"}, "not a header keyword"),
    ({"File Rev": "1\n2"}, "takes one line"),
    ({"Notes": 3}, "must be text"),
])
def test_header_edit_refuses_bad_values(values, found):
    with pytest.raises(IbisEditError, match=found):
        set_header(parse_file(EVERY), values)


# |IQ summary
def with_summary():
    source = parse_file(EVERY)
    source.notes["Disclaimer"] = Note(("|IQ level 1", "|IQ rules not run", "| a comment of the file's own"))
    return source


@pytest.mark.parametrize("edit", [
    lambda f: subset(f, ["strong", "weak"]),
    lambda f: scale(f, "strong", "Pullup", "typ", factor="1"),
], ids=["subset", "scale"])
def test_edits_that_change_model_data_drop_the_summary(edit):
    result = edit(with_summary())
    assert result.notes["Disclaimer"].comments == ("| a comment of the file's own",)


def test_header_edit_keeps_the_summary():
    result = set_header(with_summary(), {"File Rev": "2"})
    assert result.notes["Disclaimer"].comments[0] == "|IQ level 1"


def test_merge_drops_the_summary_of_the_typ_file():
    typ, low, high = corners()
    typ.notes["Component"] = Note(("|IQ level 1",))
    assert "Component" not in merge(typ, low, high).notes
