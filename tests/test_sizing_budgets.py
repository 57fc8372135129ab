import pytest

from lazslope.sizing import budgets
from lazslope.sizing.budgets import BUDGETS, SizingError, judge, rank, worst

CORNERS = ("tt", "ss_res_bcs", "ff_res_bcs")


def passing():
    """Figures inside every target at every corner."""
    values = {"idd_ua": 1.5, "slope_mv_c": 1.5, "nonlin_pct": 0.4, "vddmin_v": 1.5, "line_pct_v": 0.5,
              "i1_na": 2.0}
    figures = {name: {corner: value for corner in CORNERS} for name, value in values.items()}
    figures["area_um2"] = {"estimate": 9000.0}
    return figures


@pytest.mark.parametrize("budget", BUDGETS, ids=lambda budget: budget.figure)
def test_a_figure_just_over_its_target_at_one_corner_is_missed(budget):
    figures = passing()
    corner = "estimate" if budget.figure == "area_um2" else "ss_res_bcs"
    step = 1.001 if budget.sense == "max" else 0.999
    figures[budget.figure][corner] = budget.target * step
    verdict = judge(figures)
    assert len(verdict.missed) == 1
    assert verdict.missed[0].startswith(f"{budget.figure} = ") and corner in verdict.missed[0]
    assert verdict.failed == ()


@pytest.mark.parametrize("budget", BUDGETS, ids=lambda budget: budget.figure)
def test_a_figure_just_inside_its_target_is_kept(budget):
    figures = passing()
    corner = "estimate" if budget.figure == "area_um2" else "ss_res_bcs"
    step = 0.999 if budget.sense == "max" else 1.001
    figures[budget.figure][corner] = budget.target * step
    verdict = judge(figures)
    assert verdict.missed == () and verdict.failed == ()


@pytest.mark.parametrize("budget", [budget for budget in BUDGETS if budget.limit is not None],
                         ids=lambda budget: budget.figure)
def test_a_figure_just_past_its_limit_fails_the_specification(budget):
    figures = passing()
    corner = "estimate" if budget.figure == "area_um2" else "ff_res_bcs"
    figures[budget.figure][corner] = budget.limit * (1.001 if budget.sense == "max" else 0.999)
    verdict = judge(figures)
    assert any(text.startswith(f"{budget.figure} = ") for text in verdict.failed)
    assert verdict.margin == pytest.approx(-0.001)
    assert rank([("only", verdict)]) == []


def test_a_corner_without_a_working_state_fails():
    figures = passing()
    figures["slope_mv_c"]["tt"] = None
    verdict = judge(figures)
    assert verdict.failed == ("slope_mv_c: no working state at tt",)
    assert verdict.margin is None


@pytest.mark.parametrize("order", [CORNERS, CORNERS[::-1]])
def test_the_worst_corner_is_the_same_in_both_orders(order):
    slopes = {"tt": 1.6, "ss_res_bcs": 1.45, "ff_res_bcs": 1.31}
    currents = {"tt": 1.2, "ss_res_bcs": 1.9, "ff_res_bcs": 1.4}
    assert worst({corner: slopes[corner] for corner in order}, "slope_mv_c") == (1.31, "ff_res_bcs")
    assert worst({corner: currents[corner] for corner in order}, "idd_ua") == (1.9, "ss_res_bcs")


def test_equal_values_keep_the_corner_that_sorts_first():
    assert worst({"tt": 1.5, "ff": 1.5}, "slope_mv_c") == (1.5, "ff")


@pytest.mark.parametrize("values, words", [
    ({}, "has no corner"),
    ({"tt": "1.5"}, "not a finite number"),
    ({"tt": float("nan")}, "not a finite number"),
])
def test_a_missing_or_garbled_figure_fails(values, words):
    with pytest.raises(SizingError, match=words):
        worst(values, "slope_mv_c")


def test_a_figure_left_out_fails():
    figures = passing()
    del figures["line_pct_v"]
    with pytest.raises(SizingError, match="line_pct_v is missing"):
        judge(figures)


def verdict_with(slope):
    figures = passing()
    figures["slope_mv_c"]["tt"] = slope
    return judge(figures)


@pytest.mark.parametrize("reverse", [False, True])
def test_unequal_margins_rank_the_same_in_both_orders(reverse):
    entries = [("narrow", verdict_with(1.35)), ("wide", verdict_with(1.7))]
    ranked = rank(entries[::-1] if reverse else entries)
    assert [name for name, _ in ranked] == ["wide", "narrow"]


@pytest.mark.parametrize("reverse", [False, True])
def test_a_candidate_inside_every_budget_ranks_before_a_wider_one_that_misses_one(reverse):
    missing = passing()
    missing["slope_mv_c"] = {corner: 2.5 for corner in CORNERS}
    missing["area_um2"]["estimate"] = 12100.0
    entries = [("misses area", judge(missing)), ("inside", verdict_with(1.35))]
    ranked = rank(entries[::-1] if reverse else entries)
    assert [name for name, _ in ranked] == ["inside", "misses area"]


def test_the_smallest_margin_is_the_worst_row_against_its_limit():
    verdict = verdict_with(1.35)
    # The line sensitivity of 0.5 %/V leaves 50 % of its 1 %/V limit, and the slope 35 % of 1 mV/C
    assert verdict.margin == pytest.approx(0.35)
    assert budgets.BY_FIGURE["slope_mv_c"].margin(1.35, 1.0) == pytest.approx(0.35)
