"""Tests of the real-number model's runner"""

import cmath
import copy
import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import params as model_params  # noqa: E402
from model import run  # noqa: E402

TT = ROOT / "tests" / "cases" / "params_tt_typed.json"


@pytest.fixture(scope="module")
def tt():
    return model_params.load(TT)


# Known answers of the transfer figures

def test_first_order_bandwidth():
    a = 0.8
    response = [1 - a ** (k + 1) for k in range(400)]
    bw, peaking = run.transfer_figures(response, 100.0)
    cos_w = (1 + a * a - 2 * (1 - a) ** 2) / (2 * a)
    expected = math.acos(cos_w) * 100.0 / (2 * math.pi)
    print(f"first-order bandwidth {bw:.4f} MHz, expected {expected:.4f}")
    assert bw == pytest.approx(expected, rel=0.01)
    assert peaking == pytest.approx(0.0, abs=1e-6)


def test_peaking_of_resonant_response():
    # Two complex poles at radius 0.9 and 0.3 rad give a known peak
    radius, angle = 0.9, 0.3
    poles = [radius * cmath.exp(1j * angle), radius * cmath.exp(-1j * angle)]
    gain_dc = abs((1 - poles[0]) * (1 - poles[1]))
    y1 = y2 = 0.0
    response = []
    for _ in range(600):
        y = 2 * radius * math.cos(angle) * y1 - radius * radius * y2 + gain_dc
        response.append(y)
        y1, y2 = y, y1
    _, peaking = run.transfer_figures(response, 100.0)
    expected = max(20 * math.log10(gain_dc / abs((cmath.exp(1j * w) - poles[0]) * (cmath.exp(1j * w) - poles[1])))
                   for w in [i * 1e-4 for i in range(1, 31400)])
    print(f"peaking {peaking:.3f} dB, expected {expected:.3f}")
    assert peaking == pytest.approx(expected, abs=0.05)


def test_short_response_fails():
    with pytest.raises(run.ModelError):
        run.transfer_figures([0.5] * 5, 100.0)


# Parameter input

def test_missing_params_file_fails(tmp_path):
    with pytest.raises(model_params.ParamsError):
        run.lock_time_us(tmp_path / "nothing.json", 10, tmp_path / "run")


def test_garbled_params_file_fails(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"corner": "tt", "vdd": ')
    with pytest.raises(model_params.ParamsError):
        run.lock_time_us(garbled, 10, tmp_path / "run")


def test_params_without_a_key_fail(tt, tmp_path):
    broken = copy.deepcopy(tt)
    del broken["pfd"]["on_time_ps"]
    with pytest.raises(model_params.ParamsError):
        run.response(broken, 10, tmp_path)


def test_include_holds_every_value(tt, tmp_path):
    include = tmp_path / "slitx_params.svh"
    run.write_include(tt, include)
    text = include.read_text()
    assert f"filter_c1_pf = {float(tt['filter']['c1_pf'])!r};" in text
    assert f"paths_ref_to_pulse_ps[7] = {float(tt['paths']['ref_to_pulse_ps'][7])!r};" in text
    assert f"band_freq_mhz[7][0] = {float(tt['band']['freq_mhz'][7][0])!r};" in text


def test_single_points_are_held_flat_in_the_include(tt, tmp_path):
    subset = copy.deepcopy(tt)
    subset["injection"]["ring_mhz"] = subset["injection"]["ring_mhz"][-1:]
    for key in ("correction_ps", "met_ps"):
        subset["injection"][key] = subset["injection"][key][-1:]
    for key in ("icp", "up_ua", "dn_ua", "offset_ps"):
        subset["pump"][key] = subset["pump"][key][-1:]
    include = tmp_path / "slitx_params.svh"
    run.write_include(subset, include)
    text = include.read_text()
    code = float(subset["pump"]["icp"][0])
    offset = float(subset["pump"]["offset_ps"][0])
    row = subset["injection"]["correction_ps"][0]
    assert "localparam int ICP_POINTS = 2;" in text and "localparam int RING_POINTS = 2;" in text
    assert f"pump_icp[0] = {code!r};" in text and f"pump_icp[1] = {code + 1.0!r};" in text
    assert f"pump_offset_ps[0] = {offset!r};" in text and f"pump_offset_ps[1] = {offset!r};" in text
    assert f"inj_correction_ps[1][3] = {float(row[3])!r};" in text
    met = subset["injection"]["met_ps"][0]
    assert f"inj_met_ps[0][5] = {float(met[5])!r};" in text and f"inj_met_ps[1][5] = {float(met[5])!r};" in text
    assert run._pump_offset_ps(subset, 10) == pytest.approx(offset)


def test_held_flat_keeps_two_points_as_they_are():
    assert run.held_flat([5, 10], [1.0, 2.0]) == [[5, 10], [1.0, 2.0]]
    assert run.held_flat([10], [2.0]) == [[10, 11.0], [2.0, 2.0]]


# Icarus failures

def _image(tmp_path, body):
    source = tmp_path / "probe.sv"
    source.write_text(f"module probe; initial begin {body} end endmodule\n")
    image = tmp_path / "probe.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(source)], check=True)
    return image


def test_missing_end_line_fails(tmp_path):
    image = _image(tmp_path, '$display("LOCK 1.0");')
    with pytest.raises(run.ModelError, match="END"):
        run.simulate(image, {}, tmp_path / "probe.log")


def test_assertion_line_fails(tmp_path):
    image = _image(tmp_path, '$display("ASSERTION vctrl outside"); $display("END locked assertions=1");')
    with pytest.raises(run.ModelError):
        run.simulate(image, {}, tmp_path / "probe.log")


def test_missing_source_fails(tt, tmp_path):
    with pytest.raises(run.ModelError, match="missing source"):
        run.compile_model(tt, tmp_path, [tmp_path / "absent.sv"])


# Model runs

def test_tt_case_locks(tt, tmp_path):
    for mode in ("inj", "pll"):
        time_us = run.lock_time_us(tt, 10, tmp_path / mode, mode)
        print(f"N = 10, {mode}: lock after {time_us:.2f} us")
        assert 2.0 < time_us < 20.0


def test_n10_subset_locks(tt, tmp_path):
    subset = copy.deepcopy(tt)
    subset["injection"]["ring_mhz"] = subset["injection"]["ring_mhz"][-1:]
    for key in ("correction_ps", "met_ps"):
        subset["injection"][key] = subset["injection"][key][-1:]
    for key in ("icp", "up_ua", "dn_ua", "offset_ps"):
        subset["pump"][key] = subset["pump"][key][-1:]
    time_us = run.lock_time_us(subset, 10, tmp_path)
    print(f"N = 10 from the loop's subset: lock after {time_us:.2f} us")
    assert 2.0 < time_us < 20.0


def _doubled_pump(params):
    params = copy.deepcopy(params)
    params["pump"]["up_ua"] = [2 * i for i in params["pump"]["up_ua"]]
    params["pump"]["dn_ua"] = [2 * i for i in params["pump"]["dn_ua"]]
    return params


@pytest.mark.parametrize("n", [5, 10])
def test_bandwidth_and_pump_current(tt, tmp_path, n):
    bw, peaking = run.response(tt, n, tmp_path / "normal")
    bw_doubled, _ = run.response(_doubled_pump(tt), n, tmp_path / "doubled")
    print(f"N = {n}: {bw:.3f} MHz, {peaking:.3f} dB; doubled pump {bw_doubled:.3f} MHz")
    assert 1.0 < bw < 20.0

    # The -3 dB point of a damped type-II loop grows a little faster than its gain
    assert 1.7 < bw_doubled / bw < 2.6


def test_bandwidth_against_continuous_loop(tt, tmp_path):
    """N = 10 against the s-domain charge-pump loop with C2 and the LDO's pole."""
    n = 10
    band, vctrl = run.lock_point(tt, n)
    kvco = (run.ring_freq_mhz(tt, band, vctrl + 0.01) - run.ring_freq_mhz(tt, band, vctrl - 0.01)) / 0.02 * 1e6
    icp = 0.5 * (tt["pump"]["up_ua"][-1] + tt["pump"]["dn_ua"][-1]) * 1e-6
    r1 = tt["filter"]["r1_kohm"]["10"] * 1e3
    c1, c2 = tt["filter"]["c1_pf"] * 1e-12, tt["filter"]["c2_pf"] * 1e-12
    pole = 2 * math.pi * tt["ldo"]["ugb_mhz"] * 1e6

    def closed(f):
        s = 2j * math.pi * f
        z = (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2)))
        g = icp / (2 * math.pi) * z * (2 * math.pi * kvco / s) / n / (1 + s / pole)
        return abs(g / (1 + g))

    f = 0.1e6
    while closed(f) >= 1 / math.sqrt(2):
        f *= 1.001
    bw, _ = run.response(tt, n, tmp_path)
    print(f"model {bw:.3f} MHz, continuous loop {f / 1e6:.3f} MHz")
    assert bw == pytest.approx(f / 1e6, rel=0.25)


def _linear_injection(params, k):
    """Pump nearly off and c(theta) = -k theta over +-300 ps, flat beyond."""
    params = copy.deepcopy(params)
    params["pump"]["up_ua"] = [1e-6 for _ in params["pump"]["up_ua"]]
    params["pump"]["dn_ua"] = [1e-6 for _ in params["pump"]["dn_ua"]]
    params["pump"]["offset_ps"] = [0.0 for _ in params["pump"]["offset_ps"]]
    thetas = params["injection"]["theta_ps"]
    row = [-k * max(-300.0, min(300.0, t)) for t in thetas]
    params["injection"]["correction_ps"] = [list(row) for _ in params["injection"]["ring_mhz"]]
    params["injection"]["met_ps"] = [list(row) for _ in params["injection"]["ring_mhz"]]
    return params


def test_step_decays_by_one_minus_k(tt, tmp_path):
    k = 0.3
    params = _linear_injection(tt, k)
    band, vctrl = run.lock_point(params, 10)

    # Zero theta: the free-running edge meets the pulse, so the skew is fixed by the paths
    paths = params["paths"]
    skew = paths["ref_to_pulse_ps"][0] + paths["p1fall_to_div_ps"] - paths["ref_to_refd_ps"]
    state = {"n": 10, "band": band, "trim": 0, "icp": 10, "rsel": 10, "vctrl_v": vctrl,
             "vc1_v": vctrl, "skew_ps": skew}
    offsets = run.step(params, state, 40.0, 12, tmp_path)
    errors = [o - skew for o in offsets]
    ratios = [b / a for a, b in zip(errors, errors[1:]) if abs(a) > 1.0]
    print("errors", [round(e, 2) for e in errors])
    print("ratios", [round(r, 3) for r in ratios])
    assert errors[0] < -20.0
    assert len(ratios) >= 5
    for ratio in ratios[:5]:
        assert ratio == pytest.approx(1 - k, abs=0.03)


@pytest.mark.parametrize("share", [0.0, 0.5, 1.0])
def test_met_fall_moves_by_its_own_advance(tt, tmp_path, share):
    # An early reference puts the pulse 40 ps ahead of the fall that div retimes. That fall moves by
    # share x c(theta), the falls after it by c(theta), so the next pulse meets a 28 ps error.
    k = 0.3
    params = _linear_injection(tt, k)
    params["injection"]["met_ps"] = [[share * value for value in row] for row in params["injection"]["met_ps"]]
    band, vctrl = run.lock_point(params, 10)
    paths = params["paths"]
    skew = paths["ref_to_pulse_ps"][0] + paths["p1fall_to_div_ps"] - paths["ref_to_refd_ps"]
    state = {"n": 10, "band": band, "trim": 0, "icp": 10, "rsel": 10, "vctrl_v": vctrl,
             "vc1_v": vctrl, "skew_ps": skew}
    offsets = run.step(params, state, -40.0, 4, tmp_path)
    errors = [o - skew for o in offsets]
    print(f"met share {share}: errors", [round(e, 2) for e in errors])
    assert errors[0] == pytest.approx(40.0 * (1 - share * k), abs=0.3)
    assert errors[1] == pytest.approx(40.0 * (1 - k) * (1 - share * k), abs=0.3)


def test_met_fall_stops_at_the_pulse(tt, tmp_path):
    # An own advance of 1.2 times the error would pull the fall ahead of the pulse, so it falls there
    params = _linear_injection(tt, 0.3)
    params["injection"]["met_ps"] = [[4 * value for value in row] for row in params["injection"]["met_ps"]]
    band, vctrl = run.lock_point(params, 10)
    paths = params["paths"]
    skew = paths["ref_to_pulse_ps"][0] + paths["p1fall_to_div_ps"] - paths["ref_to_refd_ps"]
    state = {"n": 10, "band": band, "trim": 0, "icp": 10, "rsel": 10, "vctrl_v": vctrl,
             "vc1_v": vctrl, "skew_ps": skew}
    offsets = run.step(params, state, -40.0, 3, tmp_path)
    errors = [o - skew for o in offsets]
    print("errors", [round(e, 2) for e in errors])
    assert errors[0] == pytest.approx(0.0, abs=0.3)
    assert errors[1] == pytest.approx(0.0, abs=0.3)


# Assertions of the model

def test_each_assertion_fires(tt, tmp_path):
    sources = [run.CORE, run.IP] + run.RTL + [ROOT / "tests" / "cases" / "assertion_tb.sv"]
    image = run.compile_model(tt, tmp_path, sources)
    result = subprocess.run(["vvp", "-n", str(image), "+slitx_no_out"], capture_output=True, text=True)
    lines = result.stdout.splitlines()
    for line in lines:
        print(line)
    steps = [i for i, line in enumerate(lines) if line.startswith("STEP ")]
    assert len(steps) == 4
    kinds = ["div cycles in 64 reference cycles", "preset and pump on together",
             "outside the window in lock", "band changed to 2 with the pump on"]
    for kind, start, end in zip(kinds, steps, steps[1:] + [len(lines)]):
        assert any(line.startswith("ASSERTION") and kind in line for line in lines[start:end]), kind
    assert not any(line.startswith("ASSERTION") for line in lines[:steps[0]])


# Preset drive

def _preset_wave(params, start, workdir):
    image = run.compile_model(params, workdir, [run.CORE, ROOT / "tests" / "cases" / "preset_tb.sv"])
    lines = run.simulate(image, {"start": start, "slitx_no_out": 1}, workdir / "preset.log")
    return run._fields(lines, "PRESET")


def _preset_expected(params, start, times_ns):
    """vctrl under the table's current into C1 + C2, in 0.1 ns steps."""
    table_v, table_ua = params["preset"]["vctrl_v"], params["preset"]["current_ua"]
    capacitance = (params["filter"]["c1_pf"] + params["filter"]["c2_pf"]) * 1e-12
    v, t, values = start, 0.0, []
    for target in times_ns:
        while t < target - 1e-9:
            v += float(np.interp(v, table_v, table_ua)) * 1e-6 * 0.1e-9 / capacitance
            t += 0.1
        values.append(v)
    return values


@pytest.mark.parametrize("start", [0.0, 1.5])
def test_preset_follows_the_measured_drive(tt, tmp_path, start):
    # From 0 V the preset sources its flat 113 uA into about 101 pF, about 0.11 V in 100 ns; from
    # 1.5 V it sinks 114 uA. Both end at the table's zero, vmid.
    rows = _preset_wave(tt, start, tmp_path)
    expected = _preset_expected(tt, start, [row[0] for row in rows])
    print("model", [round(row[1], 4) for row in rows[:6]], "expected", [round(v, 4) for v in expected[:6]])
    assert len(rows) == 20
    for (_, value), want in zip(rows, expected):
        assert value == pytest.approx(want, abs=2e-3)
    assert abs(rows[0][1] - start) == pytest.approx(0.1116, rel=0.05)
    assert rows[-1][1] == pytest.approx(tt["vmid_v"], abs=5e-3)


def test_preset_drive_scales_with_the_table(tt, tmp_path):
    doubled = copy.deepcopy(tt)
    doubled["preset"]["current_ua"] = [2 * value for value in tt["preset"]["current_ua"]]
    rows = _preset_wave(doubled, 0.0, tmp_path)
    print(f"doubled drive: {rows[0][1]:.4f} V after 100 ns")
    assert rows[0][1] == pytest.approx(2 * 0.1116, rel=0.05)


# Output clock after lock and in the off state

def _apply(patch_path, source, target):
    """Copy source to target with the patch's hunks applied; each hunk must match exactly once."""
    lines = pathlib.Path(patch_path).read_text().splitlines()
    starts = [i for i, line in enumerate(lines) if line.startswith("@@")]
    text = pathlib.Path(source).read_text()
    for first, end in zip(starts, starts[1:] + [len(lines)]):
        body = lines[first + 1:end]
        old = "\n".join(line[1:] for line in body if line[:1] in (" ", "-")) + "\n"
        new = "\n".join(line[1:] for line in body if line[:1] in (" ", "+")) + "\n"
        assert text.count(old) == 1, f"{patch_path} does not apply to {source}"
        text = text.replace(old, new)
    pathlib.Path(target).write_text(text)
    return target


PATHS = {"p1fall_to_div_ps": 408.0, "p1fall_to_out_ps": 353.0}


def _figures(**changes):
    """Figures of a clean lock at N = 10 with the paths above: div follows out by 55 ps."""
    figures = {"out_mhz": 999.98, "rises": 640, "cycles": 64, "wander_ps": 11.4, "div_rises": 64,
               "div_offset_ps": (55.0, 55.2), "off_changes": 1, "off_low": True, "off_disabled": True}
    figures.update(changes)
    return figures


def test_check_out_takes_a_clean_lock():
    run.check_out(_figures(), 10, PATHS)
    run.check_out(_figures(off_changes=0), 10, PATHS)
    run.check_out(_figures(out_mhz=499.99, rises=320, wander_ps=18.8, div_offset_ps=(55.1, 55.1)), 5, PATHS)


def test_check_out_takes_out_after_div_in_either_reading():
    # div 300 ps after the fall and out 353 ps: div comes 53 ps before its own rise of out, which
    # is 947 ps after the rise before it at N = 10
    paths = {"p1fall_to_div_ps": 300.0, "p1fall_to_out_ps": 353.0}
    run.check_out(_figures(div_offset_ps=(946.5, 947.5)), 10, paths)
    run.check_out(_figures(div_offset_ps=(-53.5, -52.5)), 10, paths)


def test_out_figures_known_answer():
    # 641 rises 640 ns apart are 640 periods of 1 ns
    figures = run.out_figures(["OUT 641 1000.000 641000.000 64", "OUTPHASE -3.500 8.000",
                               "OUTDIV 64 55.000 55.200", "OFF 0 1 1"])
    assert figures["out_mhz"] == pytest.approx(1000.0, rel=1e-9)
    assert figures["rises"] == 641 and figures["cycles"] == 64
    assert figures["wander_ps"] == pytest.approx(11.5)
    assert figures["div_rises"] == 64 and figures["div_offset_ps"] == (55.0, 55.2)
    assert figures["off_changes"] == 0 and figures["off_low"] and figures["off_disabled"]


GOOD_LINES = ["OUT 641 1000.000 641000.000 64", "OUTPHASE -3.500 8.000", "OUTDIV 64 55.000 55.200", "OFF 0 1 1"]


@pytest.mark.parametrize("lines", [
    GOOD_LINES[1:],
    GOOD_LINES[:1] + GOOD_LINES[2:],
    GOOD_LINES[:2] + GOOD_LINES[3:],
    GOOD_LINES[:3],
    ["OUT 641 1000.000 x 64"] + GOOD_LINES[1:],
    ["OUT 1 1000.000 1000.000 64"] + GOOD_LINES[1:],
    GOOD_LINES[:2] + ["OUTDIV 0 0.000 0.000"] + GOOD_LINES[3:],
    GOOD_LINES[:2] + ["OUTDIV 64 55.200 55.000"] + GOOD_LINES[3:],
    GOOD_LINES[:1] + ["OUTPHASE 1.000 8.000"] + GOOD_LINES[2:],
])
def test_out_figures_missing_or_garbled_fail(lines):
    with pytest.raises(run.ModelError):
        run.out_figures(lines)


@pytest.mark.parametrize("changes, n, message", [
    ({"out_mhz": 2000.0, "rises": 1280}, 10, "out runs at"),
    ({"out_mhz": 500.0, "rises": 320}, 10, "out runs at"),
    ({"out_mhz": 600.0}, 5, "out runs at"),
    ({"out_mhz": 998.8, "rises": 639}, 10, "slipped"),
    ({"rises": 639}, 10, "slipped"),
    ({"rises": 641}, 10, "slipped"),
    ({"wander_ps": 60.0}, 10, "slipped"),
    ({"div_offset_ps": (555.0, 555.2)}, 10, "wrong edge"),
    ({"div_offset_ps": (55.0, 58.0)}, 10, "wrong edge"),
    ({"div_offset_ps": (52.0, 55.0)}, 10, "wrong edge"),
    ({"div_rises": 10}, 10, "div rose"),
    ({"off_changes": 2}, 10, "off state"),
    ({"off_low": False}, 10, "off state"),
    ({"off_disabled": False}, 10, "still high"),
])
def test_check_out_rejects(changes, n, message):
    with pytest.raises(run.ModelError, match=message):
        run.check_out(_figures(**changes), n, PATHS)


@pytest.mark.parametrize("n", [5, 10])
def test_out_runs_at_n_times_reference(tt, tmp_path, n):
    figures = run.out_clock(tt, n, tmp_path)
    print(f"N = {n}: out at {figures['out_mhz']:.4f} MHz in lock, {figures['rises']} rises in {figures['cycles']} "
          f"reference cycles, wandering {figures['wander_ps']:.1f} ps, div {figures['div_offset_ps']} ps after it, "
          f"{figures['off_changes']} changes when off")
    run.check_out(figures, n, tt["paths"])


@pytest.mark.parametrize("bug, message", [("out_double_rate", "out runs at"), ("out_slip", "slipped"),
                                          ("out_wrong_edge", "wrong edge"), ("out_on_when_off", "off state")])
def test_planted_out_bug_fails(tt, tmp_path, bug, message):
    core = _apply(ROOT / "tests" / "cases" / f"{bug}.patch", run.CORE, tmp_path / "slitx_core_model.sv")
    figures = run.out_clock(tt, 10, tmp_path / "run", core=core)
    print(f"{bug}: out at {figures['out_mhz']:.3f} MHz, {figures['rises']} rises, wandering "
          f"{figures['wander_ps']:.1f} ps, div {figures['div_offset_ps']} ps after it, {figures['off_changes']} "
          f"changes when off")
    with pytest.raises(run.ModelError, match=message):
        run.check_out(figures, 10, tt["paths"])
