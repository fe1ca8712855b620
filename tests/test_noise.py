"""Noise budget arithmetic"""

import copy
import json
import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import noise  # noqa: E402
import params as paramset  # noqa: E402

CASE = ROOT / "tests" / "cases" / "params_tt_noise.json"


def typed():
    return paramset.load(CASE)


# Integration of a known spectrum

def test_flat_phase_noise_gives_known_jitter():
    freq = noise.frequency_grid()
    psd = noise.time_psd_from_dbc(np.full(freq.shape, -100.0), 1e9)
    expected = math.sqrt(2e-10 * (50e6 - 10e3)) / (2 * math.pi * 1e9)
    assert expected == pytest.approx(15.91e-12, rel=1e-3)
    assert noise.jitter_rms(freq, psd) == pytest.approx(expected, rel=1e-6)


def test_falling_spectrum_gives_known_jitter():
    freq = noise.frequency_grid(points=41)
    psd = 1e-20 / freq ** 2
    expected = math.sqrt(1e-20 * (1 / 10e3 - 1 / 50e6))
    assert noise.jitter_rms(freq, psd) == pytest.approx(expected, rel=1e-9)


def test_integration_stays_inside_the_band():
    freq = np.array([1e3, 5e3, 10e3, 30e6, 50e6, 80e6, 1e9])
    psd = np.array([1e-10, 1e-10, 1e-40, 1e-40, 1e-40, 1e-10, 1e-10])
    assert noise.jitter_rms(freq, psd) == pytest.approx(math.sqrt(1e-40 * (50e6 - 10e3)), rel=1e-9)


def test_band_edges_between_grid_points_are_interpolated():
    freq = np.array([1e3, 1e9])
    psd = 1e-20 / freq ** 2
    expected = math.sqrt(1e-20 * (1 / 10e3 - 1 / 50e6))
    assert noise.jitter_rms(freq, psd) == pytest.approx(expected, rel=1e-9)


def test_phase_noise_round_trip_and_sign():
    psd = noise.time_psd_from_dbc(np.array([-120.0, -90.0]), 1e9)
    assert psd[1] == pytest.approx(1000 * psd[0])
    assert noise.phase_noise_dbc(psd, 1e9) == pytest.approx([-120.0, -90.0])
    assert noise.phase_noise_dbc(np.array([1e-30]), 1e9)[0] == pytest.approx(
        10 * math.log10((2 * math.pi * 1e9) ** 2 * 1e-30 / 2))


@pytest.mark.parametrize("freq, psd", [
    (np.geomspace(1e4, 5e7, 5), np.array([1.0, 1.0, math.nan, 1.0, 1.0])),
    (np.geomspace(1e4, 5e7, 5), np.array([1.0, 1.0, -1.0, 1.0, 1.0])),
    (np.geomspace(5e7, 1e4, 5), np.ones(5)),
    (np.geomspace(1e5, 5e7, 5), np.ones(5)),
    (np.geomspace(1e4, 1e7, 5), np.ones(5)),
    (np.geomspace(1e4, 5e7, 5), np.ones(4)),
])
def test_jitter_rejects_garbled_spectrum(freq, psd):
    with pytest.raises(noise.NoiseError):
        noise.jitter_rms(freq, psd)


# Injection's high-pass

def test_injection_high_pass_corner_at_known_k():
    k = 0.29
    low = np.array([1e3, 10e3])
    assert noise.injection_highpass(low, k) == pytest.approx(2 * np.pi * low / (k * 100e6), rel=2e-3)
    assert noise.injection_highpass(np.array([50e6]), k)[0] == pytest.approx(2 / (2 - k))


def test_stronger_injection_suppresses_more_in_both_orders():
    freq = np.array([10e3, 100e3])
    weak, strong = noise.injection_highpass(freq, 0.15), noise.injection_highpass(freq, 0.3)
    assert np.all(strong < weak)
    assert weak / strong == pytest.approx([2.0, 2.0], rel=0.02)


def test_no_injection_leaves_the_ring_alone():
    assert noise.injection_highpass(np.geomspace(1e4, 5e7, 7), 0.0) == pytest.approx(np.ones(7))


@pytest.mark.parametrize("k", [-0.1, 1.0, 1.5])
def test_injection_rejects_impossible_k(k):
    with pytest.raises(noise.NoiseError):
        noise.injection_highpass(np.array([1e6]), k)


# Loop

def test_bandwidth_of_a_first_order_loop():
    freq = np.geomspace(1e4, 1e9, 2001)
    gain = 3e6 / (1j * freq)
    corner, peaking = noise.bandwidth(freq, gain)
    assert corner == pytest.approx(3e6, rel=1e-3)
    assert peaking == pytest.approx(0.0, abs=1e-6)


def test_typed_loop_is_type_two_with_its_bandwidth():
    parameters = typed()
    values = noise.loop_values(parameters, noise.lock_point(parameters))
    freq = np.array([1e3, 1e4])
    gain = np.abs(noise.loop_gain(freq, **values))
    assert gain[0] / gain[1] == pytest.approx(100, rel=0.02)
    grid = np.geomspace(1e3, 1e9, 3001)
    corner, peaking = noise.bandwidth(grid, noise.loop_gain(grid, **values))
    assert 2e6 < corner < 8e6
    assert peaking < 1.5


def test_output_spectra_sources_and_modes():
    freq = noise.frequency_grid(points=61)
    parameters = typed()
    values = noise.loop_values(parameters, noise.lock_point(parameters))
    sources = {"ring": 1e-30 / freq ** 2, "ldo": np.full(freq.shape, 1e-16), "pump": np.full(freq.shape, 1e-24),
               "reference": np.full(freq.shape, 1e-34), "temp_k": 300.15}
    same = noise.output_spectra(freq, sources, values, 0.0)
    for name in noise.SOURCES:
        assert same["inj"][name] == pytest.approx(same["pll"][name])
    spectra = noise.output_spectra(freq, sources, values, 0.29)

    # The ring is high-passed harder with injection, and the reference passes at low offsets
    below = freq < 10e6
    assert np.all(spectra["inj"]["ring"][below] < spectra["pll"]["ring"][below])
    assert spectra["inj"]["ring"][30] < 0.5 * spectra["pll"]["ring"][30]
    assert spectra["pll"]["reference"][0] == pytest.approx(1e-34, rel=1e-3)
    assert spectra["pll"]["pump"][0] == pytest.approx(1e-24 * (1e-8 / values["icp"]) ** 2, rel=1e-3)


# Lock point and c(theta)

def band_set(at_vmid, slope_mhz_per_v=3000.0):
    parameters = typed()
    parameters["band"]["vctrl_v"] = [0.9, 0.95, 1.0]
    parameters["band"]["freq_mhz"] = [[f - 0.05 * slope_mhz_per_v, f, f + 0.05 * slope_mhz_per_v] for f in at_vmid]
    return parameters


def test_lock_point_known_answer():
    lock = noise.lock_point(band_set([1500, 1030, 760, 600, 500, 430, 380, 340]))
    assert lock["band"] == 1
    assert lock["vctrl"] == pytest.approx(0.94)
    assert lock["kvco"] == pytest.approx(3e9)


def test_lock_point_picks_the_nearer_band_in_both_orders():
    assert noise.lock_point(band_set([1500, 990, 1020, 600, 500, 430, 380, 340]))["band"] == 1
    assert noise.lock_point(band_set([1500, 1020, 990, 600, 500, 430, 380, 340]))["band"] == 2


def test_lock_point_outside_the_band_fails():
    with pytest.raises(noise.NoiseError):
        noise.lock_point(band_set([1500, 1200, 1150, 600, 500, 430, 380, 340], slope_mhz_per_v=1000.0))


def curve_set(correction):
    parameters = typed()
    parameters["injection"]["theta_ps"] = [-90.0, -60.0, -30.0, 0.0, 30.0]
    parameters["injection"]["correction_ps"] = [correction, correction]
    return parameters


def test_injection_strength_is_the_slope_at_the_working_drift():
    parameters = curve_set([20.0, 20.0, 10.0, 0.0, 0.0])
    assert noise.injection_strength(parameters, 1000.0, 9.0) == pytest.approx(1 / 3)
    parameters = curve_set([30.0, 15.0, 12.0, 0.0, 0.0])
    assert noise.injection_strength(parameters, 1000.0, 9.0) == pytest.approx(0.4)
    assert noise.injection_strength(parameters, 1000.0, 13.0) == pytest.approx(0.1)


def test_injection_strength_beyond_the_curve_fails():
    with pytest.raises(noise.NoiseError):
        noise.injection_strength(curve_set([20.0, 20.0, 10.0, 0.0, 0.0]), 1000.0, 25.0)
    with pytest.raises(noise.NoiseError):
        noise.injection_strength(curve_set([20.0, 20.0, 10.0, 0.0, 0.0]), 1100.0, 9.0)


# Impulse sensitivity from kicked runs

def kicked_edges(kick_phases, delays, period=1e-9, spacing=6, sign=1.0):
    rises = np.arange(0, (len(kick_phases) + 1) * spacing + 4) * period
    edges = np.sort(np.concatenate([rises, rises + period / 2]))
    kicks = np.array([(3 + index * spacing + phase) * period for index, phase in enumerate(kick_phases)])
    shifted = edges.copy()
    for kick, delay in zip(kicks, delays):
        shifted[edges > kick] += sign * delay
    return shifted, rises, kicks


def test_isf_recovers_known_kicks_and_sign():
    phases = [0.1, 0.62, 0.35, 0.9]
    delays = [2e-12, -1e-12, 0.5e-12, -3e-12]
    plus, rises, kicks = kicked_edges(phases, delays)
    minus, _, _ = kicked_edges(phases, delays, sign=-1.0)
    found, isf, period = noise.isf_from_edges(plus, minus, rises, kicks, 2e-15)
    assert period == pytest.approx(1e-9)
    assert found == pytest.approx(phases)
    assert isf == pytest.approx(np.array(delays) / 2e-15)
    _, swapped, _ = noise.isf_from_edges(minus, plus, rises, kicks, 2e-15)
    assert swapped == pytest.approx(-np.array(delays) / 2e-15)


def test_isf_with_lost_edges_fails():
    phases, delays = [0.1, 0.6], [1e-12, 1e-12]
    plus, rises, kicks = kicked_edges(phases, delays)
    minus, _, _ = kicked_edges(phases, delays, sign=-1.0)
    with pytest.raises(noise.NoiseError):
        noise.isf_from_edges(plus, minus[:-4], rises, kicks, 2e-15)
    with pytest.raises(noise.NoiseError):
        noise.isf_from_edges(plus, minus, rises, kicks, 0.0)


def test_periodic_weights_wrap():
    weights = noise.periodic_weights([0.95, 0.05, 0.5], [0.1, 0.5, 0.9])
    values = weights @ np.array([1.0, 5.0, 9.0])
    assert values == pytest.approx([7.0, 3.0, 5.0])


# Upconversion of stage noise

def test_ring_white_noise_weighs_the_mean_square():
    freq = np.array([1e5, 1e6])
    kick_phases = np.linspace(0, 1, 8, endpoint=False)
    bias_phases = np.linspace(0, 1, 4, endpoint=False)
    flicker = np.zeros((1, 4, 2))
    psd = noise.ring_psd(freq, kick_phases, np.full(8, 1e3), bias_phases, np.full(4, 1e-23), freq, flicker)
    assert psd == pytest.approx(3 * 1e6 * 1e-23 / (2 * np.pi * freq) ** 2)
    alternating = np.where(kick_phases < 0.5, 1e3, -1e3)
    flipped = noise.ring_psd(freq, kick_phases + 0.0625, alternating, bias_phases, np.full(4, 1e-23), freq, flicker)
    assert flipped == pytest.approx(psd, rel=0.05)


def test_ring_flicker_weighs_the_mean():
    freq = np.array([1e5, 1e6])
    kick_phases = np.linspace(0, 1, 8, endpoint=False) + 0.0625
    bias_phases = np.linspace(0, 1, 4, endpoint=False)
    flicker = np.broadcast_to(1e-17 / freq, (1, 4, 2))
    steady = noise.ring_psd(freq, kick_phases, np.full(8, 1e3), bias_phases, np.zeros(4), freq, flicker)
    assert steady == pytest.approx(3 * 1e6 * 1e-17 / freq / (2 * np.pi * freq) ** 2, rel=1e-6)
    alternating = np.where(kick_phases < 0.5, 1e3, -1e3)
    cancelled = noise.ring_psd(freq, kick_phases, alternating, bias_phases, np.zeros(4), freq, flicker)
    assert np.all(cancelled < 0.05 * steady)


def test_ring_rejects_negative_noise():
    with pytest.raises(noise.NoiseError):
        noise.ring_psd(np.array([1e6]), [0.0, 0.5], [1.0, 1.0], [0.0, 0.5], [-1.0, 1.0], [1e6], np.zeros((1, 2, 1)))


def test_pump_average_scales_white_and_flicker():
    averaged = noise.pump_average(np.array([5e-24, 1e-24]), np.array([4e-24, 0.0]), 0.036)
    assert averaged == pytest.approx([0.036 * 1e-24 + 0.036 ** 2 * 4e-24, 0.036 * 1e-24])
    with pytest.raises(noise.NoiseError):
        noise.pump_average(np.array([1.0]), np.array([0.0]), 0.0)


# ngspice output and parameter input

RAW = """Title: * test
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise.m.x1.1overf\tvoltage-density
\t2\tonoise_spectrum\tvoltage-density
Values:
 0\t1.0e+03
\t2.0e-12
\t3.0e-12
 1\t1.0e+04
\t1.0e-12
\t2.0e-12
"""


def test_raw_file_known_values(tmp_path):
    path = tmp_path / "a.raw"
    path.write_text(RAW)
    freq, total, flicker = noise._split(noise.read_raw(path))
    assert freq == pytest.approx([1e3, 1e4])
    assert total == pytest.approx([9e-24, 4e-24])
    assert flicker["onoise.m.x1"] == pytest.approx([4e-24, 1e-24])


@pytest.mark.parametrize("text", [RAW.replace("\t2.0e-12\n", ""), RAW.replace("No. Points: 2", "No. Points: x"),
                                  RAW.replace("3.0e-12", "nan"), ""])
def test_raw_file_garbled_fails(tmp_path, text):
    path = tmp_path / "a.raw"
    path.write_text(text)
    with pytest.raises(noise.NoiseError):
        noise.read_raw(path)


def test_raw_file_missing_fails(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_raw(tmp_path / "none.raw")


def test_noise_output_without_total_fails(tmp_path):
    path = tmp_path / "a.raw"
    path.write_text(RAW.replace("onoise_spectrum", "inoise_spectrum"))
    with pytest.raises(noise.NoiseError):
        noise._split(noise.read_raw(path))


def test_budget_rejects_missing_key_before_simulating(tmp_path):
    parameters = copy.deepcopy(typed())
    del parameters["pfd"]["on_time_ps"]
    with pytest.raises(paramset.ParamsError):
        noise.budget(parameters, 1, tmp_path)
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("text", [None, "{not json", json.dumps({"corner": "tt"})])
def test_cli_fails_on_missing_or_garbled_parameters(tmp_path, text):
    path = tmp_path / "params.json"
    if text is not None:
        path.write_text(text)
    result = subprocess.run([sys.executable, str(ROOT / "model" / "noise.py"), str(path), "--workdir", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "noise budget failed" in result.stderr
    assert "jitter_inj_ps" not in result.stdout


def test_negative_device_noise_fails():
    with pytest.raises(noise.NoiseError):
        noise.pump_average(np.array([1e-24]), np.array([2e-24]), 0.036)


def test_budget_runs_without_matplotlib():
    result = subprocess.run([sys.executable, "-c", f"import sys; sys.path.insert(0, {str(ROOT / 'model')!r}); "
                             "import noise; print('matplotlib' in sys.modules)"], capture_output=True, text=True)
    assert result.stdout.strip() == "False"


def test_injection_strength_takes_a_row_within_one_percent():
    parameters = curve_set([20.0, 20.0, 10.0, 0.0, 0.0])
    top = parameters["injection"]["ring_mhz"][-1]
    assert noise.injection_strength(parameters, top * 1.005, 9.0) == pytest.approx(1 / 3)
    with pytest.raises(noise.NoiseError):
        noise.injection_strength(parameters, top * 1.02, 9.0)


# Transfers of the edge sources

def typed_gain(freq):
    parameters = typed()
    return noise.loop_gain(freq, **noise.loop_values(parameters, noise.lock_point(parameters)))


def test_full_injection_passes_a_pulse_error_one_for_one_without_the_pll():
    freq = noise.frequency_grid(points=41)
    through = noise.transfers(freq, np.zeros(freq.size), 0.999)
    assert np.abs(through["injection"]) == pytest.approx(np.ones(freq.size), rel=2e-3)
    weak = noise.transfers(freq, np.zeros(freq.size), 0.2)
    assert abs(weak["injection"][0]) == pytest.approx(1.0, rel=1e-3)
    assert abs(weak["injection"][-1]) == pytest.approx(0.2 / 1.8, rel=1e-3)


def test_the_pll_removes_a_slow_pulse_error():
    freq = np.array([1e3, 1e4])
    through = noise.transfers(freq, typed_gain(freq), 0.29)
    # The integrator outgrows injection as 1/f, so what is left rises tenfold a decade
    assert abs(through["injection"][0]) < 0.01
    assert abs(through["injection"][1] / through["injection"][0]) == pytest.approx(10, rel=0.05)
    assert np.abs(through["loop"]) == pytest.approx([1.0, 1.0], rel=5e-3)


def test_a_common_delay_counts_once():
    freq = noise.frequency_grid(points=61)
    through = noise.transfers(freq, typed_gain(freq), 0.29)
    assert through["common"] == pytest.approx(through["injection"] + through["loop"])
    assert abs(through["common"][0]) ** 2 == pytest.approx(1.0, rel=1e-3)
    apart = np.abs(through["injection"]) ** 2 + np.abs(through["loop"]) ** 2
    assert np.any(np.abs(np.abs(through["common"]) ** 2 - apart) > 0.05)


def test_buffer_is_all_pass_and_converter_is_buffer_less_loop():
    freq = noise.frequency_grid(points=61)
    through = noise.transfers(freq, typed_gain(freq), 0.29)
    assert through["buffer"] == pytest.approx(np.ones(freq.size))
    assert through["converter"] == pytest.approx(through["buffer"] - through["loop"])
    assert abs(through["converter"][0]) < 0.05


def edge_set(freq, level=1e-30):
    flat = np.full(freq.shape, level)
    edges = {name: flat.copy() for name in noise.EDGE_NAMES if name != "converter"}
    edges["converter"] = (0.0, flat.copy())
    return edges


def test_edge_spectra_modes():
    freq = noise.frequency_grid(points=61)
    parameters = typed()
    values = noise.loop_values(parameters, noise.lock_point(parameters))
    spectra = noise.edge_spectra(freq, edge_set(freq), values, 0.29)
    assert np.all(spectra["pll"]["injection"] == 0) and np.all(spectra["pll"]["injector"] == 0)
    assert np.all(spectra["inj"]["injection"] > 0)
    for mode in ("inj", "pll"):
        assert spectra[mode]["buffer"] == pytest.approx(np.full(freq.size, 1e-30))
    assert spectra["pll"]["common"] == pytest.approx(spectra["pll"]["replica"])


def test_converter_white_reaches_out_and_div():
    freq = noise.frequency_grid(points=61)
    parameters = typed()
    values = noise.loop_values(parameters, noise.lock_point(parameters))
    edges = edge_set(freq, 0.0)
    edges["converter"] = (1e-26, np.zeros(freq.size))
    spectra = noise.edge_spectra(freq, edges, values, 0.29)
    # Below the loop's bandwidth div's share passes at 2 s^2 / fref, and out's own at 2 s^2 / f0
    assert spectra["inj"]["converter"][0] == pytest.approx(2e-26 / 1e9 + 2e-26 / 1e8, rel=1e-3)


@pytest.mark.parametrize("garble", ["missing", "nan", "negative", "short"])
def test_edge_spectra_reject_garbled_sources(garble):
    freq = noise.frequency_grid(points=61)
    parameters = typed()
    values = noise.loop_values(parameters, noise.lock_point(parameters))
    edges = edge_set(freq)
    if garble == "missing":
        del edges["pfd"]
    elif garble == "nan":
        edges["divider"][3] = math.nan
    elif garble == "negative":
        edges["replica"][3] = -1e-30
    else:
        edges["buffer"] = edges["buffer"][:-1]
    with pytest.raises(noise.NoiseError):
        noise.edge_spectra(freq, edges, values, 0.29)


# Edge noise from held nodes

def held_node(white=1e-23, flicker=0.0, cap=10e-15, slew=10e9):
    freq = np.array([1e3, 1e5, 1e7, 1e9])
    return {"instants": [0.0, 20e-12], "cap": cap, "slew": slew, "white": [white, white],
            "flicker": [flicker / freq, flicker / freq], "freq": freq}


def test_edge_white_noise_known_answer():
    freq = noise.frequency_grid(points=21)
    white, _ = noise.edge_parts(freq, {"a": held_node()})
    assert white == pytest.approx(1e-23 / 2 * 20e-12 / (10e-15 * 10e9) ** 2)
    faster, _ = noise.edge_parts(freq, {"a": held_node(slew=20e9)})
    assert faster == pytest.approx(white / 4)
    both, _ = noise.edge_parts(freq, {"a": held_node(), "b": held_node()})
    assert both == pytest.approx(2 * white)
    assert noise.edge_psd(freq, {"a": held_node()}, 1e8) == pytest.approx(np.full(freq.size, 2 * white / 1e8))


def test_edge_flicker_adds_as_amplitude():
    freq = noise.frequency_grid(points=21)
    _, flicker = noise.edge_parts(freq, {"a": held_node(white=0.0, flicker=1e-20)})
    assert flicker == pytest.approx(1e-20 / freq * (20e-12 / (10e-15 * 10e9)) ** 2, rel=1e-6)


@pytest.mark.parametrize("field, value", [("cap", 0.0), ("slew", -1.0), ("instants", [20e-12, 0.0]),
                                          ("white", [1e-23, -1e-23])])
def test_edge_parts_reject_garbled_nodes(field, value):
    node = held_node()
    node[field] = value
    with pytest.raises(noise.NoiseError):
        noise.edge_parts(noise.frequency_grid(points=21), {"a": node})


def ramps(edges, time):
    """A node that steps between 0 and 1 V over 100 ps at each (time, 'rise' or 'fall')."""
    wave = np.zeros(time.size) if edges[0][1] == "rise" else np.ones(time.size)
    for at, edge in edges:
        shape = np.clip((time - at) / 100e-12 + 0.5, 0.0, 1.0)
        wave = np.where(time >= at - 50e-12, shape if edge == "rise" else 1 - shape, wave)
    return wave


def chain():
    time = np.arange(0, 6e-9, 1e-12)
    return {"time": time,
            "a": ramps([(1e-9, "rise"), (2e-9, "fall"), (4e-9, "rise")], time),
            "b": ramps([(1.2e-9, "fall"), (2.2e-9, "rise"), (4.2e-9, "fall")], time),
            "c": ramps([(1.5e-9, "rise"), (2.5e-9, "fall"), (4.5e-9, "rise")], time)}


def test_trace_finds_the_edges_that_lead_to_the_last_rise():
    found = noise.trace(chain(), "a", "rise", [("b", "fall"), ("c", "rise")])
    assert found["c"]["time"] == pytest.approx(4.5e-9, abs=1e-12)
    assert found["b"]["time"] == pytest.approx(4.2e-9, abs=1e-12)
    assert found["c"]["slew"] == pytest.approx(1e10, rel=1e-3)
    assert found["b"]["instants"] == pytest.approx([4.2e-9 - 40e-12, 4.2e-9], abs=1e-12)


@pytest.mark.parametrize("trigger_edge, path", [("fall", [("b", "fall"), ("c", "rise")]),
                                                ("rise", [("b", "fall"), ("d", "rise")])])
def test_trace_with_a_swapped_edge_or_missing_node_fails(trigger_edge, path):
    with pytest.raises(noise.NoiseError):
        noise.trace(chain(), "a", trigger_edge, path)


def test_driven_nodes_cannot_be_held():
    assert noise.driven_nodes("vsupply vdd 0 1.8\nxinj vdd 0 a b slitx_inj\nVref ref_src 0 pwl(0 0)") == {
        "0", "vdd", "ref_src"}


# Replica supply and injector

def test_sampling_folds_every_image():
    known = np.geomspace(1e3, 1e9, 61)
    folded = noise.sampled(np.array([20e6]), known, np.full(known.size, 1e-20), 1e8)
    assert folded[0] == pytest.approx(20 * 1e-20, rel=1e-6)


def test_pulse_phase_known_answer():
    phases = np.arange(40) / 40
    p1 = 0.9 + 0.9 * np.cos(2 * np.pi * phases)
    assert noise.pulse_phase(phases, p1, np.full(40, 1.8)) == pytest.approx(0.25, abs=0.005)
    with pytest.raises(noise.NoiseError):
        noise.pulse_phase(phases, np.full(40, 1.5), np.full(40, 1.8))


def test_injector_known_answer():
    freq = np.array([1e5, 1e6])
    psd = noise.injector_psd(freq, 1e-22, np.zeros(2), 100e-12, 1e3)
    per_cycle = 1e6 * 1e-22 * 100e-12 / 2
    assert psd == pytest.approx(2 * 1e8 * per_cycle / (2 * np.pi * freq) ** 2)
    assert noise.injector_psd(freq, 1e-22, np.zeros(2), 200e-12, 1e3) == pytest.approx(2 * psd)
    with pytest.raises(noise.NoiseError):
        noise.injector_psd(freq, 1e-22, np.zeros(2), 0.0, 1e3)


def test_noise_total_rejects_missing_or_negative(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise._total({"frequency": np.array([1.0])})
    with pytest.raises(noise.NoiseError):
        noise._total({"frequency": np.array([1.0, 2.0]), "onoise_spectrum": np.array([1e-12, 0.0])})
