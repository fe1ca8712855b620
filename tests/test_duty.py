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


# One vctrl step and the reference delay

def test_vctrl_step_known_answer():
    print("duty: a ring 10 MHz fast at 2000 MHz/V gets 5 mV less")
    assert duty.corrected_vctrl(0.95, 1009.0, 999.0, 2000.0) == pytest.approx(0.945, abs=1e-12)


def test_vctrl_step_raises_a_slow_ring():
    print("duty: a ring 10 MHz slow at 2000 MHz/V gets 5 mV more")
    assert duty.corrected_vctrl(0.95, 989.0, 999.0, 2000.0) == pytest.approx(0.955, abs=1e-12)


@pytest.mark.parametrize("measured, gain", [(1200.0, 2000.0), (1000.0, 0.0), (1000.0, -2000.0),
                                            (math.nan, 2000.0), (1000.0, math.inf), (-5.0, 2000.0)])
def test_vctrl_step_rejects_a_large_or_garbled_step(measured, gain):
    with pytest.raises(duty.DutyError):
        duty.corrected_vctrl(0.95, measured, 999.0, gain)


def test_delay_moves_along_its_slope():
    print("duty: 3 mV at -100 ps/mV takes 300 ps off a 700 ps delay")
    assert duty.moved_delay(700e-12, 0.003, -100e-9, 1e-9) == pytest.approx(400e-12, abs=1e-18)


def test_delay_wraps_into_one_period():
    print("duty: a 200 ps delay less 300 ps reads 900 ps in a 1 ns period")
    assert duty.moved_delay(200e-12, 0.003, -100e-9, 1e-9) == pytest.approx(900e-12, abs=1e-18)
    assert duty.moved_delay(900e-12, -0.003, -100e-9, 1e-9) == pytest.approx(200e-12, abs=1e-18)


@pytest.mark.parametrize("delay, step, slope, period", [
    (1.2e-9, 0.001, -100e-9, 1e-9),
    (-1e-12, 0.001, -100e-9, 1e-9),
    (0.5e-9, math.nan, -100e-9, 1e-9),
    (0.5e-9, 0.001, -100e-9, 0.0),
])
def test_delay_rejects_garbled_input(delay, step, slope, period):
    with pytest.raises(duty.DutyError):
        duty.moved_delay(delay, step, slope, period)


@pytest.mark.parametrize("difference, expected", [
    (300e-12, 300e-12),
    (-300e-12, -300e-12),
    (700e-12, -300e-12),
    (-700e-12, 300e-12),
])
def test_delay_difference_wraps_to_half_a_period(difference, expected):
    assert duty.wrapped(difference, 1e-9) == pytest.approx(expected, abs=1e-18)


@pytest.mark.parametrize("delays, expected", [
    ([700e-12, 468e-12, 236e-12], -464e-12),
    ([100e-12, 869e-12, 637e-12], -464e-12),
    ([236e-12, 468e-12, 700e-12], 464e-12),
    ([637e-12, 869e-12, 100e-12], 464e-12),
])
def test_delay_move_adds_up_both_halves(delays, expected):
    print(f"duty: delays {[round(d * 1e12) for d in delays]} ps move {expected * 1e12:+.0f} ps")
    assert duty.delay_move(delays, 1001e-12) == pytest.approx(expected, abs=1e-15)


@pytest.mark.parametrize("delays", [
    [100e-12, 550e-12, 700e-12],
    [100e-12, 200e-12],
    [100e-12, math.nan, 300e-12],
    None,
])
def test_delay_move_rejects_an_ambiguous_or_garbled_reading(delays):
    with pytest.raises((duty.DutyError, TypeError, ValueError)):
        duty.delay_move(delays, 1001e-12)


def test_reference_delay_from_a_free_run():
    print("duty: p1 falls 300 ps after the pulse of the third reference edge would peak")
    t = np.arange(0, 60e-9, 2e-12)
    gate_at = duty.FIRST_EDGE + duty.ENABLE_EDGE * duty.TREF + 0.2e-9
    falls = gate_at + duty.PULSE_LAG + 0.3e-9 + np.arange(-40, 18) * 1e-9
    p1 = np.where(((t[:, None] - falls[None, :]) % 1e-9 < 0.5e-9).any(axis=1), 0.0, 1.0)
    wave = {"time": t, "v(xinj.main_d3)": np.where(t >= gate_at, 1.8, 0.0), "v(p1)": p1,
            "v(vring)": np.full(t.size, 1.0)}
    assert duty.reference_delay(wave) == pytest.approx(0.3e-9, abs=5e-12)


def test_reference_delay_needs_a_run_past_the_enable():
    t = np.arange(0, 30e-9, 2e-12)
    wave = {"time": t, "v(xinj.main_d3)": np.zeros(t.size), "v(p1)": np.zeros(t.size),
            "v(vring)": np.ones(t.size)}
    with pytest.raises(duty.DutyError):
        duty.reference_delay(wave)


# Regulator preset

def test_regulator_starts_at_its_settled_gate(monkeypatch):
    print("duty: the tt deck presets the pass gate and its compensation node 0.5 V below vdd")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    text = duty.circuit(0, 0.93, True)
    assert ".ic v(xldo.lag)=1.30000 v(xldo.pgate)=1.30000" in text


def test_regulator_preset_of_an_unknown_corner_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "typical")
    with pytest.raises(duty.DutyError):
        duty.circuit(0, 0.93, True)


# Lock points

def test_every_corner_has_a_lock_point():
    for name in ("tt", "slow", "fast"):
        band, vctrl, gain, slope = duty.point(name)
        print(f"duty: {name} band {band}, vctrl {vctrl} V, {gain} MHz/V, {slope * 1e9:.1f} ps/mV")
        assert slope < 0


@pytest.mark.parametrize("entry", [
    (9, 0.95, 3000.0, -115.0),
    (1.0, 0.95, 3000.0, -115.0),
    (1, 0.2, 3000.0, -115.0),
    (1, 0.95, -3000.0, -115.0),
    (1, 0.95, 3.0, -115.0),
    (1, 0.95, 3000.0, math.nan),
])
def test_lock_point_rejects_a_garbled_entry(entry):
    with pytest.raises(duty.DutyError):
        duty.point("tt", {"tt": entry})


def test_lock_point_of_an_unknown_corner_fails():
    with pytest.raises(duty.DutyError):
        duty.point("typical")


def test_unknown_arguments_fail():
    with pytest.raises(duty.DutyError):
        duty.main(["search"])
