"""Block measurements of the model bench"""

import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench"))
import blocks  # noqa: E402

PS = 1e-12
NS = 1e-9


def pulses(t, rises, width, high=1.8, edge=10 * PS):
    """Trapezoid pulses rising at the given times, width measured at half swing."""
    v = np.zeros_like(t)
    for rise in rises:
        start = rise - edge / 2
        fall = rise + width - edge / 2
        up = np.clip((t - start) / edge, 0, 1)
        down = np.clip((t - fall) / edge, 0, 1)
        v = np.maximum(v, high * (up - down))
    return v


def falling_node(t, falls, high=1.0, edge=20 * PS):
    """A node that falls at the given times and rises halfway to the next fall."""
    rises = [0.5 * (a + b) for a, b in zip(falls[:-1], falls[1:])]
    level = np.full_like(t, high)
    for fall, rise in zip(falls, rises + [np.inf]):
        down = np.clip((t - (fall - edge / 2)) / edge, 0, 1)
        up = np.clip((t - (rise - edge / 2)) / edge, 0, 1) if np.isfinite(rise) else 0
        level = level - high * (down - up)
    return level


# Mean over a window

def test_window_mean_of_a_ramp():
    t = np.linspace(0, 10 * NS, 1001)
    assert blocks.window_mean(t, t / NS, 2 * NS, 6 * NS) == pytest.approx(4.0)


@pytest.mark.parametrize("t0, t1", [(6 * NS, 2 * NS), (-1 * NS, 2 * NS), (2 * NS, 11 * NS), (math.nan, 2 * NS)])
def test_window_mean_rejects_bad_windows(t0, t1):
    t = np.linspace(0, 10 * NS, 101)
    with pytest.raises(blocks.BlockError):
        blocks.window_mean(t, t, t0, t1)


# Ring frequency and current

def ring_record(periods, start=0.2 * NS):
    falls = start + np.concatenate(([0.0], np.cumsum(periods)))
    t = np.arange(0, falls[-1] + 0.5 * NS, 2 * PS)
    return t, falling_node(t, list(falls)), falls


def test_ring_point_known_frequency_and_current():
    t, p1, _ = ring_record([1000 * PS] * 24)
    vring = np.full_like(t, 1.0)
    current = np.full_like(t, 0.5e-3)
    freq, ring_ma, change, supply_change = blocks.ring_point(t, p1, vring, current, 1 * NS)
    assert freq == pytest.approx(1000.0, rel=1e-4)
    assert ring_ma == pytest.approx(0.5, rel=1e-6)
    assert change == pytest.approx(0.0, abs=1e-3)
    assert supply_change == pytest.approx(0.0, abs=1e-6)


def test_ring_point_supply_change_has_its_sign_in_both_orders():
    t, p1, _ = ring_record([1000 * PS] * 24)
    ramp = 1.0 + 1e-3 * (t - t[0]) / (t[-1] - t[0])
    rising = blocks.ring_point(t, p1, ramp, np.ones_like(t), 1 * NS)[3]
    falling = blocks.ring_point(t, p1, ramp[::-1], np.ones_like(t), 1 * NS)[3]
    assert rising == pytest.approx(1e3 * 1e-3 * 8 / (t[-1] - t[0]) * NS, rel=0.05)
    assert falling == pytest.approx(-rising, rel=1e-6)


def test_ring_point_reads_the_first_cycles_after_start():
    t, p1, _ = ring_record([500 * PS] * 10 + [1000 * PS] * 20)
    freq = blocks.ring_point(t, p1, np.ones_like(t), np.ones_like(t), 5.5 * NS)[0]
    assert freq == pytest.approx(1000.0, rel=1e-4)


def test_ring_point_change_has_the_sign_of_the_period_trend_in_both_orders():
    slower = list(np.linspace(990, 1010, 24) * PS)
    t, p1, _ = ring_record(slower)
    rising = blocks.ring_point(t, p1, np.ones_like(t), np.ones_like(t), 0.1 * NS)[2]
    t, p1, _ = ring_record(slower[::-1])
    falling = blocks.ring_point(t, p1, np.ones_like(t), np.ones_like(t), 0.1 * NS)[2]
    assert rising > 0.5
    assert falling < -0.5


def test_ring_point_needs_enough_cycles():
    t, p1, _ = ring_record([1000 * PS] * 8)
    with pytest.raises(blocks.BlockError):
        blocks.ring_point(t, p1, np.ones_like(t), np.ones_like(t), 0.1 * NS)


def test_ring_point_rejects_garbled_input():
    t, p1, _ = ring_record([1000 * PS] * 24)
    p1[100] = math.nan
    with pytest.raises(ValueError):
        blocks.ring_point(t, p1, np.ones_like(t), np.ones_like(t), 1 * NS)
    with pytest.raises(ValueError):
        blocks.ring_point(t, p1[:-5], np.ones_like(t), np.ones_like(t), 1 * NS)


# Lock points on the band curves

VCTRLS = [0.6, 0.8, 0.95, 1.1, 1.3]


def line(f0, gain):
    return [f0 + gain * (v - 0.95) for v in VCTRLS]


def test_interpolate_vctrl_known_answer():
    vctrl, gain = blocks.interpolate_vctrl(VCTRLS, line(1000, 2000), 1100)
    assert vctrl == pytest.approx(1.0)
    assert gain == pytest.approx(2000)


@pytest.mark.parametrize("freqs, target", [
    (line(1000, 2000), 2000),
    (line(1000, 2000)[::-1], 1100),
    ([1000, 1000, 1000, 1000, 1000], 1000),
    (line(1000, 2000)[:4], 1100),
    ([300, 600, math.nan, 1300, 1700], 1100),
])
def test_interpolate_vctrl_rejects_bad_curves(freqs, target):
    with pytest.raises(blocks.BlockError):
        blocks.interpolate_vctrl(VCTRLS, freqs, target)


def test_lock_point_picks_the_nearest_band_in_both_orders():
    near, far = line(1020, 2000), line(700, 1500)
    band, vctrl, _ = blocks.lock_point(VCTRLS, [near, far], 1000)
    assert (band, vctrl) == (0, pytest.approx(0.94))
    band, vctrl, _ = blocks.lock_point(VCTRLS, [far, near], 1000)
    assert (band, vctrl) == (1, pytest.approx(0.94))


def test_lock_point_rejects_a_grid_of_the_wrong_shape():
    with pytest.raises(blocks.BlockError):
        blocks.lock_point(VCTRLS, [line(1000, 2000)[:3]], 1000)


def test_interpolate_state_between_seeds():
    states = {0.8: {"vring": 0.80, "xldo.pgate": 1.40}, 1.0: {"vring": 1.00, "xldo.pgate": 1.20}}
    assert blocks.interpolate_state(states, 0.9) == {"vring": pytest.approx(0.9), "xldo.pgate": pytest.approx(1.3)}
    with pytest.raises(blocks.BlockError):
        blocks.interpolate_state({0.8: states[0.8]}, 0.9)


# Injection correction

FREE = np.arange(20) * 1000 * PS + 3 * NS


def shifted(edges, after, shift):
    """Edges after a moment moved later by shift."""
    return np.where(edges > after, edges + shift, edges)


def test_correction_known_advance_and_theta():
    pulse = FREE[8] - 60 * PS
    kicked = shifted(FREE, pulse, -20 * PS)
    theta, advance, spread = blocks.correction(FREE, kicked, pulse)
    assert theta == pytest.approx(-60 * PS)
    assert advance == pytest.approx(20 * PS)
    assert spread == pytest.approx(0.0, abs=1e-15)


def test_correction_delay_is_negative():
    pulse = FREE[8] + 450 * PS
    theta, advance, _ = blocks.correction(FREE, shifted(FREE, pulse, 30 * PS), pulse)
    assert theta == pytest.approx(450 * PS)
    assert advance == pytest.approx(-30 * PS)


def test_correction_subtracts_what_the_reference_edge_does_alone():
    # The reference edge alone delays the ring by 2 ps more every nanosecond after it
    def floor(edges, reference):
        return edges + np.where(edges > reference, 2e-3 * (edges - reference), 0.0)

    reference = FREE[8] - 1 * NS
    pulse = reference + 0.6 * NS
    kicked = floor(shifted(FREE, pulse, -20 * PS), reference)
    shift = 300 * PS
    replica = floor(FREE, reference - shift)
    _, advance, spread = blocks.correction(FREE, kicked, pulse, replica, shift)
    assert advance == pytest.approx(20 * PS)
    assert spread == pytest.approx(0.0, abs=1e-15)
    _, plain, _ = blocks.correction(FREE, kicked, pulse)
    assert plain < 15 * PS


def test_correction_rejects_runs_that_differ_before_the_pulse():
    pulse = FREE[10] - 60 * PS
    kicked = shifted(FREE, pulse, -20 * PS)
    kicked[5] += 2 * PS
    with pytest.raises(blocks.BlockError):
        blocks.correction(FREE, kicked, pulse)


def test_correction_rejects_a_pulse_without_edges_to_read():
    with pytest.raises(blocks.BlockError):
        blocks.correction(FREE, FREE, FREE[-3])
    with pytest.raises(blocks.BlockError):
        blocks.correction(FREE, FREE[:10], FREE[8])
    with pytest.raises(ValueError):
        blocks.correction(FREE[::-1], FREE, FREE[8])


# Own advance of the met fall

def kicked_with_met(pulse, met, own, later):
    """Free edges with the one nearest the pulse moved by own and every later one by later."""
    index = blocks.nearest_edge(FREE, pulse)
    kicked = FREE.copy()
    kicked[index] += own
    kicked[index + 1:] += later
    return kicked


def test_met_advance_known_answer_beside_c_theta():
    pulse = FREE[8] + 40 * PS
    kicked = kicked_with_met(pulse, 8, -5 * PS, -20 * PS)
    own = blocks.met_advance(FREE, kicked, pulse)
    _, advance, _ = blocks.correction(FREE, kicked, pulse)
    print(f"met fall {own / PS:.2f} ps, later edges {advance / PS:.2f} ps")
    assert own == pytest.approx(5 * PS)
    assert advance == pytest.approx(20 * PS)


def test_met_advance_delay_is_negative():
    pulse = FREE[8] - 30 * PS
    assert blocks.met_advance(FREE, kicked_with_met(pulse, 8, 3 * PS, 0.0), pulse) == pytest.approx(-3 * PS)


def test_met_advance_subtracts_what_the_reference_edge_does_alone():
    def floor(edges, reference):
        return edges + np.where(edges > reference, 2e-3 * (edges - reference), 0.0)

    reference = FREE[8] - 1 * NS
    pulse = FREE[8] - 40 * PS
    shift = -40 * PS
    kicked = floor(kicked_with_met(pulse, 8, -6 * PS, -20 * PS), reference)
    replica = floor(FREE, reference - shift)
    own = blocks.met_advance(FREE, kicked, pulse, replica, shift)
    plain = blocks.met_advance(FREE, kicked, pulse)
    print(f"met fall {own / PS:.2f} ps with the replica subtracted, {plain / PS:.2f} ps without")
    assert own == pytest.approx(6 * PS, abs=0.05 * PS)
    assert plain < 5 * PS


def test_met_advance_rejects_missing_or_garbled_edges():
    with pytest.raises(blocks.BlockError):
        blocks.met_advance(FREE, FREE, FREE[-1])
    with pytest.raises(blocks.BlockError):
        blocks.met_advance(FREE, FREE[:8], FREE[8])
    with pytest.raises(blocks.BlockError):
        blocks.met_advance(FREE, FREE, FREE[8], FREE[:3], 0.0)
    with pytest.raises(ValueError):
        blocks.met_advance(FREE[::-1], FREE, FREE[8])


def test_fill_row_interpolates_and_holds_beyond_the_period():
    axis = [-700, -300, -100, 0, 100, 300, 700]
    row = blocks.fill_row(axis, [-300, 0, 300], [30, 10, -10], 1000, margin=15)
    assert row == pytest.approx([30, 30, 30 - 20 * 200 / 300, 10, 10 - 20 * 100 / 300, -10, -10])


def test_fill_row_rejects_a_gap_inside_the_period():
    with pytest.raises(blocks.BlockError):
        blocks.fill_row([-300, 0, 300], [0, 300], [10, -10], 1000, margin=15)
    with pytest.raises(blocks.BlockError):
        blocks.fill_row([-300, 0, 300], [-300, 0, 300], [10, math.nan, -10], 1000, margin=15)


def test_row_thetas_keeps_clear_of_the_period_ends():
    assert blocks.row_thetas([-500, -490, 0, 480, 490], 1000, margin=15) == [0.0, 480.0]


def test_measured_thetas_leave_out_only_their_own_row():
    axis = [-700, -300, -100, 0, 100, 300, 700]
    skip = {500.0: (-100, 300), 1000.0: (100,)}
    assert blocks.measured_thetas(axis, 2000, 500, skip) == [-700.0, -300.0, 0.0, 100.0, 700.0]
    assert blocks.measured_thetas(axis, 1000, 1000, skip) == [-300.0, -100.0, 0.0, 300.0]
    assert blocks.measured_thetas(axis, 1000, 750, skip) == [-300.0, -100.0, 0.0, 100.0, 300.0]


def test_sparse_row_runs_its_own_points_and_reaches_both_ends():
    period = 1e6 / 500.0
    kept = blocks.measured_thetas(blocks.THETA_PS, period, 500.0, sparse=True)
    inside = blocks.row_thetas(blocks.THETA_PS, period)
    print(f"sparse 500 MHz row: {len(kept)} of {len(inside)} thetas run")
    assert kept == [float(theta) for theta in blocks.THETA_SPARSE_PS]
    assert kept[0] == inside[0] and kept[-1] == inside[-1]
    straight = blocks.fill_row(blocks.THETA_PS, kept, [3.0 - 0.5 * theta for theta in kept], period)
    assert straight[blocks.THETA_PS.index(-280)] == pytest.approx(3.0 + 140.0)
    assert blocks.measured_thetas([-700, -100, 0, 20, 300], 2000, 1000.0, sparse=True) == [-700.0, -100.0, 20.0]


def test_every_left_out_theta_is_filled_inside_its_row():
    for row_mhz, left_out in blocks.THETA_SKIP_PS.items():
        period = 1e6 / row_mhz
        kept = blocks.measured_thetas(blocks.THETA_PS, period, row_mhz)
        inside = blocks.row_thetas(blocks.THETA_PS, period)
        print(f"{row_mhz:g} MHz row: {len(kept)} of {len(inside)} thetas run")
        assert set(left_out) <= set(inside)
        assert kept[0] == inside[0] and kept[-1] == inside[-1]
        straight = blocks.fill_row(blocks.THETA_PS, kept, [2.0 * theta for theta in kept], period)
        assert straight[blocks.THETA_PS.index(left_out[0])] == pytest.approx(2.0 * left_out[0])


def test_kick_stop_is_one_and_a_half_periods_after_the_last_edge_read():
    falls = np.arange(20) * 2 * NS
    stop = blocks.kick_stop(falls, 6.3 * NS, 2 * NS, 40 * NS, skip=2, read=5)
    assert stop == pytest.approx((3 + 6) * 2 * NS + 3 * NS)
    early = blocks.kick_stop(falls, 5.7 * NS, 2 * NS, 40 * NS, skip=2, read=5)
    assert early == pytest.approx(stop)
    assert blocks.kick_stop(falls, 6.3 * NS, 2 * NS, 15 * NS, skip=2, read=5) == pytest.approx(15 * NS)
    assert blocks.kick_stop(falls, 37 * NS, 2 * NS, 50 * NS, skip=2, read=5) == pytest.approx(50 * NS)


def test_kick_stop_rejects_garbled_edges():
    with pytest.raises(blocks.waveform.MeasureError):
        blocks.kick_stop(np.array([3.0, 2.0, 1.0]) * NS, 2 * NS, NS, 10 * NS)
    with pytest.raises(blocks.BlockError):
        blocks.kick_stop(np.arange(5) * NS, 2 * NS, -NS, 10 * NS)


# Restart of the kick runs

RAW = """Title: * free1000
Plotname: Transient Analysis
Flags: real
No. Variables: 5
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(p1)\tvoltage
\t2\tv(vdd)\tvoltage
\t3\tv(xring.m.xm1.msky130_fd_pr__nfet_01v8#body)\tvoltage
\t4\ti(vmeter)\tcurrent
Values:
 0\t3.4100e-09
\t0.25
\t1.8
\t-0.001
\t0.0009
 1\t3.4125e-09
\t0.75
\t1.8
\t-0.002
\t0.0008
"""


def test_restart_moment_lies_on_the_step_grid_before_the_first_edge():
    moment = blocks.restart_moment([3.90 * NS, 3.4626 * NS, 4.32 * NS], lead=50 * PS, step=2.5 * PS)
    assert moment == pytest.approx(3.4125 * NS)
    assert blocks.restart_moment([3.4626 * NS], lead=0.0, step=2.5 * PS) == pytest.approx(3.4625 * NS)
    assert blocks.restart_moment([4.0 * NS, 3.0 * NS], lead=0.0, step=1 * NS) == pytest.approx(3.0 * NS)


@pytest.mark.parametrize("edges", [[], [float("nan")], [20 * PS]])
def test_restart_moment_rejects_missing_or_too_early_edges(edges):
    with pytest.raises(blocks.BlockError):
        blocks.restart_moment(edges, lead=50 * PS, step=2.5 * PS)


def test_read_state_takes_the_point_at_the_moment_and_leaves_out_held_nodes(tmp_path):
    path = tmp_path / "state.raw"
    path.write_text(RAW)
    nodes = blocks.read_state(path, 3.4125 * NS)
    assert nodes == {"p1": 0.75, "xring.m.xm1.msky130_fd_pr__nfet_01v8#body": -0.002}
    assert blocks.read_state(path, 3.41 * NS)["p1"] == 0.25


def test_read_state_rejects_a_missing_moment_or_a_garbled_file(tmp_path):
    path = tmp_path / "state.raw"
    with pytest.raises(blocks.BlockError):
        blocks.read_state(path, 3.4125 * NS)
    path.write_text(RAW)
    with pytest.raises(blocks.BlockError):
        blocks.read_state(path, 3.5 * NS)
    path.write_text(RAW.replace("\t-0.002\n", ""))
    with pytest.raises(blocks.BlockError):
        blocks.read_state(path, 3.4125 * NS)
    path.write_text(RAW.replace("Values:", "Data:"))
    with pytest.raises(blocks.BlockError):
        blocks.read_state(path, 3.4125 * NS)


def test_restart_circuit_replaces_the_one_ic_card():
    nodes = {f"n{index}": index / 10 for index in range(8)}
    circuit = "vsupply vdd 0 1.8\n.ic v(p1)=0 v(p2)=0.9\nxring vdd 0 p1 slitx_ring\n"
    text = blocks.restart_circuit(circuit, nodes)
    lines = text.splitlines()
    assert lines[0] == "vsupply vdd 0 1.8" and lines[-1] == "xring vdd 0 p1 slitx_ring"
    assert lines[1] == ".ic v(n0)=0 v(n1)=0.1 v(n2)=0.2 v(n3)=0.3 v(n4)=0.4 v(n5)=0.5"
    assert lines[2] == "+ v(n6)=0.6 v(n7)=0.7"
    assert "v(p2)" not in text
    with pytest.raises(blocks.BlockError):
        blocks.restart_circuit("vsupply vdd 0 1.8\n", nodes)
    with pytest.raises(blocks.BlockError):
        blocks.restart_circuit(circuit + ".ic v(p3)=0\n", nodes)


def test_restarted_run_needs_a_level_and_edges_after_the_restart():
    restart = {"moment": 3 * NS, "nodes": {"p1": 0.0}, "falls": np.array([1.0, 2.0]) * NS}
    with pytest.raises(blocks.BlockError):
        blocks.injection_run("kick", 0, 0.93, 1000.0, 12 * NS, [4 * NS], True, None, None, restart)
    with pytest.raises(blocks.BlockError):
        blocks.injection_run("kick", 0, 0.93, 1000.0, 12 * NS, [2.9 * NS], True, 0.46, None, restart)


# Window edges of the band curves

def seed_and_band():
    """Seed band 7 over the whole window and band 3 at the core points alone."""
    points = (0.6, 0.85, 0.95, 1.05, 1.3)
    curves = {(7, v): (f, i) for v, f, i in zip(points, (40, 350, 500, 650, 1000), (0.04, 0.4, 0.7, 1.0, 2.0))}
    curves.update({(3, v): (f, i) for v, f, i in zip(points[1:4], (700, 1000, 1300), (0.5, 0.8, 1.1))})
    return points, curves


def test_fill_edges_scales_the_seed_band_at_each_edge():
    points, curves = seed_and_band()
    curves.update({(band, v): (1.0 + band, 1.0) for band in (0, 1, 2, 4, 5, 6) for v in points})
    freq, current, filled = blocks.fill_edges(points, curves, seed_band=7)
    print(f"band 3: {freq[3]} MHz, {current[3]} mA")
    assert freq[3] == pytest.approx([700 * 40 / 350, 700, 1000, 1300, 1300 * 1000 / 650])
    assert current[3] == pytest.approx([0.5 * 0.04 / 0.4, 0.5, 0.8, 1.1, 1.1 * 2.0 / 1.0])
    assert filled == [[3, 0.6], [3, 1.3]]
    assert freq[7] == [40.0, 350.0, 500.0, 650.0, 1000.0]


def test_fill_edges_needs_the_seed_band_and_a_point_in_every_band():
    points, curves = seed_and_band()
    others = {(b, 0.95): (1.0 + b, 1.0) for b in (0, 1, 2, 4, 5, 6)}
    without_seed_edge = {key: value for key, value in {**curves, **others}.items() if key != (7, 1.3)}
    with pytest.raises(blocks.BlockError, match="seed band"):
        blocks.fill_edges(points, without_seed_edge, seed_band=7)
    with pytest.raises(blocks.BlockError, match="band 0"):
        blocks.fill_edges(points, curves, seed_band=7)


# Paths

def test_pair_before_known_delays_and_limit():
    early = np.array([1, 2, 3, 4]) * NS
    late = early + np.array([300, 310, 320, 330]) * PS
    assert blocks.pair_before(late, early, 500 * PS) == pytest.approx(np.array([300, 310, 320, 330]) * PS)
    with pytest.raises(blocks.BlockError):
        blocks.pair_before(late, early, 320 * PS)
    with pytest.raises(blocks.BlockError):
        blocks.pair_before(early[:1] - 1 * NS, early, 500 * PS)


def test_settled_delays_takes_the_last():
    early = np.arange(6) * NS
    late = early + np.arange(6) * 10 * PS + 100 * PS
    assert blocks.settled_delays(late, early, 500 * PS) == pytest.approx(np.array([130, 140, 150]) * PS)
    with pytest.raises(blocks.BlockError):
        blocks.settled_delays(late[:2], early, 500 * PS)


def test_reference_figures_known_delays():
    edges = 2 * NS + np.arange(18) * 10 * NS
    ref = edges + 150 * PS
    codes = [min(max((k - 3) // 2, 0), 7) for k in range(18)]
    pulse = ref + (300 + 20 * np.array(codes)) * PS
    t = np.arange(0, 180 * NS, 5 * PS)
    wave = {"time": t, "v(ref)": pulses(t, ref, 5 * NS), "v(pulse)": pulses(t, pulse, 100 * PS),
            "v(refd)": pulses(t, ref + 800 * PS, 5 * NS)}
    figures = blocks.reference_figures(wave, 1.8)
    assert figures["ref_to_pulse_ps"] == pytest.approx([300 + 20 * code for code in range(8)], abs=0.1)
    assert figures["ref_to_refd_ps"] == pytest.approx(800, abs=0.1)


def test_reference_figures_rejects_a_missing_pulse():
    edges = 2 * NS + np.arange(18) * 10 * NS
    t = np.arange(0, 180 * NS, 5 * PS)
    wave = {"time": t, "v(ref)": pulses(t, edges, 5 * NS), "v(pulse)": pulses(t, edges[:9] + 300 * PS, 100 * PS),
            "v(refd)": pulses(t, edges + 800 * PS, 5 * NS)}
    with pytest.raises(blocks.BlockError):
        blocks.reference_figures(wave, 1.8)


def test_divider_path_from_its_parts():
    converter = {"p1fall_to_divclk_ps": 300.0, "early_ps": 400.0}
    flop = {"divclk_to_div_ps": 115.0, "early_ps": 394.0}
    assert blocks.divider_path(converter, flop) == pytest.approx(409.0)


def test_converter_delays_pair_the_fall_before_each_divclk_edge():
    falls = 1 * NS + np.arange(30) * 1000 * PS
    t = np.arange(0, 32 * NS, 5 * PS)
    wave = {"time": t, "v(p1)": falling_node(t, list(falls)), "v(vring)": np.ones_like(t),
            "v(divclk)": pulses(t, falls + 300 * PS, 500 * PS)}
    delays = blocks.converter_delays(wave, 1.8, 10 * NS, 30 * NS)
    assert delays == pytest.approx(np.full(delays.size, 300 * PS), abs=0.2 * PS)


def converter_wave(out_delay, stop=60 * NS):
    falls = 1 * NS + np.arange(int(stop / NS) - 1) * 1000 * PS
    t = np.arange(0, stop, 5 * PS)
    return {"time": t, "v(p1)": falling_node(t, list(falls)), "v(vring)": np.ones_like(t),
            "v(divclk)": pulses(t, falls + 300 * PS, 500 * PS), "v(out)": pulses(t, falls + out_delay, 500 * PS)}


@pytest.mark.parametrize("out_delay", [350 * PS, 650 * PS])
def test_converter_figures_read_out_beside_divclk(out_delay):
    # out's path may pass half the ring period, as at slow
    figures = blocks.converter_figures(converter_wave(out_delay), 1.8)
    print(f"p1 fall to divclk {figures['p1fall_to_divclk_ps']:.2f} ps, to out {figures['p1fall_to_out_ps']:.2f} ps")
    assert figures["p1fall_to_divclk_ps"] == pytest.approx(300.0, abs=0.2)
    assert figures["p1fall_to_out_ps"] == pytest.approx(out_delay / PS, abs=0.2)


@pytest.mark.parametrize("out_delay", [850 * PS, 200 * PS])
def test_converter_figures_reject_out_on_the_opposite_edge(out_delay):
    # out rising 350 ps after p1's rise follows divclk by 550 ps, and out ahead of divclk by
    # 100 ps follows the divclk before by 900 ps, both more than half the period
    with pytest.raises(blocks.BlockError):
        blocks.converter_figures(converter_wave(out_delay), 1.8)


def test_converter_figures_need_out():
    wave = converter_wave(350 * PS)
    del wave["v(out)"]
    with pytest.raises(KeyError):
        blocks.converter_figures(wave, 1.8)


# PFD and pump

def test_bisect_threshold_known_answer():
    threshold = blocks.bisect_threshold(lambda skew: int(skew > 3.3), -40, 40, 10)
    assert threshold == pytest.approx(3.3, abs=0.1)


def test_bisect_threshold_rejects_a_lead_of_the_wrong_sense():
    with pytest.raises(blocks.BlockError):
        blocks.bisect_threshold(lambda skew: int(skew < 3.3), -40, 40, 10)
    with pytest.raises(blocks.BlockError):
        blocks.bisect_threshold(lambda skew: 1, -40, 40, 10)


def test_logic_level():
    assert blocks.logic_level(0.1, 1.8) == 0
    assert blocks.logic_level(1.7, 1.8) == 1
    for value in (0.9, math.nan):
        with pytest.raises(blocks.BlockError):
            blocks.logic_level(value, 1.8)


def pump_wave(up_width, down_width, current):
    t = np.arange(0, 33 * NS, 5 * PS)
    edges = 2 * NS + np.arange(4) * 10 * NS + 300 * PS
    up = pulses(t, edges, up_width)
    down = pulses(t, edges, down_width)
    meter = current * (up - down) / 1.8
    return {"time": t, "i(vmeterp)": meter, "v(up)": up, "v(dn)": down}


def test_pump_figures_known_offset_in_both_signs():
    wave = pump_wave(380 * PS, 360 * PS, 15e-6)
    figures = blocks.pump_figures(wave, 1.8, 15.0, 15.0)
    assert figures["offset_ps"] == pytest.approx(20.0, abs=0.2)
    assert figures["on_time_ps"] == pytest.approx(370.0, abs=0.5)
    wave = pump_wave(360 * PS, 380 * PS, 15e-6)
    assert blocks.pump_figures(wave, 1.8, 15.0, 15.0)["offset_ps"] == pytest.approx(-20.0, abs=0.2)


def test_pump_figures_scales_with_the_pump_current():
    wave = pump_wave(380 * PS, 360 * PS, 15e-6)
    assert blocks.pump_figures(wave, 1.8, 30.0, 30.0)["offset_ps"] == pytest.approx(10.0, abs=0.1)


def test_pump_figures_rejects_reversed_currents_and_missing_pulses():
    wave = pump_wave(380 * PS, 360 * PS, 15e-6)
    with pytest.raises(blocks.BlockError):
        blocks.pump_figures(wave, 1.8, -15.0, 15.0)
    wave["v(dn)"] = np.zeros_like(wave["time"])
    with pytest.raises((blocks.BlockError, ValueError)):
        blocks.pump_figures(wave, 1.8, 15.0, 15.0)


# Held pump

def held_wave(move, edges, hold, plate_leak=0.0):
    """Meter currents of a held pump: a steady transfer of move (A) across C1 while dnx is high,
    1 ns triangles of charge edges (C) into vctrl just after the en fall, dnx rise, dnx fall and en
    rise, and hold (A) into vctrl while en is low."""
    t = np.arange(0.0, 151.5e-9 + 1e-13, 5e-12)
    vctrl = np.where((t > 66.55e-9) & (t < 146.55e-9), hold, 0.0)
    dnx = (t > 106.55e-9) & (t < 126.55e-9)
    vctrl = vctrl - np.where(dnx, move, 0.0)
    plate = np.where(dnx, move, 0.0) + plate_leak
    for at, charge in zip((66.6e-9, 106.6e-9, 126.6e-9, 146.6e-9), edges):
        vctrl = vctrl + charge / 0.5e-9 * np.clip(1.0 - np.abs(t - at - 0.5e-9) / 0.5e-9, 0.0, None)
    return {"time": t, "i(vmeterh)": vctrl, "i(vmeterb)": plate}


@pytest.mark.parametrize("edges", [(0.4e-15, 0.7e-15, -0.3e-15, -0.05e-15), (-0.3e-15, -0.05e-15, 0.4e-15, 0.7e-15)])
def test_held_pump_known_charges_in_both_orders(edges):
    figures = blocks.held_pump_figures(held_wave(1.5e-6, edges, -0.7e-9, plate_leak=2e-12))
    print(f"held pump: {figures}")
    assert figures["dnx_charge_fc"] == pytest.approx(30.0, abs=0.01)
    assert figures["hold_na"] == pytest.approx(-0.7, abs=0.002)
    for name, charge in zip(("en_fall_fc", "dnx_rise_fc", "dnx_fall_fc", "en_rise_fc"), edges):
        assert figures[name] == pytest.approx(charge * 1e15, abs=0.002)


def test_held_pump_dnx_charge_scales_and_ignores_the_transfer():
    half = blocks.held_pump_figures(held_wave(0.75e-6, (0, 0, 0, 0), 0.0))
    assert half["dnx_charge_fc"] == pytest.approx(15.0, abs=0.01)
    assert abs(half["dnx_rise_fc"]) < 1e-3 and abs(half["dnx_fall_fc"]) < 1e-3


def test_held_pump_rejects_a_reversed_transfer_and_a_missing_meter():
    with pytest.raises(blocks.BlockError, match="not a positive charge"):
        blocks.held_pump_figures(held_wave(-1.5e-6, (0, 0, 0, 0), 0.0))
    wave = held_wave(1.5e-6, (0, 0, 0, 0), 0.0)
    del wave["i(vmeterb)"]
    with pytest.raises(KeyError):
        blocks.held_pump_figures(wave)
    wave = held_wave(1.5e-6, (0, 0, 0, 0), 0.0)
    short = wave["time"] < 140e-9
    with pytest.raises(blocks.BlockError, match="outside the record"):
        blocks.held_pump_figures({key: value[short] for key, value in wave.items()})


# Figures printed by a deck

def test_parse_figures():
    text = "progress line\nr1_n5_kohm = 11.5\n  c1_pf = 1.0e2 \nother = 3\n"
    assert blocks.parse_figures(text, ["r1_n5_kohm", "c1_pf"]) == {"r1_n5_kohm": 11.5, "c1_pf": 100.0}


@pytest.mark.parametrize("text", [
    "r1_n5_kohm = 11.5\n",
    "r1_n5_kohm = 11.5\nc1_pf = abc\n",
    "r1_n5_kohm = 11.5\nc1_pf = nan\n",
    "r1_n5_kohm = 11.5\nc1_pf = 100\nc1_pf = 101\n",
    "",
])
def test_parse_figures_rejects_missing_or_garbled_lines(text):
    with pytest.raises(blocks.BlockError):
        blocks.parse_figures(text, ["r1_n5_kohm", "c1_pf"])


def test_bits_msb_first():
    assert blocks.bits(4, 3) == "hi 0 0"
    with pytest.raises(blocks.BlockError):
        blocks.bits(8, 3)


def test_pulse_edges_reads_the_rising_edge_and_width():
    t = np.arange(0, 5 * NS, 2 * PS)
    rise, width = blocks.pulse_edges({"time": t, "v(pulse)": pulses(t, [2 * NS], 110 * PS)})
    assert rise == pytest.approx(2 * NS, abs=0.5 * PS)
    assert width == pytest.approx(110 * PS, abs=0.5 * PS)


@pytest.mark.parametrize("rises", [[], [1 * NS, 3 * NS]])
def test_pulse_edges_needs_exactly_one_pulse(rises):
    t = np.arange(0, 5 * NS, 2 * PS)
    with pytest.raises(blocks.BlockError):
        blocks.pulse_edges({"time": t, "v(pulse)": pulses(t, rises, 110 * PS)})


def test_window_cycles_fits_the_window():
    assert blocks.window_cycles(2e9) == 16
    assert blocks.window_cycles(400e6) == 10
    assert blocks.window_cycles(30e6) == 4


def test_advancing_slope_skips_the_rising_edge():
    theta = [-400, -200, -100, 0, 100, 200, 300, 400]
    row = [-60, 40, 30, 10, 0, -1, -10, -45]
    k, at = blocks.advancing_slope(theta, row)
    assert k == pytest.approx(0.2)
    assert at == pytest.approx(-50)


@pytest.mark.parametrize("theta, row", [
    ([0, 100, 200], [-5, -3, -1]),
    ([0, 100, 200], [10, 5, 1]),
    ([0, 100, 100], [10, 5, 0]),
    ([0, 100, 200], [10, math.nan, 0]),
    ([0, 100], [10, 5, 0]),
])
def test_advancing_slope_rejects_rows_without_an_advancing_side(theta, row):
    with pytest.raises(blocks.BlockError):
        blocks.advancing_slope(theta, row)


@pytest.mark.parametrize("target, expected", [(1000.0, [(1, 0.95), (1, 1.05)]), (960.0, [(1, 0.85), (1, 0.95)])])
def test_bracketing_points_of_the_lock_band(target, expected):
    print(f"timing points: {target} MHz locks band 1 between {expected[0][1]} and {expected[1][1]} V")
    vctrls = [0.6, 0.85, 0.95, 1.05, 1.3]
    grid = [[400.0, 700.0, 800.0, 900.0, 1200.0], [600.0, 900.0, 990.0, 1080.0, 1400.0],
            [900.0, 1300.0, 1400.0, 1500.0, 1800.0]]
    assert blocks.bracketing_points(vctrls, grid, target) == expected


def test_bracketing_points_at_the_window_end():
    grid = [[600.0, 900.0, 990.0, 1080.0, 1400.0]]
    assert blocks.bracketing_points([0.6, 0.85, 0.95, 1.05, 1.3], grid, 610.0) == [(0, 0.6), (0, 0.85)]


# Preset drive

def run_preset_control(folder, circuit):
    """The preset sweep's control block on a stand-in circuit; returns its printed figures."""
    tags = " ".join(str(round(v * 1000)) for v in blocks.PRESET_POINTS)
    deck = "\n".join(["Stand-in for the preset sweep", circuit.strip(), ".control", "set num_threads=1",
                      blocks.PRESET_CONTROL.format(tags=tags).strip(), ".endc", ".end", ""])
    (folder / "preset.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "preset.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    names = ["preset_points"] + [f"preset_ua_mv{tag}" for tag in tags.split()]
    return blocks.parse_figures(result.stdout + result.stderr, names)


def test_preset_control_reads_a_resistor_to_vmid(tmp_path):
    # 5 kOhm to 0.95 V drives 190 uA into vctrl at 0 V and takes 110 uA out of it at 1.5 V
    figures = run_preset_control(tmp_path, "vmid mid 0 0.95\nrpreset mid vctrl 5k\nvmeter vctrl 0 0.95\n")
    print(f"{figures['preset_points']:.0f} points, {figures['preset_ua_mv0']:.2f} uA at 0 V, "
          f"{figures['preset_ua_mv1500']:.2f} uA at 1.5 V")
    assert figures["preset_points"] == len(blocks.PRESET_POINTS)
    for v in blocks.PRESET_POINTS:
        assert figures[f"preset_ua_mv{round(v * 1000)}"] == pytest.approx((0.95 - v) / 5e3 * 1e6, abs=1e-3)


def test_preset_control_without_the_meter_fails(tmp_path):
    with pytest.raises(blocks.BlockError):
        run_preset_control(tmp_path, "vmid mid 0 0.95\nrpreset mid vctrl 5k\nvother vctrl 0 0.95\n")


def fake_preset(monkeypatch, current, points=None):
    figures = {f"preset_ua_mv{round(v * 1000)}": i for v, i in zip(blocks.PRESET_POINTS, current)}
    figures["preset_points"] = float(len(blocks.PRESET_POINTS) if points is None else points)
    monkeypatch.setattr(blocks, "run_figures", lambda name, circuit, control, names: figures)
    monkeypatch.setattr(blocks, "log", lambda text: None)


def test_preset_run_returns_the_sweep_in_order(monkeypatch):
    current = [(0.95 - v) * 200.0 for v in blocks.PRESET_POINTS]
    fake_preset(monkeypatch, current)
    assert blocks.preset_run() == current


@pytest.mark.parametrize("sign, points", [(-1, None), (1, 30)])
def test_preset_run_rejects_a_reversed_or_short_sweep(monkeypatch, sign, points):
    fake_preset(monkeypatch, [sign * (0.95 - v) * 200.0 for v in blocks.PRESET_POINTS], points)
    with pytest.raises(blocks.BlockError):
        blocks.preset_run()


def test_regulator_state_keeps_only_the_regulator_nodes():
    preset = {"xldo.pgate": 1.29, "xldo.lag": 1.28, "vring": 0.957, "xbuf.a1": 0.48, "xbuf.a2": 1.31, "xbuf.a3": 0.48}
    assert blocks.regulator_state(preset) == {"xldo.pgate": 1.29, "xldo.lag": 1.28, "vring": 0.957}
    with pytest.raises(KeyError):
        blocks.regulator_state({"xldo.pgate": 1.29, "vring": 0.957})


# Provenance of a parameter set

def test_about_names_the_extracted_ring(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells of bench model\n* slitx_ring, extracted by Magic\n.subckt slitx_ring a b\n.ends\n"
                       "* slitx_bias\n.subckt slitx_bias a\n.ends\n")
    text = blocks.about_text("slow", str(netlist))
    print(text)
    assert "slitx_ring from extracted layout, every other cell schematic" in text
    assert "at the slow corner" in text


def test_about_without_an_extracted_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* slitx_ring\n.subckt slitx_ring a b\n.ends\n")
    assert blocks.about_text("tt", str(netlist)).endswith("every cell schematic.")
    assert "scratch header" in blocks.about_text("tt", None)


def test_about_fails_on_a_missing_netlist(tmp_path):
    with pytest.raises(FileNotFoundError):
        blocks.about_text("tt", str(tmp_path / "missing.spice"))
