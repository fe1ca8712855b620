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

# Transistor run: whole macro started in lock, with a reference phase step
PRE_TSTOP = 30e-9
CONVERTER_TSTOP = 9e-9
PRE_RELEASE = 8.3e-9
PRE_REF_EDGE = 22e-9
START_AFTER = 5e-9
PUMP_LEAD = 1
STEP_CYCLE = 3
STEP = 30e-12
STEP_SETTLE = 7
TAIL = 20
RUN_MAX_STEP = 20e-12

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


def model_state(model, params, workdir):
    """Settled state of the model at N = 10 with injection on, its presets and the injection strength."""
    state = model.settle(params, N, folder_of(workdir, "model_settle"))
    state.pop("trace", None)
    for key in ("band", "trim", "vctrl_v", "vc1_v", "skew_ps", "drift_ps"):
        if key not in state:
            raise BenchError(f"the model's settled state has no {key}")
    row = correction_row(params, N * FREF / 1e6)
    k, theta_k = injection_strength(params["injection"]["theta_ps"], row)
    figures = {
        "preset_band": int(state["band"]),
        "preset_trim": int(state["trim"]),
        "preset_vctrl_v": float(state["vctrl_v"]),
        "model_drift_ps": float(state["drift_ps"]),
        "align_theta_ps": lock_theta(params, state),
        "inj_k": k,
        "inj_k_theta_ps": theta_k,
        "inj_range_ps": float(np.max(np.abs(row))),
        "hold_error_mv": load_module("slitx_hold", MODEL_DIR / "hold.py").hold_error_mv(params),
    }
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
                 "v(excess)", "v(dfring)", "v(theta)", "v(xinj.vn)", "v(xinj.ca)", "v(xldo.pgate)", "v(xldo.lag)"]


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


def drift_from_frequency(freq_mhz, n=N):
    """Drift per reference cycle, N T_free - Tref, from the free-running frequency; positive when the ring is slow."""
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
    wave = simrun.run("driver", body, "tran 5p 25n 0 5p", ["v(div)", "v(divsrc)"])
    source = measure.crossings(wave["time"], wave["v(divsrc)"], vdd / 2, "rise")
    pin = measure.crossings(wave["time"], wave["v(div)"], vdd / 2, "rise")
    if source.size < 2 or pin.size < 2:
        raise BenchError("the divider driver's run shows fewer than two edges")
    delay = float(pin[-1] - source[-1]) * 1e12
    log(f"settling run: the behavioural divider's driver delays div by {delay:.1f} ps")
    return delay


def divider_then_settle(params, state):
    """The macro's own divider delay from a free-running start, then the settling run with it.

    A short first start finds the converters' coupling offsets, and a second one with them preset
    reads the divider's delay as it is once the converters have settled.
    """
    state = dict(state)
    state["ldo"] = regulator_state(params, state)
    first = converter_run(state)
    second = pre_run(state, "pre_divider", first["converter_ic"])
    delay_ps = second["p1fall_to_div"] * 1e12
    log(f"transistor run: the macro's div follows the fall of p1 by {delay_ps:.1f} ps once the converters "
        f"have settled, the parameter set says {float(params['paths']['p1fall_to_div_ps']):.1f} ps")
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
        pre = pre_run(early, "pre", first["converter_ic"])
        pre["coupling"] = first["coupling"]
        settled = future.result()
    settled["early_state"] = early
    settled["pre"] = pre
    settled["p1fall_to_div_ps"] = delay_ps
    settled["converter_ic"] = first["converter_ic"]
    settled["coupling"] = first["coupling"]
    return settled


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
        "replica_vn_v": float(np.mean(cycle_means(t, wave["v(xinj.vn)"], ref[-TAIL - 1:]))),
        "replica_ca_v": float(np.mean(cycle_means(t, wave["v(xinj.ca)"], ref[-TAIL - 1:]))),
        "ldo": {node: float(np.mean(cycle_means(t, wave[f"v({node})"], ref[-TAIL - 1:])))
                for node in ("xldo.pgate", "xldo.lag", "vring")},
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


def falls(t, v, level):
    return measure.crossings(t, v, level, "fall")


def regulator_ic(state):
    """Regulator nodes at their loaded values from the settling run, so the ring starts on a steady supply."""
    return {f"xcore.{node}": value for node, value in state.get("ldo", {}).items()}


def pre_run(state, name="pre", converters=None):
    """Free-running start of the macro from a state: ring falls, divider latency and delay, converter offsets.

    converters presets the converters' coupling nodes; without them the nodes start at their operating
    point and the divider's delay reads as it is before the converters settle.
    """
    wave = free_start(state, name, PRE_TSTOP, converters)
    result = pre_figures(wave)
    if converters:
        result["converter_ic"] = dict(converters)
    return result


def free_start(state, name, tstop, converters=None):
    """Waveforms of the macro running free from a state, injection and pump off."""
    log(f"transistor run: free-running start ({name}), injection and pump off")
    ic = regulator_ic(state)
    ic.update(converters or {})
    return core.run_core(name, tstop, probes=PRE_PROBES, n=N, band=int(state["band"]), trim=int(state["trim"]),
                         vctrl=float(state["vctrl_v"]), vc1=float(state["vc1_v"]), inject=False, pump=False,
                         release_at=PRE_RELEASE, first_edge=PRE_REF_EDGE, ic=ic)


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
    vring = float(np.mean(wave["v(xcore.vring)"][t > 5e-9]))
    p1 = falls(t, wave["v(xcore.p1)"], vring / 2)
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
    lags = [float(edge - p1[np.searchsorted(p1, edge) - 1]) for edge in div if np.searchsorted(p1, edge) > 0]
    if not lags:
        raise BenchError("no div edge follows a fall of p1")
    delay = float(np.median(lags))
    freq = (min(p1.size, 16) - 1) / (p1[-1] - p1[-min(p1.size, 16)]) / 1e6

    nodes, coupling = converter_offsets(wave)
    return {"falls": p1, "period": period, "freq_mhz": freq, "p1fall_to_div": delay, "div": div, "release": release, "first_after": first_after,
            "ref_to_pin": float(measure.crossings(t, wave["v(ref)"], vdd / 2, "rise")[0]) - PRE_REF_EDGE,
            "release_to_pin": release - PRE_RELEASE, "converter_ic": nodes, "coupling": coupling,
            "vn0": float(wave["v(xcore.xinj.vn)"][0]), "ca0": float(wave["v(xcore.xinj.ca)"][0])}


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

    # First reference edge whose pulse meets a free-running fall at the settled theta
    index = 0
    while fall_time(pre, index) + theta - ref_to_pulse - pre["ref_to_pin"] < START_AFTER:
        index += 1
    first_edge = fall_time(pre, index) + theta - ref_to_pulse - pre["ref_to_pin"]

    # The fall that div must retime lies the settled skew from refd
    target = first_edge + pre["ref_to_pin"] + ref_to_refd + settled["skew_ps"] * 1e-12 - p1fall_to_div
    retimed = index + int(round((target - fall_time(pre, index)) / pre["period"]))
    while retimed - latency - 1 < pre["first_after"]:
        retimed += N
    phase = pre["release"] - fall_time(pre, pre["first_after"] - 1)
    release = fall_time(pre, retimed - latency - 1) + phase - pre["release_to_pin"]

    # Pump on halfway through the first cycle that has both edges
    first_div = fall_time(pre, retimed) + p1fall_to_div
    cycles = int(math.ceil((first_div - first_edge) / TREF))
    pump_at = first_edge + (cycles + PUMP_LEAD - 0.5) * TREF
    step_cycle = cycles + PUMP_LEAD + STEP_CYCLE
    step_at = first_edge + (step_cycle - 0.5) * TREF
    tstop = first_edge + (step_cycle + STEP_SETTLE + TAIL + 1) * TREF
    return {"first_edge": first_edge, "release_at": release, "pump_at": pump_at, "step_at": step_at,
            "tstop": tstop, "latency": latency, "retimed": retimed, "first_fall": index}


def transistor_run(params, settled, pre, name="transistor", max_step=RUN_MAX_STEP, options=""):
    plan = place(pre, settled, params)
    ic = dict(pre["converter_ic"])
    ic.update(regulator_ic(settled))
    ic["xcore.vring"] = settled["ldo"]["vring"] + settled["vctrl_v"] - settled["settled_vctrl_v"]
    swing = settled["replica_vn_v"] - pre["vn0"]
    ic["xcore.xinj.ca"] = settled["replica_ca_v"] - pre["coupling"] * swing
    log(f"transistor run: reference from {plan['first_edge'] * 1e9:.3f} ns, divider released at "
        f"{plan['release_at'] * 1e9:.3f} ns (latency {plan['latency']} falls), pump on at {plan['pump_at'] * 1e9:.2f} ns, "
        f"{STEP * 1e12:.0f} ps step at {plan['step_at'] * 1e9:.1f} ns, {plan['tstop'] * 1e9:.0f} ns")
    wave = core.run_core(name, plan["tstop"], probes=RUN_PROBES, max_step=max_step, options=options, n=N,
                         band=int(settled["band"]), trim=int(settled["trim"]), vctrl=float(settled["vctrl_v"]),
                         vc1=float(settled["vc1_v"]), inject=True, pump=True, pump_at=plan["pump_at"],
                         release_at=plan["release_at"], step_at=plan["step_at"], step=STEP,
                         first_edge=plan["first_edge"], ic=ic)
    return wave, plan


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

    Both responses are offsets after the step less the offset settled before it, cycle by cycle
    from the first cycle after the step.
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


def transistor_figures(wave, plan, settled):
    """Lock, count, corrections, drift, spur and power of the transistor run."""
    vdd = core.supply()
    t = wave["time"]
    refd = measure.crossings(t, wave["v(xcore.refd)"], vdd / 2, "rise")
    div = measure.crossings(t, wave["v(div)"], vdd / 2, "rise")
    paired, offsets = measure.pair_edges(refd, div)
    if offsets.size < TAIL + STEP_SETTLE + 2:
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
        log(f"transistor run: cycle {index - corrections.size}: correction {value * 1e12:+.2f} ps")

    # Spur and power over the last whole reference periods
    t1 = t[-1]
    t0 = t1 - TAIL * TREF
    keep = t >= t0 - 1e-9
    spur = measure.spur_dbc(t[keep], wave["v(out)"][keep], FREF, N * FREF)
    power = measure.average_power(t, -wave["i(vsupply)"], vdd, t0, t1)

    # Offsets after the step against those settled before it
    first = int(np.searchsorted(paired, plan["step_at"] + 0.5 * TREF))
    if first < 3:
        raise BenchError("fewer than three paired cycles before the step")
    before = float(np.mean(offsets[first - 3:first]))
    expected = 1 if settled["drift_ps"] > 0 else -1
    log(f"transistor run: the lock figure covers paired cycles {offsets.size - TAIL - first} to "
        f"{offsets.size - 1 - first} after the step (cycle 0 is the first after it), {first} paired cycles "
        f"come before the step")
    return {
        "lock_ps": lock * 1e12,
        "offset_ps": float(np.mean(offsets[-TAIL:])) * 1e12,
        "count_min": int(np.min(counts)),
        "count_max": int(np.max(counts)),
        "correction_min_ps": float(np.min(corrections)) * 1e12,
        "correction_max_ps": float(np.max(corrections)) * 1e12,
        "drift_ps": float(np.mean(corrections)) * 1e12,
        "correction_sign": int(np.sign(np.mean(corrections))),
        "correction_sign_expected": expected,
        "spur_dbc": spur,
        "power_mw": power,
    }, (offsets[first:] - before) * 1e12


# Bench

def block_subset(mode):
    """Injection rows (MHz) and pump codes that a bench reads: the model bench runs N = 5 and 10,
    the loop bench N = 10 alone."""
    if mode == "loop":
        return (N * FREF / 1e6,), (N,)
    return (5 * FREF / 1e6, 10 * FREF / 1e6), (5, 10)


def measure_blocks(workdir, mode, workers):
    blocks = load_module("slitx_blocks", simrun.ROOT / "bench" / "blocks.py")
    params_module = load_module("slitx_params", MODEL_DIR / "params.py")
    rows_mhz, pump_codes = block_subset(mode)
    log(f"blocks: measuring at {simrun.corner()} with {workers} workers")
    params = blocks.measure(workers, rows_mhz, pump_codes)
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


def main(mode):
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
    state, figures = model_state(model, params, workdir)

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
        wave, plan = transistor_run(params, start, pre)
        result, response = transistor_figures(wave, plan, start)

        # Model from the same state, with and without the step, so that its own drift from the state cancels
        cycles = int(response.size)
        stepped = model.step(params, settled["state"], STEP * 1e12, cycles, folder_of(workdir, "model_step"))
        still = model.step(params, settled["state"], 0.0, cycles, folder_of(workdir, "model_still"))
        if len(stepped) != cycles or len(still) != cycles:
            raise BenchError(f"the model gave {len(stepped)} and {len(still)} cycles, not {cycles}")
        predicted = np.asarray(stepped, dtype=float) - np.asarray(still, dtype=float)
        result["step_error_pct"] = step_error(predicted, response, STEP * 1e12)
        for index, (tr, mo) in enumerate(zip(response, predicted)):
            log(f"transistor run: after the step, cycle {index}: transistors {tr:+.2f} ps, model {mo:+.2f} ps")
        if result["count_min"] != N or result["count_max"] != N:
            log(f"transistor run: ring edges per reference cycle run from {result['count_min']} to {result['count_max']}")
        if result["correction_sign"] != result["correction_sign_expected"]:
            log("transistor run: the corrections have the opposite sign to the settling run's drift")
        print_figures(result, f"transistor run at {corner}")
    log(f"{mode} bench: done in {(time.time() - started) / 60:.1f} minutes wall")


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in ("model", "loop"):
        print("usage: pll.py model|loop", file=sys.stderr)
        sys.exit(2)
    status = 0
    try:
        main(sys.argv[1])
    except Exception as error:
        print(f"{sys.argv[1]} bench failed: {error}", file=sys.stderr)
        status = 1
    print(f"cpu_min = {simrun.cpu_minutes():.3g}")
    sys.exit(status)
