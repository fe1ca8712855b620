"""Model and loop bench measurements"""

import math
import types
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import measure  # noqa: E402
import pll  # noqa: E402

PS = 1e-12
NS = 1e-9


def one_sided(theta, k=0.3, onset=40.0, top=30.0):
    """c(theta) with a dead zone after the onset and a flat top before it."""
    return [float(np.clip(-k * (t - onset), 0.0, top)) for t in theta]


def met_row(theta, row, share=0.25):
    """Met fall's own advance: a share of c(theta) ahead of the fall and none after it."""
    return [share * value if t < 0 else 0.0 for t, value in zip(theta, row)]


def params(rows=None):
    theta = list(np.arange(-500.0, 501.0, 20.0))
    rows = rows or {500.0: one_sided(theta, 0.2), 1000.0: one_sided(theta, 0.3)}
    return {
        "injection": {"theta_ps": theta, "ring_mhz": sorted(rows), "correction_ps": [rows[f] for f in sorted(rows)],
                      "met_ps": [met_row(theta, rows[f]) for f in sorted(rows)]},
        "paths": {"ref_to_pulse_ps": [300.0 + 22.0 * code for code in range(8)], "ref_to_refd_ps": 800.0,
                  "p1fall_to_div_ps": 450.0},
    }


# Injection strength

def test_strength_of_a_known_curve():
    print("strength: c(theta) falling at 0.3 ps/ps over its advancing side")
    theta = np.arange(-200.0, 201.0, 10.0)
    k, where = pll.injection_strength(theta, one_sided(theta))
    assert k == pytest.approx(0.3, rel=1e-9)
    assert -60.0 <= where <= 40.0


@pytest.mark.parametrize("first, second", [(0.2, 0.5), (0.5, 0.2)])
def test_strength_picks_the_steepest_part_in_either_order(first, second):
    print(f"strength: slopes {first} then {second} pick {max(first, second)}")
    theta = np.arange(0.0, 101.0, 10.0)
    values = np.concatenate([100.0 - first * theta[:6], 100.0 - first * 50.0 - second * (theta[6:] - 50.0)])
    k, where = pll.injection_strength(theta, values)
    assert k == pytest.approx(max(first, second))
    assert (where < 50.0) == (first > second)


def test_strength_ignores_the_delaying_side():
    print("strength: the steep fall past zero, where the pulse meets the rising edge, is not k")
    theta = [-200.0, -100.0, 0.0, 100.0, 200.0, 300.0, 400.0]
    values = [10.0, 40.0, 10.0, 0.0, -2.0, -10.0, -45.0]
    k, where = pll.injection_strength(theta, values)
    assert k == pytest.approx(0.3)
    assert where == pytest.approx(-50.0)


def test_strength_sign_of_a_rising_curve():
    print("strength: a curve that only rises has no advancing side and fails")
    with pytest.raises(pll.BenchError):
        pll.injection_strength([0.0, 10.0, 20.0], [0.0, 1.0, 2.0])
    with pytest.raises(pll.BenchError):
        pll.injection_strength([0.0, 10.0, 20.0], [-3.0, -2.0, -1.0])


@pytest.mark.parametrize("theta, values", [
    ([0.0, 10.0], [1.0]),
    ([0.0, 10.0, 5.0], [3.0, 2.0, 1.0]),
    ([0.0, 10.0], [1.0, float("nan")]),
    ([0.0], [1.0]),
])
def test_strength_rejects_garbled_curves(theta, values):
    print(f"strength: garbled {theta} {values} fails")
    with pytest.raises(pll.BenchError):
        pll.injection_strength(theta, values)


def test_correction_row_interpolates_between_frequencies():
    print("correction row: 750 MHz lies halfway between the 500 and 1000 MHz rows")
    p = params()
    row = pll.correction_row(p, 750.0)
    expected = 0.5 * (np.array(p["injection"]["correction_ps"][0]) + np.array(p["injection"]["correction_ps"][1]))
    assert row == pytest.approx(expected)
    assert pll.correction_row(p, 2000.0) == pytest.approx(p["injection"]["correction_ps"][1])


def test_correction_row_rejects_a_missing_row():
    print("correction row: two frequencies and one row fails")
    p = params()
    p["injection"]["correction_ps"] = p["injection"]["correction_ps"][:1]
    with pytest.raises(pll.BenchError):
        pll.correction_row(p, 1000.0)


def test_met_row_reads_the_met_advance_not_c_theta():
    print("met row: at 1000 MHz a quarter of c(theta) ahead of the fall and none after it")
    p = params()
    theta = np.array(p["injection"]["theta_ps"])
    met = pll.correction_row(p, 1000.0, "met_ps")
    row = pll.correction_row(p, 1000.0)
    assert met[theta < 0] == pytest.approx(0.25 * row[theta < 0])
    assert np.all(met[theta >= 0] == 0.0)


@pytest.mark.parametrize("garble", ["missing", "short"])
def test_met_row_rejects_a_missing_or_short_row(garble):
    print(f"met row: a {garble} met_ps fails")
    p = params()
    if garble == "missing":
        del p["injection"]["met_ps"]
    else:
        p["injection"]["met_ps"] = p["injection"]["met_ps"][:1]
    with pytest.raises(pll.BenchError):
        pll.correction_row(p, 1000.0, "met_ps")


# Alignment

def test_lock_theta_known_answer():
    print("theta: 388 - 800 + 450 + 5 = 43 ps at trim 4, div 5 ps early")
    p = params()
    assert pll.lock_theta(p, {"trim": 4, "skew_ps": -5.0}) == pytest.approx(43.0)


def test_lock_theta_follows_the_skew_and_the_code():
    print("theta: a later div means an earlier fall, so theta grows; a higher code delays the pulse")
    p = params()
    base = pll.lock_theta(p, {"trim": 4, "skew_ps": 0.0})
    assert pll.lock_theta(p, {"trim": 4, "skew_ps": 10.0}) == pytest.approx(base - 10.0)
    assert pll.lock_theta(p, {"trim": 5, "skew_ps": 0.0}) == pytest.approx(base + 22.0)


# Drift and the settle check

@pytest.mark.parametrize("freq, drift_ps", [(1000.0, 0.0), (999.0, 10.01001), (1001.0, -9.99001), (500.0, 10000.0)])
def test_drift_from_frequency(freq, drift_ps):
    print(f"drift: {freq} MHz at N = 10 is {drift_ps} ps a reference cycle")
    assert pll.drift_from_frequency([freq])[0] / PS == pytest.approx(drift_ps, abs=1e-4)


@pytest.mark.parametrize("freq", [[0.0], [-1000.0], [float("nan")], []])
def test_drift_rejects_bad_frequencies(freq):
    with pytest.raises(pll.BenchError):
        pll.drift_from_frequency(freq)


def test_settle_check_of_an_exponential():
    print("settle: drift 12 ps settling with a 0.8 us time constant, windows 0.5 us apart")
    windows = [(12.0 + 8.0 * math.exp(-t / 0.8)) * PS for t in (1.5, 2.0, 2.5)]
    final, pct = pll.settle_check(windows)
    assert final / PS == pytest.approx(12.0, abs=1e-6)
    assert pct == pytest.approx(100 * (windows[-1] / PS - 12.0) / 12.0, rel=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_check_is_the_same_for_either_sign(sign):
    windows = [sign * (10.0 - 4.0 * math.exp(-t)) * PS for t in (3.0, 4.0, 5.0)]
    final, pct = pll.settle_check(windows)
    assert final / PS == pytest.approx(sign * 10.0, abs=1e-6)
    assert pct == pytest.approx(100 * 4.0 * math.exp(-5.0) / 10.0, rel=1e-6)


def test_settle_check_of_a_wandering_drift():
    print("settle: windows that wander are judged by their spread against the last")
    final, pct = pll.settle_check([10.0 * PS, 10.3 * PS, 10.1 * PS])
    assert final / PS == pytest.approx(10.1333, abs=1e-3)
    assert pct == pytest.approx(100 * 0.2 / 10.1333, rel=1e-3)


def test_settle_check_floors_a_tiny_drift():
    print("settle: a drift near zero is judged against 0.5 ps")
    final, pct = pll.settle_check([0.05 * PS, 0.02 * PS, 0.01 * PS])
    assert abs(final) < 0.01 * PS
    assert pct < 2.0


@pytest.mark.parametrize("windows", [[1e-12, 2e-12], [1e-12, float("nan"), 1e-12], []])
def test_settle_check_rejects_garbled_windows(windows):
    with pytest.raises(pll.BenchError):
        pll.settle_check(windows)


def test_cycle_means_of_a_ramp():
    print("cycle means: a ramp averages to its midpoint in every interval")
    t = np.linspace(0.0, 40 * NS, 4001)
    means = pll.cycle_means(t, t / NS, [0.0, 10 * NS, 20 * NS, 40 * NS])
    assert means == pytest.approx([5.0, 15.0, 30.0], abs=1e-6)


def test_cycle_means_fails_without_samples():
    t = np.linspace(0.0, 10 * NS, 11)
    with pytest.raises(pll.BenchError):
        pll.cycle_means(t, t, [0.1 * NS, 0.2 * NS])


# Count and model agreement

def test_ring_counts_known_answer():
    print("count: ten ring edges in each reference cycle, nine where one is missing")
    ref = np.arange(0.0, 51 * NS, 10 * NS)
    ring = np.arange(0.5 * NS, 50 * NS, 1 * NS)
    assert list(pll.ring_counts(ref, ring)) == [10] * 5
    assert list(pll.ring_counts(ref, np.delete(ring, 23))) == [10, 10, 9, 10, 10]


def test_ring_counts_rejects_unordered_edges():
    with pytest.raises(pll.BenchError):
        pll.ring_counts([0.0, 10 * NS], [2 * NS, 1 * NS])
    with pytest.raises(pll.BenchError):
        pll.ring_counts([0.0], [1 * NS])


def test_step_error_known_answer():
    print("agreement: the largest per-cycle difference is 6 ps of a 30 ps step, 20 %")
    model = [-30.0, -21.0, -14.7, -10.3]
    transistor = [-30.0, -15.0, -12.0, -10.0]
    assert pll.step_error(model, transistor, 30.0) == pytest.approx(20.0)


def test_step_error_either_order_and_sign():
    model = [-30.0, -21.0, -14.7]
    transistor = [-29.0, -24.0, -10.0]
    assert pll.step_error(model, transistor, 30.0) == pll.step_error(transistor, model, -30.0)
    assert pll.step_error(model, transistor, 30.0) == pytest.approx(100 * 4.7 / 30.0)


def test_step_error_catches_a_swapped_sign():
    print("agreement: a response of the wrong sign differs by twice its size")
    response = [-30.0, -21.0, -14.7]
    assert pll.step_error(response, [-value for value in response], 30.0) == pytest.approx(200.0)


@pytest.mark.parametrize("model, transistor, step", [
    ([], [1.0], 30.0),
    ([1.0], [float("nan")], 30.0),
    ([1.0], [1.0], 0.0),
])
def test_step_error_rejects_garbled_input(model, transistor, step):
    with pytest.raises(pll.BenchError):
        pll.step_error(model, transistor, step)


# Placement of the transistor run

def free_running(period=1 * NS, first=2.3 * NS, release=8.8 * NS, latency=7, lag=0.45 * NS):
    falls = first + period * np.arange(28)
    first_after = int(np.searchsorted(falls, release))
    div = falls[first_after + latency] + lag + period * 10 * np.arange(2)
    return {"falls": falls, "period": period, "div": div, "release": release, "first_after": first_after,
            "ref_to_pin": 40 * PS, "release_to_pin": 40 * PS, "p1fall_to_div": lag}


def test_divider_latency_known_answer():
    print("latency: the first div edge retimes the seventh fall after the release")
    assert pll.divider_latency(free_running(latency=7), 450 * PS) == 7
    assert pll.divider_latency(free_running(latency=3), 450 * PS) == 3


def test_divider_latency_fails_without_a_fall_before_div():
    pre = free_running()
    pre["div"] = np.array([1 * NS])
    with pytest.raises(pll.BenchError):
        pll.divider_latency(pre, 450 * PS)


@pytest.mark.parametrize("skew_ps", [-5.0, 12.0, 480.0])
def test_place_starts_on_the_settled_timing(skew_ps):
    # theta and skew of a settled state agree: the pulse meets the fall that div retimes
    theta_ps = 390.0 - 850.0 - skew_ps + 450.0
    print(f"place: theta {theta_ps} ps and skew {skew_ps} ps land on a fall and the retimed edge")
    pre = free_running(latency=7)
    settled = {"theta_ps": theta_ps, "ref_to_pulse_ps": 390.0, "ref_to_refd_ps": 850.0, "skew_ps": skew_ps}
    plan = pll.place(pre, settled, params())

    # First pulse lands theta after a free-running fall
    pulse = plan["first_edge"] + pre["ref_to_pin"] + 390 * PS
    lags = pulse - pre["falls"]
    assert np.min(np.abs(lags - theta_ps * PS)) < 1e-15
    assert plan["first_edge"] >= pll.START_AFTER

    # The release puts the retimed fall first after it, less the latency
    pin = plan["release_at"] + pre["release_to_pin"]
    first_after = int(np.searchsorted(pre["falls"], pin))
    assert first_after + 7 == plan["retimed"]

    # The retimed fall gives div at refd plus the skew, a whole number of reference periods on
    div = pre["falls"][plan["retimed"]] + 450 * PS if plan["retimed"] < pre["falls"].size else None
    assert div is not None
    refd = plan["first_edge"] + pre["ref_to_pin"] + 850 * PS
    cycles = (div - refd - skew_ps * PS) / pll.TREF
    assert cycles == pytest.approx(round(cycles), abs=1e-6)
    assert (plan["retimed"] - plan["first_fall"]) % 10 == 0
    assert plan["pump_at"] > div
    assert plan["step_at"] > plan["pump_at"]
    assert plan["tstop"] >= plan["pump_at"] + pll.LOCK_CYCLES * pll.TREF
    assert plan["step_tstop"] >= plan["step_at"] + pll.STEP_RESPONSE * pll.TREF
    assert plan["step_at"] == pytest.approx(plan["pump_at"] + pll.STEP_CYCLE * pll.TREF)


# Measurement helpers reused from measure

def test_drift_per_cycle_gives_the_correction_sign():
    print("correction: a ring 2 ps a period slow pulled in by 20 ps each reference cycle reads +20 ps")
    periods = np.full(100, 1002 * PS)
    periods[5::10] -= 20 * PS
    edges = np.concatenate([[0.0], np.cumsum(periods)])
    assert measure.drift_per_cycle(edges, 10) / PS == pytest.approx(np.full(10, 20.0))


def test_rescale_moves_the_start_onto_the_macro_ring():
    print("rescale: a macro ring 5 MHz fast at the presets starts 5 mV lower, at the band curve's settled frequency")
    band = {"vctrl_v": [0.9, 1.0], "freq_mhz": [[1000.0, 1100.0]] * 8, "ring_ma": [[0.5, 0.6]] * 8}
    pre = free_running()
    pre["freq_mhz"] = 1005.0
    moved, state = pll.rescale(pre, {"band": band}, {"band": 1, "vctrl_v": 0.9},
                               {"band": 1, "vctrl_v": 0.91, "vc1_v": 0.905})
    assert state["vctrl_v"] == pytest.approx(0.905)
    assert state["vc1_v"] == pytest.approx(0.900)
    assert moved["period"] == pytest.approx(pre["period"] * 1005.0 / 1010.0)
    assert moved["falls"] == pytest.approx(pre["falls"] * 1005.0 / 1010.0)


def test_rescale_of_a_slow_macro_ring():
    band = {"vctrl_v": [0.9, 1.0], "freq_mhz": [[1000.0, 1100.0]] * 8, "ring_ma": [[0.5, 0.6]] * 8}
    pre = free_running()
    pre["freq_mhz"] = 995.0
    _, state = pll.rescale(pre, {"band": band}, {"band": 1, "vctrl_v": 0.9}, {"band": 1, "vctrl_v": 0.95, "vc1_v": 0.95})
    assert state["vctrl_v"] == pytest.approx(0.955)


def test_rescale_rejects_a_far_offset():
    band = {"vctrl_v": [0.9, 1.0], "freq_mhz": [[1000.0, 1100.0]] * 8, "ring_ma": [[0.5, 0.6]] * 8}
    pre = free_running()
    pre["freq_mhz"] = 1030.0
    with pytest.raises(pll.BenchError):
        pll.rescale(pre, {"band": band}, {"band": 1, "vctrl_v": 0.9}, {"band": 1, "vctrl_v": 0.9, "vc1_v": 0.9})


# Free-running start

def square(t, falls, high, start_high=True):
    """Ring node with 40 ps edges, falling at the given times and rising half a period later."""
    points = [(0.0, high if start_high else 0.0)]
    for fall in falls:
        points += [(fall - 20 * PS, high), (fall + 20 * PS, 0.0), (fall + 480 * PS, 0.0), (fall + 520 * PS, high)]
    times, values = zip(*points)
    return np.interp(t, times, values)


def pre_wave(lag=450 * PS, latency=2, coupling=0.7):
    t = np.arange(0.0, 30 * NS + 1e-15, 5 * PS)
    falls = 0.6 * NS + NS * np.arange(30)
    vring = 0.95
    step = (t > 1 * NS).astype(float)
    wave = {
        "time": t,
        "v(xcore.p1)": square(t, falls, vring) * (t > 0.5 * NS),
        "v(xcore.p2)": vring - square(t, falls + 0.33 * NS, vring) * (t > 0.5 * NS),
        "v(xcore.p3)": square(t, falls + 0.67 * NS, vring) * (t > 0.5 * NS),
        "v(xcore.vring)": np.full(t.size, vring),
        "v(ref)": 1.8 * (t > pll.PRE_REF_EDGE + 170 * PS),
        "v(rstb)": 1.8 * (t > 8.8 * NS),
        "v(xcore.xinj.vn)": np.full(t.size, 0.9),
        "v(xcore.xinj.ca)": np.full(t.size, 0.85),
    }
    first = falls[9 + latency] + lag
    points = [(0.0, 0.0)]
    for edge in (first, first + 10 * NS):
        points += [(edge - 20 * PS, 0.0), (edge + 20 * PS, 1.8), (edge + 5 * NS, 1.8), (edge + 5 * NS + 40 * PS, 0.0)]
    times, values = zip(*points)
    wave["v(div)"] = np.interp(t, times, values)
    for index, start in ((1, 0.0), (2, vring), (3, 0.0)):
        swing = 0.5 * vring - start
        wave[f"v(xcore.xbuf.a{index})"] = 0.9 + coupling * swing * step
    return wave, falls


def test_pre_figures_known_answer():
    print("free-running start: 1 GHz ring, div 450 ps after the second fall after the release")
    wave, falls = pre_wave()
    pre = pll.pre_figures(wave)
    assert pre["period"] == pytest.approx(1 * NS, rel=1e-6)
    assert pre["freq_mhz"] == pytest.approx(1000.0, rel=1e-6)
    assert pre["p1fall_to_div"] == pytest.approx(450 * PS, abs=0.5 * PS)
    assert pre["first_after"] == 9
    assert pll.divider_latency(pre, pre["p1fall_to_div"]) == 2
    assert pre["ref_to_pin"] == pytest.approx(170 * PS, abs=5 * PS)
    assert pre["release"] - pll.PRE_RELEASE == pytest.approx(pre["release_to_pin"])
    assert pre["coupling"] == pytest.approx(0.7, rel=1e-3)
    assert pre["converter_ic"]["xcore.xbuf.a1"] == pytest.approx(0.9 - 0.7 * 0.475, abs=1e-3)
    assert pre["converter_ic"]["xcore.xbuf.a2"] == pytest.approx(0.9 + 0.7 * 0.475, abs=1e-3)


def test_converter_offsets_from_a_short_start():
    print("converter offsets: a 9 ns start gives the same coupling and presets as the whole one")
    wave, _ = pre_wave(coupling=0.4)
    short = {key: values[wave["time"] <= pll.CONVERTER_TSTOP] for key, values in wave.items()}
    nodes, coupling = pll.converter_offsets(short)
    assert coupling == pytest.approx(0.4, rel=1e-3)
    assert nodes["xcore.xbuf.a1"] == pytest.approx(0.9 - 0.4 * 0.475, abs=1e-3)
    assert nodes["xcore.xbuf.a2"] == pytest.approx(0.9 + 0.4 * 0.475, abs=1e-3)
    assert nodes["xcore.xbuf.a3"] == pytest.approx(0.9 - 0.4 * 0.475, abs=1e-3)


def test_converter_offsets_fail_on_a_start_too_short():
    wave, _ = pre_wave()
    short = {key: values[wave["time"] <= 6e-9] for key, values in wave.items()}
    with pytest.raises(pll.BenchError):
        pll.converter_offsets(short)


def test_converter_offsets_fail_on_a_still_ring():
    wave, _ = pre_wave()
    for index in (1, 2, 3):
        wave[f"v(xcore.p{index})"] = np.full(wave["time"].size, 0.4)
    with pytest.raises(pll.BenchError):
        pll.converter_offsets(wave)


def test_pre_figures_late_divider():
    print("free-running start: a divider delay past one ring period reads as the next fall's")
    wave, _ = pre_wave(lag=1150 * PS, latency=1)
    pre = pll.pre_figures(wave)
    assert pre["p1fall_to_div"] == pytest.approx(150 * PS, abs=0.5 * PS)
    assert pll.divider_latency(pre, pre["p1fall_to_div"]) == 2


def test_pre_figures_fails_without_a_release():
    wave, _ = pre_wave()
    wave["v(rstb)"] = np.zeros(wave["time"].size)
    with pytest.raises((pll.BenchError, measure.MeasureError)):
        pll.pre_figures(wave)


def test_pre_figures_fails_without_div():
    wave, _ = pre_wave()
    wave["v(div)"] = np.zeros(wave["time"].size)
    with pytest.raises((pll.BenchError, measure.MeasureError)):
        pll.pre_figures(wave)


# Settling run figures

def edges_wave(t, rises, width=5 * NS, high=1.8):
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise - 100 * PS, 0.0), (rise + 100 * PS, high), (rise + width, high), (rise + width + 200 * PS, 0.0)]
    times, values = zip(*points)
    return np.interp(t, times, values)


def settle_wave(detuning, tstop=2e-6):
    """Settling run record whose ring is detuned by detuning(t) MHz from 1 GHz."""
    t = np.arange(0.0, tstop + 1e-15, 50 * PS)
    ref = 40 * NS + pll.TREF * np.arange(int((tstop - 45 * NS) / pll.TREF))
    constant = lambda value: np.full(t.size, value)  # noqa: E731
    return {
        "time": t,
        "v(ref)": edges_wave(t, ref),
        "v(pulse)": edges_wave(t, ref + 450 * PS, width=110 * PS),
        "v(refd)": edges_wave(t, ref + 850 * PS),
        "v(div)": edges_wave(t, ref + 847 * PS),
        "v(theta_free)": constant(20.0),
        "v(dfring)": detuning(t),
        "v(vctrl)": constant(0.95),
        "v(c1b)": constant(0.001),
        "v(xinj.vn)": constant(0.9),
        "v(xinj.ca)": constant(0.85),
        "v(xldo.pgate)": constant(1.3),
        "v(xldo.lag)": constant(1.3),
        "v(vrep)": constant(0.96),
        "v(xrepldo.pgate)": constant(1.3),
        "v(xrepldo.lag)": constant(1.3),
        "v(xinj.cr1)": constant(0.9),
        "v(xinj.cr2)": constant(0.9),
        "v(xinj.cr3)": constant(0.9),
        "v(vring)": constant(0.956),
    }


def test_settle_figures_of_a_steady_run():
    print("settling run: a ring 1 MHz slow drifts 10.01 ps a cycle and is settled")
    result = pll.settle_figures(settle_wave(lambda t: np.full(t.size, -1.0)), {}, {"band": 1, "trim": 4}, 2e-6)
    figures, state = result["figures"], result["state"]
    assert figures["settle_drift_ps"] == pytest.approx(10.01001, abs=1e-3)
    assert figures["settle_pct"] < 0.01
    assert state["skew_ps"] == pytest.approx(-3.0, abs=0.1)
    assert state["theta_ps"] == pytest.approx(20.0)
    assert state["ref_to_pulse_ps"] == pytest.approx(450.0, abs=0.1)
    assert state["ref_to_refd_ps"] == pytest.approx(850.0, abs=0.1)
    assert state["vc1_v"] == pytest.approx(0.949)
    assert state["ldo"]["vring"] == pytest.approx(0.956)
    assert state["band"] == 1 and state["trim"] == 4


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_figures_of_a_settling_run(sign):
    print("settling run: detuning settling with a 1 us time constant is read against its final drift")
    detuning = lambda t: sign * (1.0 + 0.5 * np.exp(-t / 1e-6))  # noqa: E731
    result = pll.settle_figures(settle_wave(detuning), {}, {"band": 1, "trim": 4}, 2e-6)
    figures = result["figures"]
    final = pll.drift_from_frequency([1000.0 + sign * 1.0])[0] / PS
    assert figures["settle_drift_final_ps"] == pytest.approx(final, abs=0.15)
    last = np.mean(pll.drift_from_frequency(1000.0 + detuning(np.arange(1.705e-6, 2e-6, 10e-9)))) / PS
    assert figures["settle_drift_ps"] == pytest.approx(last, abs=0.05)
    assert figures["settle_pct"] == pytest.approx(100 * abs(last - final) / abs(final), abs=1.5)
    assert figures["settle_pct"] > 2.0


def test_settle_figures_fail_without_the_ring():
    wave = settle_wave(lambda t: np.full(t.size, -1.0))
    del wave["v(dfring)"]
    with pytest.raises(KeyError):
        pll.settle_figures(wave, {}, {"band": 1, "trim": 4}, 2e-6)


def test_settle_figures_fail_without_reference_edges():
    wave = settle_wave(lambda t: np.full(t.size, -1.0))
    wave["v(ref)"] = np.zeros(wave["time"].size)
    with pytest.raises(measure.MeasureError):
        pll.settle_figures(wave, {}, {"band": 1, "trim": 4}, 2e-6)


# Transistor run figures

def transistor_wave(correction=20 * PS, step=0.0, k=0.3, cycles=26, current=2.5e-3, walk=0.0, step_cycle=5):
    """Lock or step run: refd 850 ps after ref, div 3 ps early plus a walk of `walk` a cycle, and a
    reference step that decays by (1 - k) a cycle."""
    first = 5 * NS
    tstop = first + (cycles + 1) * pll.TREF
    t = np.arange(0.0, tstop, 5 * PS)
    ref = first + pll.TREF * np.arange(cycles + 1)
    ref = ref + np.where(np.arange(ref.size) >= step_cycle, step, 0.0)
    refd = ref + 850 * PS
    after = np.arange(ref.size) - step_cycle
    div = (refd - 3 * PS + walk * np.arange(ref.size)
           + np.where(after >= 0, -step * (1 - k) ** np.maximum(after, 0), 0.0))

    # Ring periods: nine free-running ones and one pulled in by the correction every reference cycle
    free = (pll.TREF + correction) / 10
    periods = np.tile([free] * 9 + [free - correction], cycles + 2)
    falls = 0.7 * NS + np.concatenate([[0.0], np.cumsum(periods)])
    falls = falls[falls < tstop - 1 * NS]
    p1 = square(t, falls, 0.95)
    plan = {"step_at": first + (step_cycle - 0.5) * pll.TREF}
    wave = {
        "time": t,
        "v(ref)": edges_wave(t, ref),
        "v(xcore.refd)": edges_wave(t, refd),
        "v(div)": edges_wave(t, div),
        "v(out)": edges_wave(t, falls + 300 * PS, width=0.45 * NS),
        "v(xcore.p1)": p1,
        "i(vsupply)": np.full(t.size, -current),
        "v(xcore.vring)": np.full(t.size, 0.95),
    }
    return wave, plan


def test_transistor_figures_known_answer():
    print("lock run: 10 edges a cycle, +20 ps corrections, div 3 ps early and still")
    wave, _ = transistor_wave()
    result = pll.transistor_figures(wave, {"drift_ps": 15.0})
    assert result["count_min"] == 10 and result["count_max"] == 10
    assert result["correction_min_ps"] == pytest.approx(20.0, abs=0.2)
    assert result["correction_max_ps"] == pytest.approx(20.0, abs=0.2)
    assert result["drift_ps"] == pytest.approx(20.0, abs=0.2)
    assert result["correction_sign"] == 1 and result["correction_sign_expected"] == 1
    assert result["power_mw"] == pytest.approx(4.5, rel=1e-6)
    assert result["spur_dbc"] < 0
    assert result["lock_ps"] == pytest.approx(0.0, abs=0.05)
    assert result["offset_ps"] == pytest.approx(-3.0, abs=0.05)
    assert result["offset_walk_ps"] == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("walk_ps", [0.25, -0.5])
def test_transistor_figures_read_a_walking_start(walk_ps):
    print(f"lock run: div walking {walk_ps} ps a cycle reads a lock figure and a walk of 19 times that")
    wave, _ = transistor_wave(walk=walk_ps * PS)
    result = pll.transistor_figures(wave, {"drift_ps": 15.0})
    assert result["lock_ps"] == pytest.approx(19 * abs(walk_ps), abs=0.05)
    assert result["offset_walk_ps"] == pytest.approx(19 * walk_ps, abs=0.05)


def test_transistor_figures_negative_corrections():
    print("lock run: a fast ring delayed by 20 ps each cycle reads -20 ps, against a slow settling run")
    wave, _ = transistor_wave(correction=-20 * PS)
    result = pll.transistor_figures(wave, {"drift_ps": 15.0})
    assert result["drift_ps"] == pytest.approx(-20.0, abs=0.2)
    assert result["correction_sign"] == -1 and result["correction_sign_expected"] == 1


def test_transistor_figures_fail_on_a_short_run():
    wave, _ = transistor_wave(cycles=18)
    with pytest.raises(pll.BenchError):
        pll.transistor_figures(wave, {"drift_ps": 15.0})


def test_step_response_cancels_the_common_walk():
    print("step run less lock run: a 30 ps step decaying by 0.7 a cycle, with a 0.4 ps walk in both runs")
    lock, plan = transistor_wave(walk=0.4 * PS)
    stepped, _ = transistor_wave(walk=0.4 * PS, step=30 * PS)
    response = pll.step_response(lock, stepped, plan)
    expected = -30.0 * 0.7 ** np.arange(response.size)
    assert response.size == 27 - 5
    assert response == pytest.approx(expected, abs=0.05)


def test_step_response_sign_of_an_early_reference():
    print("step run less lock run: an earlier reference puts div late by the step")
    lock, plan = transistor_wave()
    stepped, _ = transistor_wave(step=-30 * PS)
    response = pll.step_response(lock, stepped, plan)
    assert response[0] == pytest.approx(30.0, abs=0.05)


def test_step_response_fails_on_runs_that_do_not_line_up():
    lock, plan = transistor_wave()
    stepped, _ = transistor_wave(step=30 * PS)
    early = stepped["time"] < 5 * NS + pll.TREF
    stepped["v(xcore.refd)"][early] = 0.0
    stepped["v(div)"][early] = 0.0
    with pytest.raises(pll.BenchError):
        pll.step_response(lock, stepped, plan)


def test_step_response_fails_without_cycles_before_the_step():
    lock, plan = transistor_wave(step_cycle=1)
    stepped, _ = transistor_wave(step=30 * PS, step_cycle=1)
    with pytest.raises(pll.BenchError):
        pll.step_response(lock, stepped, plan)


def test_offset_walk_removes_the_repeating_pattern():
    print("walk: a 1 ps a cycle ramp under a +-2 ps alternation reads 9 ps over ten cycles")
    pattern = 2.0 * (-1.0) ** np.arange(10)
    assert pll.offset_walk(np.arange(10) * 1.0 + pattern) == pytest.approx(9.0, abs=1.5)
    assert pll.offset_walk(-np.arange(10) * 1.0) == pytest.approx(-9.0, abs=1e-9)


@pytest.mark.parametrize("values", [[1.0, 2.0], [1.0, float("nan"), 2.0, 3.0], [[1.0, 2.0, 3.0]]])
def test_offset_walk_rejects_garbled_input(values):
    with pytest.raises(pll.BenchError):
        pll.offset_walk(values)


def test_settle_figures_ignore_a_short_glitch():
    print("settling run: four cycles of 0.7 MHz detuning in the last window leave its drift as it was")
    glitch = lambda t: -1.0 + 0.7 * ((t > 1.90e-6) & (t < 1.94e-6))  # noqa: E731
    result = pll.settle_figures(settle_wave(glitch), {}, {"band": 1, "trim": 4}, 2e-6)
    assert result["figures"]["settle_drift_ps"] == pytest.approx(10.01001, abs=1e-3)
    assert result["figures"]["settle_pct"] < 0.01


# Settling deck

def deck_params():
    p = params()
    p["band"] = {"vctrl_v": [0.8, 1.0, 1.2], "freq_mhz": [[800.0, 1000.0, 1200.0]] * 8, "ring_ma": [[0.4, 0.5, 0.7]] * 8}
    return p


def test_settle_deck_leads_the_divider_by_its_driver():
    print("settling deck: a 450 ps divider delay with a 150 ps driver gives the source a 300 ps delay")
    state = {"band": 1, "trim": 4, "vctrl_v": 1.0, "vc1_v": 1.0, "skew_ps": -3.0}
    body, _ = pll.settle_circuit(deck_params(), state, 1e-6, p1fall_to_div_ps=450.0, driver_ps=150.0)
    assert "(time - 3.000000e-10)" in body
    body, _ = pll.settle_circuit(deck_params(), state, 1e-6)
    assert "(time - 4.500000e-10)" in body


def pwl_values(line):
    """Values of the first pwl() of a deck line."""
    inner = line.split("pwl(v(", 1)[1].split("), ", 1)[1].split(")", 1)[0]
    numbers = [float(word) for word in inner.split(",")]
    return numbers[1::2]


def test_settle_deck_moves_the_met_fall_by_its_own_advance():
    print("settling deck: the ring takes c(theta), the met fall its own advance, and div waits for the rest")
    state = {"band": 1, "trim": 4, "vctrl_v": 1.0, "vc1_v": 1.0, "skew_ps": -3.0}
    p = deck_params()
    body, _ = pll.settle_circuit(p, state, 1e-6)
    lines = {line.split()[0]: line for line in body.splitlines() if line.strip() and not line.startswith(("*", "+"))}
    assert pwl_values(lines["binj"]) == pytest.approx(p["injection"]["correction_ps"][1])
    assert pwl_values(lines["bown"]) == pytest.approx(p["injection"]["met_ps"][1])
    assert pwl_values(lines["bpending"]) == pytest.approx(p["injection"]["correction_ps"][1])
    assert "- v(own)" in lines["bpending"]
    assert "v(excess) - v(pending)" in lines["bdphase"]
    for name in ("binj", "bown", "bpending"):
        assert "pwl(v(theta_free)" in lines[name]


def test_settle_deck_has_the_replica_supply():
    print("settling deck: the injector runs on its own loaded follower of vctrl")
    import test_replica_supply
    state = {"band": 1, "trim": 4, "vctrl_v": 1.0, "vc1_v": 1.0, "skew_ps": -3.0}
    body, _ = pll.settle_circuit(deck_params(), state, 1e-6)
    test_replica_supply.check_replica_supply(body)


@pytest.mark.parametrize("error_ps", [50.0, -50.0])
def test_settle_deck_places_the_first_pulse(error_ps):
    print(f"settling deck: the first pulse lands {error_ps} ps from the settled timing")
    state = {"band": 1, "trim": 4, "vctrl_v": 1.0, "vc1_v": 1.0, "skew_ps": -3.0}
    _, placement = pll.settle_circuit(deck_params(), state, 1e-6, error=error_ps * PS)
    assert placement["theta0_ps"] == pytest.approx(pll.lock_theta(params(), state) + error_ps)
    first_pulse = pll.SETTLE_FIRST_EDGE + 388 * PS
    phase = pll.N * pll.FREF * first_pulse + placement["excess0"]
    fall = phase - placement["theta0_ps"] * PS * pll.N * pll.FREF
    assert fall == pytest.approx(round(fall), abs=1e-6)
    assert placement["select"] == round(fall) % pll.N


def test_loop_bench_measures_the_n10_subset_alone():
    assert pll.block_subset("loop") == ((1000.0,), (10,), ())
    rows, codes, sparse = pll.block_subset("model")
    assert rows == (500.0, 1000.0) and codes == (5, 10) and sparse == (500.0,)


# Early waveforms of the settling run

def test_early_analysis_halts_writes_and_resumes_in_order():
    print("early: stop, run, write, flag, clear the stop, resume")
    lines = pll.early_analysis("tran 1n 2u 0 1n", 1.75e-6, ["v(a)", "v(b)"]).splitlines()
    assert lines == ["stop when time > 1.75e-06", "tran 1n 2u 0 1n", "wrdata early.dat v(a) v(b)",
                     "shell touch early.ok", "delete all", "resume"]


class Finished:
    """A future that has already ended, with a result or an error."""

    def __init__(self, error=None):
        self.error = error

    def done(self):
        return True

    def result(self):
        if self.error:
            raise self.error
        return {}


def test_wait_early_reads_the_flagged_waveforms(tmp_path):
    print("early: the flag file is there, so the early waveforms are read")
    (tmp_path / "early.dat").write_text("time v(a)\n0 1.0\n1e-9 2.0\n")
    (tmp_path / "early.ok").write_text("")
    wave = pll.wait_early(tmp_path, Finished(), poll=0.01, probes=["v(a)"])
    assert list(wave["v(a)"]) == [1.0, 2.0]
    assert wave["time"][-1] == pytest.approx(1e-9)


def test_wait_early_gives_none_when_the_run_ends_without_its_flag(tmp_path):
    print("early: a run that ends with no flag gives no early waveforms")
    (tmp_path / "early.dat").write_text("time v(a)\n0 1.0\n1e-9 2.0\n")
    assert pll.wait_early(tmp_path, Finished(), poll=0.01, probes=["v(a)"]) is None


def test_wait_early_passes_on_a_failed_run(tmp_path):
    print("early: a run that failed before its flag raises its own error")
    with pytest.raises(RuntimeError, match="ngspice failed"):
        pll.wait_early(tmp_path, Finished(RuntimeError("ngspice failed")), poll=0.01, probes=["v(a)"])


def test_wait_early_fails_on_a_garbled_file(tmp_path):
    print("early: a flagged but garbled file fails")
    (tmp_path / "early.dat").write_text("time v(a)\n0 1.0 3.0\nnot numbers\n")
    (tmp_path / "early.ok").write_text("")
    with pytest.raises(Exception):
        pll.wait_early(tmp_path, Finished(), poll=0.01, probes=["v(a)"])


# Converter settling in the long free-running start

def exponential_windows(final, error, tau, end=120 * NS):
    t = np.arange(0.0, end + 1e-15, 10 * PS)
    values = final + error * np.exp(-t / tau)
    return t, values


@pytest.mark.parametrize("error", [0.065, -0.04])
def test_settled_value_and_start_error_of_an_exponential(error):
    print(f"converter settling: a node {error:+} V off, settling with 40 ns, reads its final value and start error")
    t, values = exponential_windows(0.909, error, 40 * NS)
    windows = pll.window_means(t, values, t[-1])
    final = pll.settled_value(None, windows, t[-1], "node")
    assert final == pytest.approx(0.909, abs=1e-4)
    start = pll.window_means(t, values, pll.START_WINDOW[1], pll.START_WINDOW[1] - pll.START_WINDOW[0], 1)[0]
    assert pll.start_error(windows, final, start) == pytest.approx(-error, rel=0.01)


def test_settled_value_of_sampled_edges():
    print("converter settling: a delay falling from 421 ps to 398 ps with 40 ns reads 398 ps")
    times = np.arange(6 * NS, 120 * NS, 10 * NS)
    delays = 398 * PS + 23 * PS * np.exp(-times / (40 * NS))
    assert pll.settled_value(times, delays, 120 * NS, "delay") == pytest.approx(398 * PS, abs=0.2 * PS)


def test_settled_value_fails_on_a_quantity_that_does_not_settle():
    times = np.arange(6 * NS, 120 * NS, 10 * NS)
    with pytest.raises(pll.BenchError):
        pll.settled_value(times, 400 * PS + 0.1 * times, 120 * NS, "delay")
    with pytest.raises(pll.BenchError):
        pll.settled_value(times[times < 70 * NS], 400 * PS + 0.0 * times[times < 70 * NS], 120 * NS, "delay")


def test_window_means_fail_before_the_run():
    t, values = exponential_windows(0.9, 0.05, 40 * NS, end=50 * NS)
    with pytest.raises(pll.BenchError):
        pll.window_means(t, values, t[-1])


def test_low_phase_course_and_preset():
    print("replica node: falling 10 mV/ns over the low phase, 1.228 V at the rise, preset 3 and 6 ns ahead")
    t = np.arange(0.0, 20 * NS, 10 * PS)
    rise, fall = 15 * NS, 10 * NS
    values = np.where(t < fall, 0.45, 1.2784 - 0.01e9 * (t - fall))
    before, course = pll.low_phase(t, values, rise, [0.0, fall, 20 * NS])
    assert before[0] == 0.0 and course[0] == pytest.approx(1.2284, abs=1e-3)
    assert pll.replica_preset(before, course, 3 * NS) == pytest.approx(1.2584, abs=1e-3)
    assert pll.replica_preset(before, course, 6 * NS) == pytest.approx(1.2884, abs=1e-3)
    with pytest.raises(pll.BenchError):
        pll.low_phase(t, values, rise, [16 * NS])
    with pytest.raises(pll.BenchError):
        pll.replica_preset(before, course, -1 * NS)
    with pytest.raises(pll.BenchError):
        pll.replica_preset(before[:3], course[:3], 1 * NS)


def test_divider_lags_pair_each_edge_with_the_fall_before_it():
    print("divider lags: div 450 ps after each fall, an edge before the first fall left out")
    falls = 1 * NS + 10 * NS * np.arange(5)
    div = np.concatenate([[0.5 * NS], falls + 450 * PS])
    edges, lags = pll.divider_lags(falls, div)
    assert edges.tolist() == pytest.approx((falls + 450 * PS).tolist())
    assert lags == pytest.approx(np.full(5, 450 * PS), abs=1e-18)


# The model's settled state

class SettleModel:
    """Stand-in for the model's module: settle gives a fixed state, or no lock when there is none."""

    class NoLock(Exception):
        pass

    def __init__(self, state=None):
        self.state = state

    def settle(self, params, n, workdir):
        if self.state is None:
            raise self.NoLock(f"no lock at N = {n}")
        return dict(self.state)


def hold_stub(monkeypatch):
    monkeypatch.setattr(pll, "load_module", lambda name, path: types.SimpleNamespace(hold_error_mv=lambda p: 0.02))


def test_model_state_reads_the_settled_state(monkeypatch, tmp_path):
    print("model state: a locked model gives its presets and the injection strength of the 1000 MHz row")
    hold_stub(monkeypatch)
    settled = {"band": 2, "trim": 3, "vctrl_v": 0.95, "vc1_v": 0.94, "skew_ps": 10.0, "drift_ps": 8.0}
    state, figures = pll.model_state(SettleModel(settled), params(), tmp_path)
    assert state["band"] == 2
    assert figures["preset_band"] == 2 and figures["preset_trim"] == 3
    assert figures["inj_k"] == pytest.approx(0.3)
    # 300 + 3 x 22 ps to the pulse, less 800 ps to refd and the 10 ps skew, plus the 450 ps path
    assert figures["align_theta_ps"] == pytest.approx(6.0)
    assert figures["hold_error_mv"] == pytest.approx(0.02)


def test_model_state_without_lock_fails_where_the_state_is_needed(monkeypatch, tmp_path):
    print("model state: no lock raises for the loop bench, and leaves the presets out for the model bench")
    hold_stub(monkeypatch)
    with pytest.raises(SettleModel.NoLock):
        pll.model_state(SettleModel(), params(), tmp_path)
    state, figures = pll.model_state(SettleModel(), params(), tmp_path, required=False)
    assert state is None
    assert not {"preset_band", "preset_trim", "preset_vctrl_v", "model_drift_ps", "align_theta_ps"} & set(figures)
    assert figures["inj_k"] == pytest.approx(0.3)
