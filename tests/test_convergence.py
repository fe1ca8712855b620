"""Step-control convergence study"""

import sys
import threading
import time
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import convergence  # noqa: E402
import core  # noqa: E402
import pll  # noqa: E402
import simrun  # noqa: E402


class Stop(Exception):
    pass


def capture(monkeypatch):
    """Record the analysis and options of every simrun.run call, and stop the caller there."""
    calls = []

    def run(name, circuit, analysis, vectors, options="", extra_control="", save_only=False):
        calls.append({"name": name, "analysis": analysis, "options": options})
        raise Stop

    monkeypatch.setattr(simrun, "run", run)
    return calls


def loop_params():
    theta = list(np.arange(-500.0, 501.0, 20.0))
    row = [float(np.clip(-0.3 * (t - 40.0), 0.0, 30.0)) for t in theta]
    return {
        "band": {"vctrl_v": [0.8, 1.0, 1.2], "freq_mhz": [[800.0, 1000.0, 1200.0]] * 8,
                 "ring_ma": [[0.4, 0.5, 0.7]] * 8},
        "injection": {"theta_ps": theta, "ring_mhz": [1000.0], "correction_ps": [row],
                      "met_ps": [[0.25 * value if t < 0 else 0.0 for t, value in zip(theta, row)]]},
        "paths": {"ref_to_pulse_ps": [300.0 + 22.0 * code for code in range(8)], "ref_to_refd_ps": 800.0,
                  "p1fall_to_div_ps": 450.0},
    }


# Default decks stay as they were

def test_core_run_default_deck_lines(monkeypatch):
    print("decks: a whole-core run with no control given keeps its 20 ps step and bare options")
    calls = capture(monkeypatch)
    with pytest.raises(Stop):
        core.run_core("free", 160e-9, n=10, band=1, trim=4, vctrl=0.95, inject=False, pump=False)
    assert calls == [{"name": "free", "analysis": "tran 2e-11 1.6e-07 0 2e-11", "options": ""}]


def test_settle_run_default_deck_lines(monkeypatch):
    print("decks: the settling run keeps its 1 ns step, trtol 1 and its folder name")
    calls = capture(monkeypatch)
    state = {"band": 1, "trim": 4, "vctrl_v": 1.0, "vc1_v": 1.0, "skew_ps": -3.0}
    with pytest.raises(Stop):
        pll.settle_run(loop_params(), state)
    assert calls == [{"name": "settle", "analysis": "tran 1e-09 2e-06 0 1e-09", "options": "rshunt=1e12 trtol=1"}]


def test_transistor_run_default_deck_lines(monkeypatch):
    print("decks: the lock run takes trtol 1 with a 5 ps step and its folder name")
    calls = capture(monkeypatch)
    plan = {"first_edge": 5e-9, "release_at": 8e-9, "pump_at": 30e-9, "step_at": 60e-9, "tstop": 300e-9, "step_tstop": 275e-9,
            "latency": 3, "retimed": 10, "first_fall": 1}
    monkeypatch.setattr(pll, "place", lambda pre, settled, params: plan)
    pre = {"converter_ic": {"xcore.xbuf.a1": 0.5}, "ref_to_pin": 0.1e-9}
    settled = {"band": 1, "trim": 4, "vctrl_v": 0.95, "settled_vctrl_v": 0.95, "vc1_v": 0.95, "ldo": {"vring": 0.96, "vrep": 0.96},
               "replica_course": {"xinj.ca": ([0.0, 1e-9, 2e-9, 3e-9], [1.2, 1.21, 1.22, 1.23])}}
    with pytest.raises(Stop):
        pll.transistor_run(loop_params(), settled, pre)
    assert calls == [{"name": "lock", "analysis": "tran 5e-12 3e-07 0 5e-12", "options": "trtol=1"}]


# Step control of a deck

def test_control_rewrites_the_tran_line_and_trtol():
    print("control: trtol 1 and 5 ps replace a 20.8 ps step and limit")
    analysis, options = convergence.controlled("tran 2.083e-11 5.1e-08 0 2.083e-11", "", 1, 5e-12)
    assert analysis == "tran 5e-12 5.1e-08 0 5e-12"
    assert options == "trtol=1"


def test_control_of_the_settling_run_keeps_its_other_lines():
    print("control: half the settling run's step inside its early-stop lines, trtol given once")
    text = "stop when time > 1.75e-06\ntran 1e-09 2e-06 0 1e-09\nwrdata early.dat v(ref)\nresume"
    analysis, options = convergence.controlled(text, "rshunt=1e12 trtol=1", 1, 0.5e-9)
    assert analysis.splitlines() == ["stop when time > 1.75e-06", "tran 5e-10 2e-06 0 5e-10", "wrdata early.dat v(ref)",
                                     "resume"]
    assert options == "rshunt=1e12 trtol=1"


def test_control_replaces_a_different_trtol():
    analysis, options = convergence.controlled("tran 1e-11 1e-08", "reltol=1e-4 TRTOL=7", 1, 2.5e-12)
    assert analysis == "tran 2.5e-12 1e-08 0 2.5e-12"
    assert options == "reltol=1e-4 trtol=1"


def test_todays_control_leaves_the_deck_alone():
    print("control: today's control passes analysis and options through unchanged")
    assert convergence.controlled("tran 1e-11 1e-08 0 1e-11", "rshunt=1e12", None, None) == \
        ("tran 1e-11 1e-08 0 1e-11", "rshunt=1e12")


@pytest.mark.parametrize("analysis", ["op", "tran 1e-11", "tran 1p 1n 0 1p\ntran 1p 1n 0 1p", "tran 1p 1n 0 1p uic x"])
def test_control_fails_on_a_garbled_analysis(analysis):
    print(f"control: {analysis!r} is refused")
    with pytest.raises(convergence.StudyError):
        convergence.controlled(analysis, "", 1, 5e-12)


@pytest.mark.parametrize("trtol, step", [(1, 0.0), (0, 5e-12), (1, -5e-12)])
def test_control_fails_on_a_bad_step(trtol, step):
    with pytest.raises(convergence.StudyError):
        convergence.controlled("tran 1p 1n 0 1p", "", trtol, step)


# Comparisons

def test_largest_change_known_answer():
    print("change: 986.53 to 986.57 MHz is +0.00405 %")
    change, index = convergence.largest_change([985.0, 986.53], [985.0, 986.57], relative=True)
    assert change == pytest.approx(0.04 / 986.53 * 100, rel=1e-9)
    assert index == 1


@pytest.mark.parametrize("first, second, change, index", [
    ([1.0, 2.0, 3.0], [1.5, 2.0, 1.0], -2.0, 2),
    ([1.5, 2.0, 1.0], [1.0, 2.0, 3.0], 2.0, 2),
    ([3.0, 2.0, 1.0], [1.0, 2.0, 1.5], -2.0, 0),
    ([1.0, 2.0, 1.5], [3.0, 2.0, 1.0], 2.0, 0),
])
def test_largest_change_picks_the_worst_in_either_order(first, second, change, index):
    print(f"change: {first} to {second} gives {change:+} at {index}")
    assert convergence.largest_change(first, second) == (pytest.approx(change), index)


@pytest.mark.parametrize("first, second, relative", [
    ([1.0, 2.0], [1.0], False), ([], [], False), ([1.0, np.nan], [1.0, 2.0], False), ([0.0, 1.0], [1.0, 1.0], True),
])
def test_largest_change_fails_on_garbled_input(first, second, relative):
    with pytest.raises(convergence.StudyError):
        convergence.largest_change(first, second, relative)


def band_params(freq, scaled=()):
    return {"band": {"vctrl_v": [0.85, 0.95], "freq_mhz": freq, "scaled": [list(point) for point in scaled]}}


def test_band_change_skips_scaled_points():
    print("band: a scaled point that moves 1 % is left out; the measured worst is 0.01 %")
    first = band_params([[900.0, 1000.0], [500.0, 600.0]], scaled=[(1, 0.85)])
    second = band_params([[900.0, 1000.1], [505.0, 600.0]], scaled=[(1, 0.85)])
    change, point = convergence.band_change(first, second)
    assert change == pytest.approx(0.01)
    assert point == (0, 0.95)


@pytest.mark.parametrize("swap", [False, True])
def test_band_change_either_order(swap):
    first = band_params([[900.0, 1000.0], [500.0, 600.0]])
    second = band_params([[900.09, 1000.0], [500.0, 600.3]])
    if swap:
        first, second = second, first
    change, point = convergence.band_change(first, second)
    assert point == (1, 0.95)
    assert abs(change) == pytest.approx(0.05, rel=1e-3)
    assert (change < 0) == swap


def test_band_change_fails_without_a_shared_point():
    first = band_params([[900.0, 1000.0]], scaled=[(0, 0.85), (0, 0.95)])
    with pytest.raises(convergence.StudyError):
        convergence.band_change(first, band_params([[900.0, 1000.0]]))


def lock_params(freq):
    return {"vmid_v": 0.95, "band": {"vctrl_v": [0.85, 0.95, 1.05, 1.3], "freq_mhz": freq, "scaled": []}}


LOCK_GRID = [[1200.0, 1400.0, 1600.0, 2000.0], [800.0, 990.0, 1200.0, 1900.0]]


def test_lock_band_change_reads_the_points_around_the_lock():
    print("band: 1000 MHz locks band 1 between 0.95 and 1.05 V; a 1 % move at 1.3 V is left out")
    second = [row[:] for row in LOCK_GRID]
    second[1][3] *= 1.01
    second[1][2] *= 1.0001
    second[0][1] *= 1.001
    change, point = convergence.lock_band_change(lock_params(LOCK_GRID), lock_params(second))
    assert change == pytest.approx(0.01)
    assert point == (1, 1.05)


@pytest.mark.parametrize("low, high", [(1.0002, 1.0001), (1.0001, 1.0002)])
def test_lock_band_change_picks_the_worse_point_in_either_order(low, high):
    second = [row[:] for row in LOCK_GRID]
    second[1][1] *= low
    second[1][2] *= high
    change, point = convergence.lock_band_change(lock_params(LOCK_GRID), lock_params(second))
    assert change == pytest.approx(0.02)
    assert point == ((1, 0.95) if low > high else (1, 1.05))


def test_lock_band_change_fails_without_a_lock_band():
    grid = [[100.0, 200.0, 300.0, 400.0], [50.0, 60.0, 70.0, 80.0]]
    with pytest.raises(convergence.blocks.BlockError):
        convergence.lock_band_change(lock_params(grid), lock_params(grid))


def test_correction_change_known_answer():
    print("c(theta): one point 0.4 ps lower reads -0.4 ps at its theta")
    first, second = loop_params(), loop_params()
    row = list(second["injection"]["correction_ps"][0])
    index = first["injection"]["theta_ps"].index(0.0)
    row[index] -= 0.4
    second["injection"]["correction_ps"] = [row]
    change, theta = convergence.correction_change(first, second)
    assert change == pytest.approx(-0.4)
    assert theta == 0.0


def test_correction_change_fails_on_another_axis():
    second = loop_params()
    second["injection"]["theta_ps"] = [t + 1.0 for t in second["injection"]["theta_ps"]]
    with pytest.raises(convergence.StudyError):
        convergence.correction_change(loop_params(), second)


def test_path_changes_known_answer():
    print("paths: refd 2 ps later and div 2 ps later leave theta alone; code 5 1.5 ps later moves it 1.5 ps")
    first, second = loop_params(), loop_params()
    second["paths"]["ref_to_refd_ps"] += 2.0
    second["paths"]["p1fall_to_div_ps"] += 2.0
    second["paths"]["ref_to_pulse_ps"][5] += 1.5
    second["paths"]["ref_to_pulse_ps"][2] -= 0.5
    changes = convergence.path_changes(first, second)
    assert changes == {"ref_to_pulse_ps": pytest.approx(1.5), "ref_to_refd_ps": pytest.approx(2.0),
                       "p1fall_to_div_ps": pytest.approx(2.0), "theta_ps": pytest.approx(1.5)}


def test_path_changes_sign_of_refd():
    print("paths: refd 1 ps earlier moves theta 1 ps later")
    second = loop_params()
    second["paths"]["ref_to_refd_ps"] -= 1.0
    assert convergence.path_changes(loop_params(), second)["theta_ps"] == pytest.approx(1.0)


def test_path_changes_fail_on_a_missing_path():
    second = loop_params()
    del second["paths"]["p1fall_to_div_ps"]
    with pytest.raises(KeyError):
        convergence.path_changes(loop_params(), second)


def test_figure_changes_are_signed():
    changes = convergence.figure_changes({"lock_ps": 0.98, "offset_ps": -14.4}, {"lock_ps": 4.34, "offset_ps": -27.5},
                                         ("lock_ps", "offset_ps"))
    assert changes == {"lock_ps": pytest.approx(3.36), "offset_ps": pytest.approx(-13.1)}


@pytest.mark.parametrize("second", [{"lock_ps": 1.0}, {"lock_ps": 1.0, "offset_ps": float("nan")}])
def test_figure_changes_fail_on_missing_or_nan(second):
    with pytest.raises(convergence.StudyError):
        convergence.figure_changes({"lock_ps": 1.0, "offset_ps": 2.0}, second, ("lock_ps", "offset_ps"))


# Adopted control

TOLERANCES = {"lock_ps": 0.3, "offset_ps": 1.0}


def test_adopt_takes_the_cheapest_control_that_halving_leaves_alone():
    print("adopt: 20 ps moves lock 3.4 ps, 5 ps moves it 0.2 ps, so 5 ps")
    changes = [{"lock_ps": 3.36, "offset_ps": -13.1}, {"lock_ps": 0.21, "offset_ps": -0.4}]
    assert convergence.adopt(["today", "5ps", "2.5ps"], changes, TOLERANCES) == "5ps"


@pytest.mark.parametrize("first, second, adopted", [
    ({"lock_ps": 0.1, "offset_ps": 0.5}, {"lock_ps": 0.5, "offset_ps": 0.5}, "today"),
    ({"lock_ps": 0.5, "offset_ps": 0.5}, {"lock_ps": 0.1, "offset_ps": 0.5}, "5ps"),
    ({"lock_ps": 0.1, "offset_ps": -1.5}, {"lock_ps": 0.1, "offset_ps": 0.5}, "5ps"),
    ({"lock_ps": 0.1, "offset_ps": -1.5}, {"lock_ps": -0.31, "offset_ps": 0.5}, None),
    ({"lock_ps": 0.3, "offset_ps": -1.0}, {"lock_ps": 5.0, "offset_ps": 5.0}, "today"),
])
def test_adopt_in_either_order(first, second, adopted):
    print(f"adopt: {first} then {second} adopts {adopted}")
    assert convergence.adopt(["today", "5ps", "2.5ps"], [first, second], TOLERANCES) == adopted


def test_adopt_fails_on_a_missing_change():
    with pytest.raises(convergence.StudyError):
        convergence.adopt(["today", "5ps"], [{"lock_ps": 0.1}], TOLERANCES)
    with pytest.raises(convergence.StudyError):
        convergence.adopt(["today", "5ps", "2.5ps"], [{"lock_ps": 0.1, "offset_ps": 0.1}], TOLERANCES)


def test_settle_tolerances_known_answer():
    print("settle: k 0.3 and 2872 MHz/V give 0.3 ps of drift and 17.4 uV of vctrl")
    tolerances = convergence.settle_tolerances({"inj_k": 0.3, "gain_mhz_per_v": 2872.4})
    assert tolerances["theta_ps"] == 1.0
    assert tolerances["settle_skew_ps"] == 1.0
    assert tolerances["settle_drift_ps"] == pytest.approx(0.3)
    assert tolerances["settle_vctrl_v"] == pytest.approx(0.05 / 2872.4)


# Wall times

def write_run(folder, name, text):
    (folder / name).mkdir()
    if text is not None:
        (folder / name / "wall_s.txt").write_text(text)


def test_kind_seconds_sums_each_kind(tmp_path):
    print("wall: two band runs of 3 and 4 s and one kick of 10 s")
    write_run(tmp_path, "band1_mv950", "3.0\n")
    write_run(tmp_path, "band7_mv600", "4.0\n")
    write_run(tmp_path, "kick1000_m440", "10.0\n")
    write_run(tmp_path, "pump10", "99.0\n")
    result = convergence.kind_seconds(tmp_path, {"band": r"band\d+_mv\d+", "injection": r"kick\d+_m?\d+"})
    assert result == {"band": {"seconds": 7.0, "runs": 2}, "injection": {"seconds": 10.0, "runs": 1}}


@pytest.mark.parametrize("text", [None, "", "fast\n"])
def test_kind_seconds_fails_on_a_missing_or_garbled_time(tmp_path, text):
    write_run(tmp_path, "band1_mv950", text)
    with pytest.raises(convergence.StudyError):
        convergence.kind_seconds(tmp_path, {"band": r"band\d+_mv\d+"})


def test_kind_seconds_fails_without_runs_of_a_kind(tmp_path):
    write_run(tmp_path, "band1_mv950", "3.0\n")
    with pytest.raises(convergence.StudyError):
        convergence.kind_seconds(tmp_path, {"band": r"band\d+_mv\d+", "paths": r"(refpath|convpath|flop)"})


def test_run_seconds_fails_without_its_file(tmp_path):
    with pytest.raises(convergence.StudyError):
        convergence.run_seconds(tmp_path)


# Shared limit on runs

def test_slot_holds_the_second_caller_until_the_first_lets_go(tmp_path):
    print("slots: with one slot the second holder waits for the first")
    order = []

    def second():
        with simrun.slot(tmp_path, 1, poll=0.01):
            order.append("second")

    with simrun.slot(tmp_path, 1, poll=0.01):
        worker = threading.Thread(target=second)
        worker.start()
        time.sleep(0.2)
        order.append("first done")
    worker.join(timeout=5)
    assert order == ["first done", "second"]


def test_slots_give_distinct_indexes(tmp_path):
    with simrun.slot(tmp_path, 2) as first:
        with simrun.slot(tmp_path, 2) as second:
            assert {first, second} == {0, 1}


# Runs that stop on a vanishing step at their stop time

STOP_ERROR = ("band0_mv950: ngspice failed in x: doAnalyses: TRAN:  Timestep too small; time = 2.32414e-08, "
              "timestep = 6.25e-24: trouble with node \"xbias.enb\"")


def test_failure_at_the_stop_time_is_recognised():
    error = simrun.SimError(STOP_ERROR)
    assert convergence.failed_at_stop(error, "tran 5e-12 2.32414e-08 0 5e-12", 5e-12)
    assert not convergence.failed_at_stop(error, "tran 5e-12 3e-08 0 5e-12", 5e-12)
    assert not convergence.failed_at_stop(simrun.SimError("x: singular matrix"), "tran 5e-12 2.32414e-08 0 5e-12", 5e-12)


def test_whole_stop_rounds_the_stop_up_alone():
    print("retry: a stop of 4648.28 steps of 5 ps goes to 4649 steps, a whole one to the next")
    text = "stop when time > 1e-08\ntran 5e-12 2.32414e-08 0 5e-12"
    assert convergence.whole_stop(text, 5e-12) == "stop when time > 1e-08\ntran 5e-12 2.3245e-08 0 5e-12"
    assert convergence.whole_stop("tran 5e-12 2.3245e-08 0 5e-12", 5e-12) == "tran 5e-12 2.325e-08 0 5e-12"
    assert convergence.whole_stop("tran 1.25e-12 2.32414e-08", 1.25e-12) == "tran 1.25e-12 2.32425e-08 0 1.25e-12"


def test_controlled_run_retries_a_stop_time_failure(monkeypatch):
    print("retry: a run that fails at its stop time runs again to a whole number of steps, under the same control")
    calls = []

    def run(name, circuit, analysis, vectors, options="", extra_control="", save_only=False):
        calls.append((analysis, options))
        if len(calls) == 1:
            raise simrun.SimError(STOP_ERROR)
        return {"time": np.zeros(2)}

    monkeypatch.setattr(simrun, "run", run)
    convergence.apply_control(1, 5e-12)
    simrun.run("band0_mv950", "", "tran 2.6e-11 2.32414e-08 0 2.6e-11", ["v(p1)"])
    assert calls == [("tran 5e-12 2.32414e-08 0 5e-12", "trtol=1"), ("tran 5e-12 2.3245e-08 0 5e-12", "trtol=1")]


def test_controlled_run_passes_other_failures_on(monkeypatch):
    def run(name, circuit, analysis, vectors, options="", extra_control="", save_only=False):
        raise simrun.SimError("x: ngspice failed: timestep too small; time = 1.0e-08, timestep = 1e-20")

    monkeypatch.setattr(simrun, "run", run)
    convergence.apply_control(1, 5e-12)
    with pytest.raises(simrun.SimError):
        simrun.run("band0_mv950", "", "tran 2.6e-11 2.32414e-08 0 2.6e-11", ["v(p1)"])
