"""Duty bench measurements"""

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench"))
import duty  # noqa: E402
import measure  # noqa: E402


def clock(highs, period=1e-9, rise=20e-12, step=2e-12, delay=0.1e-9):
    """Trapezoidal 0 to 1.8 V clock, one cycle a period, high for the given share of each cycle."""
    corners_t, corners_v = [0.0], [0.0]
    for index, share in enumerate(highs):
        begin = delay + index * period
        corners_t += [begin, begin + rise, begin + share * period, begin + share * period + rise]
        corners_v += [0.0, 1.8, 1.8, 0.0]
    corners_t.append(delay + len(highs) * period + period / 2)
    corners_v.append(0.0)
    t = np.arange(0.0, corners_t[-1], step)
    return t, np.interp(t, corners_t, corners_v)


# Duty of every cycle

def test_duties_known_answer():
    print("duty: 40 % clock at 1 GHz")
    t, v = clock([0.4] * 30)
    duties = duty.cycle_duties(t, v, 0.9, 2e-9, 20e-9)
    assert duties.size >= 15
    assert duties == pytest.approx(40.0, abs=0.05)


def test_duties_of_the_inverted_clock():
    print("duty: the same clock inverted reads 60 %")
    t, v = clock([0.4] * 30)
    duties = duty.cycle_duties(t, 1.8 - v, 0.9, 2e-9, 20e-9)
    assert duties == pytest.approx(60.0, abs=0.05)


def test_duties_find_one_short_cycle():
    print("duty: one cycle of 45 % among 50 % cycles")
    highs = [0.5] * 30
    highs[12] = 0.45
    t, v = clock(highs)
    duties = duty.cycle_duties(t, v, 0.9, 2e-9, 25e-9)
    assert duty.worst(duties) == pytest.approx(45.0, abs=0.05)
    assert np.sum(np.abs(duties - 50) > 1) == 1


@pytest.mark.parametrize("duties, expected", [
    ([45.0, 52.0], 45.0),
    ([52.0, 45.0], 45.0),
    ([47.0, 55.0], 55.0),
    ([55.0, 47.0], 55.0),
    ([50.0, 49.0, 51.5, 50.2], 51.5),
    ([51.5, 48.5], 51.5),
    ([48.5, 51.5], 48.5),
])
def test_worst_is_farthest_from_half_in_either_order(duties, expected):
    assert duty.worst(duties) == expected


@pytest.mark.parametrize("duties", [[], [math.nan, 50.0], [0.0, 50.0], [50.0, 100.0], None, [[50.0], [51.0]]])
def test_worst_rejects_garbled_duties(duties):
    with pytest.raises((duty.DutyError, TypeError, ValueError)):
        duty.worst(duties)


def test_duties_show_a_glitch():
    print("duty: a 100 ps drop in one high phase splits its cycle in two")
    t, v = clock([0.5] * 20)
    inside = (t > 8.2e-9) & (t < 8.3e-9)
    v[inside] = 0.0
    duties = duty.cycle_duties(t, v, 0.9, 2e-9, 15e-9)
    assert duty.worst(duties) < 40


def test_duties_reject_a_dead_output():
    t = np.linspace(0, 20e-9, 2001)
    with pytest.raises(measure.MeasureError):
        duty.cycle_duties(t, np.full(t.size, 1.8), 0.9, 2e-9, 15e-9)


def test_duties_reject_a_garbled_wave():
    t, v = clock([0.5] * 20)
    v[500] = math.nan
    with pytest.raises(measure.MeasureError):
        duty.cycle_duties(t, v, 0.9, 2e-9, 15e-9)


def test_duties_reject_an_empty_window():
    t, v = clock([0.5] * 20)
    with pytest.raises(duty.DutyError):
        duty.cycle_duties(t, v, 0.9, 15e-9, 2e-9)


# Injection lock

def test_lock_error_of_a_locked_ring_is_zero():
    edges = np.arange(200) * 1e-9 + 0.3e-9
    assert duty.lock_error(edges, 0, 200e-9) == pytest.approx(0.0, abs=1e-15)


def test_lock_error_of_a_slow_ring():
    print("duty: ring at 999 MHz against a 100 MHz reference")
    edges = np.arange(200) / 999e6
    assert duty.lock_error(edges, 0, 200e-9) == pytest.approx(10e-9 / 999 , rel=1e-6)


def test_lock_error_needs_a_reference_period():
    with pytest.raises(duty.DutyError):
        duty.lock_error(np.arange(8) * 1e-9, 0, 1e-6)


# Alignment of the first pulse

@pytest.mark.parametrize("offset", [0.1e-9, 0.7e-9])
def test_alignment_known_answer(offset):
    print(f"duty: p1 falls {offset * 1e12:.0f} ps after the pulse would peak")
    t = np.arange(0, 60e-9, 2e-12)
    gate_at = 40e-9
    gate = np.where(t >= gate_at, 1.8, 0.0)
    falls = gate_at + duty.PULSE_LAG + offset + np.arange(-40, 20) * 1e-9
    p1 = np.where(((t[:, None] - falls[None, :]) % 1e-9 < 0.5e-9).any(axis=1), 0.0, 1.0)
    shift = duty.alignment(t, gate, p1, 0.5, gate_at - 1e-9)
    assert shift == pytest.approx(offset, abs=5e-12)


def test_alignment_without_a_gate_edge_fails():
    t = np.arange(0, 60e-9, 2e-12)
    p1 = (np.sin(2 * np.pi * 1e9 * t) > 0).astype(float)
    with pytest.raises((duty.DutyError, measure.MeasureError)):
        duty.alignment(t, np.zeros(t.size), p1, 0.5, 30e-9)
