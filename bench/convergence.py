"""Step-control convergence of the loop bench's runs"""

import json
import math
import os
import pathlib
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import blocks
import pll
import simrun

# Controls from the bench's own to the finest; None keeps a deck's own step and truncation tolerance
BLOCK_CONTROLS = (("bench", None, None), ("trtol1_5ps", 1, 5e-12), ("trtol1_2p5ps", 1, 2.5e-12),
                  ("trtol1_1p25ps", 1, 1.25e-12))
RUN_CONTROLS = (("trtol1_5ps", 1, 5e-12), ("trtol1_2p5ps", 1, 2.5e-12))
SETTLE_CONTROLS = (("bench", pll.SETTLE_MAX_STEP), ("half", pll.SETTLE_MAX_STEP / 2), ("quarter", pll.SETTLE_MAX_STEP / 4))

# The settling runs take the parameter set of this block control
SETTLE_PARAMS = "trtol1_2p5ps"

# Tolerances on a halving of the step
LOCK_TOL_PS = 0.3
OFFSET_TOL_PS = 1.0
SPUR_TOL_DB = 0.5
BAND_TOL_PCT = 0.005

# Run folders of each block run kind
BLOCK_KINDS = {
    "band": r"band\d+_mv\d+",
    "injection": r"(kick\d+_m?\d+|replica\d+|free\d+)",
    "paths": r"(refpath|convpath|flop)",
}
PATH_NAMES = ("ref_to_pulse_ps", "ref_to_refd_ps", "p1fall_to_div_ps")
REFERENCE_BAND = (1, 0.95)

# Concurrent ngspice runs over every process of the study, corners included
SLOTS = 5
SLOT_POLL = 0.5
CHILD_POLL = 5.0
WORKERS = 5


class StudyError(RuntimeError):
    pass


def log(text):
    print(text, flush=True)


# Step control of a deck

TRAN = re.compile(r"^(\s*)tran\s+(\S+)\s+(\S+)(?:\s+(\S+))?(?:\s+(\S+))?\s*$", re.IGNORECASE)


def controlled(analysis, options, trtol, max_step):
    """Analysis and options of a deck under a step control: the one tran line takes max_step as its
    step and limit, and the options take trtol in place of any of their own. trtol None keeps both."""
    if trtol is None:
        return analysis, options
    if not (max_step and max_step > 0 and trtol > 0):
        raise StudyError(f"step control {trtol}, {max_step} is not positive")
    lines = analysis.splitlines()
    found = 0
    for index, line in enumerate(lines):
        if not line.strip().lower().startswith("tran"):
            continue
        match = TRAN.match(line)
        if not match:
            raise StudyError(f"cannot read the tran line '{line}'")
        indent, _, tstop, tstart, _ = match.groups()
        lines[index] = f"{indent}tran {max_step:.3g} {tstop} {tstart or 0} {max_step:.3g}"
        found += 1
    if found != 1:
        raise StudyError(f"the analysis holds {found} tran lines, not one")
    kept = [word for word in options.split() if not word.lower().startswith("trtol=")]
    return "\n".join(lines), " ".join(kept + [f"trtol={trtol:g}"])


def stop_time(analysis):
    for line in analysis.splitlines():
        match = TRAN.match(line)
        if match:
            return float(match.group(3))
    raise StudyError("the analysis holds no tran line")


def failed_at_stop(error, analysis, max_step):
    """True when a run gave up with a vanishing time step within one step of its stop time."""
    match = re.search(r"timestep too small; time = (\S+?),", str(error), re.IGNORECASE)
    return bool(match) and abs(float(match.group(1)) - stop_time(analysis)) <= max_step


def whole_stop(analysis, step):
    """The analysis with its tran line stopping at the next whole number of steps."""
    lines = []
    for line in analysis.splitlines():
        match = TRAN.match(line)
        if match:
            indent, tstep, tstop, tstart, limit = match.groups()
            stop = (math.floor(float(tstop) / step + 1e-6) + 1) * step
            line = f"{indent}tran {tstep} {stop:.10g} {tstart or 0} {limit or tstep}"
        lines.append(line)
    return "\n".join(lines)


def apply_control(trtol, max_step, retries=3):
    """Make every transient that simrun runs in this process take the step control."""
    original = simrun.run

    def run(name, circuit, analysis, vectors, options="", extra_control="", save_only=False):
        analysis, options = controlled(analysis, options, trtol, max_step)
        for attempt in range(retries + 1):
            try:
                return original(name, circuit, analysis, vectors, options=options, extra_control=extra_control,
                                save_only=save_only)
            except simrun.SimError as error:
                # A slow band run at 5 ps stopped on a step of 6e-24 s at its stop time, and again with
                # the stop 20, 40 and 60 ps later, but ran through with the stop on a whole number of
                # steps, so such a run goes again with its stop rounded up that way.
                if trtol is None or attempt == retries or not failed_at_stop(error, analysis, max_step):
                    raise
                analysis = whole_stop(analysis, max_step)
                log(f"{name}: the time step vanished at the stop time, so it runs again to {stop_time(analysis):.6g} s")

    simrun.run = run


# Shared limit on ngspice runs

HELD = threading.local()


def slot_folder():
    return pathlib.Path(os.environ.get("CONVERGENCE_SLOTS") or simrun.ROOT / "build" / "convergence_slots")


def limited(function):
    """function run while holding a slot; a call from inside another one reuses its slot."""
    def call(*args, **kwargs):
        if getattr(HELD, "slot", False):
            return function(*args, **kwargs)
        with simrun.slot(slot_folder(), SLOTS, SLOT_POLL):
            HELD.slot = True
            try:
                return function(*args, **kwargs)
            finally:
                HELD.slot = False
    return call


def limit_ngspice():
    # Wrap run as well as ngspice, so the wait for a slot stays out of each run's wall_s.txt
    simrun.ngspice = limited(simrun.ngspice)
    simrun.run = limited(simrun.run)


# Comparisons

def largest_change(first, second, relative=False):
    """Largest change from first to second, signed, and where it lies; in percent of first when relative."""
    a = np.asarray(first, dtype=float)
    b = np.asarray(second, dtype=float)
    if a.shape != b.shape or a.size == 0:
        raise StudyError(f"cannot compare values of shapes {a.shape} and {b.shape}")
    if not (np.all(np.isfinite(a)) and np.all(np.isfinite(b))):
        raise StudyError("a compared value is not finite")
    change = b - a
    if relative:
        if np.any(a == 0):
            raise StudyError("a relative change needs non-zero values")
        change = 100 * change / a
    index = int(np.argmax(np.abs(change)))
    return float(change.flat[index]), index


def band_change(first, second):
    """Largest change of band frequency in percent over the measured points, with its band and vctrl."""
    points = []
    for params in (first, second):
        band = params["band"]
        scaled = {(int(b), float(v)) for b, v in band.get("scaled", [])}
        points.append({(b, float(v)): float(band["freq_mhz"][b][i])
                       for b in range(len(band["freq_mhz"])) for i, v in enumerate(band["vctrl_v"])
                       if (b, float(v)) not in scaled})
    shared = sorted(set(points[0]) & set(points[1]))
    if not shared:
        raise StudyError("the two parameter sets share no measured band point")
    change, index = largest_change([points[0][p] for p in shared], [points[1][p] for p in shared], relative=True)
    return change, shared[index]


def lock_band_change(first, second, target_mhz=pll.N * pll.FREF / 1e6):
    """Largest change of band frequency in percent at the two points of the lock band that bracket the
    lock point, where the settling run's ring runs, with its band and vctrl."""
    band = first["band"]
    vctrls = [float(v) for v in band["vctrl_v"]]
    number, vctrl, _ = blocks.lock_point(vctrls, band["freq_mhz"], target_mhz, float(first["vmid_v"]))
    upper = int(np.clip(np.searchsorted(vctrls, vctrl), 1, len(vctrls) - 1))
    points = [(number, vctrls[upper - 1]), (number, vctrls[upper])]
    values = [[float(params["band"]["freq_mhz"][b][vctrls.index(v)]) for b, v in points] for params in (first, second)]
    change, index = largest_change(*values, relative=True)
    return change, points[index]


def correction_change(first, second, ring_mhz=pll.N * pll.FREF / 1e6):
    """Largest change of c(theta) in ps over the row at ring_mhz, and its theta."""
    theta = first["injection"]["theta_ps"]
    if list(theta) != list(second["injection"]["theta_ps"]):
        raise StudyError("the two parameter sets use different theta axes")
    change, index = largest_change(pll.correction_row(first, ring_mhz), pll.correction_row(second, ring_mhz))
    return change, float(theta[index])


def path_changes(first, second):
    """Largest change of each path delay in ps, and of their sum as it enters theta at the worst code."""
    a, b = first["paths"], second["paths"]
    changes = {name: largest_change(np.atleast_1d(a[name]), np.atleast_1d(b[name]))[0] for name in PATH_NAMES}
    sums = [np.asarray(p["ref_to_pulse_ps"], dtype=float) - float(p["ref_to_refd_ps"]) + float(p["p1fall_to_div_ps"])
            for p in (a, b)]
    changes["theta_ps"] = largest_change(*sums)[0]
    return changes


def figure_changes(first, second, names):
    """Signed change of each named figure from first to second."""
    changes = {}
    for name in names:
        if name not in first or name not in second:
            raise StudyError(f"no {name} to compare")
        values = float(first[name]), float(second[name])
        if not all(math.isfinite(value) for value in values):
            raise StudyError(f"{name} is not finite")
        changes[name] = values[1] - values[0]
    return changes


def adopt(controls, changes, tolerances):
    """Cheapest control whose change to the next finer one lies within every tolerance, or None.

    controls run from the cheapest to the finest, and changes[i] holds the changes from control i to
    control i + 1; a name missing from a change fails.
    """
    if len(changes) != len(controls) - 1:
        raise StudyError(f"{len(changes)} changes for {len(controls)} controls")
    for control, change in zip(controls, changes):
        missing = [name for name in tolerances if name not in change]
        if missing:
            raise StudyError(f"no change of {', '.join(missing)} after {control}")
        if all(abs(change[name]) <= tolerances[name] for name in tolerances):
            return control
    return None


def kind_seconds(folder, patterns=BLOCK_KINDS):
    """Wall seconds and count of the runs of each kind under folder, from their wall_s.txt."""
    folder = pathlib.Path(folder)
    result = {}
    for kind, pattern in patterns.items():
        expression = re.compile(pattern + "$")
        runs = [path for path in sorted(folder.iterdir()) if path.is_dir() and expression.match(path.name)]
        if not runs:
            raise StudyError(f"no {kind} runs under {folder}")
        total = 0.0
        for run in runs:
            text = (run / "wall_s.txt").read_text().strip() if (run / "wall_s.txt").is_file() else ""
            try:
                total += float(text)
            except ValueError:
                raise StudyError(f"{run} has no readable wall_s.txt") from None
        result[kind] = {"seconds": total, "runs": len(runs)}
    return result


def run_seconds(folder):
    """Wall seconds of one run folder."""
    path = pathlib.Path(folder) / "wall_s.txt"
    try:
        return float(path.read_text().strip())
    except (OSError, ValueError):
        raise StudyError(f"{path} is missing or unreadable") from None


# Workers, each in a process and run folder of its own

def own_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise StudyError("a worker needs SIGNOFF_DIR")
    return pathlib.Path(folder)


def blocks_worker(control):
    names = {name: (trtol, step) for name, trtol, step in BLOCK_CONTROLS}
    trtol, step = names[control]
    apply_control(trtol, step)
    limit_ngspice()
    workdir = own_folder()
    params = pll.measure_blocks(workdir, "loop", WORKERS)
    seconds = kind_seconds(workdir)
    (workdir / "result.json").write_text(json.dumps({"params": params, "seconds": seconds}, indent=1) + "\n")


def model_worker(params_path):
    """Parameter set, run folder, model runner and the model's settled state of one worker."""
    limit_ngspice()
    params = json.loads(pathlib.Path(params_path).read_text())
    workdir = own_folder()
    model = pll.load_module("slitx_model_run", pll.MODEL_DIR / "run.py")
    state, figures = pll.model_state(model, params, workdir)
    return params, workdir, model, state, figures


def settle_worker(params_path):
    params, workdir, _, state, model_figures = model_worker(params_path)

    # Divider and driver delays as the loop bench takes them
    state["ldo"] = pll.regulator_state(params, state)
    _, delay_ps = pll.macro_divider(params, state)
    driver_ps = pll.driver_delay()

    def one(control):
        name, step = control
        result = pll.settle_run(params, state, p1fall_to_div_ps=delay_ps, driver_ps=driver_ps, name=f"settle_{name}",
                                max_step=step)
        figures = dict(result["figures"])
        figures["theta_ps"] = result["state"]["theta_ps"]
        figures["seconds"] = run_seconds(workdir / f"settle_{name}")
        return name, figures

    with ThreadPoolExecutor(max_workers=len(SETTLE_CONTROLS)) as pool:
        runs = dict(pool.map(one, SETTLE_CONTROLS))
    xs, freqs, _ = pll.band_curve(params, int(state["band"]))
    gain = pll.band_gain(xs, freqs, runs["bench"]["settle_vctrl_v"])
    k = model_figures["inj_k"]
    result = {"runs": runs, "gain_mhz_per_v": gain, "inj_k": k, "band": int(state["band"]), "trim": int(state["trim"])}
    (workdir / "result.json").write_text(json.dumps(result, indent=1) + "\n")


def transistor_worker(params_path):
    params, workdir, model, state, _ = model_worker(params_path)

    # The loop bench's own path to the transistor run's start
    settled = pll.divider_then_settle(params, state)
    pre, start = pll.rescale(settled["pre"], params, settled["early_state"], settled["state"])

    def one(control):
        name, trtol, step = control
        names = (f"lock_{name}", f"step_{name}")
        lock_wave, step_wave, plan = pll.lock_and_step_runs(params, start, pre, names=names, max_step=step,
                                                            options=f"trtol={trtol:g}")
        figures = pll.transistor_figures(lock_wave, start)
        response = pll.step_response(lock_wave, step_wave, plan)
        cycles = int(response.size)
        stepped = model.step(params, settled["state"], pll.STEP * 1e12, cycles,
                             pll.folder_of(workdir, f"model_step_{name}"))
        still = model.step(params, settled["state"], 0.0, cycles, pll.folder_of(workdir, f"model_still_{name}"))
        predicted = np.asarray(stepped, dtype=float) - np.asarray(still, dtype=float)
        figures["step_error_pct"] = pll.step_error(predicted, response, pll.STEP * 1e12)
        figures["seconds"] = max(run_seconds(workdir / folder) for folder in names)
        log(f"transistor runs ({name}): lock {figures['lock_ps']:.2f} ps, offset {figures['offset_ps']:+.2f} ps, "
            f"walk {figures['offset_walk_ps']:+.2f} ps, spur {figures['spur_dbc']:.2f} dBc, "
            f"drift {figures['drift_ps']:+.2f} ps, step error {figures['step_error_pct']:.1f} %, "
            f"{figures['seconds']:.0f} s")
        return name, figures

    with ThreadPoolExecutor(max_workers=len(RUN_CONTROLS)) as pool:
        runs = dict(pool.map(one, RUN_CONTROLS))
    result = {"runs": runs, "settle": settled["figures"], "settle_seconds": run_seconds(workdir / "settle")}
    (workdir / "result.json").write_text(json.dumps(result, indent=1) + "\n")


def report(base):
    """Summary again from the results that the workers left under base."""
    results = {}
    for folder in sorted(pathlib.Path(base).iterdir()):
        path = folder / "result.json"
        if path.is_file():
            label = folder.name.removeprefix("blocks_")
            results[label] = json.loads(path.read_text())
    summarize(base, os.environ.get("SIGNOFF_CORNER", "tt"), results, [])


WORKER_MODES = {"blocks": blocks_worker, "settle": settle_worker, "transistor": transistor_worker, "report": report}


# Study

class Child:
    """One worker process in its own run folder, with its output in worker.log there."""

    def __init__(self, base, label, *args):
        self.label = label
        self.folder = pathlib.Path(base) / label
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "result.json").unlink(missing_ok=True)
        env = dict(os.environ, SIGNOFF_DIR=str(self.folder), CONVERGENCE_SLOTS=str(slot_folder()))
        self.log = open(self.folder / "worker.log", "w")
        self.started = time.monotonic()
        self.process = subprocess.Popen([sys.executable, str(pathlib.Path(__file__).resolve()), *args],
                                        cwd=simrun.ROOT, env=env, stdout=self.log, stderr=subprocess.STDOUT)
        log(f"convergence: {label} started")

    def done(self):
        return self.process.poll() is not None

    def result(self):
        self.process.wait()
        self.log.close()
        minutes = (time.monotonic() - self.started) / 60
        if self.process.returncode != 0:
            raise StudyError(f"{self.label} failed after {minutes:.1f} minutes, see {self.folder / 'worker.log'}")
        log(f"convergence: {self.label} done in {minutes:.1f} minutes")
        return json.loads((self.folder / "result.json").read_text())


def wait_any(children):
    while not any(child.done() for child in children):
        time.sleep(CHILD_POLL)


def block_report(sets, k):
    """Changes of the block runs between successive controls, their tolerances and the adopted control.

    The band tolerance is judged at the lock band's points around the lock point, where the settling
    run's ring runs, and again over every measured point.
    """
    names = [name for name, _, _ in BLOCK_CONTROLS]
    tolerances = {"band": BAND_TOL_PCT, "band_all": BAND_TOL_PCT, "injection": k * OFFSET_TOL_PS,
                  "paths": OFFSET_TOL_PS}
    reference = []
    for name in names:
        params = sets[name]["params"]
        index = params["band"]["vctrl_v"].index(REFERENCE_BAND[1])
        reference.append(params["band"]["freq_mhz"][REFERENCE_BAND[0]][index])
    log("band {} at {:.2f} V: ".format(*REFERENCE_BAND)
        + ", ".join(f"{freq:.2f} MHz ({name})" for name, freq in zip(names, reference)))
    rows = []
    for coarse, fine in zip(names[:-1], names[1:]):
        first, second = sets[coarse]["params"], sets[fine]["params"]
        lock_pct, lock_point = lock_band_change(first, second)
        band_pct, point = band_change(first, second)
        inj_ps, theta = correction_change(first, second)
        paths = path_changes(first, second)
        rows.append({"band": lock_pct, "band_point": lock_point, "band_all": band_pct, "band_all_point": point,
                     "injection": inj_ps, "injection_theta_ps": theta, "paths": max(paths.values(), key=abs),
                     **{f"path_{key}": value for key, value in paths.items()}})
        log(f"{coarse} to {fine}: band {lock_pct:+.4f} % at the lock (band {lock_point[0]} at {lock_point[1]:.2f} V), "
            f"{band_pct:+.4f} % over every point (band {point[0]} at {point[1]:.2f} V), "
            f"c(theta) {inj_ps:+.3f} ps at {theta:.0f} ps, paths "
            + ", ".join(f"{key} {value:+.2f}" for key, value in paths.items()) + " ps")
    adopted = {kind: adopt(names, [{kind: row[kind]} for row in rows], {kind: tolerances[kind]}) for kind in tolerances}
    return {"reference_mhz": reference, "changes": rows, "tolerances": tolerances, "adopted": adopted}


def cost_table(sets, settle, transistor):
    """Wall seconds of each run kind at each control and the ratio to the bench's own control."""
    table = {}
    for kind in BLOCK_KINDS:
        seconds = {name: sets[name]["seconds"][kind]["seconds"] for name in sets}
        table[kind] = seconds
    if settle:
        table["settle"] = {name: run["seconds"] for name, run in settle["runs"].items()}
    if transistor:
        table["transistor"] = {name: run["seconds"] for name, run in transistor["runs"].items()}
    for kind, seconds in table.items():
        base = seconds.get("bench") or seconds.get(RUN_CONTROLS[0][0])
        log(f"{kind}: " + ", ".join(f"{name} {value:.0f} s" + (f" ({value / base:.2f}x)" if base else "")
                                    for name, value in seconds.items()))
    return table


TRANSISTOR_FIGURES = ("lock_ps", "offset_ps", "offset_walk_ps", "spur_dbc", "drift_ps", "step_error_pct")
TRANSISTOR_TOLERANCES = {"lock_ps": LOCK_TOL_PS, "offset_ps": OFFSET_TOL_PS, "spur_dbc": SPUR_TOL_DB}
SETTLE_FIGURES = ("theta_ps", "settle_skew_ps", "settle_drift_ps", "settle_vctrl_v", "settle_pct")


def transistor_report(transistor):
    names = [name for name, _, _ in RUN_CONTROLS]
    runs = transistor["runs"]
    for name in names:
        log(f"transistor ({name}): " + ", ".join(f"{key} {runs[name][key]:.3f}" for key in TRANSISTOR_FIGURES))
    changes = [figure_changes(runs[a], runs[b], TRANSISTOR_FIGURES) for a, b in zip(names[:-1], names[1:])]
    for (a, b), change in zip(zip(names[:-1], names[1:]), changes):
        log(f"transistor {a} to {b}: " + ", ".join(f"{key} {value:+.3f}" for key, value in change.items()))
    return {"changes": changes, "adopted": adopt(names, changes, TRANSISTOR_TOLERANCES)}


def settle_tolerances(settle):
    """Offset tolerance carried onto the settled figures: theta and skew one for one, the drift through
    the injection strength, vctrl through the band's gain at the band tolerance."""
    fring = pll.N * pll.FREF / 1e6
    return {"theta_ps": OFFSET_TOL_PS, "settle_skew_ps": OFFSET_TOL_PS,
            "settle_drift_ps": settle["inj_k"] * OFFSET_TOL_PS,
            "settle_vctrl_v": BAND_TOL_PCT / 100 * fring / settle["gain_mhz_per_v"]}


def settle_report(settle):
    names = [name for name, _ in SETTLE_CONTROLS]
    runs = settle["runs"]
    for name in names:
        log(f"settling run ({name}): " + ", ".join(f"{key} {runs[name][key]:.5g}" for key in SETTLE_FIGURES))
    changes = [figure_changes(runs[a], runs[b], SETTLE_FIGURES) for a, b in zip(names[:-1], names[1:])]
    tolerances = settle_tolerances(settle)
    for (a, b), change in zip(zip(names[:-1], names[1:]), changes):
        log(f"settling run {a} to {b}: " + ", ".join(f"{key} {value:+.5g}" for key, value in change.items()))
    log("settling run tolerances: " + ", ".join(f"{key} {value:.3g}" for key, value in tolerances.items()))
    return {"changes": changes, "tolerances": tolerances, "adopted": adopt(names, changes, tolerances)}


def summarize(base, corner, results, failures):
    """Tables, changes and adopted controls from the workers' results; writes summary.json."""
    finest = BLOCK_CONTROLS[-1][0]
    summary = {"corner": corner}
    if all(name in results for name, _, _ in BLOCK_CONTROLS):
        k, _ = pll.injection_strength(results[finest]["params"]["injection"]["theta_ps"],
                                      pll.correction_row(results[finest]["params"], pll.N * pll.FREF / 1e6))
        log(f"injection strength k {k:.3f} at the finest control, so c(theta) is held to {k * OFFSET_TOL_PS:.3f} ps")
        summary["blocks"] = block_report({name: results[name] for name, _, _ in BLOCK_CONTROLS}, k)
    if "settle" in results:
        summary["settle"] = {**settle_report(results["settle"]), "runs": results["settle"]["runs"]}
    if "transistor" in results:
        summary["transistor"] = {**transistor_report(results["transistor"]), "runs": results["transistor"]["runs"],
                                 "settle": results["transistor"]["settle"]}
    if all(name in results for name, _, _ in BLOCK_CONTROLS):
        summary["seconds"] = cost_table({name: results[name] for name, _, _ in BLOCK_CONTROLS},
                                        results.get("settle"), results.get("transistor"))
    for kind, report in (("band", summary.get("blocks")), ("band_all", summary.get("blocks")),
                         ("injection", summary.get("blocks")),
                         ("paths", summary.get("blocks")), ("settle", summary.get("settle")),
                         ("transistor", summary.get("transistor"))):
        if report is None:
            continue
        adopted = report["adopted"][kind] if kind in ("band", "band_all", "injection", "paths") else report["adopted"]
        log(f"adopt for {kind} runs: {adopted or 'no control confirmed by halving'}")
    summary["failures"] = failures
    (pathlib.Path(base) / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
    return summary


def study():
    started = time.monotonic()
    corner = simrun.corner()
    base = simrun.workdir("convergence")
    log(f"convergence study at {corner}: N = {pll.N}, at most {SLOTS} ngspice runs at once (slots in {slot_folder()})")

    # Block runs at every control, then the transistor runs from the bench's parameter set and the settling run
    # from SETTLE_PARAMS
    pending = {name: Child(base, f"blocks_{name}", "blocks", name) for name, _, _ in BLOCK_CONTROLS}
    results, failures = {}, []
    later = {}
    while pending or later:
        wait_any(list(pending.values()) + list(later.values()))
        for name, child in list(pending.items()):
            if not child.done():
                continue
            del pending[name]
            try:
                results[name] = child.result()
            except StudyError as error:
                failures.append(str(error))
                continue
            path = child.folder / "params.json"
            if name == "bench":
                later["transistor"] = Child(base, "transistor", "transistor", str(path))
            if name == SETTLE_PARAMS:
                later["settle"] = Child(base, "settle", "settle", str(path))
        for name, child in list(later.items()):
            if child.done():
                del later[name]
                try:
                    results[name] = child.result()
                except StudyError as error:
                    failures.append(str(error))

    summary = summarize(base, corner, results, failures)
    log(f"convergence study at {corner}: done in {(time.monotonic() - started) / 60:.1f} minutes wall, "
        f"summary in {base / 'summary.json'}")
    for failure in failures:
        log(f"convergence: {failure}")
    if failures:
        raise StudyError(f"{len(failures)} of the study's workers failed")


if __name__ == "__main__":
    status = 0
    try:
        if len(sys.argv) == 1:
            study()
        elif len(sys.argv) == 3 and sys.argv[1] in WORKER_MODES:
            WORKER_MODES[sys.argv[1]](sys.argv[2])
        else:
            print("usage: convergence.py [blocks CONTROL | settle PARAMS | transistor PARAMS | report FOLDER]", file=sys.stderr)
            status = 2
    except Exception as error:
        print(f"convergence failed: {error}", file=sys.stderr)
        status = 1
    if len(sys.argv) == 1:
        print(f"cpu_min = {simrun.cpu_minutes():.3g}")
    sys.exit(status)
