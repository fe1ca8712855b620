"""Spur against drift measurements"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import spur_drift  # noqa: E402


# Sawtooth and excess

def test_sawtooth_of_a_known_drift():
    print("sawtooth: 15 ps at 1.0 GHz is -36.5 dBc")
    assert spur_drift.sawtooth_dbc(1e9, 15.0) == pytest.approx(-36.478, abs=0.01)


def test_sawtooth_doubles_with_drift_and_falls_at_half_frequency():
    print("sawtooth: twice the drift adds 6.02 dB, half the frequency takes 6.02 dB")
    assert spur_drift.sawtooth_dbc(1e9, 20.0) - spur_drift.sawtooth_dbc(1e9, 10.0) == pytest.approx(6.0206, abs=1e-3)
    assert spur_drift.sawtooth_dbc(1e9, 10.0) - spur_drift.sawtooth_dbc(5e8, 10.0) == pytest.approx(6.0206, abs=1e-3)


def test_sawtooth_ignores_the_drift_sign():
    print("sawtooth: a fast ring's drift gives the same spur")
    assert spur_drift.sawtooth_dbc(1e9, -8.0) == pytest.approx(spur_drift.sawtooth_dbc(1e9, 8.0))


def test_excess_above_the_sawtooth():
    print("excess: -36.7 dBc at 9.6 ps is 3.65 dB over the sawtooth")
    assert spur_drift.excess_db(-36.7, 1e9, 9.6) == pytest.approx(-36.7 - 20 * math.log10(9.6e-3), abs=1e-9)
    assert spur_drift.excess_db(-36.7, 1e9, 9.6) == pytest.approx(3.654, abs=0.01)


def test_excess_below_the_sawtooth_is_negative():
    print("excess: a spur under its sawtooth reads negative")
    assert spur_drift.excess_db(-50.0, 1e9, 10.0) == pytest.approx(-10.0, abs=1e-9)


@pytest.mark.parametrize("freq, drift", [(1e9, 0.0), (0.0, 10.0), (-1e9, 10.0), (1e9, float("nan")),
                                         (None, 10.0), ("fast", 10.0)])
def test_sawtooth_rejects_bad_input(freq, drift):
    print(f"sawtooth: {freq!r} Hz and {drift!r} ps must fail")
    with pytest.raises(spur_drift.SpurDriftError):
        spur_drift.sawtooth_dbc(freq, drift)


def test_excess_rejects_a_missing_spur():
    print("excess: a missing spur must fail")
    with pytest.raises(spur_drift.SpurDriftError):
        spur_drift.excess_db(None, 1e9, 10.0)


# Budget

def budget_points(excesses, drifts=(8.0, 16.0)):
    return [(drift, 20 * math.log10(drift * 1e-3) + excess) for drift, excess in zip(drifts, excesses)]


def test_budget_with_no_excess():
    print("budget: a pure sawtooth allows 10^(-37/20) / 1 GHz = 14.1 ps")
    budget = spur_drift.drift_budget(budget_points((0.0, 0.0)), 1e9)
    assert budget["budget_ps"] == pytest.approx(1e12 * 10 ** (-37 / 20) / 1e9, rel=1e-9)
    assert budget["budget_ps"] == pytest.approx(14.125, abs=0.01)


@pytest.mark.parametrize("excesses, worst", [((1.0, 4.0), 1), ((4.0, 1.0), 0)])
def test_budget_takes_the_worse_excess_in_either_order(excesses, worst):
    print(f"budget: excesses {excesses} dB hold the budget at 4 dB")
    budget = spur_drift.drift_budget(budget_points(excesses), 1e9)
    assert budget["worst"] == worst
    assert budget["worst_excess_db"] == pytest.approx(4.0, abs=1e-9)
    assert budget["budget_ps"] == pytest.approx(1e3 * 10 ** (-41 / 20), rel=1e-9)
    assert budget["excess_db"] == pytest.approx(list(excesses), abs=1e-9)


def test_budget_halves_with_six_db_more_excess():
    print("budget: 6.02 dB more excess halves the budget")
    small = spur_drift.drift_budget(budget_points((0.0, 0.0)), 1e9)["budget_ps"]
    large = spur_drift.drift_budget(budget_points((20 * math.log10(2), 0.0)), 1e9)["budget_ps"]
    assert large == pytest.approx(small / 2, rel=1e-9)


def test_budget_doubles_at_half_frequency():
    print("budget: the same excess at 500 MHz allows twice the drift")
    high = spur_drift.drift_budget([(8.0, -40.0), (16.0, -33.0)], 1e9)
    low = spur_drift.drift_budget([(8.0, -46.0206), (16.0, -39.0206)], 5e8)
    assert low["budget_ps"] == pytest.approx(2 * high["budget_ps"], rel=1e-4)


@pytest.mark.parametrize("points", [None, [], [(8.0, -40.0)], [(8.0, -40.0), (0.0, -45.0)],
                                    [(8.0, -40.0), (16.0, None)], [(8.0, -40.0), ("x", -45.0)]])
def test_budget_rejects_bad_points(points):
    print(f"budget: {points!r} must fail")
    with pytest.raises(spur_drift.SpurDriftError):
        spur_drift.drift_budget(points, 1e9)


# One trim step through c(theta)

def test_lsb_drift_adds_slope_times_step():
    print("lsb: 8 ps and 0.3 ps/ps over a 25.5 ps step give 15.65 ps")
    assert spur_drift.lsb_drift(8.0, 0.3, 25.5) == pytest.approx(15.65, abs=1e-9)
    assert spur_drift.lsb_drift(-8.0, 0.3, 25.5) == pytest.approx(15.65, abs=1e-9)


@pytest.mark.parametrize("args", [(8.0, -0.3, 25.5), (8.0, 0.3, -25.5), (None, 0.3, 25.5), (8.0, float("inf"), 25.5)])
def test_lsb_drift_rejects_bad_input(args):
    print(f"lsb: {args!r} must fail")
    with pytest.raises(spur_drift.SpurDriftError):
        spur_drift.lsb_drift(*args)


def test_largest_step_in_either_direction():
    print("step: the largest code step is 25.5 ps wherever it lies")
    rising = [300.0, 320.0, 341.0, 366.5, 387.0, 408.0, 429.0, 450.0]
    assert spur_drift.largest_step(rising) == pytest.approx(25.5, abs=1e-9)
    assert spur_drift.largest_step(rising[::-1]) == pytest.approx(25.5, abs=1e-9)


@pytest.mark.parametrize("values", [None, [300.0] * 7, [300.0] * 7 + [float("nan")], [300.0] * 7 + ["x"]])
def test_largest_step_rejects_bad_tables(values):
    print(f"step: {values!r} must fail")
    with pytest.raises(spur_drift.SpurDriftError):
        spur_drift.largest_step(values)


# Neighbour code

def code(trim, theta, drift):
    return {"trim": trim, "theta_ps": theta, "drift_ps": drift}


def test_neighbour_toward_the_dead_zone_comes_first():
    print("neighbour: the later theta wins when its drift differs clearly")
    base = code(3, 10.0, 8.0)
    candidates = [code(2, -12.0, 14.0), code(4, 32.0, 3.0)]
    trim, reason = spur_drift.pick_neighbour(base, candidates)
    assert trim == 4
    assert "toward" in reason
    trim, _ = spur_drift.pick_neighbour(base, candidates[::-1])
    assert trim == 4


def test_neighbour_away_when_the_dead_zone_one_barely_moves():
    print("neighbour: a later theta with a drift under 1 ps gives way to the earlier code")
    base = code(3, 10.0, 8.0)
    candidates = [code(4, 32.0, 0.4), code(2, -12.0, 14.0)]
    trim, reason = spur_drift.pick_neighbour(base, candidates)
    assert trim == 2
    assert "away from" in reason


def test_neighbour_needs_a_clear_drift_step():
    print("neighbour: a drift step under 2 ps is not a second point")
    base = code(3, 10.0, 8.0)
    trim, _ = spur_drift.pick_neighbour(base, [code(4, 32.0, 6.5), code(2, -12.0, 10.5)])
    assert trim == 2
    with pytest.raises(spur_drift.SpurDriftError):
        spur_drift.pick_neighbour(base, [code(4, 32.0, 6.5), code(2, -12.0, 9.5)])


def test_neighbour_stays_inside_the_codes():
    print("neighbour: codes outside 0 to 7 and non-neighbours are never taken")
    base = code(7, 10.0, 8.0)
    trim, _ = spur_drift.pick_neighbour(base, [code(8, 40.0, 2.0), code(6, -12.0, 14.0)])
    assert trim == 6
    with pytest.raises(spur_drift.SpurDriftError):
        spur_drift.pick_neighbour(base, [code(8, 40.0, 2.0), code(5, -30.0, 20.0)])
    with pytest.raises(spur_drift.SpurDriftError):
        spur_drift.pick_neighbour(base, [])


def test_neighbour_rejects_a_garbled_drift():
    print("neighbour: a missing drift must fail")
    with pytest.raises(spur_drift.SpurDriftError):
        spur_drift.pick_neighbour(code(3, 10.0, 8.0), [code(4, 32.0, None)])


# Model state at the end of a core run

def core_rows(corrections, skew=-5.0, theta=12.0):
    """Per-cycle rows of the core model: time, skew, theta, correction, div, vctrl, C1."""
    return [[10.0 * (i + 1), skew, theta, value, 0.0, 0.95 + 1e-6 * i, 0.94] for i, value in enumerate(corrections)]


def test_settled_rows_give_the_final_state():
    print("model rows: a steady 7.5 ps correction is the drift")
    rows = core_rows([7.5] * 300)
    final = spur_drift.settled_cycles(rows)
    assert final["settled"]
    assert final["drift_ps"] == pytest.approx(7.5, abs=1e-12)
    assert final["skew_ps"] == pytest.approx(-5.0)
    assert final["vctrl_v"] == pytest.approx(0.95 + 299e-6)
    assert final["vc1_v"] == pytest.approx(0.94)


@pytest.mark.parametrize("first, last", [(7.0, 7.5), (7.5, 7.0)])
def test_moving_rows_are_not_settled_in_either_direction(first, last):
    print(f"model rows: a correction moving from {first} to {last} ps has not settled")
    final = spur_drift.settled_cycles(core_rows([first] * 200 + [last] * 100))
    assert not final["settled"]
    assert final["drift_ps"] == pytest.approx(last)
    assert final["drift_before_ps"] == pytest.approx(first)


def test_settled_within_the_small_floor():
    print("model rows: 0.04 ps of movement at 0.3 ps drift counts as settled")
    assert spur_drift.settled_cycles(core_rows([0.30] * 200 + [0.34] * 100))["settled"]


@pytest.mark.parametrize("rows", [core_rows([7.5] * 150), [], [[1.0, 2.0, 3.0]] * 300,
                                  core_rows([7.5] * 299 + [float("nan")])])
def test_short_or_garbled_rows_fail(rows):
    print("model rows: short, narrow or NaN rows must fail")
    with pytest.raises(spur_drift.SpurDriftError):
        spur_drift.settled_cycles(rows)


def test_drift_step_constants_are_ordered():
    print("neighbour: a clear step is larger than the least drift kept")
    assert spur_drift.DRIFT_STEP_PS > spur_drift.DRIFT_LEAST_PS > 0
    assert np.isclose(spur_drift.SPUR_LIMIT_DBC - spur_drift.MARGIN_DB, -37.0)


# Straight line in amplitude

def line_points(gain, floor, drifts=(5.0, 9.0), freq=1e9):
    return [(drift, 20 * math.log10(gain * freq * drift * 1e-12 + floor)) for drift in drifts]


def test_line_of_a_pure_sawtooth():
    print("line: a pure sawtooth gives gain 1, no floor and the 14.1 ps budget")
    fit = spur_drift.line_fit(line_points(1.0, 0.0), 1e9)
    assert fit["gain"] == pytest.approx(1.0, rel=1e-9)
    assert fit["floor"] == pytest.approx(0.0, abs=1e-12)
    assert spur_drift.line_budget(fit, 1e9) == pytest.approx(14.125, abs=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_line_recovers_gain_and_floor_in_either_order(order):
    print("line: gain 1.2 and a -46 dBc floor come back from two points in either order")
    floor = 10 ** (-46 / 20)
    fit = spur_drift.line_fit(line_points(1.2, floor)[::order], 1e9)
    assert fit["gain"] == pytest.approx(1.2, rel=1e-9)
    assert fit["floor"] == pytest.approx(floor, rel=1e-9)
    assert spur_drift.line_spur_dbc(fit, 1e9, 9.0) == pytest.approx(20 * math.log10(1.2 * 9e-3 + floor), abs=1e-9)
    assert spur_drift.line_budget(fit, 1e9) == pytest.approx((10 ** (-37 / 20) - floor) / 1.2 * 1e3, rel=1e-9)


def test_line_at_half_frequency_halves_the_sawtooth_part():
    print("line: at 500 MHz the sawtooth part halves and the floor stays")
    fit = {"gain": 1.0, "floor": 0.0}
    assert spur_drift.line_spur_dbc(fit, 1e9, 10.0) - spur_drift.line_spur_dbc(fit, 5e8, 10.0) == pytest.approx(6.0206, abs=1e-3)
    fit = {"gain": 1.0, "floor": 0.005}
    assert spur_drift.line_spur_dbc(fit, 5e8, 10.0) == pytest.approx(20 * math.log10(0.010), abs=1e-9)


@pytest.mark.parametrize("points", [None, [(5.0, -45.0)], [(5.0, -45.0), (5.0, -44.0)], [(5.0, -40.0), (9.0, -45.0)],
                                    [(5.0, -45.0), (9.0, float("nan"))], [(5.0, -45.0), (None, -40.0)]])
def test_line_rejects_bad_points(points):
    print(f"line: {points!r} must fail")
    with pytest.raises(spur_drift.SpurDriftError):
        spur_drift.line_fit(points, 1e9)


def test_line_budget_fails_when_the_floor_is_over_the_limit():
    print("line: a floor of -30 dBc leaves no budget")
    with pytest.raises(spur_drift.SpurDriftError):
        spur_drift.line_budget({"gain": 1.0, "floor": 10 ** (-30 / 20)}, 1e9)


# Lock point

def lock_params():
    theta = list(np.arange(-500.0, 501.0, 20.0))

    def one_sided(k):
        return [float(np.clip(-k * (t - 40.0), 0.0, 30.0)) for t in theta]

    return {
        "injection": {"theta_ps": theta, "ring_mhz": [500.0, 1000.0], "correction_ps": [one_sided(0.2), one_sided(0.3)]},
        "paths": {"ref_to_pulse_ps": [300.0 + 22.0 * code for code in range(8)]},
        "pump": {"icp": [5, 10], "offset_ps": [-21.7, 3.8]},
    }


def test_lock_point_at_both_n():
    print("lock point: 8 ps plus k times a 22 ps step, through a pure sawtooth at 1.0 GHz and 500 MHz")
    fit = {"gain": 1.0, "floor": 0.0}
    high = spur_drift.lock_point(lock_params(), {"trim": 3, "drift_ps": 8.0}, 10, fit)
    assert high["n10_inj_k"] == pytest.approx(0.3, rel=1e-9)
    assert high["n10_trim_step_ps"] == pytest.approx(22.0)
    assert high["n10_lsb_drift_ps"] == pytest.approx(14.6)
    assert high["n10_spur_model_dbc"] == pytest.approx(20 * math.log10(8e-3), abs=1e-9)
    assert high["n10_spur_lsb_dbc"] == pytest.approx(20 * math.log10(14.6e-3), abs=1e-9)
    assert high["n10_pump_offset_ps"] == pytest.approx(3.8)
    low = spur_drift.lock_point(lock_params(), {"trim": 5, "drift_ps": 8.0}, 5, fit)
    assert low["n5_inj_k"] == pytest.approx(0.2, rel=1e-9)
    assert low["n5_lsb_drift_ps"] == pytest.approx(12.4)
    assert low["n5_spur_lsb_dbc"] == pytest.approx(20 * math.log10(0.5 * 12.4e-3), abs=1e-9)
    assert low["n5_pump_offset_ps"] == pytest.approx(-21.7)


def test_lock_point_needs_the_pump_code():
    print("lock point: no pump offset at icp 7 must fail")
    with pytest.raises(spur_drift.SpurDriftError):
        spur_drift.lock_point(lock_params(), {"trim": 3, "drift_ps": 8.0}, 7, {"gain": 1.0, "floor": 0.0})
