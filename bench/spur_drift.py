"""Spur against drift"""

import json
import math
import os
import pathlib
import subprocess
import sys
import threading
import time

import numpy as np

import pll
import simrun

SPUR_LIMIT_DBC = -35.0
MARGIN_DB = 2.0
CODES = range(8)
NEIGHBOUR_CYCLES = 1500
NEIGHBOUR_TAIL = 100
SKEW_TAIL = 20
# A neighbour code counts as clearly different when its drift moves by this much and keeps this
# much, because a sawtooth under a picosecond is buried in the ripple part of the spur
DRIFT_STEP_PS = 2.0
DRIFT_LEAST_PS = 1.0
SIMULATOR_SLOTS = 3
SLOT_POLL = 1.0
WORKERS = 3


class SpurDriftError(RuntimeError):
    pass


def log(text):
    print(text, flush=True)


# Spur against drift

def _finite(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise SpurDriftError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise SpurDriftError(f"{name} is not finite: {value!r}")
    return number


def sawtooth_dbc(freq_hz, drift_ps):
    """Reference spur of the sawtooth phase alone, 20 log10(f delta), in dBc."""
    freq = _finite(freq_hz, "frequency")
    drift = abs(_finite(drift_ps, "drift"))
    if freq <= 0:
        raise SpurDriftError(f"frequency must be positive, got {freq}")
    if drift == 0:
        raise SpurDriftError("a drift of zero has no sawtooth spur")
    return 20 * math.log10(freq * drift * 1e-12)


def excess_db(spur_dbc, freq_hz, drift_ps):
    """How far a measured spur lies above the pure sawtooth of its drift."""
    return _finite(spur_dbc, "spur") - sawtooth_dbc(freq_hz, drift_ps)


def drift_budget(points, freq_hz, limit_dbc=SPUR_LIMIT_DBC, margin_db=MARGIN_DB):
    """Largest drift per cycle whose spur stays under the limit less the margin.

    points holds (drift_ps, spur_dbc) pairs measured at one frequency. The spur is taken as the
    sawtooth plus the larger of the measured excesses, so the budget holds for either point.
    """
    if points is None or len(points) < 2:
        raise SpurDriftError("the budget needs at least two measured points")
    excesses = [excess_db(spur, freq_hz, drift) for drift, spur in points]
    worst = int(np.argmax(excesses))
    allowed = _finite(limit_dbc, "limit") - _finite(margin_db, "margin") - excesses[worst]
    budget_ps = 10 ** (allowed / 20) / _finite(freq_hz, "frequency") * 1e12
    return {"excess_db": excesses, "worst": worst, "worst_excess_db": excesses[worst], "budget_ps": budget_ps}


def line_fit(points, freq_hz):
    """Spur amplitude as a straight line in f delta through the measured points.

    The sawtooth and the ripple add as amplitudes, so the carrier-relative spur is gain f delta plus
    a floor; a gain of 1 and no floor is the pure sawtooth.
    """
    if points is None or len(points) < 2:
        raise SpurDriftError("the fit needs at least two measured points")
    freq = _finite(freq_hz, "frequency")
    if freq <= 0:
        raise SpurDriftError(f"frequency must be positive, got {freq}")
    drifts = np.array([abs(_finite(drift, "drift")) for drift, _ in points])
    amplitudes = np.array([10 ** (_finite(spur, "spur") / 20) for _, spur in points])
    if np.ptp(drifts) < 1e-3:
        raise SpurDriftError("the points need different drifts")
    gain, floor = np.polyfit(freq * drifts * 1e-12, amplitudes, 1)
    if gain <= 0:
        raise SpurDriftError(f"the spur does not grow with the drift (gain {gain:.3g})")
    return {"gain": float(gain), "floor": float(floor)}


def line_spur_dbc(fit, freq_hz, drift_ps):
    """Spur of the fitted line at a frequency and drift, in dBc."""
    amplitude = fit["gain"] * _finite(freq_hz, "frequency") * abs(_finite(drift_ps, "drift")) * 1e-12 + fit["floor"]
    if amplitude <= 0:
        raise SpurDriftError(f"the fit gives no spur at {drift_ps} ps")
    return 20 * math.log10(amplitude)


def line_budget(fit, freq_hz, limit_dbc=SPUR_LIMIT_DBC, margin_db=MARGIN_DB):
    """Largest drift whose fitted spur stays under the limit less the margin, in ps."""
    allowed = 10 ** ((_finite(limit_dbc, "limit") - _finite(margin_db, "margin")) / 20) - fit["floor"]
    if allowed <= 0:
        raise SpurDriftError("the fitted floor alone exceeds the limit less the margin")
    return allowed / fit["gain"] / _finite(freq_hz, "frequency") * 1e12


def lsb_drift(drift_ps, strength, lsb_ps):
    """Largest drift when theta lands one trim step from the model's lock point.

    The step moves the correction by at most the steepest slope of c(theta) times the step.
    """
    strength = _finite(strength, "injection strength")
    lsb_ps = _finite(lsb_ps, "trim step")
    if strength < 0 or lsb_ps < 0:
        raise SpurDriftError("the injection strength and the trim step must not be negative")
    return abs(_finite(drift_ps, "drift")) + strength * lsb_ps


def largest_step(ref_to_pulse_ps):
    """Largest step between neighbouring trim codes of the pulse delay, in ps."""
    values = np.asarray([_finite(value, "pulse delay") for value in (ref_to_pulse_ps or [])])
    if values.size != len(CODES):
        raise SpurDriftError(f"the pulse delay needs {len(CODES)} codes, got {values.size}")
    return float(np.max(np.abs(np.diff(values))))


def pick_neighbour(base, candidates):
    """Neighbour code to measure beside the base code, and why.

    base and each candidate hold trim, theta_ps and drift_ps. A later theta moves toward the dead
    zone, so that neighbour is taken when its drift is clearly different, and the other one if not.
    """
    base_drift = _finite(base["drift_ps"], "base drift")
    base_theta = _finite(base["theta_ps"], "base theta")
    usable = [c for c in candidates if int(c["trim"]) in CODES and abs(int(c["trim"]) - int(base["trim"])) == 1]
    if not usable:
        raise SpurDriftError(f"no neighbour of code {base['trim']} lies inside {CODES.start} to {CODES.stop - 1}")
    for candidate in sorted(usable, key=lambda c: _finite(c["theta_ps"], "theta"), reverse=True):
        drift = _finite(candidate["drift_ps"], "neighbour drift")
        if abs(drift - base_drift) >= DRIFT_STEP_PS and abs(drift) >= DRIFT_LEAST_PS:
            side = "toward" if _finite(candidate["theta_ps"], "theta") > base_theta else "away from"
            return int(candidate["trim"]), (f"code {candidate['trim']} moves theta {side} the dead zone and its "
                                            f"drift is {drift:+.2f} ps against {base_drift:+.2f} ps")
    raise SpurDriftError(f"no neighbour of code {base['trim']} moves the drift by {DRIFT_STEP_PS:g} ps "
                         f"and keeps {DRIFT_LEAST_PS:g} ps")


# Model state at a neighbouring code

def settled_cycles(rows, tail=NEIGHBOUR_TAIL, skew_tail=SKEW_TAIL):
    """State at the end of a core model run, from its per-cycle rows, and whether it settled.

    Each row holds time, skew, theta, correction, div, vctrl and C1. Settled means the mean
    correction of the last tail cycles lies within 2 % (at least 0.05 ps) of the tail before.
    """
    table = np.asarray(rows, dtype=float)
    if table.ndim != 2 or table.shape[1] < 7 or table.shape[0] < 2 * tail:
        raise SpurDriftError(f"the model run gave {table.shape} values, need {2 * tail} cycles of 7")
    if not np.all(np.isfinite(table)):
        raise SpurDriftError("the model run holds values that are not finite")
    last = float(np.mean(table[-tail:, 3]))
    before = float(np.mean(table[-2 * tail:-tail, 3]))
    return {
        "vctrl_v": float(table[-1, 5]),
        "vc1_v": float(table[-1, 6]),
        "skew_ps": float(np.mean(table[-skew_tail:, 1])),
        "model_theta_ps": float(np.mean(table[-skew_tail:, 2])),
        "drift_ps": last,
        "settled": abs(last - before) <= max(0.02 * abs(last), 0.05),
        "drift_before_ps": before,
    }


def neighbour_state(model, params, state, trim, workdir):
    """The model's settled state with the trim moved to another code from the base lock."""
    start = dict(state, trim=int(trim))
    folder = pathlib.Path(workdir) / f"model_code{trim}"
    # Run the core model on from the base lock; step() would return the skew alone
    rows = model.core_run(params, folder, "neighbour", start, 0.0, NEIGHBOUR_CYCLES, 1, True)
    final = settled_cycles(rows)
    if not final["settled"]:
        raise SpurDriftError(f"the model at code {trim} still moves: {final['drift_before_ps']:+.3f} then "
                             f"{final['drift_ps']:+.3f} ps")
    moved = dict(start)
    moved.update({key: final[key] for key in ("vctrl_v", "vc1_v", "skew_ps", "drift_ps")})
    moved["theta_ps"] = final["model_theta_ps"]
    return moved


# Simulator slots shared by the chains

def gate_simulator(folder, count=SIMULATOR_SLOTS):
    """Make every ngspice run of this process wait for one of the shared slots.

    The settling run and the free-running start overlap in each chain, so two chains side by side
    would run four simulators at once without it.
    """
    run = simrun.ngspice

    def gated(deck_name, run_folder, timeout=None):
        with simrun.slot(folder, count, SLOT_POLL):
            return run(deck_name, run_folder, timeout)

    simrun.ngspice = gated


# One chain: settling run, then the transistor run from its end

def chain(params_path, state_path, result_path):
    params_module = pll.load_module("slitx_params", pll.MODEL_DIR / "params.py")
    params = params_module.load(params_path)
    state = json.loads(pathlib.Path(state_path).read_text())
    corner = simrun.corner()
    log(f"chain at {corner}: code {state['trim']}, model theta {state['theta_ps']:.1f} ps, "
        f"drift {state['drift_ps']:+.2f} ps")

    settled = pll.divider_then_settle(params, state)
    pre, start = pll.rescale(settled["pre"], params, settled["early_state"], settled["state"])
    wave, _ = pll.transistor_run(params, start, pre)
    figures = pll.transistor_figures(wave, start)

    result = {
        "trim": int(state["trim"]),
        "model_theta_ps": float(state["theta_ps"]),
        "model_drift_ps": float(state["drift_ps"]),
        "settle_theta_ps": float(settled["state"]["theta_ps"]),
        "settle_drift_ps": float(settled["figures"]["settle_drift_ps"]),
        "settle_pct": float(settled["figures"]["settle_pct"]),
        "drift_ps": float(figures["drift_ps"]),
        "correction_min_ps": float(figures["correction_min_ps"]),
        "correction_max_ps": float(figures["correction_max_ps"]),
        "spur_dbc": float(figures["spur_dbc"]),
        "lock_ps": float(figures["lock_ps"]),
        "count_min": int(figures["count_min"]),
        "count_max": int(figures["count_max"]),
    }
    pathlib.Path(result_path).write_text(json.dumps(result, indent=1) + "\n")
    log(f"chain at {corner}: code {result['trim']} done, drift {result['drift_ps']:+.2f} ps, "
        f"spur {result['spur_dbc']:.2f} dBc")


def start_chain(base, code, params_path, state):
    """Start one code's chain in its own process and run folder, its lines tagged with the code."""
    folder = base / f"code{code}"
    folder.mkdir(parents=True, exist_ok=True)
    state_path = folder / "state.json"
    state_path.write_text(json.dumps(state, indent=1) + "\n")
    result_path = folder / "result.json"
    result_path.unlink(missing_ok=True)
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SPUR_DRIFT_SLOTS=str(base / "slots"))
    command = [sys.executable, str(pathlib.Path(__file__).resolve()), "chain", str(params_path),
               str(state_path), str(result_path)]
    process = subprocess.Popen(command, cwd=simrun.ROOT, env=env, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True)

    def relay():
        with open(folder / "chain.log", "w") as keep:
            for line in process.stdout:
                keep.write(line)
                print(f"code {code}: {line}", end="", flush=True)

    reader = threading.Thread(target=relay)
    reader.start()
    return process, reader, result_path


def finish_chain(code, process, reader, result_path):
    status = process.wait()
    reader.join()
    if status != 0:
        raise SpurDriftError(f"the chain at code {code} failed with exit {status}")
    if not result_path.is_file():
        raise SpurDriftError(f"the chain at code {code} wrote no {result_path.name}")
    return json.loads(result_path.read_text())


# Bench

def lock_point(params, state, n, fit):
    """Spur estimate at the model's lock point at N, as it lies and with one trim step more drift.

    The line's floor is held at N = 5, where the ring's gain is about half, so the ripple part is
    taken at its 1.0 GHz size.
    """
    row = pll.correction_row(params, n * pll.FREF / 1e6)
    strength, _ = pll.injection_strength(params["injection"]["theta_ps"], row)
    step = largest_step(params["paths"]["ref_to_pulse_ps"])
    worst = lsb_drift(state["drift_ps"], strength, step)
    freq = n * pll.FREF
    codes = [int(code) for code in params["pump"]["icp"]]
    if n not in codes:
        raise SpurDriftError(f"the parameter set holds no pump offset at icp {n}")
    return {
        f"n{n}_pump_offset_ps": float(params["pump"]["offset_ps"][codes.index(n)]),
        f"n{n}_trim": int(state["trim"]),
        f"n{n}_model_drift_ps": float(state["drift_ps"]),
        f"n{n}_inj_k": strength,
        f"n{n}_trim_step_ps": step,
        f"n{n}_lsb_drift_ps": worst,
        f"n{n}_spur_model_dbc": line_spur_dbc(fit, freq, state["drift_ps"]),
        f"n{n}_spur_lsb_dbc": line_spur_dbc(fit, freq, worst),
    }


def main():
    started = time.time()
    corner = simrun.corner()
    base = simrun.workdir("spur_drift")
    log(f"spur-drift bench at {corner}: N = {pll.N}, codes side by side")

    # Blocks at N = 5 and 10, and the model's lock points
    params = pll.measure_blocks(base, "model", WORKERS)
    params_path = base / "params.json"
    model = pll.load_module("slitx_model_run", pll.MODEL_DIR / "run.py")
    state, figures = pll.model_state(model, params, base)
    low = model.settle(params, 5, pll.folder_of(base, "model_settle_n5"))
    low.pop("trace", None)
    log(f"model: at N = 5 settled on band {low['band']}, trim {low['trim']}, drift {low['drift_ps']:+.2f} ps")

    # Neighbouring codes in the model
    candidates = []
    for code in (state["trim"] - 1, state["trim"] + 1):
        if code not in CODES:
            continue
        moved = neighbour_state(model, params, state, code, base)
        log(f"model: code {code} settles at theta {moved['theta_ps']:.1f} ps, drift {moved['drift_ps']:+.2f} ps")
        candidates.append(moved)
    code, reason = pick_neighbour(state, candidates)
    neighbour = next(c for c in candidates if c["trim"] == code)
    log(f"neighbour: {reason}")

    # Settling and transistor runs of both codes side by side
    runs = {}
    for each in (state, neighbour):
        runs[int(each["trim"])] = start_chain(base, int(each["trim"]), params_path, each)
    results = {}
    failures = []
    for each, handles in runs.items():
        try:
            results[each] = finish_chain(each, *handles)
        except SpurDriftError as error:
            failures.append(str(error))
    if failures:
        raise SpurDriftError("; ".join(failures))

    # Per-code figures
    freq = pll.N * pll.FREF
    points = []
    for role, each in (("base", int(state["trim"])), ("neighbour", code)):
        result = results[each]
        source = f"{corner}, code {each}"
        pll.print_figures({f"{role}_trim": result["trim"], f"{role}_model_theta_ps": result["model_theta_ps"],
                           f"{role}_model_drift_ps": result["model_drift_ps"]}, f"model at {source}")
        pll.print_figures({f"{role}_theta_ps": result["settle_theta_ps"],
                           f"{role}_settle_drift_ps": result["settle_drift_ps"],
                           f"{role}_settle_pct": result["settle_pct"]}, f"settling run at {source}")
        pll.print_figures({f"{role}_drift_ps": result["drift_ps"], f"{role}_spur_dbc": result["spur_dbc"],
                           f"{role}_lock_ps": result["lock_ps"]}, f"transistor run at {source}")
        if result["count_min"] != pll.N or result["count_max"] != pll.N:
            log(f"transistor run at code {each}: ring edges per reference cycle run from "
                f"{result['count_min']} to {result['count_max']}")
        points.append((result["drift_ps"], result["spur_dbc"]))

    # Curve and budget from the two transistor runs
    budget = drift_budget(points, freq)
    fit = line_fit(points, freq)
    curve = {"base_sawtooth_dbc": sawtooth_dbc(freq, points[0][0]),
             "neighbour_sawtooth_dbc": sawtooth_dbc(freq, points[1][0]),
             "base_excess_db": budget["excess_db"][0], "neighbour_excess_db": budget["excess_db"][1],
             "worst_excess_db": budget["worst_excess_db"], "drift_budget_ps": budget["budget_ps"]}
    pll.print_figures(curve, f"spur against drift at {corner} (transistor runs; budget from the sawtooth plus "
                             f"the worse excess, {SPUR_LIMIT_DBC:g} dBc less {MARGIN_DB:g} dB)")
    line = {"line_gain": fit["gain"], "line_floor": fit["floor"], "line_budget_ps": line_budget(fit, freq)}
    pll.print_figures(line, f"straight line in amplitude through both points at {corner}")
    if fit["floor"] > 0:
        log(f"line: the part that does not grow with the drift is {20 * math.log10(fit['floor']):.2f} dBc")

    # Lock points at N = 5 and 10 through the line
    check = {}
    for n, lock in ((5, low), (10, state)):
        check.update(lock_point(params, lock, n, fit))
    pll.print_figures(check, f"estimate at {corner} (model lock points through the line of the transistor runs)")
    for n in (5, 10):
        for key, what in (("model", "as the model locks"), ("lsb", "with one trim step more drift")):
            spur = check[f"n{n}_spur_{key}_dbc"]
            verdict = ("holds with the margin" if spur <= SPUR_LIMIT_DBC - MARGIN_DB else
                       "holds without the margin" if spur <= SPUR_LIMIT_DBC else "does not hold")
            log(f"lock point at N = {n}, {what}: {spur:.2f} dBc, {verdict} against {SPUR_LIMIT_DBC:g} dBc")
    log(f"spur-drift bench: done in {(time.time() - started) / 60:.1f} minutes wall")


if __name__ == "__main__":
    if len(sys.argv) == 5 and sys.argv[1] == "chain":
        slots = os.environ.get("SPUR_DRIFT_SLOTS")
        if not slots:
            print("chain needs SPUR_DRIFT_SLOTS", file=sys.stderr)
            sys.exit(2)
        gate_simulator(slots)
        try:
            chain(*sys.argv[2:])
        except Exception as error:
            print(f"chain failed: {error}", file=sys.stderr)
            sys.exit(1)
        sys.exit(0)
    if len(sys.argv) != 1:
        print("usage: spur_drift.py", file=sys.stderr)
        sys.exit(2)
    status = 0
    try:
        main()
    except Exception as error:
        print(f"spur-drift bench failed: {error}", file=sys.stderr)
        status = 1
    print(f"cpu_min = {simrun.cpu_minutes():.3g}")
    sys.exit(status)
