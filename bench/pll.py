"""Model and loop benches"""

import importlib.util
import json
import math
import os
import pathlib
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import core
import measure
import simrun

N = 10
FREF = core.FREF
TREF = core.TREF
EDGE = core.EDGE
# Loop bench: more block workers, because its serial runs that follow set CI's wall time
DEFAULT_WORKERS = {"model": 3, "loop": 6}
WORKERS = int(os.environ.get("SLITX_WORKERS", "0"))
MODEL_DIR = simrun.ROOT / "model"

# Settling run: behavioural ring and divider, every other block in transistors
# It ends at 2.0 us because C1 then lies within 0.01 mV of where a 2.4 us run leaves it at every
# corner, while the drift windows wander by about 0.1 ps from cycle noise alone.
SETTLE_ERROR = 50e-12
SETTLE_TSTOP = 2.0e-6
SETTLE_FIRST_EDGE = 40e-9
SETTLE_WINDOWS = 3
SETTLE_WINDOW = 0.35e-6
SETTLE_LIMIT_PCT = 2.0
DRIFT_FLOOR = 0.5e-12
SETTLE_MAX_STEP = 1e-9
# The transistor run's free-running start runs from the settling run's state this long before its
# end, while the settling run finishes: C1 then lies within 0.01 mV of its final value, and the
# start takes about as long as the settling run's last 0.25 us.
SETTLE_EARLY = 0.25e-6
EARLY_POLL = 2.0

# Transistor runs: the whole macro started in lock, a lock run and a step run side by side
PRE_TSTOP = 50e-9
CONVERTER_TSTOP = 9e-9

# The converters' coupling nodes settle with a time constant of about 40 ns, so the divider's delay
# and the nodes' final means are extrapolated from three 20 ns windows at the end of a 120 ns start,
# and the nodes' error at the start from a window just after it.
DIVIDER_TSTOP = 120e-9
SETTLING_WINDOW = 20e-9
START_WINDOW = (5e-9, 15e-9)

# The injection-locked start reads its last cycles, after the ring has pulled in to the pulses
INJECTED_TSTOP = 80e-9
INJECTED_REF_EDGE = 5e-9
INJECTED_CYCLES = 3
PRE_RELEASE = 2.3e-9
PRE_REF_EDGE = 22e-9
START_AFTER = 3.5e-9
PUMP_LEAD = 1
# The lock run's first 12 or so cycles hold the start of the regulators and converters from their
# presets, so it runs 35 cycles and reads the last 20; the step run stops 20 cycles after its step.
LOCK_CYCLES = 35
STEP_RESPONSE = 20
STEP_CYCLE = 3
STEP = 30e-12
TAIL = 20
WALK_LIMIT_PS = 1.0

# Step control of every whole-macro run: trap, truncation tolerance 1 and a 5 ps limit, which
# halving moves by 0.13 to 0.21 ps in lock_ps and under 0.8 ps in offset (make convergence)
RUN_MAX_STEP = 5e-12
RUN_OPTIONS = "trtol=1"

# Width of the injection window's edge, in shares of vdd, and of the behavioural divider's edges,
# in divider cycles (0.0045 gives 10 to 90 % in 100 ps at 100 MHz)
WINDOW_WIDTH = 0.05
DIV_EDGE = 0.0045


class BenchError(RuntimeError):
    pass


def log(text):
    print(text, flush=True)


def load_module(name, path):
    """Import a project module by path; a missing module fails the bench."""
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    sys.path.insert(0, str(path.parent))
    spec.loader.exec_module(module)
    return module


# Parameter set helpers

def band_curve(params, band):
    """vctrl points, frequency in MHz and ring current in mA of one band."""
    xs = [float(v) for v in params["band"]["vctrl_v"]]
    return xs, [float(f) for f in params["band"]["freq_mhz"][band]], [float(i) for i in params["band"]["ring_ma"][band]]


def correction_row(params, ring_mhz):
    """c(theta) in ps at one ring frequency, interpolated between the measured rows and held at the ends."""
    rows = np.asarray(params["injection"]["correction_ps"], dtype=float)
    freqs = np.asarray(params["injection"]["ring_mhz"], dtype=float)
    if rows.ndim != 2 or rows.shape[0] != freqs.size:
        raise BenchError("injection.correction_ps does not match injection.ring_mhz")
    if not np.all(np.isfinite(rows)):
        raise BenchError("injection.correction_ps holds values that are not finite")
    return np.array([np.interp(ring_mhz, freqs, rows[:, column]) for column in range(rows.shape[1])])


def injection_strength(theta_ps, correction_ps):
    """Largest slope of c(theta) on its advancing side and the theta where it lies.

    The advancing side runs from the largest correction to the first theta where the correction
    has fallen to zero; past it the pulse meets the rising edge and delays the ring. A later pulse
    advances the ring less, so the slope there is negative, and k, the share of a timing error that
    one pulse removes, is its magnitude.
    """
    theta = np.asarray(theta_ps, dtype=float)
    values = np.asarray(correction_ps, dtype=float)
    if theta.ndim != 1 or theta.shape != values.shape or theta.size < 2:
        raise BenchError("theta and correction must be lists of equal length, at least two")
    if not (np.all(np.isfinite(theta)) and np.all(np.isfinite(values))):
        raise BenchError("theta or correction is not finite")
    if np.any(np.diff(theta) <= 0):
        raise BenchError("theta must rise")
    peak = int(np.argmax(values))
    if values[peak] <= 0:
        raise BenchError("c(theta) never advances the ring")
    zero = np.nonzero(values[peak:] <= 0)[0]
    end = peak + int(zero[0]) if zero.size else theta.size - 1
    if end == peak:
        raise BenchError("c(theta) has no advancing side after its largest correction")
    slopes = np.diff(values[peak:end + 1]) / np.diff(theta[peak:end + 1])
    index = int(np.argmin(slopes))
    if slopes[index] >= 0:
        raise BenchError("c(theta) never falls on its advancing side")
    return float(-slopes[index]), float(0.5 * (theta[peak + index] + theta[peak + index + 1]))


def lock_theta(params, state, p1fall_to_div_ps=None):
    """Pulse timing against the retimed fall of p1 for a trim code and a divider skew, in ps."""
    paths = params["paths"]
    delay = float(paths["p1fall_to_div_ps"]) if p1fall_to_div_ps is None else float(p1fall_to_div_ps)
    return (float(paths["ref_to_pulse_ps"][int(state["trim"])]) - float(paths["ref_to_refd_ps"])
            - float(state["skew_ps"]) + delay)


# Model

def folder_of(workdir, name):
    folder = workdir / name
    folder.mkdir(parents=True, exist_ok=True)
    return str(folder)


def model_state(model, params, workdir, required=True):
    """Settled state of the model at N = 10 with injection on, its presets and the injection strength.

    Where the model does not lock and the state is not required, the state is None and only the
    figures that the parameter set alone gives come back; the model bench then still prints its
    other figures, and its N = 10 lock row reads as not measured.
    """
    row = correction_row(params, N * FREF / 1e6)
    k, theta_k = injection_strength(params["injection"]["theta_ps"], row)
    figures = {
        "inj_k": k,
        "inj_k_theta_ps": theta_k,
        "inj_range_ps": float(np.max(np.abs(row))),
        "hold_error_mv": load_module("slitx_hold", MODEL_DIR / "hold.py").hold_error_mv(params),
    }
    try:
        state = model.settle(params, N, folder_of(workdir, "model_settle"))
    except model.NoLock as error:
        if required:
            raise
        log(f"model: {error}; the settled state's figures are not printed")
        return None, figures
    state.pop("trace", None)
    for key in ("band", "trim", "vctrl_v", "vc1_v", "skew_ps", "drift_ps"):
        if key not in state:
            raise BenchError(f"the model's settled state has no {key}")
    figures.update({
        "preset_band": int(state["band"]),
        "preset_trim": int(state["trim"]),
        "preset_vctrl_v": float(state["vctrl_v"]),
        "model_drift_ps": float(state["drift_ps"]),
        "align_theta_ps": lock_theta(params, state),
    })
    log(f"model: settled on band {state['band']}, trim {state['trim']}, vctrl {state['vctrl_v']:.4f} V, "
        f"theta {figures['align_theta_ps']:.1f} ps, drift {state['drift_ps']:.2f} ps, "
        f"injection k {k:.3f} at {theta_k:.0f} ps, held pump error over the trim {figures['hold_error_mv']:+.4f} mV")
    return state, figures


def lock_figures(model, params, workdir, n):
    # Leave the figure out when the model ends without lock, so its row reads as not measured
    try:
        lock = float(model.lock_time_us(params, n, folder_of(workdir, f"model_lock_n{n}")))
    except model.NoLock as error:
        log(f"model: {error}; lock_time_n{n}_us is not printed")
        return {}
    log(f"model: lock from enable at N = {n} in {lock:.3f} us")
    return {f"lock_time_n{n}_us": lock}


def response_figures(model, params, workdir, n):
    bandwidth, peaking = model.response(params, n, folder_of(workdir, f"model_response_n{n}"))
    log(f"model: PLL-only response at N = {n}: {bandwidth:.3f} MHz, {peaking:.3f} dB peaking")
    return {f"bw_n{n}_mhz": float(bandwidth), f"peaking_n{n}_db": float(peaking)}


def noise_figures(params, workdir, workers):
    noise = load_module("slitx_noise", MODEL_DIR / "noise.py")
    budget = noise.budget(params, workers, folder_of(workdir, "noise"))
    figures = {}
    for key in ("jitter_inj_ps", "jitter_pll_ps", "jitter_gain_db"):
        if key not in budget:
            raise BenchError(f"the noise budget gives no {key}")
        figures[key] = float(budget[key])
    log(f"model: jitter estimate {figures['jitter_inj_ps']:.3f} ps rms with injection, "
        f"{figures['jitter_pll_ps']:.3f} ps PLL-only (estimates from .noise and the impulse sensitivity, "
        "not simulated jitter)")
    return figures


def model_jobs(model, params, workdir, corner, workers):
    """Model runs of the model bench's rows, and at tt the noise budget, as jobs for a pool."""
    jobs = []
    for n in (5, 10):
        jobs.append(lambda n=n: lock_figures(model, params, workdir, n))
        jobs.append(lambda n=n: response_figures(model, params, workdir, n))
    if corner == "tt":
        jobs.append(lambda: noise_figures(params, workdir, workers))
    return jobs


# Settling run

def pwl_pairs(xs, ys):
    return ", ".join(f"{x:.6g}, {y:.6g}" for x, y in zip(xs, ys))


def settle_circuit(params, state, tstop, first_edge=SETTLE_FIRST_EDGE, error=SETTLE_ERROR, p1fall_to_div_ps=None,
                   driver_ps=0.0):
    """Deck body of the settling run and the placement it starts from.

    The divider's delay from the fall of p1 is the parameter set's unless the macro's own is given.
    The behavioural divider's edge leads by driver_ps, the delay of its driver, so that div reaches
    the PFD that long after the fall of p1.
    """
    band, trim = int(state["band"]), int(state["trim"])
    vctrl, vc1 = float(state["vctrl_v"]), float(state["vc1_v"])
    vdd = core.supply()
    xs, freqs, currents = band_curve(params, band)
    theta_axis = np.asarray(params["injection"]["theta_ps"], dtype=float)
    row = correction_row(params, N * FREF / 1e6)
    _, centre = injection_strength(theta_axis, row)
    ring_ps = 1e12 / (N * FREF)
    paths = params["paths"]
    delay_ps = float(paths["p1fall_to_div_ps"]) if p1fall_to_div_ps is None else float(p1fall_to_div_ps)
    delay_div = (delay_ps - driver_ps) * 1e-12

    # Place the first pulse the phase error away from the model's settled timing
    theta0 = lock_theta(params, state, delay_ps) * 1e-12 + error
    first_pulse = first_edge + float(paths["ref_to_pulse_ps"][trim]) * 1e-12
    phase = N * FREF * first_pulse
    excess = (theta0 * N * FREF - phase) % 1.0
    fall = int(round(phase + excess - theta0 * N * FREF))
    select = fall % N

    target = N * FREF / 1e6
    fring = f"({target:.6g} + v(dfring))"
    dphase = f"(({N * FREF:.6g} * (time - {delay_div:.6e}) + v(excess) - {select}) / {N})"
    body = f"""
.include {simrun.ROOT}/bench/clkdrv.spice
vsupply vdd 0 {vdd}
vlogic hi 0 {vdd}
vdriver vdrv 0 {vdd}
vref refsrc 0 {core.reference(tstop, first_edge=first_edge)}
xrefdrv vdrv 0 refsrc ref clkdrv
cw_ref ref 0 30f

* Pump on halfway through the first cycle, once the PFD has seen both edges
{core.logic_step("en_cp", first_edge + 1.5 * TREF).strip()}

* Transistor blocks of the macro
xbias vdd 0 hi ibcp ibldo ibbuf vmid slitx_bias
xinj vdd 0 vrep ref hi {core.bits(trim, 3)} pulse refd slitx_inj
xpfd vdd 0 refd div up upb dn dnb lead slitx_pfd
xcp vdd 0 up upb dn dnb 0 en_cp 0 {core.bits(N, 4)} ibcp vmid vctrl c1b slitx_cp
xlpf vctrl c1b 0 {core.bits(N, 4)} slitx_lpf
xldo vdd 0 hi ibldo vctrl vring slitx_ldo
xrepldo vdd 0 hi ibbuf vctrl vrep slitx_ldo

* Ring's injection gate as the pulse load
xinjgate 0 pulse 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
cw_inj pulse 0 3f

* Behavioural ring, fitted to band {band} at this corner
* The curve was measured against vctrl through the regulator, so the ring reads vring less the
* regulator's offset, averaged over 100 ns (5 ns while the phase is held), to count that offset once.
boffset 0 offset i = 1p * (v(vring) - v(vctrl) - v(offset)) / (100n - 95n * u({first_edge - 2e-9:.6e} - time))
coffset offset 0 1p
* Node dfring holds the detuning from N fref in MHz, small enough that the solver's relative
* tolerance on it stays far under a picosecond a cycle.
bfreq dfring 0 v = pwl(v(vring) - v(offset), {pwl_pairs(xs, [f - target for f in freqs])})
bload vring 0 i = 1e-3 * pwl(v(vring), {pwl_pairs(xs, currents)})
xringcap vring 0 sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* Excess phase in ring cycles over N fref t; p1 falls where the whole phase is an integer
* The phase is held until the reference starts, so the regulator's start-up does not move it.
bphase 0 excess i = 1p * v(dfring) * 1e6 * u(time - {first_edge - 2e-9:.6e})
cphase excess 0 1p

* Pulse timing against the last fall of p1, in ps, wrapped one ring period around the steepest part of c(theta)
* The phase is wrapped here alone, far from the fall of p1, because a wrap at the fall itself stalled the
* solver whenever a pulse arrived on that edge.
btheta theta 0 v = 1e6 / {fring} * ({N * FREF:.6g} * time + v(excess) - floor({N * FREF:.6g} * time + v(excess) - {centre - ring_ps / 2:.4f} * {fring} / 1e6))

* Each rising pulse edge moves every later ring edge earlier by c(theta)
bwindow window 0 v = 0.5 * (1 + tanh((v(pulse) - {vdd / 2:.4f}) / {WINDOW_WIDTH * vdd:.4f}))
binj 0 excess i = 1p * 1e-12 * pwl(v(theta), {pwl_pairs(theta_axis, row)}) * {fring} * 1e6 * max(ddt(v(window)), 0)

* Behavioural divider on every {N}th fall of p1, with the converter and flop delay, through a real driver
* Its edges are tanh-shaped, because corners of a B source's waveform set no time step and blur the edge timing.
bdphase dphase 0 v = {dphase} - floor({dphase} + 0.25)
bdivsrc divsrc 0 v = {vdd / 4:.4f} * (1 + tanh(v(dphase) / {DIV_EDGE:.5f})) * (1 + tanh((0.5 - v(dphase)) / {DIV_EDGE:.5f}))
xdivdrv vdrv 0 divsrc div clkdrv
cw_div div 0 30f

.ic v(vctrl)={vctrl:.6f} v(c1b)={vctrl - vc1:.6f} v(vring)={vctrl:.6f} v(offset)=0 v(excess)={excess:.6f}
"""
    return body, {"theta0_ps": theta0 * 1e12, "excess0": excess, "select": select}


SETTLE_PROBES = ["v(ref)", "v(refd)", "v(div)", "v(pulse)", "v(vctrl)", "v(vring)", "v(c1b)",
                 "v(excess)", "v(dfring)", "v(theta)", "v(xinj.vn)", "v(xinj.ca)", "v(xldo.pgate)", "v(xldo.lag)",
                 "v(vrep)", "v(xrepldo.pgate)", "v(xrepldo.lag)", "v(xinj.cr1)", "v(xinj.cr2)", "v(xinj.cr3)"]

# The replica converter's coupling node and its feedback resistor's inner nodes, whose end
# capacitances hold them for some 100 ns
REPLICA_NODES = ("xinj.ca", "xinj.cr1", "xinj.cr2", "xinj.cr3")


def cycle_means(t, v, edges):
    """Mean of v over each interval between consecutive edges, with the end points interpolated."""
    means = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inner = (t > start) & (t < stop)
        if start < t[0] or stop > t[-1] or np.count_nonzero(inner) < 1:
            raise BenchError(f"no samples between {start:.4g} and {stop:.4g} s")
        times = np.concatenate(([start], t[inner], [stop]))
        values = np.concatenate(([np.interp(start, t, v)], v[inner], [np.interp(stop, t, v)]))
        means.append(np.trapezoid(values, times) / (stop - start))
    return np.array(means)


def drift_from_frequency(freq_mhz, n=None):
    """Drift per reference cycle, N T_free - Tref, from the free-running frequency; positive when the ring is slow."""
    n = N if n is None else n
    freq = np.asarray(freq_mhz, dtype=float)
    if freq.size == 0 or not np.all(np.isfinite(freq)) or np.any(freq <= 0):
        raise BenchError("ring frequencies must be positive and finite")
    return n / (freq * 1e6) - 1.0 / FREF


def settle_check(windows, limit_pct=SETTLE_LIMIT_PCT, floor=DRIFT_FLOOR):
    """Final drift and how far the last window lies from it, in percent, from equal consecutive windows.

    Three windows settling monotonically give the final value by Aitken's extrapolation. Windows
    that wander without a trend are settled only when all of them lie within the limit of the last.
    """
    values = [float(value) for value in windows]
    if len(values) != 3 or not all(math.isfinite(value) for value in values):
        raise BenchError(f"need three finite window drifts, got {windows}")
    last = values[-1]
    try:
        final = measure.final_value(*values)
    except measure.MeasureError:
        final = float(np.mean(values))
        spread = max(abs(value - last) for value in values)
        return final, 100 * max(spread, abs(last - final)) / max(abs(final), floor)
    return final, 100 * abs(last - final) / max(abs(final), floor)


def early_analysis(tran, early_at, probes, datafile="early.dat", flag="early.ok"):
    """Control lines that halt a transient at early_at, write the waveforms so far and a flag file,
    and let the run go on to its end."""
    return "\n".join([f"stop when time > {early_at:.6g}", tran, f"wrdata {datafile} " + " ".join(probes),
                      f"shell touch {flag}", "delete all", "resume"])


def wait_early(folder, future, poll=EARLY_POLL, datafile="early.dat", flag="early.ok", probes=None):
    """Early waveforms of a run going on in future, once its flag file appears; None if the run ends first."""
    folder = pathlib.Path(folder)
    while not (folder / flag).exists():
        if future.done():
            future.result()
            return None
        time.sleep(poll)
    return simrun.read_wrdata(folder / datafile, probes or SETTLE_PROBES)


def settle_run(params, state, tstop=SETTLE_TSTOP, p1fall_to_div_ps=None, driver_ps=0.0, early_at=None, name="settle",
               max_step=SETTLE_MAX_STEP):
    """Settling run from the model's presets with a phase error; returns the final state and figures.

    With early_at, the run also writes its waveforms up to that time to early.dat and then early.ok,
    so that other work can start from the state there while the run finishes.
    """
    body, placement = settle_circuit(params, state, tstop, p1fall_to_div_ps=p1fall_to_div_ps, driver_ps=driver_ps)
    log(f"settling run: band {state['band']}, trim {state['trim']}, vctrl {state['vctrl_v']:.4f} V, "
        f"first pulse {placement['theta0_ps']:.1f} ps from the fall of p1, {tstop * 1e6:.1f} us")
    analysis = f"tran {max_step:.3g} {tstop:.6g} 0 {max_step:.3g}"
    if early_at is not None:
        analysis = early_analysis(analysis, early_at, SETTLE_PROBES)
    # Tighten the truncation error control: the default lets the replica's and the pump's edges
    # wander by 10 to 20 ps from cycle to cycle, which is larger than the drift that is measured.
    wave = simrun.run(name, body, analysis, SETTLE_PROBES, options="rshunt=1e12 trtol=1")
    result = settle_figures(wave, params, state, tstop)
    result["placement"] = placement
    return result


def regulator_state(params, state):
    """Regulator nodes under the ring's mean current at the state's vctrl, from an operating point."""
    xs, _, currents = band_curve(params, int(state["band"]))
    vctrl = float(state["vctrl_v"])
    body = f"""
vsupply vdd 0 {core.supply()}
vlogic hi 0 {core.supply()}
vcontrol vctrl 0 {vctrl:.6f}
xbias vdd 0 hi ibcp ibldo ibbuf vmid slitx_bias
xldo vdd 0 hi ibldo vctrl vring slitx_ldo
bload vring 0 i = 1e-3 * pwl(v(vring), {pwl_pairs(xs, currents)})
xringcap vring 0 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xibcp ibcp ibcp 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xibbuf ibbuf ibbuf 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
"""
    probes = ["v(xldo.pgate)", "v(xldo.lag)", "v(vring)"]
    wave = simrun.run("regulator", body, "tran 10p 100p", probes)
    values = {probe[2:-1]: float(wave[probe][0]) for probe in probes}
    log(f"regulator: vring {values['vring']:.5f} V at vctrl {vctrl:.5f} V under the ring's mean current")
    return values


def driver_delay():
    """Delay in ps from the behavioural divider's edge to div at the PFD, through its driver and load."""
    vdd = core.supply()
    body = f"""
.include {simrun.ROOT}/bench/clkdrv.spice
vsupply vdd 0 {vdd}
vdriver vdrv 0 {vdd}
bdphase dphase 0 v = {FREF:.6g} * time - floor({FREF:.6g} * time + 0.25)
bdivsrc divsrc 0 v = {vdd / 4:.4f} * (1 + tanh(v(dphase) / {DIV_EDGE:.5f})) * (1 + tanh((0.5 - v(dphase)) / {DIV_EDGE:.5f}))
xdivdrv vdrv 0 divsrc div clkdrv
cw_div div 0 30f
xpfd vdd 0 0 div up upb dn dnb lead slitx_pfd
"""
    wave = simrun.run("driver", body, "tran 5p 25n 0 5p", ["v(div)", "v(divsrc)"], options=RUN_OPTIONS)
    source = measure.crossings(wave["time"], wave["v(divsrc)"], vdd / 2, "rise")
    pin = measure.crossings(wave["time"], wave["v(div)"], vdd / 2, "rise")
    if source.size < 2 or pin.size < 2:
        raise BenchError("the divider driver's run shows fewer than two edges")
    delay = float(pin[-1] - source[-1]) * 1e12
    log(f"settling run: the behavioural divider's driver delays div by {delay:.1f} ps")
    return delay


def macro_divider(params, state):
    """The macro's divider delay from an injected fall, once its converters have settled, and the
    long free-running start that found it.

    A short first start finds the converters' coupling offsets, and a long second one with them
    preset reads the divider's delay and the converters' presets as they are once settled, beside
    an injection-locked start that reads how much sooner an injected fall gets through.
    """
    first = converter_run(state)
    with ThreadPoolExecutor(max_workers=2) as pool:
        long_start = pool.submit(divider_run, state, first["converter_ic"])
        shift = pool.submit(injected_run, state, first["converter_ic"])
        second, shift = long_start.result(), shift.result()
    delay_ps = (second["p1fall_to_div"] + shift) * 1e12
    log(f"transistor run: the macro's div follows an injected fall of p1 by {delay_ps:.1f} ps once the converters "
        f"have settled ({second['p1fall_to_div'] * 1e12:.1f} ps for a free-running fall), the parameter set says "
        f"{float(params['paths']['p1fall_to_div_ps']):.1f} ps")
    return second, delay_ps


def divider_then_settle(params, state):
    """The macro's own divider delay, then the settling run with it."""
    state = dict(state)
    state["ldo"] = regulator_state(params, state)
    second, delay_ps = macro_divider(params, state)
    driver_ps = driver_delay()

    # The transistor run's free-running start runs from the state SETTLE_EARLY before the end, while
    # the settling run finishes
    early_at = SETTLE_TSTOP - SETTLE_EARLY
    folder = simrun.workdir("settle")
    for name in ("early.dat", "early.ok"):
        (folder / name).unlink(missing_ok=True)
    with ThreadPoolExecutor(max_workers=1) as pool:
        future = pool.submit(settle_run, params, state, p1fall_to_div_ps=delay_ps, driver_ps=driver_ps,
                             early_at=early_at)
        early_wave = wait_early(folder, future)
        if early_wave is None:
            raise BenchError("the settling run ended without writing its early waveforms")
        if early_wave["time"][-1] < early_at:
            raise BenchError(f"the settling run's early waveforms end at {early_wave['time'][-1]:.4g} s, "
                             f"before {early_at:.4g} s")
        # The settling run's lines that follow read its waveforms up to early_at, not its end
        log(f"transistor run: free-running start from the settling run's state at {early_at * 1e6:.2f} us")
        early = settle_figures(early_wave, params, state, early_at)["state"]
        pre = quiet_start(early, second)
        pre["p1fall_to_div"] = delay_ps * 1e-12
        settled = future.result()
    settled["early_state"] = early
    settled["pre"] = pre
    settled["p1fall_to_div_ps"] = delay_ps
    settled["converter_ic"] = second["converter_ic"]
    return settled


def low_phase(t, values, rise, ref_falls, guard=0.3e-9, spacing=0.25e-9):
    """A node's course over the low phase of the reference ahead of a rise, as times before the rise
    and values, from the rise back to guard after the fall.

    The replica converter's coupling node moves only through its feedback resistor while the
    reference is low, so a run whose reference stays low until its first edge can start the node
    where this course puts it.
    """
    earlier = np.asarray(ref_falls, dtype=float)
    earlier = earlier[earlier < rise]
    if earlier.size == 0:
        raise BenchError("no reference fall precedes the last rise")
    length = rise - earlier[-1] - guard
    if length < 4 * spacing:
        raise BenchError("the low phase ahead of the last reference rise is too short")
    before = np.arange(0.0, length, spacing)
    return [float(value) for value in before], [float(np.interp(rise - lead, t, values)) for lead in before]


def replica_preset(before, values, lead):
    """Value of a replica converter node lead seconds before the first reference rise, on the
    settled low-phase course, carried on at its earliest slope where the lead is longer."""
    before = np.asarray(before, dtype=float)
    values = np.asarray(values, dtype=float)
    if before.size < 4 or before.shape != values.shape or np.any(np.diff(before) <= 0) or not np.all(np.isfinite(values)):
        raise BenchError("the replica's low-phase course is garbled")
    if lead < 0:
        raise BenchError("the first reference rise comes before the run starts")
    if lead <= before[-1]:
        return float(np.interp(lead, before, values))
    slope = (values[-1] - values[-4]) / (before[-1] - before[-4])
    return float(values[-1] + slope * (lead - before[-1]))


def settle_figures(wave, params, state, tstop):
    """Drift windows, settle check and the final state of a settling run."""
    vdd = core.supply()
    t = wave["time"]
    ref = measure.crossings(t, wave["v(ref)"], vdd / 2, "rise")
    if ref.size < 3:
        raise BenchError("the settling run has fewer than three reference edges")
    freq = N * FREF / 1e6 + cycle_means(t, wave["v(dfring)"], ref)
    drift = drift_from_frequency(freq)
    middle = 0.5 * (ref[:-1] + ref[1:])

    # Drift in equal windows at the end, each the median of its cycles, so that a solver glitch of a
    # few cycles does not move it
    bounds = [tstop - SETTLE_WINDOW * k for k in range(SETTLE_WINDOWS, -1, -1)]
    windows = []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        keep = (middle >= start) & (middle < stop)
        if np.count_nonzero(keep) < 5:
            raise BenchError(f"the drift window {start * 1e6:.2f} to {stop * 1e6:.2f} us holds too few cycles")
        windows.append(float(np.median(drift[keep])))
    final, settle_pct = settle_check(windows)
    log("settling run: drift " + ", ".join(f"{value * 1e12:+.3f}" for value in windows)
        + f" ps in the last three {SETTLE_WINDOW * 1e6:.2f} us windows, final {final * 1e12:+.3f} ps")

    # Timing of every pulse against the ring, and the skew at the PFD
    pulses = measure.crossings(t, wave["v(pulse)"], vdd / 2, "rise")
    theta = np.interp(pulses, t, wave["v(theta)"])
    refd, skews = measure.pair_edges(measure.crossings(t, wave["v(refd)"], vdd / 2, "rise"),
                                     measure.crossings(t, wave["v(div)"], vdd / 2, "rise"))
    ref_pulse = pulses[-TAIL:] - ref[np.searchsorted(ref, pulses[-TAIL:]) - 1]

    # Final state at the quiet point ahead of the last reference edge
    quiet = ref[-1] - 2e-9
    vctrl = float(np.interp(quiet, t, wave["v(vctrl)"]))
    top = float(np.interp(quiet, t, wave["v(c1b)"]))
    final_state = dict(state)
    final_state.update({
        "vctrl_v": vctrl,
        "vc1_v": vctrl - top,
        "skew_ps": float(np.mean(skews[-TAIL:])) * 1e12,
        "theta_ps": float(np.mean(theta[-TAIL:])),
        "drift_ps": windows[-1] * 1e12,
        "ref_to_pulse_ps": float(np.mean(ref_pulse)) * 1e12,
        "ref_to_refd_ps": float(np.mean(refd[-TAIL:] - ref[np.searchsorted(ref, refd[-TAIL:]) - 1])) * 1e12,
        "replica_course": {node: low_phase(t, wave[f"v({node})"], ref[-1],
                                           measure.crossings(t, wave["v(ref)"], vdd / 2, "fall"))
                           for node in REPLICA_NODES},
        "ldo": {node: float(np.mean(cycle_means(t, wave[f"v({node})"], ref[-TAIL - 1:])))
                for node in ("xldo.pgate", "xldo.lag", "vring", "xrepldo.pgate", "xrepldo.lag", "vrep")},
    })
    log(f"settling run: ends at vctrl {vctrl:.5f} V, C1 {vctrl - top:.5f} V, skew {final_state['skew_ps']:+.1f} ps, "
        f"theta {final_state['theta_ps']:.1f} ps, settle {settle_pct:.2f} %")
    figures = {
        "settle_drift_ps": windows[-1] * 1e12,
        "settle_drift_final_ps": final * 1e12,
        "settle_pct": settle_pct,
        "settle_vctrl_v": vctrl,
        "settle_skew_ps": final_state["skew_ps"],
    }
    return {"state": final_state, "figures": figures}


# Transistor run

RUN_PROBES = ["v(ref)", "v(xcore.refd)", "v(div)", "v(out)", "v(xcore.p1)", "v(xcore.pulse)", "i(vsupply)",
              "v(xcore.vctrl)", "v(xcore.vring)"]
PRE_PROBES = ["v(ref)", "v(rstb)", "v(xcore.p1)", "v(xcore.p2)", "v(xcore.p3)", "v(div)", "v(xcore.vring)",
              "v(xcore.xbuf.a1)", "v(xcore.xbuf.a2)", "v(xcore.xbuf.a3)", "v(xcore.xinj.vn)", "v(xcore.xinj.ca)"]
INJECTED_PROBES = ["v(xcore.divclk)", "v(xcore.pulse)"]
QUIET_PROBES = ["v(xcore.p1)", "v(xcore.vring)"]


def falls(t, v, level):
    return measure.crossings(t, v, level, "fall")


def ring_falls(wave):
    """Falls of p1 in a whole-macro run, at half of vring's mean once the regulator has started."""
    t = wave["time"]
    vring = float(np.mean(wave["v(xcore.vring)"][t > 5e-9]))
    return falls(t, wave["v(xcore.p1)"], vring / 2)


def divider_lags(p1_falls, div_edges):
    """div edges that follow a fall of p1, and each one's delay from the latest such fall."""
    after = np.searchsorted(p1_falls, div_edges)
    keep = after > 0
    return div_edges[keep], div_edges[keep] - p1_falls[after[keep] - 1]


def regulator_ic(state):
    """Regulator nodes at their loaded values from the settling run, so the ring starts on a steady supply."""
    return {f"xcore.{node}": value for node, value in state.get("ldo", {}).items()}


def quiet_start(state, divider):
    """Ring falls and frequency of the macro from a state with the divider held in reset and no
    reference, so that the PFD stays idle, and the divider's timing from the long free-running start.

    With the divider running against a reference of arbitrary phase, the PFD's long pulses moved vctrl
    through the held pump's switches and the ring's period by up to 3 ps from cycle to cycle. Both
    starts share their first nanoseconds, so the divider's release and latency carry over.
    """
    log("transistor run: free-running start (pre) with the divider held and no reference")
    ic = regulator_ic(state)
    ic.update(divider["converter_ic"])
    wave = core.run_core("pre", PRE_TSTOP, probes=QUIET_PROBES, max_step=RUN_MAX_STEP, options=RUN_OPTIONS, n=N,
                         band=int(state["band"]), trim=int(state["trim"]), vctrl=float(state["vctrl_v"]),
                         vc1=float(state["vc1_v"]), inject=False, pump=False, release_at=2 * PRE_TSTOP,
                         first_edge=2 * PRE_TSTOP, ic=ic)
    p1 = ring_falls(wave)
    if p1.size < 17:
        raise BenchError("the quiet start shows too few ring falls")
    result = dict(divider)
    result["falls"] = p1
    result["period"] = float(np.median(np.diff(p1[-8:])))
    result["freq_mhz"] = 16 / (p1[-1] - p1[-17]) / 1e6
    log(f"transistor run: the macro's ring runs free at {result['freq_mhz']:.3f} MHz over the quiet start's "
        f"last 16 periods")
    return result


def divider_run(state, converters):
    """Settled divider delay and converter presets from a long free-running start.

    The start runs with the presets that converter_run found, which leave each coupling node tens
    of millivolts from where it settles. The delay and each node's mean are extrapolated to their
    final values, and each preset moves by the node's error at the start, so that a later run with
    the moved presets starts settled.
    """
    wave = free_start(state, "pre_divider", DIVIDER_TSTOP, converters)
    result = pre_figures(wave)
    t = wave["time"]
    edges, delays = divider_lags(result["falls"], result["div"])
    delay = settled_value(edges, delays, t[-1], "the divider's delay")
    moved = {}
    for node, value in converters.items():
        trace = wave[f"v({node})"]
        windows = window_means(t, trace, t[-1])
        final = settled_value(None, windows, t[-1], node)
        start = window_means(t, trace, START_WINDOW[1], START_WINDOW[1] - START_WINDOW[0], 1)[0]
        moved[node] = value + start_error(windows, final, start)
        log(f"free-running start: {node} settles at {final:.4f} V, {final - start:+.4f} V from its mean over "
            f"{START_WINDOW[0] * 1e9:.0f} to {START_WINDOW[1] * 1e9:.0f} ns, so its preset moves "
            f"{moved[node] - value:+.4f} V")
    log(f"free-running start: the divider's delay settles at {delay * 1e12:.1f} ps "
        f"({result['p1fall_to_div'] * 1e12:.1f} ps over the whole start)")
    result["p1fall_to_div"] = delay
    result["converter_ic"] = moved
    return result


def window_means(t, values, end, width=SETTLING_WINDOW, count=3):
    """Means of a waveform over count consecutive windows of the given width that end at end."""
    bounds = [end - width * k for k in range(count, -1, -1)]
    if bounds[0] < t[0]:
        raise BenchError(f"the run starts after {bounds[0]:.4g} s, where its first window begins")
    return [float(np.mean(cycle_means(t, values, np.array(pair)))) for pair in zip(bounds[:-1], bounds[1:])]


def settled_value(times, values, end, what):
    """Final value of a settling quantity from three equal windows at the end of a run.

    With times, values are samples at those times and are averaged over each window; without, values
    are the three window means already. A quantity that has stopped moving keeps its last window.
    """
    if times is not None:
        times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
        bounds = [end - SETTLING_WINDOW * k for k in range(3, -1, -1)]
        windows = []
        for low, high in zip(bounds[:-1], bounds[1:]):
            keep = (times >= low) & (times < high)
            if not np.any(keep):
                raise BenchError(f"{what} has no sample between {low:.4g} and {high:.4g} s")
            windows.append(float(np.mean(values[keep])))
    else:
        windows = [float(value) for value in values]
    try:
        return measure.final_value(*windows)
    except measure.MeasureError as error:
        raise BenchError(f"{what} does not settle over the run's last windows: {error}") from None


def start_error(windows, final, start):
    """Error of a settling node at the run's start, from its window means and final value.

    The error decays by the same ratio from window to window, so the one read over the start window
    is carried back to the start by that ratio.
    """
    first, second, third = windows
    if first == second or (third - second) / (second - first) <= 0 or (third - second) / (second - first) >= 1:
        return final - start
    ratio = (third - second) / (second - first)
    centre = 0.5 * (START_WINDOW[0] + START_WINDOW[1])
    return (final - start) * ratio ** (-centre / SETTLING_WINDOW)


def free_start(state, name, tstop, converters=None, inject=False, first_edge=PRE_REF_EDGE):
    """Waveforms of the macro started from a state with the pump held, injection off unless asked for."""
    log(f"transistor run: {'injection-locked' if inject else 'free-running'} start ({name}), pump held")
    ic = regulator_ic(state)
    ic.update(converters or {})
    probes = PRE_PROBES + (INJECTED_PROBES if inject else [])
    return core.run_core(name, tstop, probes=probes, max_step=RUN_MAX_STEP, options=RUN_OPTIONS, n=N,
                         band=int(state["band"]), trim=int(state["trim"]), vctrl=float(state["vctrl_v"]),
                         vc1=float(state["vc1_v"]), inject=inject, pump=False, release_at=PRE_RELEASE,
                         first_edge=first_edge, ic=ic)


def injected_run(state, converters):
    """How much sooner the converter's clock follows a fall of p1 that a pulse has pulled in.

    The ring locks to the pulses with the pump held, so each reference cycle holds one injected
    fall. The divider retimes that fall in the loop, and its sharper edge crosses the converter
    sooner than a free-running one, which the free-running starts cannot show.
    """
    wave = free_start(state, "pre_injected", INJECTED_TSTOP, converters, inject=True, first_edge=INJECTED_REF_EDGE)
    vdd = core.supply()
    t = wave["time"]
    p1 = ring_falls(wave)
    clocks = measure.crossings(t, wave["v(xcore.divclk)"], vdd / 2, "rise")
    pulses = measure.crossings(t, wave["v(xcore.pulse)"], vdd / 2, "rise")
    shift = injected_shift(p1, clocks, pulses[-INJECTED_CYCLES:])
    log(f"injection-locked start: the converter's clock follows an injected fall {shift * 1e12:+.2f} ps later "
        f"than a free-running one, over the last {INJECTED_CYCLES} reference cycles")
    return shift


def injected_shift(p1_falls, clocks, pulses):
    """Delay from each injected fall of p1 to the next clock edge, less that of the free-running falls
    of the same cycles, as a median. A fall next to an injected one is left out, because the pulse
    disturbs the ring node for about a period."""
    p1_falls = np.asarray(p1_falls, dtype=float)
    clocks = np.asarray(clocks, dtype=float)
    pulses = np.asarray(pulses, dtype=float)
    if pulses.size < 1 or p1_falls.size < 4 or clocks.size < 4:
        raise BenchError("the injection-locked start shows too few pulses, falls or clock edges")
    injected = sorted({int(np.argmin(np.abs(p1_falls - pulse))) for pulse in pulses})
    late = p1_falls < clocks[-1]
    delays = np.full(p1_falls.size, np.nan)
    after = np.searchsorted(clocks, p1_falls[late])
    delays[late] = clocks[after] - p1_falls[late]
    free = [index for index in range(injected[0] - 1, min(injected[-1] + 9, p1_falls.size))
            if all(abs(index - mark) > 1 for mark in injected) and np.isfinite(delays[index])]
    marked = [index for index in injected if np.isfinite(delays[index])]
    if not marked or len(free) < 3:
        raise BenchError("no injected fall or too few free-running falls have a clock edge after them")
    return float(np.median(delays[marked]) - np.median(delays[free]))


def converter_run(state):
    """Converter coupling offsets from the first nanoseconds of a free-running start."""
    nodes, coupling = converter_offsets(free_start(state, "pre_converters", CONVERTER_TSTOP))
    return {"converter_ic": nodes, "coupling": coupling}


def converter_offsets(wave):
    """Start of each converter coupling node at its operating point less the step that the swinging
    ring gives it, and that step as a share of the ring node's own."""
    t = wave["time"]
    early = (t > 3e-9) & (t < 8e-9)
    if t[-1] < 8e-9 or np.count_nonzero(early) < 2:
        raise BenchError("the free-running start ends before the converters' coupling window")
    nodes = {}
    shifts = []
    for index in (1, 2, 3):
        node = f"v(xcore.xbuf.a{index})"
        start = float(wave[node][0])
        shift = float(np.mean(wave[node][early])) - start
        swing = float(np.mean(wave[f"v(xcore.p{index})"][early])) - float(wave[f"v(xcore.p{index})"][0])
        nodes[f"xcore.xbuf.a{index}"] = start - shift
        if abs(swing) > 0.05:
            shifts.append(shift / swing)
    if not shifts:
        raise BenchError("no ring node moved far enough from its preset to scale the converter coupling")
    return nodes, float(np.mean(shifts))


def pre_figures(wave):
    vdd = core.supply()
    t = wave["time"]
    p1 = ring_falls(wave)
    div = measure.crossings(t, wave["v(div)"], vdd / 2, "rise")
    release = measure.crossings(t, wave["v(rstb)"], vdd / 2, "rise")
    if p1.size < 10 or div.size < 1 or release.size < 1:
        raise BenchError("the free-running start shows too few ring falls, divider edges or no reset release")
    release = float(release[0])
    first_after = int(np.searchsorted(p1, release))
    if first_after < 1:
        raise BenchError("the divider's reset was released before the first fall of p1")
    period = float(np.median(np.diff(p1[-8:])))

    # Divider delay from the latest fall of p1 ahead of each div edge
    _, lags = divider_lags(p1, div)
    if lags.size == 0:
        raise BenchError("no div edge follows a fall of p1")
    delay = float(np.median(lags))
    freq = (min(p1.size, 16) - 1) / (p1[-1] - p1[-min(p1.size, 16)]) / 1e6

    nodes, coupling = converter_offsets(wave)
    return {"falls": p1, "period": period, "freq_mhz": freq, "p1fall_to_div": delay, "div": div, "release": release, "first_after": first_after,
            "ref_to_pin": float(measure.crossings(t, wave["v(ref)"], vdd / 2, "rise")[0]) - PRE_REF_EDGE,
            "release_to_pin": release - PRE_RELEASE, "converter_ic": nodes, "coupling": coupling}


def band_gain(xs, freqs, vctrl, span=0.01):
    """Slope of a band curve in MHz/V around vctrl."""
    low, high = vctrl - span, vctrl + span
    return float((np.interp(high, xs, freqs) - np.interp(low, xs, freqs)) / (high - low))


def rescale(pre, params, before, after):
    """Start of the transistor run: the settled state moved onto the macro's own ring.

    The free-running start ran at the vctrl of `before`. Its frequency against the band curve there
    gives the macro's offset from the behavioural ring, so vctrl and C1 move by that offset over the
    band's gain, and the free-running falls stretch to the frequency that the settled drift asks for.
    """
    xs, freqs, _ = band_curve(params, int(before["band"]))
    offset = pre["freq_mhz"] - float(np.interp(before["vctrl_v"], xs, freqs))
    target = float(np.interp(after["vctrl_v"], xs, freqs))
    if abs(offset) > 0.02 * target:
        raise BenchError(f"the macro's ring runs {offset:+.1f} MHz from the band curve, over 2 %")
    shift = offset / band_gain(xs, freqs, after["vctrl_v"])
    state = dict(after)
    state["settled_vctrl_v"] = after["vctrl_v"]
    state["vctrl_v"] = after["vctrl_v"] - shift
    state["vc1_v"] = after["vc1_v"] - shift
    ratio = pre["freq_mhz"] / target
    moved = dict(pre)
    moved["falls"] = pre["falls"] * ratio
    moved["period"] = pre["period"] * ratio
    log(f"transistor run: the macro's ring runs {offset:+.2f} MHz from the band curve, "
        f"so it starts at vctrl {state['vctrl_v']:.5f} V and a period of {moved['period'] * 1e12:.2f} ps")
    return moved, state


def fall_time(pre, index):
    """Time of the index-th fall of p1, extrapolated at the free-running period past the run."""
    times = pre["falls"]
    if index < times.size:
        return float(times[index])
    return float(times[-1] + (index - times.size + 1) * pre["period"])


def divider_latency(pre, p1fall_to_div):
    """Falls of p1 between the first one after the reset release and the one the first div edge retimes."""
    times = pre["falls"]
    lags = pre["div"][0] - times
    candidates = np.nonzero(lags > 0)[0]
    if candidates.size == 0:
        raise BenchError("no fall of p1 precedes the first div edge")
    index = int(candidates[np.argmin(np.abs(lags[candidates] - p1fall_to_div))])
    return index - pre["first_after"]


def place(pre, settled, params):
    """Reference start, reset release and pump enable that start the macro in the settled lock."""
    theta = settled["theta_ps"] * 1e-12
    ref_to_pulse = settled["ref_to_pulse_ps"] * 1e-12
    ref_to_refd = settled["ref_to_refd_ps"] * 1e-12
    p1fall_to_div = pre["p1fall_to_div"]
    latency = divider_latency(pre, p1fall_to_div)

    # First reference edge whose pulse meets a free-running fall at the settled theta, and whose refd
    # the divider can already answer: the fall that div retimes lies the settled skew from refd, and
    # the divider is released no earlier than in the free-running start. A first refd without a div
    # edge held up on for a whole cycle, and its charge moved vctrl by 0.3 mV with the pump off.
    index = 0
    while True:
        first_edge = fall_time(pre, index) + theta - ref_to_pulse - pre["ref_to_pin"]
        target = first_edge + pre["ref_to_pin"] + ref_to_refd + settled["skew_ps"] * 1e-12 - p1fall_to_div
        retimed = index + int(round((target - fall_time(pre, index)) / pre["period"]))
        if first_edge >= START_AFTER and retimed - latency - 1 >= pre["first_after"]:
            break
        index += 1
    phase = pre["release"] - fall_time(pre, pre["first_after"] - 1)
    release = fall_time(pre, retimed - latency - 1) + phase - pre["release_to_pin"]

    # Pump on halfway through the first cycle that has both edges
    first_div = fall_time(pre, retimed) + p1fall_to_div
    cycles = int(math.ceil((first_div - first_edge) / TREF))
    pump_at = first_edge + (cycles + PUMP_LEAD - 0.5) * TREF
    step_at = first_edge + (cycles + PUMP_LEAD + STEP_CYCLE - 0.5) * TREF
    tstop = first_edge + (cycles + PUMP_LEAD + LOCK_CYCLES + 1) * TREF
    step_tstop = step_at + (STEP_RESPONSE + 1.5) * TREF
    return {"first_edge": first_edge, "release_at": release, "pump_at": pump_at, "step_at": step_at,
            "tstop": tstop, "step_tstop": step_tstop, "latency": latency, "retimed": retimed, "first_fall": index}


def transistor_run(params, settled, pre, name="lock", step=0.0, max_step=RUN_MAX_STEP, options=RUN_OPTIONS):
    """Whole macro from the settled state, with a reference step of the given size or none."""
    plan = place(pre, settled, params)
    ic = dict(pre["converter_ic"])
    ic.update(regulator_ic(settled))
    for node in ("vring", "vrep"):
        ic[f"xcore.{node}"] = settled["ldo"][node] + settled["vctrl_v"] - settled["settled_vctrl_v"]
    # The replica converter's slow nodes start where the settled low phase has them, that long before the first edge
    for node, (before, values) in settled["replica_course"].items():
        ic[f"xcore.{node}"] = replica_preset(before, values, plan["first_edge"] + pre["ref_to_pin"])
    what = f"{step * 1e12:.0f} ps step at {plan['step_at'] * 1e9:.1f} ns" if step else "no step"
    log(f"{name} run: reference from {plan['first_edge'] * 1e9:.3f} ns, divider released at "
        f"{plan['release_at'] * 1e9:.3f} ns (latency {plan['latency']} falls), pump on at {plan['pump_at'] * 1e9:.2f} ns, "
        f"{what}, {(plan['step_tstop'] if step else plan['tstop']) * 1e9:.0f} ns")
    wave = core.run_core(name, plan["step_tstop"] if step else plan["tstop"], probes=RUN_PROBES, max_step=max_step,
                         options=options, n=N,
                         band=int(settled["band"]), trim=int(settled["trim"]), vctrl=float(settled["vctrl_v"]),
                         vc1=float(settled["vc1_v"]), inject=True, pump=True, pump_at=plan["pump_at"],
                         release_at=plan["release_at"], step_at=plan["step_at"], step=step,
                         first_edge=plan["first_edge"], ic=ic)
    return wave, plan


def lock_and_step_runs(params, settled, pre, names=("lock", "step"), max_step=RUN_MAX_STEP, options=RUN_OPTIONS):
    """The lock run and the step run from the same start, side by side."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(transistor_run, params, settled, pre, name, step, max_step, options)
                for name, step in zip(names, (0.0, STEP))]
        (lock_wave, plan), (step_wave, _) = [run.result() for run in runs]
    return lock_wave, step_wave, plan


def ring_counts(ref_edges, ring_edges):
    """Ring edges in each whole reference cycle."""
    ref = np.asarray(ref_edges, dtype=float)
    ring = np.asarray(ring_edges, dtype=float)
    if ref.size < 2 or ring.size < 1:
        raise BenchError("need two reference edges and one ring edge to count")
    if np.any(np.diff(ref) <= 0) or np.any(np.diff(ring) <= 0):
        raise BenchError("edges must rise in time")
    return np.diff(np.searchsorted(ring, ref))


def step_error(model_offsets, transistor_offsets, step):
    """Largest per-cycle difference between the model's and the transistors' response, as a share of the step in percent.

    Both responses are the stepped run's offsets less the unstepped run's, cycle by cycle from the
    first cycle after the step.
    """
    model = np.asarray(model_offsets, dtype=float)
    transistor = np.asarray(transistor_offsets, dtype=float)
    if model.ndim != 1 or transistor.ndim != 1 or model.size == 0 or transistor.size == 0:
        raise BenchError("both responses need at least one cycle")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistor))):
        raise BenchError("a response holds values that are not finite")
    if step == 0 or not math.isfinite(step):
        raise BenchError("the step must be a finite non-zero value")
    cycles = min(model.size, transistor.size)
    return float(100 * np.max(np.abs(model[:cycles] - transistor[:cycles])) / abs(step))


def offset_walk(offsets):
    """Change of the offset over a window, from the least-squares line through it.

    The line removes the pattern that repeats from cycle to cycle, so what is left is the walk of
    a start that lies off the transistors' own lock point.
    """
    values = np.asarray(offsets, dtype=float)
    if values.ndim != 1 or values.size < 3:
        raise BenchError("the offset walk needs three cycles at least")
    if not np.all(np.isfinite(values)):
        raise BenchError("an offset is not finite")
    cycles = np.arange(values.size, dtype=float)
    slope = np.polyfit(cycles, values, 1)[0]
    return float(slope * (values.size - 1))


def paired_offsets(wave):
    """refd edges paired with div, and each pair's offset (positive when div is late)."""
    vdd = core.supply()
    t = wave["time"]
    refd = measure.crossings(t, wave["v(xcore.refd)"], vdd / 2, "rise")
    div = measure.crossings(t, wave["v(div)"], vdd / 2, "rise")
    return measure.pair_edges(refd, div)


def transistor_figures(wave, settled):
    """Lock, walk, count, corrections, drift, spur and power of the lock run."""
    vdd = core.supply()
    t = wave["time"]
    _, offsets = paired_offsets(wave)
    if offsets.size < TAIL + 2:
        raise BenchError(f"only {offsets.size} reference cycles were paired")
    lock = measure.peak_to_peak(offsets, TAIL)

    # Ring edges per reference cycle, from the rises of the buffered output
    ref = measure.crossings(t, wave["v(ref)"], vdd / 2, "rise")
    out = measure.crossings(t, wave["v(out)"], vdd / 2, "rise")
    tail_ref = ref[ref > t[-1] - (TAIL + 1) * TREF]
    counts = ring_counts(tail_ref, out)

    # Correction of each pulse: the sawtooth step of the ring phase in each reference cycle
    vring = float(np.mean(wave["v(xcore.vring)"][t > t[-1] - TAIL * TREF]))
    p1 = falls(t, wave["v(xcore.p1)"], vring / 2)
    p1 = p1[p1 > t[-1] - TAIL * TREF - 0.5 * TREF / N]
    corrections = measure.drift_per_cycle(p1, N)
    for index, value in enumerate(corrections):
        log(f"lock run: cycle {index - corrections.size}: correction {value * 1e12:+.2f} ps")

    # Spur and power over the last whole reference periods
    t1 = t[-1]
    t0 = t1 - TAIL * TREF
    keep = t >= t0 - 1e-9
    spur = measure.spur_dbc(t[keep], wave["v(out)"][keep], FREF, N * FREF)
    power = measure.average_power(t, -wave["i(vsupply)"], vdd, t0, t1)
    expected = 1 if settled["drift_ps"] > 0 else -1
    return {
        "lock_ps": lock * 1e12,
        "offset_ps": float(np.mean(offsets[-TAIL:])) * 1e12,
        "offset_walk_ps": offset_walk(offsets[-TAIL:]) * 1e12,
        "count_min": int(np.min(counts)),
        "count_max": int(np.max(counts)),
        "correction_min_ps": float(np.min(corrections)) * 1e12,
        "correction_max_ps": float(np.max(corrections)) * 1e12,
        "drift_ps": float(np.mean(corrections)) * 1e12,
        "correction_sign": int(np.sign(np.mean(corrections))),
        "correction_sign_expected": expected,
        "spur_dbc": spur,
        "power_mw": power,
    }


def step_response(lock_wave, step_wave, plan):
    """Offsets of the step run less the lock run's, in ps, cycle by cycle from the first cycle after the step.

    The two runs share every edge up to the step, so the cycles are paired by their order, and a
    reference cycle of one run must lie within half a period of the other's.
    """
    lock_refd, lock_offsets = paired_offsets(lock_wave)
    step_refd, step_offsets = paired_offsets(step_wave)
    cycles = min(lock_offsets.size, step_offsets.size)
    if cycles < 2:
        raise BenchError("the lock and step runs pair fewer than two cycles")
    if np.any(np.abs(lock_refd[:cycles] - step_refd[:cycles]) > 0.5 * TREF):
        raise BenchError("the lock and step runs' reference cycles do not line up")
    first = int(np.searchsorted(lock_refd[:cycles], plan["step_at"] + 0.5 * TREF))
    if first < 3 or first >= cycles:
        raise BenchError("fewer than three paired cycles before the step, or none after it")
    before = (step_offsets[:first] - lock_offsets[:first]) * 1e12
    log(f"step run: the two runs differ by at most {np.max(np.abs(before)):.3f} ps before the step")
    return (step_offsets[first:cycles] - lock_offsets[first:cycles]) * 1e12


# Bench

def block_subset(mode):
    """Injection rows (MHz), pump codes and sparse rows that a bench reads: the model bench runs
    N = 5 and 10, with the 500 MHz row sparse, and the loop bench its own N alone."""
    if mode == "loop":
        return (N * FREF / 1e6,), (N,), ()
    return (5 * FREF / 1e6, 10 * FREF / 1e6), (5, 10), (5 * FREF / 1e6,)


def measure_blocks(workdir, mode, workers):
    blocks = load_module("slitx_blocks", simrun.ROOT / "bench" / "blocks.py")
    params_module = load_module("slitx_params", MODEL_DIR / "params.py")
    rows_mhz, pump_codes, sparse_rows = block_subset(mode)
    log(f"blocks: measuring at {simrun.corner()} with {workers} workers")
    params = blocks.measure(workers, rows_mhz, pump_codes, sparse_rows)
    params_module.check(params)
    path = workdir / "params.json"
    params_module.save(params, path)
    log(f"blocks: parameter set written to {path}")
    return params


def print_figures(figures, source):
    """Figures as name = value lines, each after a line that names the run it comes from."""
    for key, value in figures.items():
        text = f"{value}" if isinstance(value, int) else f"{value:.6g}"
        print(f"{source}: {key} is {text}")
        print(f"{key} = {text}", flush=True)


def main(mode, n=N):
    global N
    N = n
    started = time.time()
    workers = WORKERS or DEFAULT_WORKERS[mode]
    corner = simrun.corner()
    if mode == "model":
        simrun.yield_cores()
    elif corner != "fast":
        # The loop benches' block measurements all start at once; the fast corner's go first
        simrun.yield_cores(simrun.NICE_LOOP_SHORT)
    workdir = simrun.workdir("pll")
    log(f"{mode} bench at {corner}: N = {N}")
    params = measure_blocks(workdir, mode, workers)
    model = load_module("slitx_model_run", MODEL_DIR / "run.py")
    state, figures = model_state(model, params, workdir, required=(mode == "loop"))

    # Model runs of the model bench's rows; the loop bench needs only the model's settled state and
    # step response, so its rows never fail for a model row
    if mode == "model":
        jobs = model_jobs(model, params, workdir, corner, workers)
    else:
        jobs = [lambda: divider_then_settle(params, state)]
    with ThreadPoolExecutor(max_workers=max(workers, 2)) as pool:
        futures = [pool.submit(job) for job in jobs]
        results = [future.result() for future in futures]
    if mode == "loop":
        settled = results[0]
        results = results[1:]
    for result in results:
        figures.update(result)
    print_figures(figures, f"model at {corner}")

    if mode == "loop":
        print_figures({"p1fall_to_div_ps": settled["p1fall_to_div_ps"]}, f"free-running start at {corner}")
        print_figures(settled["figures"], f"settling run at {corner}")
        if settled["figures"]["settle_pct"] > SETTLE_LIMIT_PCT:
            log(f"settling run: drift still {settled['figures']['settle_pct']:.2f} % from its final value, over the "
                f"{SETTLE_LIMIT_PCT:g} % that the two-run form asks; the transistor run goes on from its state")
        (workdir / "settled.json").write_text(json.dumps(settled["state"], indent=1) + "\n")

        # Transistor run from the settled state, placed by a short free-running start of the macro
        # The start ran at the settling run's state SETTLE_EARLY before its end, with its regulator
        # nodes, because a start at the presets read the ring 0.27 MHz further from the band curve at
        # slow and began the run off lock; rescale moves it onto the final state.
        pre, start = rescale(settled["pre"], params, settled["early_state"], settled["state"])
        lock_wave, step_wave, plan = lock_and_step_runs(params, start, pre)
        result = transistor_figures(lock_wave, start)
        response = step_response(lock_wave, step_wave, plan)
        if abs(result["offset_walk_ps"]) >= WALK_LIMIT_PS:
            log(f"lock run: the offset walks {result['offset_walk_ps']:+.2f} ps over its last {TAIL} cycles, "
                f"{WALK_LIMIT_PS:g} ps or more, so the start lies off the transistors' own lock point")
        if result["count_min"] != N or result["count_max"] != N:
            log(f"lock run: ring edges per reference cycle run from {result['count_min']} to {result['count_max']}")
        if result["correction_sign"] != result["correction_sign_expected"]:
            log("lock run: the corrections have the opposite sign to the settling run's drift")
        print_figures(result, f"lock run at {corner}")

        # Model from the settled state, with and without the step, so that its own drift from the state cancels
        cycles = int(response.size)
        stepped = model.step(params, settled["state"], STEP * 1e12, cycles, folder_of(workdir, "model_step"))
        still = model.step(params, settled["state"], 0.0, cycles, folder_of(workdir, "model_still"))
        if len(stepped) != cycles or len(still) != cycles:
            raise BenchError(f"the model gave {len(stepped)} and {len(still)} cycles, not {cycles}")
        predicted = np.asarray(stepped, dtype=float) - np.asarray(still, dtype=float)
        for index, (tr, mo) in enumerate(zip(response, predicted)):
            log(f"step run: cycle {index} after the step: transistors {tr:+.2f} ps, model {mo:+.2f} ps")
        print_figures({"step_error_pct": step_error(predicted, response, STEP * 1e12)},
                      f"step run less lock run against the model at {corner}")
    log(f"{mode} bench: done in {(time.time() - started) / 60:.1f} minutes wall")


if __name__ == "__main__":
    # The loop bench runs at N = 10; a loop run at another divide ratio is a recorded make target
    if not (len(sys.argv) == 2 and sys.argv[1] in ("model", "loop")
            or len(sys.argv) == 3 and sys.argv[1] == "loop" and sys.argv[2] in ("5", "10")):
        print("usage: pll.py model | loop [5|10]", file=sys.stderr)
        sys.exit(2)
    status = 0
    try:
        main(sys.argv[1], int(sys.argv[2]) if len(sys.argv) == 3 else N)
    except Exception as error:
        print(f"{sys.argv[1]} bench failed: {error}", file=sys.stderr)
        status = 1
    print(f"cpu_min = {simrun.cpu_minutes():.3g}")
    sys.exit(status)
