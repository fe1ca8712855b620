"""Tests of the waveform measurements"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

PS = 1e-12
NS = 1e-9
FREF = 100e6
F0 = 1e9


def bessel(order, x):
    return sum((-1) ** m / (math.factorial(m) * math.factorial(m + order)) * (x / 2) ** (2 * m + order)
               for m in range(30))


def uneven_time(stop, step, seed=1):
    # Jitter the step by up to 40% like a variable-step transient
    rng = np.random.default_rng(seed)
    steps = step * (1 + 0.4 * (rng.random(int(stop / step) + 10) - 0.5))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


def square(phase):
    return 0.9 + 0.9 * np.tanh(12 * np.sin(2 * np.pi * phase))


# Crossings

def test_crossings_of_sine():
    print("crossings: 1 GHz sine delayed by 123.4 ps")
    t = uneven_time(20 * NS, 1 * PS)
    v = np.sin(2 * np.pi * F0 * (t - 123.4 * PS))
    rise = measure.crossings(t, v, 0.0, "rise")
    fall = measure.crossings(t, v, 0.0, "fall")
    assert rise.size == 20 and fall.size == 20
    assert np.max(np.abs(rise - (123.4 * PS + np.arange(20) * NS))) < 0.01 * PS
    assert np.max(np.abs(fall - (623.4 * PS + np.arange(20) * NS))) < 0.01 * PS


def test_crossings_of_ramp_level():
    print("crossings: 100 ps ramp from 0 to 1.8 V crossed at 1.35 V")
    t = np.array([0.0, 1.0, 1.1, 2.0, 2.1, 3.0]) * NS
    v = np.array([0.0, 0.0, 1.8, 1.8, 0.0, 0.0])
    assert measure.crossings(t, v, 1.35, "rise") == pytest.approx([1.075 * NS], abs=1e-3 * PS)
    assert measure.crossings(t, v, 1.35, "fall") == pytest.approx([2.025 * NS], abs=1e-3 * PS)

    # Repeat a time point as a rounded text dump does
    t, v = np.insert(t, 3, t[3]), np.insert(v, 3, v[3])
    assert measure.crossings(t, v, 1.35, "rise") == pytest.approx([1.075 * NS], abs=1e-3 * PS)


def test_crossings_reject_bad_input():
    print("crossings: missing, empty, NaN, text, reversed time, bad edge name and no crossing")
    t = np.linspace(0, 1 * NS, 11)
    v = np.sin(2 * np.pi * F0 * t)
    for args in [(None, v, 0.0, "rise"), (t, None, 0.0, "rise"), ([], [], 0.0, "rise"),
                 (t, v[:-1], 0.0, "rise"), (t[::-1], v, 0.0, "rise"), (t, v, float("nan"), "rise"),
                 (t, np.where(t > 0.5 * NS, np.nan, v), 0.0, "rise"), (t, v, 0.0, "up"),
                 (t, ["high"] * t.size, 0.0, "rise"), (t, v, "mid", "rise"), (t, v, 2.0, "rise")]:
        with pytest.raises(MeasureError):
            measure.crossings(*args)


def test_crossings_not_required():
    print("crossings: a flat wave gives no times when none are required, and bad input still fails")
    t = np.linspace(0, 1 * NS, 11)
    v = np.sin(2 * np.pi * F0 * t)
    assert measure.crossings(t, v, 2.0, "rise", required=False).size == 0
    assert measure.crossings(t, v, 2.0, "fall", required=False).size == 0
    assert np.array_equal(measure.crossings(t, v, 0.0, "fall", required=False), measure.crossings(t, v, 0.0, "fall"))
    for args in [(t, np.where(t > 0.5 * NS, np.nan, v), 2.0, "rise"), (t, v, 2.0, "up"), (t[::-1], v, 2.0, "rise")]:
        with pytest.raises(MeasureError):
            measure.crossings(*args, required=False)


# Periods and frequency

def test_frequency_of_sine():
    print("frequency: 1.25 GHz sine after 3 ns")
    t = uneven_time(40 * NS, 1 * PS, seed=2)
    v = 0.5 + 0.4 * np.sin(2 * np.pi * 1.25e9 * t + 0.3)
    cycle = measure.periods(t, v, 0.5, start=3 * NS)
    assert np.all(np.abs(cycle - 0.8 * NS) < 0.01 * PS)
    assert measure.frequency(t, v, 0.5, start=3 * NS) == pytest.approx(1.25e9, rel=1e-6)
    assert measure.frequency(t, v, 0.5, start=3 * NS, edge="fall") == pytest.approx(1.25e9, rel=1e-6)


def test_frequency_needs_a_whole_cycle():
    print("frequency: a record with one edge after the start must fail")
    t = np.linspace(0, 2 * NS, 2001)
    v = np.sin(2 * np.pi * F0 * t)
    with pytest.raises(MeasureError):
        measure.frequency(t, v, 0.0, start=1.5 * NS)


# Divider-to-reference offsets

def test_offsets_sign():
    print("offsets: divider 3 ps late, then 3 ps early")
    ref = np.arange(30) * 10 * NS + 0.2 * NS
    assert np.allclose(measure.offsets(ref, ref + 3 * PS), 3 * PS, atol=1e-6 * PS, rtol=0)
    assert np.allclose(measure.offsets(ref, ref - 3 * PS), -3 * PS, atol=1e-6 * PS, rtol=0)


def test_offsets_pair_within_cycle():
    print("offsets: unequal offsets, a slip cycle and edges outside the record")
    ref = np.arange(5) * 10 * NS
    div = np.array([-8, 2, 9.6, 11, 19, 27, 41, 46]) * NS
    times, offset = measure.pair_edges(ref, div)
    # -8 ns lies before the first cycle and 46 ns after the last
    assert np.allclose(times, [0, 10, 20, 30, 40] * np.array(NS))
    assert np.allclose(offset, np.array([2, -0.4, -1, -3, 1]) * NS)


def test_offsets_reject_bad_input():
    print("offsets: missing, unsorted, NaN and empty edges")
    ref = np.arange(5) * 10 * NS
    for args in [(None, ref), (ref, None), (ref[:1], ref), (ref, []), (ref[::-1], ref),
                 (ref, np.array([1, np.nan]) * NS), (ref, [100 * NS])]:
        with pytest.raises(MeasureError):
            measure.offsets(*args)


# Peak to peak and lock time

def test_peak_to_peak():
    print("peak_to_peak: last 3 and last 5 of five values")
    values = [0.0, 5.0, 1.0, 2.0, 3.0]
    assert measure.peak_to_peak(values, 3) == pytest.approx(2.0)
    assert measure.peak_to_peak(values[::-1], 3) == pytest.approx(5.0)
    assert measure.peak_to_peak(values, 5) == pytest.approx(5.0)
    for args in [(None, 3), ([], 3), (values, 6), (values, 1), (values, 2.5), ([1.0, np.nan, 2.0], 2)]:
        with pytest.raises(MeasureError):
            measure.peak_to_peak(*args)


def test_lock_time():
    print("lock_time: ringing until cycle 30, a spike at 60 and no lock")
    times = np.arange(120) * 10 * NS
    values = np.zeros(120)
    values[:30] = 50 * PS * (-1) ** np.arange(30)
    assert measure.lock_time(times, values, 5 * PS, 20) == pytest.approx(300 * NS)
    values[60] = 6 * PS
    assert measure.lock_time(times, values, 5 * PS, 20) == pytest.approx(610 * NS)
    values[-1] = -6 * PS
    with pytest.raises(MeasureError):
        measure.lock_time(times, values, 5 * PS, 20)
    with pytest.raises(MeasureError):
        measure.lock_time(times[:10], values[:10], 5 * PS, 20)
    with pytest.raises(MeasureError):
        measure.lock_time(times, values[:-1], 5 * PS, 20)


# Reference spur

def spur_record(modulation, periods=20, seed=3):
    t = uneven_time(periods / FREF + 0.37 * NS, 1 * PS, seed)
    return t, square(F0 * t + modulation(t))


def test_spur_of_phase_modulation():
    beta = 0.05
    expected = 20 * math.log10(bessel(1, beta) / bessel(0, beta))
    print(f"spur_dbc: square wave with {beta} rad of 100 MHz phase modulation, expect {expected:.2f} dBc")
    t, v = spur_record(lambda t: beta / (2 * np.pi) * np.sin(2 * np.pi * FREF * t))
    assert measure.spur_dbc(t, v, FREF, F0) == pytest.approx(expected, abs=0.05)


def test_spur_of_sawtooth_drift():
    delta = 10 * PS
    print("spur_dbc: 10 ps sawtooth drift a reference cycle, expect 20 log10(f delta) = -40 dBc")
    t, v = spur_record(lambda t: F0 * delta * ((FREF * t) % 1.0))
    # The first-order formula reads 0.1 dB low here because the sawtooth's harmonics mix into the first sideband
    assert measure.spur_dbc(t, v, FREF, F0) == pytest.approx(20 * math.log10(F0 * delta), abs=0.2)


@pytest.mark.parametrize("lower, upper", [(0.01, 0.003), (0.003, 0.01)])
def test_spur_picks_larger_sideband(lower, upper):
    print(f"spur_dbc: sidebands {lower} below and {upper} above the carrier, expect -40 dBc")
    t = uneven_time(30 / FREF, 10 * PS, seed=4)
    v = (np.sin(2 * np.pi * F0 * t) + lower * np.sin(2 * np.pi * (F0 - FREF) * t)
         + upper * np.sin(2 * np.pi * (F0 + FREF) * t) + 0.2)
    assert measure.spur_dbc(t, v, FREF, F0) == pytest.approx(-40.0, abs=0.01)


def test_spur_reject_bad_input():
    print("spur_dbc: off-grid carrier, short record, coarse steps, NaN and reversed time")
    t = np.arange(0, 30 / FREF, 5 * PS)
    v = np.sin(2 * np.pi * F0 * t)
    cases = [(t, v, FREF, 1.05e9), (t, v, FREF, 0.0), (t, v, None, F0), (t[:300], v[:300], FREF, F0),
             (t[::60], v[::60], FREF, F0), (t, np.where(t > 100 * NS, np.nan, v), FREF, F0),
             (t[::-1], v, FREF, F0), (t, np.zeros_like(t), FREF, F0)]
    for args in cases:
        with pytest.raises(MeasureError):
            measure.spur_dbc(*args)


# Power

def test_average_power():
    print("average_power: 2 mA for a quarter of each 10 ns period at 1.8 V, expect 0.9 mW")
    t = np.arange(0, 200 * NS + 0.5 * PS, 1 * PS)
    current = np.where((t % (10 * NS)) < 2.5 * NS, 2e-3, 0.0)
    assert measure.average_power(t, current, 1.8, 50 * NS, 150 * NS) == pytest.approx(0.9, rel=1e-3)
    assert measure.average_power(t, 2 * current, 1.8, 50 * NS, 150 * NS) == pytest.approx(1.8, rel=1e-3)


def test_average_power_reject_bad_input():
    print("average_power: reversed sign, reversed interval, outside the record, NaN")
    t = np.linspace(0, 100 * NS, 1001)
    current = np.full_like(t, 1e-3)
    for args in [(t, -current, 1.8, 0, 50 * NS), (t, current, 1.8, 50 * NS, 10 * NS),
                 (t, current, 1.8, 0, 200 * NS), (t, current, 0.0, 0, 50 * NS),
                 (t, np.where(t > 20 * NS, np.nan, current), 1.8, 0, 50 * NS), (None, current, 1.8, 0, 50 * NS)]:
        with pytest.raises(MeasureError):
            measure.average_power(*args)


# Drift

@pytest.mark.parametrize("delta", [30 * PS, -30 * PS])
def test_drift_per_cycle(delta):
    print(f"drift_per_cycle: ring {'slow' if delta > 0 else 'fast'} by {abs(delta) / PS:.0f} ps a cycle")
    n = 10
    free = (10 * NS + delta) / n
    pattern = np.full(n, free)
    pattern[3] = free - delta
    edges = 0.7 * NS + np.concatenate(([0.0], np.cumsum(np.tile(np.roll(pattern, 2), 8))))
    drift = measure.drift_per_cycle(edges, n)
    assert drift.size == 8
    assert np.allclose(drift, delta, atol=1e-3 * PS, rtol=0)


def test_drift_reject_bad_input():
    print("drift_per_cycle: too few edges, unsorted edges, bad N")
    edges = np.arange(25) * 1 * NS
    for args in [(edges[:5], 10), (edges[::-1], 10), (edges, 2), (edges, 9.5), (None, 10)]:
        with pytest.raises(MeasureError):
            measure.drift_per_cycle(*args)


# Settling

@pytest.mark.parametrize("final, start", [(12.0, 20.0), (-5.0, 3.0), (20.0, 12.0)])
def test_final_value_of_exponential(final, start):
    print(f"final value: from {start} towards {final}")
    samples = [final + (start - final) * math.exp(-k * 0.5 / 2.4) for k in range(3)]
    assert measure.final_value(*samples) == pytest.approx(final, abs=1e-9)
    with pytest.raises(MeasureError):
        measure.final_value(*samples[::-1])


def test_final_value_of_settled_samples():
    print("final value: a constant stays put")
    assert measure.final_value(7.0, 7.0, 7.0) == 7.0


@pytest.mark.parametrize("samples", [(1.0, 2.0, 1.0), (1.0, 2.0, 4.0), (1.0, float("nan"), 2.0), (None, 1.0, 2.0), ("a", 1, 2)])
def test_final_value_rejects_bad_input(samples):
    print(f"final value: rejects {samples}")
    with pytest.raises(MeasureError):
        measure.final_value(*samples)
