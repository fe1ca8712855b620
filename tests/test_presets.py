"""Presets and settle figure of the whole-transistor loop run"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import core  # noqa: E402
import loop  # noqa: E402

PS = 1e-12


# Trim choice

@pytest.mark.parametrize("skews, best", [
    ([-87, -66, -47, -27, -12, 3, 14, 20], 5),
    ([20, 14, 3, -12, -27, -47, -66, -87], 2),
    ([-40, -20, -1, 19, 40, 60, 80, 100], 2),
])
def test_best_trim_nearest_zero(skews, best):
    print(f"best trim: {skews} -> {best}")
    assert core.best_trim([s * PS for s in skews]) == best


@pytest.mark.parametrize("skews, change", [
    ([5, 10, 20, 30, 40, 50, 60, 70], None),
    ([-70, -60, -50, -40, -30, -20, -10, -5], None),
    ([-87, -66, -47, -27, -12, 3, 14, 20], 4),
    ([20, 14, 3, -12, -27, -47, -66, -87], 2),
])
def test_sign_change(skews, change):
    print(f"sign change: {skews} -> {change}")
    assert core.sign_change([s * PS for s in skews]) == change


# Settling of the drift

def test_settle_of_exponential_drift():
    print("settle: drift 20 ps settling towards 12 ps with a 2.4 us time constant")
    steps = [(12 + 8 * math.exp(-t / 2.4)) * PS for t in (0.4, 0.8, 1.2)]
    result = loop.settle(steps, -36.0)
    assert result["drift_final_ps"] == pytest.approx(12.0, abs=1e-6)
    assert result["drift_ps"] == pytest.approx(steps[-1] / PS)
    assert result["settle_pct"] == pytest.approx(100 * (steps[1] - steps[2]) / steps[2])
    assert result["spur_dbc"] == -36.0


def test_settle_reports_growing_drift():
    print("settle: drift growing from 10 ps towards 20 ps raises the spur")
    steps = [(20 - 10 * math.exp(-t / 2.4)) * PS for t in (0.4, 0.8, 1.2)]
    result = loop.settle(steps, -40.0)
    assert result["drift_final_ps"] == pytest.approx(20.0, abs=1e-6)
    assert result["spur_dbc"] == pytest.approx(-40.0 + 20 * math.log10(20 / (steps[-1] / PS)), abs=1e-9)
    assert result["spur_dbc"] > -40.0


def test_settle_of_negative_drift():
    print("settle: a negative drift settling towards -12 ps")
    steps = [(-12 - 8 * math.exp(-t / 2.4)) * PS for t in (0.4, 0.8, 1.2)]
    result = loop.settle(steps, -36.0)
    assert result["drift_final_ps"] == pytest.approx(-12.0, abs=1e-6)
    assert result["spur_dbc"] == -36.0


# Divider edge choice

@pytest.mark.parametrize("skew_ps, residue_ps, slip", [(4808.1, -191.9, 5), (-3120.0, -120.0, -3), (40.0, 40.0, 0), (499.0, 499.0, 0)])
def test_split_skew(skew_ps, residue_ps, slip):
    print(f"split skew: {skew_ps} ps is {slip} ring periods and {residue_ps} ps")
    residue, whole = core.split_skew(skew_ps * PS, 1e-9)
    assert whole == slip
    assert residue / PS == pytest.approx(residue_ps, abs=1e-6)


def test_release_time_moves_the_divider_back():
    print("release: a divider 3 periods late is released 3 ns earlier, one 2 early 2 ns later")
    assert core.release_time(3, 10) == pytest.approx(core.RELEASE - 3e-9)
    assert core.release_time(-2, 10) == pytest.approx(core.RELEASE + 2e-9)


# Time constant of the long run

def test_time_constant_of_exponential():
    print("time constant: drift settling with 1.6 us read from twelve 0.4 us windows")
    steps = [(9 - 5 * math.exp(-t / 1.6)) * PS for t in 0.4 * np.arange(12)]
    assert loop.time_constant(steps, 0.4e-6) == pytest.approx(1.6e-6, rel=0.01)


def test_time_constant_of_falling_drift():
    print("time constant: drift falling towards its final value with 0.7 us")
    steps = [(9 + 5 * math.exp(-t / 0.7)) * PS for t in 0.4 * np.arange(8)]
    assert loop.time_constant(steps, 0.4e-6) == pytest.approx(0.7e-6, rel=0.01)


def test_time_constant_is_not_fooled_by_noise_at_the_end():
    print("time constant: 1.6 us with the last window 0.05 ps high, where the last three alone read 0.6 us")
    steps = [(9 - 5 * math.exp(-t / 1.6)) * PS for t in 0.4 * np.arange(12)]
    steps[-1] += 0.05 * PS
    assert loop.time_constant(steps, 0.4e-6) == pytest.approx(1.6e-6, rel=0.1)


@pytest.mark.parametrize("steps", [[1.0, 2.0, 4.0, 8.0, 16.0], [1.0, 2.0, 3.0, 4.0, 5.0], [1.0, 2.0, 3.0]])
def test_time_constant_refuses_unsettled_drift(steps):
    print(f"time constant: {steps} does not settle exponentially")
    with pytest.raises(loop.measure.MeasureError):
        loop.time_constant([s * PS for s in steps], 0.4e-6)


def test_ci_figures_from_environment(monkeypatch):
    print("CI figures: spur and codes read from the environment")
    monkeypatch.setenv("LOOP_CI_SPUR_DBC", "-40.75")
    monkeypatch.setenv("LOOP_CI_CODES", "0 3")
    assert loop.ci_spur() == -40.75
    assert loop.ci_codes() == (0, 3)
    monkeypatch.setenv("LOOP_CI_CODES", "")
    assert loop.ci_codes() is None


@pytest.mark.parametrize("name, text", [("LOOP_CI_SPUR_DBC", ""), ("LOOP_CI_SPUR_DBC", "spur"),
                                        ("LOOP_CI_CODES", "3"), ("LOOP_CI_CODES", "0 8"), ("LOOP_CI_CODES", "a b")])
def test_ci_figures_refuse_garbled_text(monkeypatch, name, text):
    print(f"CI figures: {name}={text!r} is refused")
    monkeypatch.setenv(name, text)
    with pytest.raises(RuntimeError):
        loop.ci_spur() if name == "LOOP_CI_SPUR_DBC" else loop.ci_codes()


def test_deck_saves_only_its_vectors_when_asked(monkeypatch):
    print("deck: save_only puts a save of the written vectors ahead of the analysis")
    monkeypatch.setattr(loop.simrun, "header", lambda: "header.spice")
    monkeypatch.setattr(loop.simrun, "netlist", lambda: "cells.spice")
    lines = loop.simrun.deck("t", "r1 a 0 1k", "tran 1n 10n", ["v(a)", "i(vsupply)"], "out.dat", save_only=True).splitlines()
    assert lines.index("save v(a) i(vsupply)") == lines.index("tran 1n 10n") - 1
    plain = loop.simrun.deck("t", "r1 a 0 1k", "tran 1n 10n", ["v(a)"], "out.dat")
    assert not any(line.startswith("save") for line in plain.splitlines())
