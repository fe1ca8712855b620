"""Crossings run: reading a bench's summary and holding it to the cell budgets"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import crossings  # noqa: E402


# Summary line

def test_summary_known_answer():
    text = "progress line\ninj slow: lsb_ps=22.5, width_ps=134, lsb_min_ps=19.7..25.5\nNot a sign-off.\n"
    figures = crossings.parse_summary(text, "inj")
    print(figures)
    assert figures == {"lsb_ps": (22.5, 22.5), "width_ps": (134.0, 134.0), "lsb_min_ps": (19.7, 25.5)}


def test_summary_reads_signs_and_exponents():
    figures = crossings.parse_summary("cp tt: charge_offset_ps=-1.44e1, match_pct=+0.18\n", "cp")
    assert figures["charge_offset_ps"] == (-14.4, -14.4)
    assert figures["match_pct"] == (0.18, 0.18)


@pytest.mark.parametrize("text", [
    "",
    "cp tt: charge_offset_ps=3.3\ncp tt: charge_offset_ps=3.3\n",
    "cp tt: charge_offset_ps=none\n",
    "cp tt: charge_offset_ps=3.3, charge_offset_ps=4.1\n",
    "cp tt: run failed\n",
    "cp tt: charge_offset_ps=abc\n",
])
def test_missing_or_garbled_summary_fails(text):
    with pytest.raises(crossings.CrossingError):
        crossings.parse_summary(text, "cp")


def test_summary_of_another_bench_is_not_read():
    with pytest.raises(crossings.CrossingError):
        crossings.parse_summary("inj tt: lsb_ps=22\n", "cp")


# Budgets

def test_budget_catches_each_side():
    budgets = [crossings.Budget("lsb_ps", 20, 25), crossings.Budget("width_ps", 80, 150)]
    assert crossings.judge({"lsb_ps": (22.0, 22.0), "width_ps": (100.0, 100.0)}, budgets) == []
    low = crossings.judge({"lsb_ps": (10.0, 10.0), "width_ps": (100.0, 100.0)}, budgets)
    high = crossings.judge({"lsb_ps": (22.0, 22.0), "width_ps": (300.0, 300.0)}, budgets)
    print(low, high)
    assert len(low) == 1 and "lsb_ps" in low[0]
    assert len(high) == 1 and "width_ps" in high[0]


@pytest.mark.parametrize("least, greatest", [(19.0, 24.0), (21.0, 26.0)])
def test_budget_holds_the_whole_range(least, greatest):
    assert crossings.judge({"lsb_ps": (least, greatest)}, [crossings.Budget("lsb_ps", 20, 25)])


def test_unprinted_figure_is_a_miss():
    misses = crossings.judge({}, [crossings.Budget("ugb_mhz_3ma", 40)])
    assert misses == ["ugb_mhz_3ma not printed"]


def test_strict_lower_bound():
    budget = crossings.Budget("deadzone_gain", 0, None, above=True)
    assert not budget.holds(0.0, 0.0)
    assert budget.holds(0.2, 0.2)
