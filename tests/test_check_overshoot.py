from pathlib import Path

import pytest

from ubis_ledger.check.checker import check_text
from ubis_ledger.check.items import EXCEPTION, FAIL, NA, PASS
from ubis_ledger.check.overshoot import documented_absence, rule_overshoot
from ubis_ledger.ibis import parse_text
from ubis_ledger.ibis.model import Note, Triple
from ubis_ledger.ibis.numbers import Number

PAD = Path(__file__).parent / "cases" / "check" / "pad.ibs"
ABSENT = "S_overshoot and D_overshoot are not given in [Model Spec], because they are not extracted yet."

# On [Voltage Range] 3.3, 3.0, 3.6 V: static limits 0.3 V past each rail, and
# dynamic ones 0.6 V past, for up to 2 ns.
STATIC = {"S_overshoot_high": (3.6, 3.3, 3.9), "S_overshoot_low": (-0.3, -0.3, -0.3)}
DYNAMIC = {"D_overshoot_high": (3.9, 3.6, 4.2), "D_overshoot_low": (-0.6, -0.6, -0.6),
           "D_overshoot_time": (2e-9, 2e-9, 2e-9)}


def pad_model(spec=None, notes=None, model_type=None):
    ibis = parse_text(PAD.read_text(), str(PAD))
    model = ibis.models[0]
    model.model_spec = {name: Triple(*(Number.of(v, 12) for v in values)) for name, values in (spec or {}).items()}
    if notes is not None:
        ibis.header["Notes"] = notes
    if model_type is not None:
        model.model_type = model_type
    return ibis, model


def statuses(results):
    return {result.item.item: result for result in results}


def test_complete_limits_that_track_pass():
    found = statuses(rule_overshoot(*pad_model(STATIC | DYNAMIC)))
    assert {number: r.status for number, r in found.items()} == dict.fromkeys(("5.2.5", "5.2.6", "5.2.7", "5.2.8"),
                                                                               PASS)


def test_documented_absence_is_an_exception_and_gives_2x():
    found = statuses(rule_overshoot(*pad_model(notes=[ABSENT])))
    assert all(r.status == EXCEPTION and r.documented for r in found.values())


def test_undocumented_absence_fails():
    found = statuses(rule_overshoot(*pad_model(notes=["Made-up numbers."])))
    assert {r.status for r in found.values()} == {FAIL}
    assert "does not say why" in found["5.2.5"].reason


def test_absence_said_in_the_model_comments_is_documented():
    ibis, model = pad_model(notes=["Made-up numbers."])
    model.notes["Model Spec"] = Note(("| S_overshoot_high and S_overshoot_low are not available.",))
    assert documented_absence(ibis, model) == {"S": True, "D": False}


def test_a_sentence_that_names_overshoot_without_saying_it_is_absent_documents_nothing():
    ibis, model = pad_model(notes=["S_overshoot and D_overshoot follow the data sheet."])
    assert documented_absence(ibis, model) == {"S": False, "D": False}


@pytest.mark.parametrize("high, status", [((3.6, 3.3, 3.9), PASS), ((3.6, 3.9, 3.3), FAIL)])
def test_s_overshoot_given_in_both_orders(high, status):
    found = statuses(rule_overshoot(*pad_model(dict(STATIC, S_overshoot_high=high) | DYNAMIC)))
    assert found["5.2.5"].status == PASS
    assert found["5.2.6"].status == status


def test_s_overshoot_high_just_at_the_column_supply_fails():
    found = statuses(rule_overshoot(*pad_model(dict(STATIC, S_overshoot_high=(3.6, 3.3, 3.6)) | DYNAMIC)))
    assert found["5.2.6"].status == FAIL and "max 3.6 V is not above" in found["5.2.6"].reason


def test_s_overshoot_low_at_ground_fails():
    found = statuses(rule_overshoot(*pad_model(dict(STATIC, S_overshoot_low=(-0.3, 0.0, -0.3)) | DYNAMIC)))
    assert found["5.2.6"].status == FAIL and "S_overshoot_low min" in found["5.2.6"].reason


def test_s_overshoot_na_min_and_max_take_typ():
    found = statuses(rule_overshoot(*pad_model(dict(STATIC, S_overshoot_high=(3.9, None, None)) | DYNAMIC)))
    assert found["5.2.6"].status == PASS
    found = statuses(rule_overshoot(*pad_model(dict(STATIC, S_overshoot_high=(3.5, None, None)) | DYNAMIC)))
    assert found["5.2.6"].status == FAIL


def test_only_one_s_overshoot_fails_even_when_absence_is_documented():
    found = statuses(rule_overshoot(*pad_model({"S_overshoot_high": (3.6, 3.3, 3.9)} | DYNAMIC, notes=[ABSENT])))
    assert found["5.2.5"].status == FAIL and "without S_overshoot_low" in found["5.2.5"].reason


@pytest.mark.parametrize("missing", ["D_overshoot_high", "D_overshoot_low", "D_overshoot_time"])
def test_d_overshoot_missing_a_part_fails(missing):
    spec = STATIC | {name: values for name, values in DYNAMIC.items() if name != missing}
    found = statuses(rule_overshoot(*pad_model(spec)))
    assert found["5.2.7"].status == FAIL and missing in found["5.2.7"].reason


@pytest.mark.parametrize("change, words", [
    ({"D_overshoot_high": (3.5, 3.2, 3.8)}, "D_overshoot_high typ is below S_overshoot_high"),
    ({"D_overshoot_low": (-0.2, -0.6, -0.6)}, "D_overshoot_low typ is above S_overshoot_low"),
    ({"D_overshoot_time": (0.0, 2e-9, 2e-9)}, "D_overshoot_time typ 0 s is not above 0"),
    ({"D_overshoot_high": (3.9, 4.2, 3.6)}, "move against Vcc"),
])
def test_d_overshoot_that_does_not_track_fails(change, words):
    found = statuses(rule_overshoot(*pad_model(STATIC | DYNAMIC | change)))
    assert found["5.2.8"].status == FAIL and words in found["5.2.8"].reason


def test_output_model_is_na():
    found = statuses(rule_overshoot(*pad_model(model_type="Output")))
    assert {r.status for r in found.values()} == {NA}


def test_documented_absence_in_a_file_gives_exceptions_there():
    text = PAD.read_text().replace("Made-up numbers in the shape of a 3.3 V push-pull pad.", ABSENT)
    overshoot = [r for r in check_text(text, "pad.ibs").results if r.rule == "overshoot"]
    assert len(overshoot) == 4 and {r.status for r in overshoot} == {EXCEPTION}


def test_garbled_overshoot_line_fails_the_file():
    text = PAD.read_text().replace("[Ramp]", "[Model Spec]\nS_overshoot_high  3.6  3.3  four\n\n[Ramp]")
    check = check_text(text, "pad.ibs")
    assert check.overall()[0] == "FAIL"
    assert [r.status for r in check.results if r.rule == "parse"] == [FAIL]
