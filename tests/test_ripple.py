"""Ripple bench measurements"""

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench"))
import ripple  # noqa: E402


def fm_edges(f0, deviation, fm, tstop, phase=0.0):
    """Rising edges of a clock whose frequency is f0 (1 + deviation sin(2 pi fm t + phase))."""
    t = np.linspace(0, tstop, int(tstop * f0 * 200) + 1)
    cycles = f0 * t - f0 * deviation / (2 * np.pi * fm) * (np.cos(2 * np.pi * fm * t + phase) - np.cos(phase))
    count = np.arange(1, int(cycles[-1]))
    return np.interp(count, cycles, t)


# Frequency deviation

@pytest.mark.parametrize("deviation", [0.002, 0.004])
def test_deviation_known_fm(deviation):
    print(f"ripple: 1 GHz clock with {deviation * 100:.1f} % deviation at 1 MHz")
    edges = fm_edges(1e9, deviation, 1e6, 1.3e-6)
    peak, mean = ripple.deviation_pct(edges, 0.2e-6, 1e-6)
    assert peak == pytest.approx(deviation * 100, rel=0.02)
    assert mean == pytest.approx(1e9, rel=1e-4)


def test_deviation_peak_between_samples():
    print("ripple: the peak of a cosine deviation is found whatever its phase")
    edges = fm_edges(1e9, 0.003, 1e6, 1.3e-6, phase=1.0)
    peak, _ = ripple.deviation_pct(edges, 0.25e-6, 1e-6)
    assert peak == pytest.approx(0.3, rel=0.02)


def test_deviation_flat_clock_is_zero():
    print("ripple: steady 1 GHz clock")
    edges = np.arange(1, 1300) * 1e-9
    peak, mean = ripple.deviation_pct(edges, 0.2e-6, 1e-6)
    assert peak == pytest.approx(0.0, abs=1e-7)
    assert mean == pytest.approx(1e9, rel=1e-9)


def test_deviation_counts_a_frequency_step():
    print("ripple: 0.5 % frequency step halfway through the window")
    periods = np.where(np.arange(1400) < 700, 1e-9, 1e-9 / 1.005)
    edges = np.cumsum(periods)
    peak, mean = ripple.deviation_pct(edges, 0.1e-6, 1.1e-6)
    expected = (0.6 * 1e9 + 0.5 * 1.005e9) / 1.1
    assert mean == pytest.approx(expected, rel=1e-4)
    assert peak == pytest.approx(100 * (1.005e9 - expected) / expected, rel=0.02)


@pytest.mark.parametrize("edges, start, span", [
    (None, 0.2e-6, 1e-6),
    ([], 0.2e-6, 1e-6),
    (np.arange(1, 1100) * 1e-9, 0.2e-6, 1e-6),
    (np.arange(1, 1300)[::-1] * 1e-9, 0.2e-6, 1e-6),
    (np.where(np.arange(1, 1300) == 600, np.nan, np.arange(1, 1300)) * 1e-9, 0.2e-6, 1e-6),
    (np.arange(1, 1300) * 1e-9, 0.2e-6, 0.0),
    (np.arange(1, 1300) * 1e-9, math.nan, 1e-6),
])
def test_deviation_rejects_missing_or_garbled_edges(edges, start, span):
    with pytest.raises((ripple.RippleError, TypeError, ValueError)):
        ripple.deviation_pct(edges, start, span)


# Band search

BANDS_TT = [1482, 1014, 762, 613, 510, 438, 383, 341]
BANDS_SLOW = [1165, 775, 573, 456, 377, 322, 281, 249]
BANDS_FAST = [1991, 1408, 1078, 877, 735, 635, 558, 498]


@pytest.mark.parametrize("table, target, expected", [
    (BANDS_TT, 1000, 1),
    (BANDS_SLOW, 1000, 0),
    (BANDS_FAST, 1000, 2),
    (BANDS_TT, 500, 4),
    (BANDS_TT, 900, 1),
    (BANDS_TT, 880, 2),
    (BANDS_TT, 3000, 0),
    (BANDS_TT, 100, 7),
])
def test_nearest_band(table, target, expected):
    reads = []

    def frequency(band):
        reads.append(band)
        return float(table[band])

    band, seen = ripple.nearest_band(frequency, target)
    print(f"ripple: target {target} MHz gives band {band} after reading bands {reads}")
    assert band == expected
    assert len(reads) <= 5 and len(set(reads)) == len(reads)
    assert all(seen[code] == table[code] for code in reads)


@pytest.mark.parametrize("bad", [math.nan, -1.0, 0.0, None])
def test_nearest_band_rejects_a_garbled_read(bad):
    table = list(BANDS_TT)
    table[2] = bad
    with pytest.raises(ripple.RippleError):
        ripple.nearest_band(lambda band: table[band], 1000)


# vctrl search

def test_lock_vctrl_on_a_curved_gain():
    def frequency(vctrl):
        return 1000 + 2900 * (vctrl - 0.9) + 1500 * (vctrl - 0.9) ** 2

    vctrl, value = ripple.lock_vctrl(frequency, (0.95, frequency(0.95)), 1000, tolerance=0.1)
    assert abs(value - 1000) <= 0.1
    assert vctrl == pytest.approx(0.9, abs=1e-4)


def test_lock_vctrl_outside_the_window_fails():
    with pytest.raises(ripple.RippleError):
        ripple.lock_vctrl(lambda v: 200 + 100 * v, (0.95, 295.0), 1000)


def test_lock_vctrl_with_a_falling_gain_fails():
    with pytest.raises(ripple.RippleError):
        ripple.lock_vctrl(lambda v: 2000 - 1000 * v, (0.95, 1050.0), 1000)


def test_lock_vctrl_rejects_a_garbled_read():
    with pytest.raises(ripple.RippleError):
        ripple.lock_vctrl(lambda v: math.nan, (0.95, 1050.0), 1000)


# Lock point

def test_lock_point_starts_the_vctrl_search_from_the_band_read():
    reads = []

    def frequency(band, vctrl, coarse):
        reads.append((band, round(vctrl, 6), coarse))
        fine = BANDS_SLOW[band] * (1 + 2.9 * (vctrl - ripple.VMID))
        return fine * 1.003 if coarse else fine

    band, vctrl, value = ripple.lock_point(frequency, target=1000, tolerance=0.1)
    print(f"ripple: lock at band {band}, {vctrl:.5f} V, {value:.3f} MHz after reads {reads}")
    assert band == 0
    assert abs(value - 1000) <= 0.1
    assert vctrl == pytest.approx(ripple.VMID + (1000 / 1165 - 1) / 2.9, abs=1e-4)
    assert (0, ripple.VMID, False) not in reads
