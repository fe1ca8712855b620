"""Ring drift measurements"""

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench"))
import ring_drift  # noqa: E402


def chirp(first, last, start=0.0, stop=310e-9):
    """Edge times whose period moves linearly from first to last over the record."""
    edges = [start]
    while edges[-1] < stop:
        share = (edges[-1] - start) / (stop - start)
        edges.append(edges[-1] + first + share * (last - first))
    return np.array(edges)


# Period change and spread

def test_steady_period_reads_no_drift():
    result = ring_drift.drift(chirp(1e-9, 1e-9))
    assert result["first"] == pytest.approx(1e-9, rel=1e-9)
    assert result["change_pct"] == pytest.approx(0.0, abs=1e-9)
    assert result["spread_pct"] == pytest.approx(0.0, abs=1e-9)


def test_rising_period_gives_positive_change():
    # 0.1 % over 310 ns: the windows centred at 45 and 285 ns differ by 240/310 of it
    result = ring_drift.drift(chirp(1000e-12, 1001e-12))
    assert result["change_pct"] == pytest.approx(0.1 * 240 / 310, rel=0.03)
    assert result["spread_pct"] == pytest.approx(0.1 * 240 / 310, rel=0.03)
    assert result["last"] > result["first"]


def test_falling_period_gives_negative_change():
    result = ring_drift.drift(chirp(1001e-12, 1000e-12))
    assert result["change_pct"] == pytest.approx(-0.1 * 240 / 310, rel=0.03)
    assert result["spread_pct"] == pytest.approx(0.1 * 240 / 310, rel=0.03)


@pytest.mark.parametrize("bump", [+1, -1])
def test_spread_catches_a_bump_in_either_direction(bump):
    # 2 ps on the period between 120 and 150 ns only, where the change between the ends sees nothing
    edges = [0.0]
    while edges[-1] < 310e-9:
        edges.append(edges[-1] + (1000e-12 + bump * 2e-12 * (120e-9 <= edges[-1] < 150e-9)))
    result = ring_drift.drift(np.array(edges))
    assert result["change_pct"] == pytest.approx(0.0, abs=1e-6)
    assert result["spread_pct"] == pytest.approx(0.2, rel=0.05)


def test_window_periods_known_answer():
    periods = ring_drift.window_periods(chirp(2e-9, 2e-9), 0.0, 100e-9, 50e-9)
    assert periods == pytest.approx([2e-9, 2e-9], rel=1e-9)


@pytest.mark.parametrize("edges", [
    [],
    [1e-9, 2e-9],
    [float("nan")] + list(np.arange(1, 400) * 1e-9),
    list(np.arange(400, 0, -1) * 1e-9),
])
def test_window_periods_rejects_garbled_edges(edges):
    with pytest.raises(ring_drift.DriftError):
        ring_drift.window_periods(edges)


def test_window_periods_rejects_a_gap():
    edges = chirp(1e-9, 1e-9)
    edges = edges[(edges < 100e-9) | (edges > 140e-9)]
    with pytest.raises(ring_drift.DriftError):
        ring_drift.window_periods(edges)


def test_window_periods_rejects_one_missing_edge():
    edges = np.delete(chirp(1e-9, 1e-9), 200)
    with pytest.raises(ring_drift.DriftError):
        ring_drift.window_periods(edges)


# Seed state

def test_cycle_mean_over_whole_cycles():
    t = np.linspace(0, 100e-9, 100001)
    v = 0.4 + 0.5 * np.sin(2 * np.pi * 1e9 * t)
    edges = np.arange(1, 100) * 1e-9
    assert ring_drift.cycle_mean(t, v, edges, 20e-9) == pytest.approx(0.4, abs=1e-5)


def test_cycle_mean_rejects_short_or_garbled_input():
    t = np.linspace(0, 10e-9, 1001)
    v = np.sin(2 * np.pi * 1e9 * t)
    with pytest.raises(ring_drift.DriftError):
        ring_drift.cycle_mean(t, v, np.arange(1, 10) * 1e-9, 20e-9)
    with pytest.raises(ring_drift.DriftError):
        ring_drift.cycle_mean(t, v, [], 5e-9)
    v[5] = math.nan
    with pytest.raises(ring_drift.DriftError):
        ring_drift.cycle_mean(t, v, np.arange(1, 10) * 1e-9, 5e-9)


def test_start_levels_read_the_osc_circuit():
    assert ring_drift.start_levels(ring_drift.circuit(1)) == {"p1": 0.0, "p2": ring_drift.VCTRL, "p3": 0.0}
    with pytest.raises(ring_drift.DriftError):
        ring_drift.start_levels(".ic v(p1)=0 v(p3)=0")


def test_preset_keeps_each_coupling_charge():
    t = np.linspace(0, 200e-9, 200001)
    ring = 0.48 + 0.48 * np.sin(2 * np.pi * 1e9 * t)
    wave = {"time": t, "v(p1)": ring, "v(p2)": ring, "v(p3)": ring, "v(vring)": np.full_like(t, 0.96),
            "v(xldo.pgate)": np.full_like(t, 0.3), "v(xldo.lag)": np.full_like(t, 0.7),
            "v(xbuf.a1)": ring + 0.40, "v(xbuf.a2)": ring + 0.30, "v(xbuf.a3)": ring + 0.50}
    state = ring_drift.preset(wave, {"p1": 0.0, "p2": 0.95, "p3": 0.0})
    assert state["vring"] == pytest.approx(0.96)
    assert state["xldo.pgate"] == pytest.approx(0.3)
    assert state["xbuf.a1"] == pytest.approx(0.40, abs=1e-4)
    assert state["xbuf.a2"] == pytest.approx(1.25, abs=1e-4)
    assert state["xbuf.a3"] == pytest.approx(0.50, abs=1e-4)


def test_preset_replaces_the_supply_start():
    text = ring_drift.circuit(1, {"vring": 0.957, "xbuf.a1": 0.61})
    assert "v(vring)=0.957000 v(xbuf.a1)=0.610000" in text
    assert f"v(vring)={ring_drift.VCTRL:.4f}" not in text


def test_every_corner_runs_band_one():
    assert all(1 in bands for bands in ring_drift.BANDS.values())
