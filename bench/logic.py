#!/usr/bin/env python3
"""Slitx logic bench"""

import concurrent.futures
import copy
import json
import os
import pathlib
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import params as model_params  # noqa: E402
from model import run as model_run  # noqa: E402

import simrun  # noqa: E402

CASES_DIR = ROOT / "tests" / "cases"
BENCH = ROOT / "bench" / "logic_tb.sv"
SOURCES = [model_run.CORE, model_run.IP] + model_run.RTL + [BENCH]
RUN_TIMEOUT_S = 300

# Parameter edits of the cases

def corner(name):
    return model_params.load(CASES_DIR / f"params_{name}_typed.json")


def correction(params, f_mhz, theta):
    """c(theta) at a ring frequency, interpolated as the model does."""
    injection = params["injection"]
    thetas, rings, rows = injection["theta_ps"], injection["ring_mhz"], injection["correction_ps"]

    def row_value(row):
        if theta <= thetas[0]:
            return row[0]
        if theta >= thetas[-1]:
            return row[-1]
        for t0, t1, c0, c1 in zip(thetas, thetas[1:], row, row[1:]):
            if t0 <= theta <= t1:
                return c0 + (c1 - c0) * (theta - t0) / (t1 - t0)
        raise ValueError(theta)

    if f_mhz <= rings[0]:
        return row_value(rows[0])
    if f_mhz >= rings[-1]:
        return row_value(rows[-1])
    for f0, f1, r0, r1 in zip(rings, rings[1:], rows, rows[1:]):
        if f0 <= f_mhz <= f1:
            return row_value(r0) + (row_value(r1) - row_value(r0)) * (f_mhz - f0) / (f1 - f0)
    raise ValueError(f_mhz)


def lock_range_ps(params, n):
    f_mhz = n * model_run.REF_MHZ
    return max(correction(params, f_mhz, t / 10) for t in range(-5000, 5001))


def lock_theta_ps(params, n, detune_ps):
    """Theta where the advancing side of c(theta) balances a slow detune, searched from late to early."""
    f_mhz = n * model_run.REF_MHZ
    for t in range(5000, -5001, -1):
        if correction(params, f_mhz, t / 10) >= detune_ps:
            return t / 10
    raise ValueError(f"c(theta) never reaches {detune_ps} ps")


def detune_ps(params, n):
    """Slow drift per reference cycle that the extra down charge gives at the static lock point."""
    band, vctrl = model_run.lock_point(params, n)
    step_v = params["pump"]["dnx_charge_fc"] * 1e-3 / (params["filter"]["c1_pf"] + params["filter"]["c2_pf"])
    before = model_run.ring_freq_mhz(params, band, vctrl)
    after = model_run.ring_freq_mhz(params, band, vctrl - step_v)
    return n * 1e6 * (1 / after - 1 / before)


def trim_grid(params, n, lsb_ps, centre_code):
    """Trim steps of lsb_ps, with the sign change of lead at centre_code under the detune."""
    params = copy.deepcopy(params)
    paths = params["paths"]
    code0 = paths["ref_to_pulse_ps"][0]
    detune = detune_ps(params, n)
    theta = lock_theta_ps(params, n, detune)

    # The injected edge falls theta + c(theta) before the pulse, and c(theta) equals the detune
    paths["ref_to_pulse_ps"] = [code0 + lsb_ps * code for code in range(model_params.CODES)]
    paths["ref_to_refd_ps"] = (code0 + lsb_ps * centre_code - theta - detune
                               + paths["p1fall_to_div_ps"] - params["pfd"]["lead_threshold_ps"])
    return params


def replica_offset(params, offset_ps):
    params = copy.deepcopy(params)
    params["paths"]["ref_to_refd_ps"] += offset_ps
    return params


def scale_bands(params, factor):
    params = copy.deepcopy(params)
    params["band"]["freq_mhz"] = [[f * factor for f in row] for row in params["band"]["freq_mhz"]]
    return params


def slow_band7_n5(params, below_v):
    """Every band scaled so that N = 5 locks on band 7 at below_v under vmid."""
    f = model_run.ring_freq_mhz(params, 7, params["vmid_v"] - below_v)
    return scale_bands(params, 500.0 / f)


def band0_share_n10(params, share):
    """Every band scaled so that band 0 at vmid runs at share of 1.0 GHz."""
    return scale_bands(params, share * 1000.0 / model_run.ring_freq_mhz(params, 0, params["vmid_v"]))


def midway_n10(params):
    """Every band scaled so that 1.0 GHz lies midway between bands 0 and 1 at vmid."""
    vmid = params["vmid_v"]
    pair = model_run.ring_freq_mhz(params, 0, vmid) + model_run.ring_freq_mhz(params, 1, vmid)
    return scale_bands(params, 2000.0 / pair)


def r8_trim(offset_ps, centre_code):
    """A replica offset that moves the trim's target from centre_code onto an end code."""
    return replica_offset(trim_grid(corner("tt"), 10, 20.0, centre_code), offset_ps)


# Case table: name, scenario of logic_tb.sv, parameter set, N for the locking range, plusargs
CASES = [
    ("lock_inj_n5_tt", "lock_inj_n5", lambda: corner("tt"), 5, {}),
    ("lock_inj_n10_tt", "lock_inj_n10", lambda: corner("tt"), 10, {}),
    ("lock_pll_n5_tt", "lock_pll_n5", lambda: corner("tt"), 5, {}),
    ("lock_pll_n10_tt", "lock_pll_n10", lambda: corner("tt"), 10, {}),
    ("lock_inj_n5_fast", "lock_inj_n5", lambda: corner("fast"), 5, {}),
    ("lock_inj_n10_fast", "lock_inj_n10", lambda: corner("fast"), 10, {}),
    ("lock_inj_n5_slow", "lock_inj_n5", lambda: corner("slow"), 5, {}),
    ("bypass", "bypass", lambda: corner("tt"), 10, {}),
    ("r8_slow_n10_band0", "lock_inj_n10", lambda: corner("slow"), 10, {"expect_band": 0}),
    ("r8_ring_too_slow", "cal_fail_slow_ring", lambda: scale_bands(corner("slow"), 0.45), 10, {}),
    ("band0_slow_by_30pct", "lock_inj_n10", lambda: band0_share_n10(corner("slow"), 0.70), 10,
     {"expect_band": 0}),
    ("band0_slow_by_45pct", "cal_fail_slow_ring", lambda: band0_share_n10(corner("slow"), 0.55), 10, {}),
    ("r8_trim_minus60", "lock_inj_n10", lambda: r8_trim(-60.0, 3.25), 10, {"expect_trim": 0}),
    ("r8_trim_plus65", "lock_inj_n10", lambda: r8_trim(65.0, 3.5), 10, {"expect_trim": 7}),
    ("r9_clk_coincident", "clk_coincident", lambda: corner("tt"), 10, {"coincident": None}),
    ("r9_clk_100ppm", "clk_100ppm", lambda: corner("tt"), 10, {"fast_clk": None}),
    ("r9_ref_stop_high", "ref_stop_high", lambda: corner("tt"), 10, {}),
    ("r9_ref_stop_low", "ref_stop_low", lambda: corner("tt"), 10, {}),
    ("r10_div_5_to_10", "div_5_to_10", lambda: corner("tt"), 10, {}),
    ("r10_div_10_to_5", "div_10_to_5", lambda: corner("tt"), 5, {}),
    ("r10_div_11", "div_11", lambda: corner("tt"), 10, {}),
    ("div_write_same", "div_same", lambda: corner("tt"), 10, {}),
    ("acquire_settle_n5_50mv", "lock_inj_n5", lambda: slow_band7_n5(corner("tt"), 0.05), 5,
     {"expect_band": 7}),
    ("ref_pause_10us", "ref_pause", lambda: corner("tt"), 10, {}),
    ("pll_after_failed_trim", "pll_after_failed_trim", lambda: replica_offset(corner("tt"), 300.0), 10, {}),
    ("pll_during_trim", "pll_during_trim", lambda: corner("tt"), 10, {}),
    ("end_band_midway", "lock_inj_n10", lambda: midway_n10(corner("slow")), 10, {}),
    ("cal_fail_trim", "cal_fail_trim", lambda: replica_offset(corner("tt"), 300.0), 10, {}),
    ("trim_n5_icp5", "trim_n5_codes", lambda: corner("tt"), 5, {}),
    ("ref_late_20us", "ref_late", lambda: corner("tt"), 10, {"late_ref": None}),
    ("ref_gap_in_trim", "ref_gap_in_trim", lambda: corner("tt"), 10, {}),
]


# One case

def run_case(case, workdir):
    name, scenario, make_params, n, plusargs = case
    folder = pathlib.Path(workdir) / name
    start = time.time()
    try:
        params = make_params()
        image = model_run.compile_model(params, folder, SOURCES)
    except (model_run.ModelError, model_params.ParamsError, ValueError) as error:
        return name, False, f"could not build: {error}", 0, time.time() - start, True

    command = ["vvp", "-n", str(image), f"+case={scenario}", "+slitx_no_out",
               f"+lock_range={lock_range_ps(params, n):.3f}"]
    command += [f"+{key}" if value is None else f"+{key}={value}" for key, value in plusargs.items()]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=RUN_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        return name, False, f"timed out after {RUN_TIMEOUT_S} s", 0, time.time() - start, True
    (folder / "run.log").write_text(result.stdout + result.stderr)
    (folder / "case.json").write_text(json.dumps({"scenario": scenario, "plusargs": plusargs}) + "\n")
    verdict, why, checks = judge(result.stdout, result.stderr, result.returncode, scenario)
    return name, verdict, why, checks, time.time() - start, result.returncode != 0


def judge(stdout, stderr, returncode, scenario):
    """Pass only with a clean exit, the case line, a RESULT of zero failures and assertions, and END."""
    lines = stdout.splitlines()
    if returncode != 0:
        return False, f"vvp exited with {returncode}", 0
    if f"CASE {scenario}" not in lines:
        return False, "no CASE line", 0
    if "END" not in lines:
        return False, "no END line", 0
    problems = [line for line in lines + stderr.splitlines()
                if line.startswith(("CHECK FAIL", "ASSERTION", "ERROR", "FATAL", "WARNING"))]
    results = [line for line in lines if line.startswith("RESULT ")]
    if len(results) != 1:
        return False, problems[0] if problems else "no RESULT line", 0
    try:
        figures = dict(item.split("=") for item in results[0].split()[1:])
        checks, failures = int(figures["checks"]), int(figures["failures"])
        assertions = int(figures["assertions"])
    except (KeyError, ValueError):
        return False, f"unparsed line: {results[0]}", 0
    passes = sum(1 for line in lines if line.startswith("CHECK PASS "))
    if problems or failures or assertions or checks == 0 or passes != checks:
        why = problems[0] if problems else f"{failures} failed checks, {assertions} assertions"
        return False, why, checks
    return True, "", checks


def main():
    workdir = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")) / "logic"
    workers = max(1, int(os.environ.get("SLITX_WORKERS", "1")))
    failures = 0
    crashed = False
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        for name, verdict, why, checks, seconds, crash in pool.map(lambda c: run_case(c, workdir), CASES):
            crashed |= crash
            if verdict:
                print(f"case {name}: pass ({checks} checks, {seconds:.1f} s)", flush=True)
            else:
                failures += 1
                print(f"case {name}: FAIL, {why} ({seconds:.1f} s)", flush=True)

    print(f"failures = {failures}")
    print(f"cases = {len(CASES)}")
    print(f"cpu_min = {simrun.cpu_minutes():.2f}")
    return 1 if crashed else 0


if __name__ == "__main__":
    sys.exit(main())
