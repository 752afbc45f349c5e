from pathlib import Path

import pytest

from ubis_ledger.ibis import (Component, IbisFile, IbisParseError, IbisWriteError, IVTable, Model, ModelSelector,
                              Number, Pin, Ramp, Row, Triple, Waveform, parse_file, parse_text, raw_keywords,
                              write_text)

CASE = Path(__file__).parent / "cases" / "ibis" / "single_corner.ibs"


def triple(typ, low=None, high=None):
    return Triple(Number.of(typ), Number.of(low), Number.of(high))


def rows(count, scale=1.0):
    return [Row(Number.of(index * 0.1), Number.of(index * scale), Number.of(index * scale * 0.8),
                Number.of(index * scale * 1.2)) for index in range(count)]


def built_file():
    model = Model(
        "dm110_fast", "I/O", polarity="Non-Inverting", enable="Active-Low", vmeas=Number.of(1.65),
        c_comp=triple(1.567e-12),
        temperature_range=triple(25.0), voltage_range=triple(3.3),
        references={"Pullup Reference": triple(3.3), "POWER Clamp Reference": triple(3.3)},
        tables={name: IVTable(rows(5, scale)) for name, scale in
                (("Pulldown", 0.01), ("Pullup", -0.01), ("GND Clamp", -0.02), ("POWER Clamp", 0.02))},
        ramp=Ramp(["1.98/0.412n", "NA", "NA"], ["1.97/0.387n", "NA", "NA"], Number.of(50.0)),
        rising=[Waveform({"R_fixture": Number.of(50.0), "V_fixture": Number.of(v)}, rows(8)) for v in (0.0, 3.3)],
        falling=[Waveform({"R_fixture": Number.of(50.0), "V_fixture": Number.of(v)}, rows(8)) for v in (0.0, 3.3)],
        model_spec={"Vmeas": triple(1.65)},
    )
    return IbisFile(
        header={"IBIS Ver": "5.1", "Comment Char": "|_char", "File Name": "built.ibs",
                "Notes": ["Typical corner only.", "", "| kept as a note line"]},
        components=[Component("sky130_fd_io__top_gpiov2", "SkyWater",
                              {"R_pkg": triple(0.2), "C_pkg": Triple(Number.of(5e-13), Number.of(None),
                                                                     Number(1e-12, "1.0pF"))},
                              [Pin("PAD", "PAD", "gpiov2_pad")])],
        selectors=[ModelSelector("gpiov2_pad", [("dm110_fast", "strong push-pull, fast slew")])],
        models=[model],
        raw_blocks=[["[Receiver Thresholds]", "Vth = 1.65", "", "Vinh_ac = 2.0"]],
    )


def test_case_file_round_trip():
    text = CASE.read_text()
    ibis = parse_file(CASE)
    assert write_text(ibis) == text
    assert parse_text(write_text(ibis)) == ibis


def test_case_file_content():
    ibis = parse_file(CASE)
    assert ibis.header["IBIS Ver"] == "5.1"
    assert len(ibis.header["Notes"]) == 2
    assert ibis.components[0].pins == [Pin("PAD", "PAD", "gpiov2_pad")]
    assert ibis.selectors[0].entries == [("dm110_fast", "strong push-pull, fast slew")]

    model = ibis.model("dm110_fast")
    assert model.model_type == "I/O"
    assert model.c_comp.values() == (1.567e-12, None, None)
    assert list(model.tables) == ["Pulldown", "Pullup", "GND Clamp", "POWER Clamp"]
    assert model.tables["Pulldown"].rows[3] == Row(*(Number.of(v) for v in (1.65, 0.0365907, 0.026331, 0.0448102)))
    assert model.ramp.dv_dt_r == ["1.98/0.412n", "1.75/0.58n", "2.21/0.33n"]
    assert [w.fixture["V_fixture"].value for w in model.rising + model.falling] == [0.0, 3.3, 0.0, 3.3]
    assert model.model_spec["Vmeas"] == Triple(Number(1.65, "1.65"), Number(None, "NA"), Number(None, "NA"))
    assert ibis.raw_blocks == []


def test_built_file_round_trip():
    ibis = built_file()
    text = write_text(ibis)
    assert parse_text(text) == ibis
    assert write_text(parse_text(text)) == text
    assert raw_keywords(parse_text(text)) == ["Receiver Thresholds"]


def test_unknown_keywords_are_kept():
    text = CASE.read_text().replace("[Ramp]", "[Driver Schedule]\n| no rows\n\n[Ramp]")
    ibis = parse_text(text)
    assert raw_keywords(ibis) == ["Driver Schedule"]
    assert ibis.raw_blocks == [["[Driver Schedule]", "| no rows"]]


def replace_line(old, new):
    def edit(text):
        assert old in text
        return text.replace(old, new, 1), text[:text.index(old)].count("\n") + 1
    return edit


def drop_end(text):
    return text.replace("[End]\n", ""), text.count("\n") - 1


@pytest.mark.parametrize("edit, found", [
    (replace_line("R_load = 50", "R_load =\t50"), "tab"),
    (replace_line("[File Rev]      0.1", "[File Rev]      0.1".ljust(81, "x")), "81 characters"),
    (replace_line("-4.20117e-02", "-4.2.0117e-02"), "'-4.2.0117e-02' is not a number"),
    (replace_line("  -1.03311e-01\n", "\n"), "3 columns"),
    (drop_end, "without [End]"),
])
def test_errors_name_the_line(edit, found):
    text, number = edit(CASE.read_text())
    with pytest.raises(IbisParseError) as error:
        parse_text(text, "single_corner.ibs")
    assert f"single_corner.ibs line {number}:" in str(error.value)
    assert found in str(error.value)


@pytest.mark.parametrize("table_rows, waveform_rows", [(101, 10), (10, 1001)])
def test_row_limits(table_rows, waveform_rows):
    ibis = built_file()
    model = ibis.models[0]
    model.tables["Pulldown"] = IVTable(rows(table_rows))
    model.rising[0].rows = rows(waveform_rows)
    with pytest.raises(IbisWriteError, match="at most"):
        write_text(ibis)


def test_rows_at_the_limits_are_written():
    ibis = built_file()
    ibis.models[0].tables["Pulldown"] = IVTable(rows(100))
    ibis.models[0].rising[0].rows = rows(1000)
    assert parse_text(write_text(ibis)) == ibis
