"""Bring-up loop figures"""

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench"))
import bringup  # noqa: E402
import core  # noqa: E402
import measure  # noqa: E402

HIGH = 1.8
EDGE = 50e-12


def clock(rises, tstop):
    """Square wave with linear edges whose mid-swing crossings fall exactly on the given rises."""
    points = [(0.0, 0.0)]
    for rise in rises:
        fall = rise + core.TREF / 2
        points += [(rise - EDGE, 0.0), (rise + EDGE, HIGH), (fall - EDGE, HIGH), (fall + EDGE, 0.0)]
    points.append((tstop, 0.0))
    return np.array(points).T


def reference_edges():
    """Reference rises of the bring-up run, with its phase step."""
    edges = []
    rise = core.FIRST_EDGE
    while rise + core.TREF < bringup.TSTOP:
        edges.append(rise + (bringup.STEP if rise >= bringup.STEP_AT else 0.0))
        rise += core.TREF
    return edges


def wave(offset_of_cycle):
    """Reference with its phase step and a divider whose offset follows a function of the cycle."""
    ref = reference_edges()
    div = [edge + offset_of_cycle(index, edge) for index, edge in enumerate(ref)]
    t = np.linspace(0.0, bringup.TSTOP, 400001)
    ref_t, ref_v = clock(ref, bringup.TSTOP)
    div_t, div_v = clock(div, bringup.TSTOP)
    return {
        "time": t,
        "v(ref)": np.interp(t, ref_t, ref_v),
        "v(div)": np.interp(t, div_t, div_v),
        "v(vctrl)": np.full(t.size, 0.95),
    }


# Known answers

def test_constant_late_divider_reads_positive_and_locks_at_once():
    result = bringup.figures("t", wave(lambda index, edge: 30e-12))
    assert result["t_offset_ps"] == pytest.approx(30.0, abs=0.5)
    assert result["t_step_offset_ps"] == pytest.approx(30.0, abs=0.5)
    assert result["t_lock_ns"] == pytest.approx(0.0, abs=0.1)
    assert result["t_vctrl_v"] == pytest.approx(0.95)


def test_early_divider_reads_negative():
    result = bringup.figures("t", wave(lambda index, edge: -30e-12))
    assert result["t_offset_ps"] == pytest.approx(-30.0, abs=0.5)
    assert result["t_step_peak_ps"] == pytest.approx(30.0, abs=0.5)


def test_lock_time_follows_the_last_wide_window():
    # The divider sits 200 ps late for 50 cycles, then on time: lock is cycle 50
    result = bringup.figures("t", wave(lambda index, edge: 200e-12 if index < 50 else 0.0))
    assert result["t_lock_ns"] == pytest.approx(50 * core.TREF * 1e9, abs=0.5)


def test_step_response_peak_and_lock():
    # A divider that ignores the step for ten cycles sees the whole step, then catches up
    def offset(index, edge):
        if bringup.STEP_AT <= edge < bringup.STEP_AT + 10 * core.TREF:
            return -bringup.STEP
        return 0.0
    result = bringup.figures("t", wave(offset))
    caught = min(edge for edge in reference_edges() if edge >= bringup.STEP_AT + 10 * core.TREF)
    assert result["t_step_peak_ps"] == pytest.approx(bringup.STEP * 1e12, abs=0.5)
    assert result["t_step_lock_ns"] == pytest.approx((caught - bringup.STEP_AT) * 1e9, abs=0.01)


def test_final_offset_of_an_exponential_tail():
    def offset(index, edge):
        if edge < bringup.STEP_AT:
            return 0.0
        return 30e-12 + 20e-12 * np.exp(-(edge - bringup.STEP_AT) / 300e-9)
    result = bringup.figures("t", wave(offset))
    assert result["t_offset_final_ps"] == pytest.approx(30.0, abs=0.2)


def test_oscillating_tail_gives_no_final_offset():
    result = bringup.figures("t", wave(lambda index, edge: 10e-12 * (-1) ** (index // 25)))
    assert "t_offset_final_ps" not in result


def test_unsettled_run_omits_its_lock_time():
    result = bringup.figures("t", wave(lambda index, edge: 20e-12 * (index % 2)))
    assert "t_lock_ns" not in result
    assert "t_step_lock_ns" not in result


# Garbled input

def test_missing_divider_fails():
    record = wave(lambda index, edge: 0.0)
    del record["v(div)"]
    with pytest.raises(KeyError):
        bringup.figures("t", record)


def test_flat_divider_fails():
    record = wave(lambda index, edge: 0.0)
    record["v(div)"] = np.zeros(record["time"].size)
    with pytest.raises(measure.MeasureError):
        bringup.figures("t", record)
