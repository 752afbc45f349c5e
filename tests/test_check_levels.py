import pytest

from ubis_ledger.check.items import EXCEPTION, FAIL, ITEMS, NA, PASS, RULE_ITEMS, Item, Result, combined_status, \
    level_of, sheet_items

MODEL = sheet_items("model")
HEADER_PASS = [Result("parse", PASS, "read"), Result("format", PASS, "clean")]


def every_model_rule(status, column=None):
    items = [item for item in MODEL if item.implemented and item.sheet == "model"]
    return [Result(item.rule, status, "case", "model m", column,
                   number=item.item if len(RULE_ITEMS[item.rule]) > 1 else None) for item in items]


def implemented_everywhere():
    """Every listed item, with the checks above level 1 all standing on the order rule."""
    return [Item(i.item, i.level, i.sheet, i.description, i.source, i.rule if i.level == 1 else "order")
            for i in ITEMS]


def passing_results(status=PASS, rules=None, documented=False):
    """A result of every implemented item of ITEMS, PASS, or status for the rules named."""
    results = []
    for item in ITEMS:
        if not item.implemented:
            continue
        scope = {"header": "header", "component": "component c", "model": "model m"}[item.sheet]
        chosen = status if rules is None or item.rule in rules else PASS
        number = item.item if len(RULE_ITEMS[item.rule]) > 1 else None
        results.append(Result(item.rule, chosen, "case", scope, documented=documented, number=number))
    return results


def test_every_level_two_item_passing_reaches_level_two_and_no_further():
    level, not_run = level_of(ITEMS, passing_results())
    assert level == "2"
    assert {item.level for item in not_run} == {3}


def test_level_one_when_one_level_two_item_is_not_implemented():
    items = [Item(i.item, i.level, i.sheet, i.description, i.source, None if i.item == "3.3.1" else i.rule)
             for i in ITEMS]
    level, not_run = level_of(items, passing_results())
    assert level == "1"
    assert [item.item for item in not_run] == ["3.3.1"]


@pytest.mark.parametrize("documented, level", [(True, "2X"), (False, "1")])
def test_overshoot_exception_gives_2x_only_when_documented(documented, level):
    results = passing_results(EXCEPTION, {"overshoot"}, documented)
    assert level_of(ITEMS, results)[0] == level


@pytest.mark.parametrize("header", [
    [Result("parse", FAIL, "refused"), Result("format", PASS, "clean")],
    [Result("format", PASS, "clean"), Result("parse", FAIL, "refused")],
])
def test_fail_when_no_level_passes_in_either_order(header):
    assert level_of(MODEL, header + every_model_rule(PASS))[0] == "FAIL"


@pytest.mark.parametrize("results, level", [
    ([Result("order", PASS, "a", "model m"), Result("order", FAIL, "b", "model m")], "1"),
    ([Result("order", FAIL, "b", "model m"), Result("order", PASS, "a", "model m")], "1"),
])
def test_unequal_results_of_one_rule_in_both_orders(results, level):
    items = implemented_everywhere()
    assert level_of(items, HEADER_PASS + results)[0] == level


def test_every_item_implemented_and_passing_reaches_level_four():
    items = implemented_everywhere()
    assert level_of(items, HEADER_PASS + [Result("order", PASS, "a", "model m")])[0] == "4"


def test_documented_exception_gives_the_x_suffix():
    items = implemented_everywhere()
    results = HEADER_PASS + [Result("order", EXCEPTION, "dip", "model m", "min", documented=True)]
    assert level_of(items, results)[0] == "4X"


def test_undocumented_exception_is_a_fail():
    items = implemented_everywhere()
    results = HEADER_PASS + [Result("order", EXCEPTION, "dip", "model m", "min")]
    assert level_of(items, results)[0] == "1"


def test_exception_in_a_level_not_reached_adds_no_suffix():
    items = [Item("a", 1, "header", "", "", "parse"), Item("b", 2, "model", "", "", "order"),
             Item("c", 3, "model", "", "", "monotonic")]
    results = [Result("parse", PASS, ""), Result("order", FAIL, "", "model m"),
               Result("monotonic", EXCEPTION, "", "model m", documented=True)]
    assert level_of(items, results)[0] == "1"


def test_a_rule_without_a_result_could_not_run():
    items = [Item("a", 1, "header", "", "", "parse"), Item("b", 2, "model", "", "", "order")]
    assert level_of(items, [Result("parse", PASS, "")])[0] == "1"


def test_na_counts_as_passing():
    items = [Item("a", 1, "header", "", "", "parse"), Item("b", 2, "model", "", "", "order")]
    assert level_of(items, [Result("parse", PASS, ""), Result("order", NA, "", "model m")])[0] == "2"


@pytest.mark.parametrize("column, level", [("typ", "2"), ("min", "1"), (None, "1")])
def test_a_column_level_counts_that_column_and_the_whole_model(column, level):
    items = [Item("a", 1, "header", "", "", "parse"), Item("b", 2, "model", "", "", "monotonic")]
    results = [Result("parse", PASS, ""), Result("monotonic", PASS, "", "model m", "typ"),
               Result("monotonic", FAIL, "", "model m", "min")]
    assert level_of(items, results, column)[0] == level


@pytest.mark.parametrize("statuses, expected", [
    ([PASS, FAIL], FAIL), ([FAIL, PASS], FAIL), ([NA, PASS], PASS), ([PASS, NA], PASS), ([NA, NA], NA),
    ([], FAIL),
])
def test_combined_status(statuses, expected):
    assert combined_status([Result("order", s, "") for s in statuses]) == expected


def test_result_refuses_an_unknown_status_rule_or_column():
    with pytest.raises(ValueError):
        Result("order", "OK", "")
    with pytest.raises(ValueError):
        Result("nokit", PASS, "")
    with pytest.raises(ValueError):
        Result("order", PASS, "", column="fast")


def test_the_checklist_items_of_levels_one_and_two_are_all_listed():
    listed = {item.item for item in ITEMS}
    assert {"2.1", "3.1.1", "3.1.2", "3.2.1", "3.3.1", "4.1", "4.2", "5.1.1", "5.1.2", "5.1.3", "5.1.4", "5.2.5",
            "5.2.6", "5.2.7", "5.2.8", "5.3.14", "5.4.2"} <= listed
    assert {item.level for item in ITEMS if item.item in ("5.2.5", "5.2.8", "5.3.14", "5.4.2")} == {2}


def test_documented_dip_of_a_file_carries_the_x_suffix():
    from pathlib import Path

    from ubis_ledger.check.checker import check_text
    path = Path(__file__).parent / "cases" / "check" / "dip.ibs"
    check = check_text(path.read_text(), str(path))
    assert {r.status for r in check.results if r.rule == "monotonic"} == {EXCEPTION}
    others = [r for r in check.results if r.rule != "monotonic"]
    passing = [Result(r.rule, PASS, r.reason, r.scope, r.column, number=r.number) for r in others]
    monotonic = [r for r in check.results if r.rule == "monotonic"]
    items = [Item(i.item, i.level, i.sheet, i.description, i.source, i.rule or "order") for i in ITEMS]
    assert level_of(items, passing + monotonic)[0] == "4X"
