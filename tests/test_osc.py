"""Oscillator bench measurements"""

import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench"))
import osc  # noqa: E402
import simrun  # noqa: E402


def square(freq, cycles, low=0.0, high=1.0, samples=200):
    t = np.linspace(0, cycles / freq, cycles * samples + 1)
    return t, np.where(np.sin(2 * np.pi * freq * t) >= 0, high, low)


# Overlap of adjacent bands

def test_overlap_known_answer():
    assert osc.overlaps([100.0, 50.0], [200.0, 120.0]) == pytest.approx([20.0])


def test_overlap_gap_is_negative():
    assert osc.overlaps([100.0, 50.0], [200.0, 90.0]) == pytest.approx([-10.0])


def test_overlap_uses_slower_top_over_faster_bottom_in_both_orders():
    first = osc.overlaps([100.0, 40.0, 10.0], [300.0, 130.0, 50.0])
    second = osc.overlaps([40.0, 100.0, 10.0], [130.0, 300.0, 50.0])
    assert first == pytest.approx([30.0, 25.0])
    assert second == pytest.approx([650.0, -50.0])


@pytest.mark.parametrize("bottom, top", [
    ([100.0, 50.0], [200.0]),
    ([100.0], [200.0]),
    ([100.0, math.nan], [200.0, 120.0]),
    ([100.0, 0.0], [200.0, 120.0]),
    ([100.0, 50.0], [200.0, -1.0]),
])
def test_overlap_rejects_garbled_input(bottom, top):
    with pytest.raises(osc.OscError):
        osc.overlaps(bottom, top)


# Frequency over whole cycles

def test_cycle_frequency_known_answer():
    t, v = square(1e9, 30)
    assert osc.cycle_frequency(t, v, 0.5, "rise", 2e-9) == pytest.approx(1e9, rel=1e-6)
    assert osc.cycle_frequency(t, v, 0.5, "fall", 2e-9) == pytest.approx(1e9, rel=1e-6)


def test_cycle_frequency_reads_the_last_cycles():
    t1, v1 = square(1e9, 20)
    t2, v2 = square(5e8, 20)
    t = np.concatenate([t1, t1[-1] + t2[1:]])
    v = np.concatenate([v1, v2[1:]])
    assert osc.cycle_frequency(t, v, 0.5, "rise", 0.0) == pytest.approx(5e8, rel=1e-6)


def test_cycle_frequency_too_few_cycles():
    t, v = square(1e9, osc.CYCLES - 2)
    assert osc.cycle_frequency(t, v, 0.5, "rise", 0.0) is None


def test_cycle_frequency_rejects_garbled_wave():
    t, v = square(1e9, 30)
    v[10] = math.nan
    with pytest.raises(ValueError):
        osc.cycle_frequency(t, v, 0.5, "rise", 0.0)


def test_missing_output_fails(tmp_path):
    with pytest.raises(simrun.SimError):
        simrun.read_wrdata(tmp_path / "out.dat", osc.PROBES)


def test_run_length_guess_falls_with_band():
    guesses = [osc.guess_mhz(band, osc.VMID) for band in osc.BANDS]
    assert all(a > b for a, b in zip(guesses, guesses[1:]))


# CPU time

def test_cpu_minutes_count_a_child_once():
    before = simrun.cpu_minutes()
    burn = "import time\nwhile time.process_time() < 0.6: pass"
    subprocess.run([sys.executable, "-c", burn], check=True)
    spent = simrun.cpu_minutes() - before
    assert 0.55 / 60 <= spent <= 1.0 / 60


def test_swing_middle_known_answer():
    t = np.linspace(0, 10e-9, 2001)
    v = 0.6 + 0.4 * np.sin(2 * np.pi * 1e9 * t)
    assert osc.swing_middle(t, v, 2e-9) == pytest.approx(0.6, abs=1e-3)
    assert osc.swing_middle(t, 0.2 + 0.3 * (v > 0.6), 0.0) == pytest.approx(0.35, abs=1e-9)


def test_swing_middle_reads_after_start_only():
    t = np.linspace(0, 10e-9, 1001)
    v = np.where(t < 5e-9, 1.8, 0.5 + 0.1 * np.sin(2 * np.pi * 1e9 * t))
    assert osc.swing_middle(t, v, 6e-9) == pytest.approx(0.5, abs=1e-3)


def test_swing_middle_rejects_garbled_wave():
    t = np.linspace(0, 10e-9, 101)
    v = np.full(t.size, np.nan)
    with pytest.raises(osc.OscError):
        osc.swing_middle(t, v, 0.0)
    with pytest.raises(osc.OscError):
        osc.swing_middle(t, np.ones(t.size), 20e-9)


# Run length of a slow ring

def test_rough_period_known_answer():
    t, v = square(5e6, 6, low=0.05, high=0.6)
    assert osc.rough_period(t, v, 30e-9) == pytest.approx(200e-9, rel=1e-6)


def test_rough_period_too_few_falls():
    t, v = square(5e6, 1)
    assert osc.rough_period(t, v, 0.0) is None
    assert osc.rough_period(t, np.full(t.size, 0.6), 0.0) is None


def test_rough_period_rejects_garbled_wave():
    t, v = square(5e6, 6)
    v[50] = math.nan
    with pytest.raises(osc.OscError):
        osc.rough_period(t, v, 0.0)


def test_longer_run_follows_a_slow_ring():
    # A 6.5 MHz ring needs 30 ns and 32 of its cycles, over 16 times a 300 ns run
    assert osc.longer_run(300e-9, 1 / 6.5e6) == pytest.approx(30e-9 + 32 / 6.5e6, rel=1e-9)


def test_longer_run_doubles_otherwise():
    assert osc.longer_run(300e-9, None) == pytest.approx(600e-9)
    assert osc.longer_run(300e-9, 1e-9) == pytest.approx(600e-9)


def test_longer_run_rejects_garbled_period():
    for period in (0.0, -1e-9, math.nan):
        with pytest.raises(osc.OscError):
            osc.longer_run(300e-9, period)


def test_cycle_frequency_of_a_flat_wave_is_too_few():
    t = np.linspace(0, 50e-9, 501)
    assert osc.cycle_frequency(t, np.zeros(t.size), 0.9, "rise", 0.0) is None


# Presets from the seed band

def test_converter_preset_known_values():
    # Trip 0.9 V, vring 1.0 V: p1 and p3 start 0.49 V below their mean, p2 0.46 V above it
    preset = osc.converter_preset(0.9, 1.0, 0.95)
    assert preset["xbuf.a1"] == pytest.approx(0.9 - 0.87 * 0.49, abs=1e-12)
    assert preset["xbuf.a2"] == pytest.approx(0.9 + 0.87 * 0.46, abs=1e-12)
    assert preset["xbuf.a3"] == pytest.approx(preset["xbuf.a1"], abs=1e-12)


def test_converter_preset_moves_with_the_trip_point_one_for_one():
    low = osc.converter_preset(0.8, 1.0, 0.95)
    high = osc.converter_preset(0.9, 1.0, 0.95)
    for node in osc.CONVERTER_INPUTS.values():
        assert high[node] - low[node] == pytest.approx(0.1, abs=1e-12)


@pytest.mark.parametrize("trip, vring", [(math.nan, 1.0), (0.9, math.inf), (-0.1, 1.0), (2.5, 1.0)])
def test_converter_preset_rejects_garbled_levels(trip, vring):
    with pytest.raises(osc.OscError):
        osc.converter_preset(trip, vring, 0.95)


def seed_wave(trip=0.9):
    t = np.linspace(0, 40e-9, 4001)
    return {"time": t, "v(xldo.pgate)": np.where(t < 20e-9, 1.0, 1.3), "v(xldo.lag)": np.full_like(t, 1.25),
            "v(vring)": np.where(t < 20e-9, 0.9, 1.0), "v(xbuf.a1)": np.where(t == 0, trip, 1.2)}


def test_seed_preset_reads_the_window_and_the_start():
    preset = osc.seed_preset(seed_wave(), 20e-9, 0.95)
    assert preset["xldo.pgate"] == pytest.approx(1.3, abs=1e-3)
    assert preset["xldo.lag"] == pytest.approx(1.25, abs=1e-9)
    assert preset["vring"] == pytest.approx(1.0, abs=1e-3)
    assert preset["xbuf.a1"] == pytest.approx(0.9 - 0.87 * 0.49, abs=1e-3)


def test_seed_preset_needs_its_nodes():
    wave = seed_wave()
    del wave["v(xbuf.a1)"]
    with pytest.raises(KeyError):
        osc.seed_preset(wave, 20e-9, 0.95)
    with pytest.raises(osc.OscError):
        osc.seed_preset(seed_wave(), 50e-9, 0.95)


def test_circuit_starts_from_the_preset():
    plain = osc.circuit(3, 0.95)
    assert ".ic v(vring)=0.9500 v(p1)=0 v(p2)=0.9500 v(p3)=0" in plain
    preset = osc.circuit(3, 0.95, {"xldo.pgate": 1.29, "vring": 0.957, "xbuf.a1": 0.48})
    assert ".ic v(xldo.pgate)=1.29000 v(vring)=0.95700 v(xbuf.a1)=0.48000 v(p1)=0" in preset


# Run sizes

def test_runs_shrink_with_the_corner_speed(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "fast")
    assert osc.speed() == pytest.approx(1.39)
    monkeypatch.setenv("SIGNOFF_CORNER", "slow")
    assert osc.speed() == pytest.approx(0.76)
    assert osc.run_length(100.0, 10e-9) == pytest.approx(10e-9 + 32 / 100e6, rel=1e-12)


def test_bottom_of_the_window_takes_twice_the_steps():
    assert osc.time_step(7, osc.VCTRL_LOW) == pytest.approx(osc.time_step(7, osc.VMID) * 0.5
                                                             * osc.guess_mhz(7, osc.VMID) / osc.guess_mhz(7, osc.VCTRL_LOW))
