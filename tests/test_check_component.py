import copy
from pathlib import Path

import pytest

from ubis_ledger.check.checker import check_text
from ubis_ledger.check.component import component_results, rule_diff_pin, rule_package, rule_pins, \
    selector_results
from ubis_ledger.check.items import EXCEPTION, FAIL, NA, PASS
from ubis_ledger.check.limits import limit
from ubis_ledger.ibis import IbisError, parse_text
from ubis_ledger.ibis.edits import subset
from ubis_ledger.ibis.errors import IbisEditError
from ubis_ledger.ibis.model import ModelSelector, Note, Pin, RawBlock, Triple
from ubis_ledger.ibis.numbers import Number

CASES = Path(__file__).parent / "cases" / "check"
PAD = CASES / "pad.ibs"
FIXTURES = Path(__file__).parent / "fixtures" / "ibis"

# Just past a limit, as a share of it
NUDGE = 1e-6


def pad_file():
    return parse_text(PAD.read_text(), str(PAD))


def with_package(values, notes=None):
    """The hand-written pad with [Package] set from {name: (typ, min, max)}, None for NA."""
    ibis = pad_file()
    component = ibis.components[0]
    component.package = {name: Triple(*(Number.of(v, 12) for v in triple)) for name, triple in values.items()}
    if notes is not None:
        ibis.header["Notes"] = notes
    return ibis, component


def by_number(results):
    return {result.item.item: result for result in results}


PACKAGE = {"R_pkg": (0.2, 0.1, 0.3), "L_pkg": (2e-9, 1e-9, 3e-9), "C_pkg": (1e-12, 0.5e-12, 1.5e-12)}
ZERO = {name: (0.0, None, None) for name in PACKAGE}


# Package
def test_package_with_typ_min_max_within_limits_passes():
    found = by_number(rule_package(*with_package(PACKAGE)))
    assert found["3.1.1"].status == PASS and found["3.1.2"].status == PASS


@pytest.mark.parametrize("name, key", [("R_pkg", "r_high"), ("L_pkg", "l_high"), ("C_pkg", "c_high")])
def test_package_value_just_past_its_limit_fails(name, key):
    high = limit("package", key)
    inside = dict(PACKAGE, **{name: (high * (1 - NUDGE), high * (1 - 2 * NUDGE), high * (1 - NUDGE))})
    outside = dict(PACKAGE, **{name: (high * (1 + NUDGE), high * (1 - NUDGE), high * (1 + 2 * NUDGE))})
    assert by_number(rule_package(*with_package(inside)))["3.1.2"].status == PASS
    result = by_number(rule_package(*with_package(outside)))["3.1.2"]
    assert result.status == FAIL and f"{name} typ" in result.reason


def test_package_value_below_zero_fails():
    values = dict(PACKAGE, R_pkg=(-0.1, -0.2, 0.3))
    result = by_number(rule_package(*with_package(values)))["3.1.2"]
    assert result.status == FAIL and "below 0" in result.reason


@pytest.mark.parametrize("values, status", [((1e-9, 0.5e-9, 2e-9), PASS), ((1e-9, 2e-9, 0.5e-9), FAIL)])
def test_package_order_in_both_orders(values, status):
    assert by_number(rule_package(*with_package(dict(PACKAGE, L_pkg=values))))["3.1.2"].status == status


def test_package_without_min_and_max_fails_item_3_1_1():
    values = dict(PACKAGE, C_pkg=(1e-12, None, None))
    found = by_number(rule_package(*with_package(values)))
    assert found["3.1.1"].status == FAIL and "C_pkg min and C_pkg max NA" in found["3.1.1"].reason
    assert found["3.1.2"].status == PASS


def test_die_level_package_of_zero_passes_when_notes_say_so():
    found = by_number(rule_package(*with_package(ZERO, ["Die-level model: no package is modelled."])))
    assert found["3.1.1"].status == PASS and found["3.1.2"].status == PASS


def test_die_level_package_said_in_the_package_comments_passes():
    ibis, component = with_package(ZERO)
    component.notes["Package"] = Note(("| Bare die, RLC set to 0",))
    assert {r.status for r in rule_package(ibis, component)} == {PASS}


def test_package_of_zero_without_the_die_level_note_fails():
    found = by_number(rule_package(*with_package(ZERO, ["Made-up numbers."])))
    assert found["3.1.1"].status == FAIL and found["3.1.2"].status == FAIL
    assert "die level" in found["3.1.2"].reason


def test_die_level_note_does_not_excuse_a_package_of_values():
    values = dict(PACKAGE, R_pkg=(0.2, None, None))
    found = by_number(rule_package(*with_package(values, ["Die-level model."])))
    assert found["3.1.1"].status == FAIL


@pytest.mark.parametrize("missing", ["R_pkg", "L_pkg", "C_pkg"])
def test_package_missing_a_parameter_fails(missing):
    values = {name: triple for name, triple in PACKAGE.items() if name != missing}
    found = by_number(rule_package(*with_package(values)))
    assert found["3.1.1"].status == FAIL and missing in found["3.1.1"].reason
    assert found["3.1.2"].status == FAIL


def test_package_with_typ_na_fails():
    values = dict(PACKAGE, R_pkg=(None, 0.1, 0.3))
    assert {r.status for r in rule_package(*with_package(values))} == {FAIL}


# Pins
def test_pins_of_the_pad_pass():
    ibis = pad_file()
    assert rule_pins(ibis, ibis.components[0]).status == PASS


def test_pin_listed_twice_fails():
    ibis = pad_file()
    ibis.components[0].pins.append(Pin("A1", "PAD2", "pad"))
    result = rule_pins(ibis, ibis.components[0])
    assert result.status == FAIL and "A1 listed more than once" in result.reason


def test_pin_naming_no_model_fails():
    ibis = pad_file()
    ibis.components[0].pins.append(Pin("A4", "OUT", "gone"))
    result = rule_pins(ibis, ibis.components[0])
    assert result.status == FAIL and "A4 names gone" in result.reason


def test_pin_naming_no_model_is_refused_by_the_parser():
    text = PAD.read_text().replace("A1     PAD          pad", "A1     PAD          gone")
    with pytest.raises(IbisError, match="gone"):
        parse_text(text)
    check = check_text(text)
    assert check.overall()[0] == "FAIL"


def test_component_without_pins_fails():
    ibis = pad_file()
    ibis.components[0].pins = []
    assert rule_pins(ibis, ibis.components[0]).status == FAIL


# Diff Pin
def diff_block(*rows, comments=()):
    return RawBlock(["[Diff Pin]  inv_pin  vdiff  tdelay_typ  tdelay_min  tdelay_max", *rows], tuple(comments))


def pad_pair(second_model="pad"):
    """The pad with a second signal pin A4 on second_model and a [Diff Pin] block to be added."""
    ibis = pad_file()
    if second_model != "pad":
        other = copy.deepcopy(ibis.models[0])
        other.name = second_model
        ibis.models.append(other)
    ibis.components[0].pins.append(Pin("A4", "PAD_N", second_model))
    return ibis, ibis.components[0]


def test_diff_pin_absent_is_na():
    ibis = pad_file()
    assert rule_diff_pin(ibis, ibis.components[0]).status == NA


def test_diff_pin_on_one_model_passes():
    ibis, component = pad_pair()
    component.raw_blocks.append(diff_block("A1  A4  0.1V  NA  NA  NA"))
    assert rule_diff_pin(ibis, component).status == PASS


@pytest.mark.parametrize("row", ["A1  A4  0.1V  NA  NA  NA", "A4  A1  0.1V  NA  NA  NA"])
def test_diff_pin_on_unmatched_models_fails_in_either_order(row):
    ibis, component = pad_pair("pad_n")
    component.raw_blocks.append(diff_block(row))
    result = rule_diff_pin(ibis, component)
    assert result.status == FAIL and "no comment or [Notes] says why" in result.reason


def test_diff_pin_on_unmatched_models_explained_by_a_remark_is_an_exception():
    ibis, component = pad_pair("pad_n")
    component.raw_blocks.append(diff_block("A1  A4  0.1V  NA  NA  NA  | the inverting side has its own trim"))
    result = rule_diff_pin(ibis, component)
    assert result.status == EXCEPTION and result.documented


def test_diff_pin_on_unmatched_models_explained_in_notes_is_an_exception():
    ibis, component = pad_pair("pad_n")
    ibis.header["Notes"] = ["pad and pad_n differ in their output trim."]
    component.raw_blocks.append(diff_block("A1  A4  0.1V  NA  NA  NA"))
    assert rule_diff_pin(ibis, component).status == EXCEPTION


@pytest.mark.parametrize("row, words", [("A1", "does not give a pin"), ("A1  A9  0.1V  NA  NA  NA", "A9"),
                                        ("A1  A2  0.1V  NA  NA  NA", "A2 is POWER")])
def test_diff_pin_garbled_or_unknown_rows_fail(row, words):
    ibis, component = pad_pair()
    component.raw_blocks.append(diff_block(row))
    result = rule_diff_pin(ibis, component)
    assert result.status == FAIL and words in result.reason


def test_diff_pin_without_a_pair_fails():
    ibis, component = pad_pair()
    component.raw_blocks.append(diff_block("| no pairs"))
    assert rule_diff_pin(ibis, component).status == FAIL


def test_diff_pin_rows_of_the_fixtures_read():
    for name in ("ansys-pyaedt-ddr4.ibs", "pybert-example-rx.ibs", "ansys-pyaedt-pcieg5-32gt.ibs"):
        ibis = parse_text((FIXTURES / name).read_text(), name)
        assert rule_diff_pin(ibis, ibis.components[0]).status == PASS, name


# Model Selector
def selector_file(*selectors):
    """The pad with a weaker copy of its model and the selectors given, the first on pin A1."""
    ibis = pad_file()
    weak = copy.deepcopy(ibis.models[0])
    weak.name = "pad_weak"
    ibis.models.append(weak)
    ibis.selectors = [ModelSelector(name, list(entries)) for name, entries in selectors]
    ibis.components[0].pins[0].model = selectors[0][0]
    return ibis


STRONG_WEAK = [("pad", "strong drive, fast edge"), ("pad_weak", "weak drive")]


def selector_statuses(ibis):
    return {r.item.item: r for r in component_results(ibis) if r.rule == "selector"}


def test_selector_with_descriptions_and_a_default_passes():
    found = selector_statuses(selector_file(("sel", STRONG_WEAK)))
    assert found["4.1"].status == PASS and found["4.2"].status == PASS


@pytest.mark.parametrize("entries, words", [
    ([("pad", ""), ("pad_weak", "weak drive")], "no description for pad"),
    ([("pad", "pad"), ("pad_weak", "weak drive")], "by the model's own name"),
    ([("pad", "drive"), ("pad_weak", "drive")], "the description 'drive'"),
    ([("pad", "strong"), ("pad", "strong again")], "lists pad more than once"),
])
def test_selector_descriptions_that_do_not_help_fail(entries, words):
    result = selector_statuses(selector_file(("sel", entries)))["4.1"]
    assert result.status == FAIL and words in result.reason


def test_selector_whose_default_names_a_removed_model_fails():
    ibis = selector_file(("sel", [("gone", "strong drive"), ("pad_weak", "weak drive")]))
    found = selector_statuses(ibis)
    assert found["4.2"].status == FAIL and "defaults to gone" in found["4.2"].reason
    assert found["4.1"].status == FAIL


def test_selector_whose_default_names_a_removed_model_is_refused_by_parser_and_subset():
    ibis = selector_file(("sel", STRONG_WEAK))
    from ubis_ledger.ibis import write_text
    text = write_text(ibis)
    with pytest.raises(IbisEditError, match="pad"):
        subset(ibis, ["pad_weak"], {})
    with pytest.raises(IbisError, match="gone"):
        parse_text(text.replace("\npad ", "\ngone ", 1))


@pytest.mark.parametrize("first, second", [("pad", "pad_weak"), ("pad_weak", "pad")])
def test_selectors_over_the_same_models_with_other_defaults_fail_in_either_order(first, second):
    entries = {"pad": ("pad", "strong drive"), "pad_weak": ("pad_weak", "weak drive")}
    ibis = selector_file(("one", [entries[first], entries[second]]), ("two", [entries[second], entries[first]]))
    ibis.components[0].pins[2].model = "two"
    result = selector_statuses(ibis)["4.2"]
    assert result.status == FAIL and "choose among the same models" in result.reason


def test_selectors_over_the_same_models_with_one_default_pass():
    ibis = selector_file(("one", STRONG_WEAK), ("two", STRONG_WEAK))
    ibis.components[0].pins[2].model = "two"
    assert selector_statuses(ibis)["4.2"].status == PASS


def test_selector_no_pin_names_is_judged_in_the_header():
    ibis = selector_file(("sel", STRONG_WEAK), ("spare", [("pad", "")]))
    results = [r for r in component_results(ibis) if r.rule == "selector"]
    assert {(r.scope, r.item.item, r.status) for r in results} >= {("header", "4.1", FAIL)}


def test_component_without_selector_is_na():
    found = selector_statuses(pad_file())
    assert found["4.1"].status == NA and found["4.2"].status == NA


def test_empty_selector_fails():
    found = {r.item.item: r.status for r in selector_results(pad_file(), [ModelSelector("sel", [])], "header")}
    assert found == {"4.1": FAIL, "4.2": FAIL}


def test_file_without_component_fails_the_component_items():
    ibis = pad_file()
    ibis.components = []
    found = {(r.rule, r.status) for r in component_results(ibis)}
    assert ("package", FAIL) in found and ("pins", FAIL) in found
