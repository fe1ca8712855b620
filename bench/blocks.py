"""Block measurements for the model"""

import argparse
import math
import os
import pathlib
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(1, str(HERE.parent))

import measure as waveform  # noqa: E402
import osc  # noqa: E402
import simrun  # noqa: E402

FREF = 100e6
TREF = 1.0 / FREF
EDGE = 100e-12
VMID = 0.95
BANDS = 8
CODES = 8
N_RANGE = range(5, 11)

# Band curves: control points, settling and whole cycles read
# Every band is measured at the core points around vmid, where the band search and the locked loop
# work. The window edges are measured on the seed band and on the bands that the band search picks
# for a row at the pump's vmid. The other bands get them scaled from the seed band's curve, and the
# parameter set lists those points.
VCTRL_POINTS = (0.6, 0.85, 0.95, 1.05, 1.3)
CORE_POINTS = (0.85, 0.95, 1.05)
SEED_BAND = 7
SEED_SETTLE = 40e-9
BAND_SETTLE = 6e-9
TIMING_SETTLE = 20e-9
BAND_CYCLES = 16
BAND_WINDOW = 25e-9
STEPS_PER_CYCLE = 48
STEADY_MV = 0.5
DRIFT_PCT = 0.1
LDO_NODES = ("xldo.pgate", "xldo.lag", "vring")

# Step control of the runs that feed edge timing: trap with truncation tolerance 1 and these limits,
# each of which moves its figures by less than the loop's tolerances when halved (make convergence).
# Of the band runs only the lock bands' feed edge timing, through the settling run's ring; the
# others only choose a band, so they keep a step of a 48th of the period.
TIMING_OPTIONS = "trtol=1"
BAND_MAX_STEP = 2.5e-12

# Band frequency against tt, for run lengths and time steps only
CORNER_SPEED = osc.CORNER_SPEED

# Injection: one reference edge per run, read against a run with the reference held low
INJ_TRIM = 4
INJ_ROWS_MHZ = (500.0, 1000.0)
# The pulse comes 4 ns after the start. At tt, pulses at 3.5 and 6 ns gave c(theta) within 0.7 ps
# of each other on seven points of the 1000 MHz row.
INJ_PULSE_AT = 4e-9
INJ_SKIP = 2
INJ_READ = 5
INJ_MAX_STEP = 2.5e-12
# The replica and kick runs of a row restart from the free-running ring's node voltages this long
# before the row's first reference edge, so no run repeats the ring's start. The restart shifts the
# ring's phase by about 0.1 ps, the same in every run of the row, and the replica run subtracts it.
INJ_RESTART_LEAD = 50e-12
# Nodes that a source holds keep the source's value at a restart
HELD_NODES = ("vdd", "hi", "vdrv", "vctrl", "ref_src")
THETA_MARGIN = 15.0
THETA_SLACK = 5.0
THETA_PS = (-700, -560, -440, -340, -280, -230, -190, -155, -125, -100, -80, -60, -40, -20, 0, 20, 40, 60, 80,
            100, 120, 160, 220, 320, 420, 500)

# Axis points left out of a row where its c(theta) is nearly straight, and filled by interpolation.
# The full rows of the tt, slow and fast corners differ from that interpolation by at most 1.0 ps.
THETA_SKIP_PS = {500.0: (-280, -125, -80, 320, 420), 1000.0: (-125, 120)}

# Axis points of a sparse row. The model bench's 500 MHz row serves only the model's lock from
# enable at N = 5, and from these points the model gave the same lock times and settled state as
# from the whole row at every corner (doc/ci_cost.rst). A loop bench at N = 5 measures it whole.
THETA_SPARSE_PS = (-700, -440, -230, -100, -40, 20, 80, 160, 500)

# Pump codes, and the window in which the net charge of the PFD-driven pump is read
PUMP_CODES = (5, 10)
PUMP_FIRST = 2e-9
PUMP_FROM = 12e-9
PUMP_CYCLES = 2
PUMP_TSTOP = 32.5e-9
PUMP_STEP = 5e-12

# Held pump: en low from 66.5 to 146.5 ns with one 20 ns dnx pulse inside, edges between PFD pulses.
# Each window gives (figure, start, stop, held time in the window); the hold current comes from two
# whole reference cycles with nothing switching but the PFD.
HOLD_CHANGES = {"en": ((0.0, True), (66.5e-9, False), (146.5e-9, True)), "dnx": ((106.5e-9, True), (126.5e-9, False))}
HOLD_TSTOP = 151.5e-9
HOLD_QUIET = (86e-9, 106e-9)
HOLD_WINDOWS = (("en_fall_fc", 66e-9, 86e-9, 19.5e-9), ("dnx_rise_fc", 106e-9, 116.5e-9, 10.5e-9),
                ("dnx_fall_fc", 116.5e-9, 146e-9, 29.5e-9), ("en_rise_fc", 146e-9, 151.5e-9, 0.5e-9))
HOLD_DNX = (106e-9, 146e-9)

# PFD lead threshold search
LEAD_SPAN_PS = 40.0
LEAD_STEPS = 7
LEAD_FIRST = 1e-9
LEAD_GAP = 5e-9
LEAD_READ = 7.8e-9
LEAD_TSTOP = 8e-9

# Path run: trim code k from 18 + 20 k ns, read on the second reference edge after it
PATH_TSTOP = 176e-9
PATH_FROM = 40e-9
PATH_MAX_STEP = 5e-12
# At slow the converter's clock starts 19 ns after a start from the operating point, and the flop
# run needs two div edges after it
FLOP_TSTOP = 40e-9
EARLY_FROM = 8e-9

# Filter and regulator
LPF_FREQS = (1e6, 10e6)


class BlockError(RuntimeError):
    pass


def log(text):
    print(text, flush=True)


def supply():
    return float(os.environ.get("SIGNOFF_VDD", "1.8"))


def temperature():
    return float(os.environ.get("SIGNOFF_TEMP", "27"))


def speed():
    return CORNER_SPEED.get(simrun.corner(), max(CORNER_SPEED.values()))


def bits(value, width):
    """Code as tie nets, MSB first."""
    if not 0 <= value < 2 ** width:
        raise BlockError(f"code {value} does not fit {width} bits")
    return " ".join("hi" if (value >> bit) & 1 else "0" for bit in reversed(range(width)))


# Measurements on waveforms and figures

def window_mean(t, y, t0, t1):
    """Mean of y between t0 and t1, trapezoidal, with the end points interpolated."""
    t, y = waveform._samples(t, y, "y")
    if not (np.isfinite(t0) and np.isfinite(t1)) or not t0 < t1:
        raise BlockError(f"window {t0:g} to {t1:g} s is empty")
    if t0 < t[0] or t1 > t[-1]:
        raise BlockError(f"window {t0:g} to {t1:g} s is outside the record")
    inner = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inner], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[inner], [np.interp(t1, t, y)]))
    return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)) / (t1 - t0))


def ring_point(t, p1, vring, current, start, cycles=BAND_CYCLES):
    """Frequency (MHz), mean ring current (mA), and the change of period (%) and of vring (mV)
    from the first half of the window to the second.

    The frequency is read from the falling edges of p1 at half of vring over the first whole
    cycles after start, and the current over the same cycles.
    """
    if cycles < 2 or cycles % 2:
        raise BlockError(f"cycles must be even and at least 2, got {cycles}")
    t, p1 = waveform._samples(t, p1, "p1")
    after = t >= start
    if np.count_nonzero(after) < 2:
        raise BlockError(f"the record ends before {start:g} s")
    half = 0.5 * window_mean(t, vring, start, t[-1])
    edges = waveform.crossings(t, p1, half, "fall")
    edges = edges[edges >= start]
    if edges.size < cycles + 1:
        raise BlockError(f"only {max(edges.size - 1, 0)} whole cycles after {start:g} s, need {cycles}")
    edges = edges[:cycles + 1]
    span = edges[-1] - edges[0]
    middle = edges[cycles // 2]
    first, second = middle - edges[0], edges[-1] - middle
    change = 100 * (second - first) / first
    supply_change = (window_mean(t, vring, middle, edges[-1]) - window_mean(t, vring, edges[0], middle)) * 1e3
    return cycles / span / 1e6, window_mean(t, current, edges[0], edges[-1]) * 1e3, change, supply_change


def interpolate_vctrl(vctrls, freqs, target):
    """Control voltage at which a rising band curve reaches the target, and the gain there (MHz/V)."""
    x = np.asarray(vctrls, dtype=float)
    f = np.asarray(freqs, dtype=float)
    if x.ndim != 1 or x.shape != f.shape or x.size < 2:
        raise BlockError("a band curve needs at least two points with one frequency each")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(f))):
        raise BlockError("band curve holds values that are not finite")
    if np.any(np.diff(x) <= 0) or np.any(np.diff(f) <= 0):
        raise BlockError("band curve does not rise with vctrl")
    if not f[0] <= target <= f[-1]:
        raise BlockError(f"{target:g} MHz lies outside the band's {f[0]:.1f} to {f[-1]:.1f} MHz")
    index = int(np.clip(np.searchsorted(f, target) - 1, 0, f.size - 2))
    gain = (f[index + 1] - f[index]) / (x[index + 1] - x[index])
    return float(x[index] + (target - f[index]) / gain), float(gain)


def lock_point(vctrls, freq_grid, target, vmid=VMID):
    """Band whose frequency at vmid lies nearest the target, and the vctrl and gain there."""
    x = np.asarray(vctrls, dtype=float)
    grid = np.asarray(freq_grid, dtype=float)
    if grid.ndim != 2 or grid.shape[1] != x.size or grid.shape[0] < 1:
        raise BlockError("frequency grid does not match the control points")
    at_vmid = [float(np.interp(vmid, x, row)) for row in grid]
    band = int(np.argmin([abs(value - target) for value in at_vmid]))
    vctrl, gain = interpolate_vctrl(x, grid[band], target)
    return band, vctrl, gain


def bracketing_points(vctrls, freq_grid, target):
    """The lock band's two control points on either side of the target's lock point."""
    band, vctrl, _ = lock_point(vctrls, freq_grid, target)
    points = sorted(float(value) for value in vctrls)
    upper = min(max(int(np.searchsorted(points, vctrl)), 1), len(points) - 1)
    return [(band, points[upper - 1]), (band, points[upper])]


def nearest_edge(edges, moment):
    """Index of the edge nearest a moment."""
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0:
        raise BlockError("no edges")
    return int(np.argmin(np.abs(edges - moment)))


def advances(free, run, first, count):
    """Times of free edges first to first + count and how much earlier the run's nearest edges come."""
    if first < 0 or first + count > free.size:
        raise BlockError(f"free edges {first} to {first + count} are not in the record")
    times = free[first:first + count]
    return times, np.array([edge - run[nearest_edge(run, edge)] for edge in times])


def correction(free, kicked, pulse, replica=None, shift=0.0, skip=INJ_SKIP, read=INJ_READ):
    """Pulse timing theta against the free-running fall it meets, and the advance of later edges.

    free and kicked are the falling edges of p1 without and with the reference edge. Each later
    free edge is matched to the nearest kicked edge, so an advance of up to half a period is read
    right. replica holds the edges of a run whose reference edge came shift earlier with the pulse
    held off. Its advances, taken at the same time after the reference edge, are subtracted, so
    what the reference edge does to the ring through its supply is not counted as injection.
    Returns theta, the mean advance (positive when the kicked edges come earlier) and the spread
    of the advances, all in seconds.
    """
    free = waveform._edges(free, "free edges")
    kicked = waveform._edges(kicked, "kicked edges")
    met = nearest_edge(free, pulse)
    theta = pulse - free[met]
    if met < 1 or met + skip + read + 1 >= free.size:
        raise BlockError("the pulse does not have a free edge before it and enough after it")
    period = float(np.median(np.diff(free[met - 1:met + skip + read + 1])))

    # Edges before the reference edge must agree, or the two runs differ in more than the pulse
    runs = [kicked] if replica is None else [kicked, waveform._edges(replica, "replica edges")]
    for run in runs:
        early = free[free < pulse - 2 * period - max(shift, 0.0)]
        if early.size:
            gaps = [abs(edge - run[nearest_edge(run, edge)]) for edge in early[-3:]]
            if max(gaps) > 0.5e-12:
                raise BlockError(f"edges before the pulse differ by {max(gaps) * 1e12:.2f} ps")
        if run[-1] < free[met + skip + read - 1] - 0.5 * period:
            raise BlockError("a run ends before the edges read")

    times, values = advances(free, kicked, met + skip, read)
    if replica is not None:
        start = max(met - 2, 0)
        covered = np.count_nonzero(free[start:] <= runs[1][-1] + 0.25 * period)
        floor_times, floor = advances(free, runs[1], start, min(skip + read + 3, covered))
        if times[0] - shift < floor_times[0] or times[-1] - shift > floor_times[-1]:
            raise BlockError("the replica run does not cover the edges read")
        values = values - np.interp(times - shift, floor_times, floor)
    return float(theta), float(np.mean(values)), float(np.ptp(values))


def met_advance(free, kicked, pulse, replica=None, shift=0.0):
    """How much earlier the free-running fall that the pulse meets comes in the kicked run, in seconds.

    In lock the divider retimes this fall. A pulse that comes before it moves it by far less than
    c(theta), which is read on the later edges. The replica run is subtracted as in correction().
    """
    free = waveform._edges(free, "free edges")
    kicked = waveform._edges(kicked, "kicked edges")
    met = nearest_edge(free, pulse)
    if met < 1 or met + 1 >= free.size:
        raise BlockError("the pulse does not have a free edge on each side of the one it meets")
    if kicked[-1] < free[met] + 0.5 * (free[met + 1] - free[met]):
        raise BlockError("the kicked run ends before the met fall")
    _, values = advances(free, kicked, met, 1)
    value = float(values[0])
    if replica is not None:
        replica = waveform._edges(replica, "replica edges")
        period = float(free[met + 1] - free[met])
        start = max(met - 2, 0)
        covered = np.count_nonzero(free[start:] <= replica[-1] + 0.25 * period)
        moment = free[met] - shift
        if covered < 2:
            raise BlockError("the replica run does not cover the met fall")
        floor_times, floor = advances(free, replica, start, min(5, covered))
        if not floor_times[0] <= moment <= floor_times[-1]:
            raise BlockError("the replica run does not cover the met fall")
        value -= float(np.interp(moment, floor_times, floor))
    return value


def fill_row(theta_axis, thetas, values, period, margin=THETA_MARGIN):
    """c(theta) on the shared axis: interpolated within the row's own period, held flat beyond it."""
    axis = np.asarray(theta_axis, dtype=float)
    thetas = np.asarray(thetas, dtype=float)
    values = np.asarray(values, dtype=float)
    if thetas.size < 2 or thetas.shape != values.shape:
        raise BlockError("a correction row needs at least two measured points")
    if not (np.all(np.isfinite(thetas)) and np.all(np.isfinite(values))):
        raise BlockError("correction row holds values that are not finite")
    order = np.argsort(thetas)
    thetas, values = thetas[order], values[order]
    if np.any(np.diff(thetas) <= 0):
        raise BlockError("two measured points share one theta")
    inside = np.isin(axis, row_thetas(axis, period, margin))
    missing = axis[inside & ((axis < thetas[0] - THETA_SLACK) | (axis > thetas[-1] + THETA_SLACK))]
    if missing.size:
        raise BlockError(f"theta {missing[0]:g} ps lies inside the period but outside the measured points")
    return [float(value) for value in np.interp(axis, thetas, values)]


def advancing_slope(theta_axis, row):
    """Steepest fall of c(theta) between its peak and the first point after it at or below zero.

    Returns the slope's magnitude (the k of the loop budget) and the theta at its middle. Only
    that stretch is the advancing side: past the dead zone c(theta) falls again where the pulse
    meets the rising edge.
    """
    theta = np.asarray(theta_axis, dtype=float)
    values = np.asarray(row, dtype=float)
    if theta.ndim != 1 or theta.shape != values.shape or theta.size < 2:
        raise BlockError("theta and c(theta) must be lists of equal length, at least two")
    if not (np.all(np.isfinite(theta)) and np.all(np.isfinite(values))) or np.any(np.diff(theta) <= 0):
        raise BlockError("theta must rise and every value must be finite")
    peak = int(np.argmax(values))
    if values[peak] <= 0:
        raise BlockError("c(theta) never advances the ring")
    after = np.nonzero(values[peak:] <= 0)[0]
    if after.size == 0:
        raise BlockError("c(theta) has no dead zone after its peak")
    end = peak + int(after[0])
    slopes = -np.diff(values[peak:end + 1]) / np.diff(theta[peak:end + 1])
    index = int(np.argmax(slopes))
    return float(slopes[index]), float(0.5 * (theta[peak + index] + theta[peak + index + 1]))


def measured_thetas(theta_axis, period, row_mhz, skip=None, margin=THETA_MARGIN, sparse=False):
    """Axis points within the row's period that get a run of their own."""
    inside = row_thetas(theta_axis, period, margin)
    if sparse:
        return [theta for theta in inside if theta in THETA_SPARSE_PS]
    skip = THETA_SKIP_PS if skip is None else skip
    left_out = skip.get(float(row_mhz), ())
    return [theta for theta in inside if theta not in left_out]


def row_thetas(theta_axis, period, margin=THETA_MARGIN):
    """Axis points within one ring period centred on the falling edge, kept margin clear of its ends.

    A pulse planned right at half a period can meet the neighbouring edge instead, so the ends
    are left out and held flat.
    """
    return [float(theta) for theta in theta_axis if -period / 2 + margin <= theta < period / 2 - margin]


def pair_before(late, early, limit):
    """Delay from the latest early edge before each late edge, for delays below limit."""
    late = waveform._edges(late, "late edges")
    early = waveform._edges(early, "early edges")
    delays = []
    for edge in late:
        index = np.searchsorted(early, edge) - 1
        if index < 0:
            continue
        delays.append(edge - early[index])
    delays = np.array(delays)
    if delays.size == 0:
        raise BlockError("no late edge follows an early edge")
    if np.any(delays >= limit):
        raise BlockError(f"a delay of {delays.max() * 1e12:.1f} ps is not below {limit * 1e12:.1f} ps")
    return delays


def bisect_threshold(lead_at, low, high, steps):
    """Skew at which lead switches from 0 (at low) to 1 (at high), by bisection."""
    if not low < high or steps < 1:
        raise BlockError("the search needs low below high and at least one step")
    if lead_at(low) != 0:
        raise BlockError(f"lead is not 0 at a skew of {low:g}")
    if lead_at(high) != 1:
        raise BlockError(f"lead is not 1 at a skew of {high:g}")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if lead_at(middle):
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def logic_level(value, vdd):
    """0 or 1 from a voltage, or an error when it is no clean level."""
    if not np.isfinite(value):
        raise BlockError(f"logic level {value} is not finite")
    if value < 0.2 * vdd:
        return 0
    if value > 0.8 * vdd:
        return 1
    raise BlockError(f"{value:.3f} V is not a logic level at {vdd:g} V")


FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def parse_figures(log_text, names):
    """Named figures printed as 'name = number'; a name missing, repeated or not a number fails."""
    found = {}
    for line in log_text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        if name in found:
            raise BlockError(f"{name} is printed twice")
        try:
            value = float(text)
        except ValueError:
            raise BlockError(f"{name} = {text} is not a number") from None
        if not np.isfinite(value):
            raise BlockError(f"{name} = {text} is not finite")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BlockError(f"no figure for {', '.join(missing)}")
    return found


# Decks

def run_figures(name, circuit, control, names):
    """Run a deck whose control block prints figures, and return them."""
    folder = simrun.workdir(name)
    text = "\n".join([f"* {name}", f".include {simrun.header()}", f".include {simrun.netlist()}",
                      circuit.strip(), ".control", "set num_threads=1", control.strip(), ".endc", ".end", ""])
    (folder / "run.sp").write_text(text)
    code, output = simrun.ngspice("run.sp", folder)
    (folder / "run.log").write_text(output)
    simrun.check_log(name, folder, code, output)
    return parse_figures(output, names)


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.4f}" for t, v in points) + ")"


def clock_source(name, edges, vdd, width=TREF / 2):
    """A source that rises at each given time and falls width later, through the bench's clock driver."""
    points = [(0.0, 0.0)]
    for rise in edges:
        points += [(rise, 0.0), (rise + EDGE, vdd), (rise + width, vdd), (rise + width + EDGE, 0.0)]
    return f"v{name} {name}_src 0 {pwl(points)}\nx{name} vdrv 0 {name}_src {name} clkdrv\n"


def logic_source(name, changes, vdd):
    """A logic input that takes the given (time, level) values, through the bench's clock driver."""
    points = [(0.0, vdd if changes and changes[0][0] <= 0 and changes[0][1] else 0.0)]
    level = points[0][1]
    for at, high in changes:
        if at <= 0:
            continue
        new = vdd if high else 0.0
        points += [(at, level), (at + EDGE, new)]
        level = new
    return f"v{name} {name}_src 0 {pwl(points)}\nx{name} vdrv 0 {name}_src {name} clkdrv\n"


SUPPLIES = """
.include {root}/bench/clkdrv.spice
vsupply vdd 0 {vdd}
vlogic hi 0 {vdd}
vdriver vdrv 0 {vdd}
"""

# Divider clock input as in slitx_div, used where the divider itself would only add run time
DIVIDER_INPUT = """
xdivp vdd divclk vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2.68 ad=0.78 as=0.78 pd=6.16 ps=6.16
xdivn 0 divclk 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=3.34 ad=0.97 as=0.97 pd=7.26 ps=7.26
cw_divclk divclk 0 7.5f
"""

IDLE_BIAS = """
xibcp ibcp ibcp 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xibbuf ibbuf ibbuf 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
"""


def supplies():
    return SUPPLIES.format(root=simrun.ROOT, vdd=supply())


def ring_circuit(band, vctrl, inj="0", extra="", state=None):
    """Bias, regulator and ring loaded by the buffer's converters, with vctrl driven.

    A 0 V meter in the ring's supply wire reads the ring current. The ring starts from the same
    node voltages as in the whole-core runs. state presets
    the regulator's inner nodes and vring to their values under the ring's load, which saves the
    30 ns that the regulator otherwise takes to pick up the load.
    """
    if state is None:
        state = {"vring": vctrl}
    preset = " ".join(f"v({node})={value:.5f}" for node, value in state.items())
    return f"""{supplies()}
vcontrol vctrl 0 {vctrl:.5f}
xbias vdd 0 hi ibcp ibldo ibbuf vmid slitx_bias
xldo vdd 0 hi ibldo vctrl vring slitx_ldo
vmeter vring ringsupply 0
xring ringsupply 0 {inj} {bits(band, 3)} p1 p2 p3 slitx_ring
xbuf vdd 0 p1 p2 p3 0 0 hi out divclk slitx_buf
xload out 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
{IDLE_BIAS}
{extra}
.ic {preset} v(p1)=0 v(p2)={vctrl:.5f} v(p3)=0
"""


def guess_mhz(band, vctrl):
    return osc.guess_mhz(band, vctrl) * speed()


# Band curves

BAND_PROBES = ["v(p1)", "v(vring)", "i(vmeter)"]
SEED_PROBES = BAND_PROBES + [f"v({node})" for node in LDO_NODES[:-1]] + ["v(xbuf.a1)"]


def regulator_state(preset):
    """The regulator nodes of a band run's preset, for the runs that preset only the regulator."""
    return {node: preset[node] for node in LDO_NODES}


def band_run(band, vctrl, state=None, timing=False):
    """Frequency and ring current of one band at one control voltage, and the preset for later runs.

    Without a preset state the run waits for the regulator to settle under the load, and its preset
    holds the regulator's state and the converter inputs' start. A timing run takes the step control
    of the runs that feed edge timing, and waits until the regulator has taken up the band's own
    current, which differs from the seed band's by up to 0.6 %; the others need only pick a band.
    """
    guess = guess_mhz(band, vctrl) * 1e6
    settle = max(TIMING_SETTLE if timing else BAND_SETTLE, 2 / guess) if state else SEED_SETTLE
    probes = BAND_PROBES if state else SEED_PROBES
    cycles = window_cycles(guess)
    step = 1.0 / (guess * STEPS_PER_CYCLE)
    options = ""
    if timing:
        step = min(step, BAND_MAX_STEP)
        options = TIMING_OPTIONS
    tstop = settle + (cycles + 3) / guess
    name = f"band{band}_mv{round(vctrl * 1000)}" + ("_timing" if timing else "")
    for _ in range(3):
        analysis = timed_analysis(step, tstop) if timing else f"tran {step:.4g} {tstop:.6g} 0 {step:.4g}"
        wave = simrun.run(name, ring_circuit(band, vctrl, extra=DIVIDER_INPUT, state=state), analysis, probes,
                          options=options)
        try:
            freq, current, change, supply_change = ring_point(wave["time"], wave["v(p1)"], wave["v(vring)"],
                                                              wave["i(vmeter)"], settle, cycles)
        except BlockError as error:
            if "whole cycles" not in str(error):
                raise
            tstop = settle + 2 * (tstop - settle)
            continue
        # The regulator must have settled; the ring's own start-up drift is only reported
        if abs(supply_change) > STEADY_MV:
            raise BlockError(f"band {band} at {vctrl:.3f} V: vring moves {supply_change:+.3f} mV within the window")
        note = " (still drifting)" if abs(change) > DRIFT_PCT else ""
        log(f"band {band} at {vctrl:.3f} V: {freq:.2f} MHz, {current:.4f} mA, period change {change:+.3f} %, "
            f"vring change {supply_change:+.3f} mV{note}")
        t = wave["time"]
        if state:
            return freq, current, state
        held = {node: window_mean(t, wave[f"v({node})"], settle, t[-1]) for node in LDO_NODES}
        held.update(osc.converter_preset(float(wave["v(xbuf.a1)"][0]), held["vring"], vctrl))
        return freq, current, held
    raise BlockError(f"band {band} at {vctrl:.3f} V: too few cycles by {tstop:.3g} s")


def timed_analysis(step, tstop):
    """tran line of a timing run, its stop rounded up to a whole number of steps.

    A slow-corner band run at 5 ps stopped with a vanishing step at its stop time, and ran through
    once the stop fell on a whole step.
    """
    if not (step > 0 and tstop > step and np.isfinite(tstop)):
        raise BlockError(f"step {step} and stop {tstop} do not make a run")
    steps = int(np.ceil(tstop / step * (1 - 1e-12)))
    return f"tran {step:.6g} {steps * step:.12g} 0 {step:.6g}"


def window_cycles(freq):
    """Even number of cycles, 4 to 16, that fits the reading window at a frequency in Hz.

    A slow ring is read over fewer cycles rather than over a longer time, to keep its runs short.
    """
    return int(min(BAND_CYCLES, max(4, 2 * (BAND_WINDOW * freq // 2))))


def fill_edges(points, curves, seed_band=SEED_BAND, bands=BANDS):
    """Frequency and current grids over points, and the (band, vctrl) pairs that were not measured.

    curves maps (band, vctrl) to (MHz, mA). A missing point takes the band's value at its nearest
    measured point, scaled by the seed band's ratio between the two points.
    """
    missing_seed = [vctrl for vctrl in points if (seed_band, vctrl) not in curves]
    if missing_seed:
        raise BlockError(f"the seed band has no point at {missing_seed[0]:g} V")
    freq, current, filled = [], [], []
    for band in range(bands):
        measured = [vctrl for vctrl in points if (band, vctrl) in curves]
        if not measured:
            raise BlockError(f"band {band} has no measured point")
        freq_row, current_row = [], []
        for vctrl in points:
            if (band, vctrl) in curves:
                value = curves[(band, vctrl)]
            else:
                near = min(measured, key=lambda point: abs(point - vctrl))
                scale = [curves[(seed_band, vctrl)][k] / curves[(seed_band, near)][k] for k in (0, 1)]
                value = [curves[(band, near)][k] * scale[k] for k in (0, 1)]
                filled.append([band, float(vctrl)])
            freq_row.append(float(value[0]))
            current_row.append(float(value[1]))
        freq.append(freq_row)
        current.append(current_row)
    return freq, current, filled


def interpolate_state(states, vctrl):
    """Regulator state at a control voltage, interpolated between the seed runs' states."""
    points = sorted(states)
    if len(points) < 2:
        raise BlockError("need regulator states at two control voltages at least")
    return {node: float(np.interp(vctrl, points, [states[point][node] for point in points]))
            for node in states[points[0]]}


# Injection

INJ_PROBES = ["v(p1)", "v(pulse)", "v(vring)"]


def injection_circuit(band, vctrl, enable, edges, state=None):
    """Bias, regulator, injector and ring with the buffer, and reference edges at the given times."""
    vdd = supply()
    if edges:
        source = clock_source("ref", edges, vdd)
    else:
        source = "vref ref_src 0 0\nxref vdrv 0 ref_src ref clkdrv\n"
    extra = f"""
{source}cw_ref ref 0 30f
xinj vdd 0 vrep ref {'hi' if enable else '0'} {bits(INJ_TRIM, 3)} pulse refd slitx_inj
* Replica supply on a bias copy of its own, because IDLE_BIAS sinks this deck's ibbuf
xbiasrep vdd 0 hi ibcprep ibldorep ibbufrep vmidrep slitx_bias
xrepin vctrl vrepin 0 sky130_fd_pr__res_high_po_0p35 L=90 mult=1 m=1
xrepinc vrepin 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xrepldo vdd 0 hi ibbufrep vrepin vrep slitx_ldo
xrepload vrep vrep 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=11 nf=2 ad=1.595 as=3.19 pd=11.58 ps=23.16 m=1
{DIVIDER_INPUT}"""
    return ring_circuit(band, vctrl, inj="pulse", extra=extra, state=state)


def injection_run(name, band, vctrl, target_mhz, tstop, edges=(), enable=True, level=None, state=None,
                  restart=None):
    """Waveforms and falling edges of p1 at the given level, or at half of vring when none is given.

    A run given a restart (from restart_state) starts at its moment from its node voltages, and
    its edges before that moment are the free-running run's.
    """
    # The pulse's edges need the step of the fastest row at every row
    step = INJ_MAX_STEP
    moment = 0.0 if restart is None else restart["moment"]
    if restart is not None and (level is None or any(edge <= moment for edge in edges)):
        raise BlockError("a restarted run needs a level and its reference edges after the restart")
    circuit = injection_circuit(band, vctrl, enable, [edge - moment for edge in edges], state)
    if restart is not None:
        circuit = restart_circuit(circuit, restart["nodes"])
    wave = simrun.run(name, circuit, timed_analysis(step, tstop - moment), INJ_PROBES, options=TIMING_OPTIONS)
    wave["time"] = wave["time"] + moment
    t = wave["time"]
    if level is None:
        level = 0.5 * window_mean(t, wave["v(vring)"], INJ_PULSE_AT / 2, t[-1])
    falls = waveform.crossings(t, wave["v(p1)"], level, "fall")
    if restart is not None:
        falls = np.concatenate((restart["falls"][restart["falls"] < moment], falls))
    return wave, falls, level


# Restart of the kick runs

def restart_moment(edges, lead=INJ_RESTART_LEAD, step=INJ_MAX_STEP):
    """Restart time on the run's step grid, at least lead before the first reference edge."""
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0 or not np.all(np.isfinite(edges)):
        raise BlockError("a restart needs the row's reference edges")
    moment = math.floor((float(np.min(edges)) - lead) / step + 1e-9) * step
    if moment <= 0:
        raise BlockError(f"the first reference edge at {np.min(edges):.4g} s leaves no time before the restart")
    return moment


def read_state(path, moment):
    """Node voltages at one time point of an ascii raw file from ngspice, without the held nodes."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BlockError(f"{path} was not written")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        first = lines.index("Variables:") + 1
        names = [lines[first + index].split()[1] for index in range(count)]
        numbers = " ".join(lines[lines.index("Values:") + 1:]).split()
    except (StopIteration, ValueError, IndexError) as error:
        raise BlockError(f"{path} is not an ascii raw file: {error}")
    if names[0] != "time" or not numbers or len(numbers) % (count + 1):
        raise BlockError(f"{path} holds {len(numbers)} numbers for {count} vectors")
    points = np.array(numbers, dtype=float).reshape(-1, count + 1)[:, 1:]
    index = int(np.argmin(np.abs(points[:, 0] - moment)))
    if abs(points[index, 0] - moment) > 1e-3 * INJ_MAX_STEP:
        raise BlockError(f"{path} has no point at {moment:.6g} s")
    nodes = {}
    for name, value in zip(names[1:], points[index, 1:]):
        match = re.fullmatch(r"v\((.+)\)", name)
        if match and match.group(1) not in HELD_NODES:
            nodes[match.group(1)] = float(value)
    if not nodes or not all(np.isfinite(value) for value in nodes.values()):
        raise BlockError(f"{path} holds no finite node voltages at {moment:.6g} s")
    return nodes


def restart_circuit(circuit, nodes):
    """The circuit with its .ic card replaced by the given node voltages."""
    lines = circuit.splitlines()
    cards = [index for index, line in enumerate(lines) if line.startswith(".ic ")]
    if len(cards) != 1:
        raise BlockError(f"the circuit has {len(cards)} .ic cards, not one")
    values = [f"v({node})={value:.12g}" for node, value in nodes.items()]
    card = [".ic " + " ".join(values[:6])] + ["+ " + " ".join(values[k:k + 6]) for k in range(6, len(values), 6)]
    return "\n".join(lines[:cards[0]] + card + lines[cards[0] + 1:]) + "\n"


def restart_state(name, band, vctrl, run, moment):
    """Node voltages of a row's free-running run at moment, from a copy of that run stopped there."""
    if not 0 < moment < run["probe"]:
        raise BlockError(f"restart at {moment:.4g} s lies outside the free-running run")
    step = INJ_MAX_STEP
    steps = int(round(moment / step))
    analysis = f"tran {step:.6g} {steps * step:.12g} {max(steps - 10, 0) * step:.12g} {step:.6g}"
    simrun.run(name, injection_circuit(band, vctrl, True, [run["probe"]], run["state"]), analysis, INJ_PROBES,
               options=TIMING_OPTIONS, extra_control="set filetype=ascii\nwrite state.raw")
    return {"moment": moment, "nodes": read_state(simrun.workdir(name) / "state.raw", moment), "falls": run["falls"]}


def pulse_edges(wave):
    """Rising edge and width of the single pulse of a run, at half of vdd."""
    t = wave["time"]
    half = supply() / 2
    if np.max(wave["v(pulse)"]) < half:
        raise BlockError("no pulse")
    rise = waveform.crossings(t, wave["v(pulse)"], half, "rise")
    fall = waveform.crossings(t, wave["v(pulse)"], half, "fall")
    if rise.size != 1 or fall.size != 1 or fall[0] <= rise[0]:
        raise BlockError(f"expected one pulse, found {rise.size} rising and {fall.size} falling edges")
    return float(rise[0]), float(fall[0] - rise[0])


# Pump and PFD

def pfd_pump_circuit(icp, vctrl, skew, tstop):
    """The pump at one code driven by slitx_pfd, with refd and div through equal clock drivers and
    div skew (s) behind refd; a meter holds vctrl."""
    vdd = supply()
    edges = [PUMP_FIRST + k * TREF for k in range(int((tstop - PUMP_FIRST) / TREF) + 1)]
    return (supplies() + clock_source("refd", edges, vdd) + clock_source("div", [edge + skew for edge in edges], vdd)
            + "cw_refd refd 0 30f\ncw_div div 0 30f\n"
            + "xpfd vdd 0 refd div up upb dn dnb lead slitx_pfd\n"
            + "xleadin lead 0 0 vdd vdd lead_in sky130_fd_sc_hd__buf_1\n"
            + pump("p", "up upb dn dnb", icp, vctrl))


def pump(tag, inputs, icp, vctrl):
    """A pump with its own bias; its meter holds vctrl, so the filter would carry no current."""
    return f"""
xbias{tag} vdd 0 hi ibcp{tag} ibldo{tag} ibbuf{tag} vmid{tag} slitx_bias
xibldo{tag} ibldo{tag} ibldo{tag} 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xibbuf{tag} ibbuf{tag} ibbuf{tag} 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcp{tag} vdd 0 {inputs} 0 hi 0 {bits(icp, 4)} ibcp{tag} vmid{tag} vctrl{tag} 0 slitx_cp
vmeter{tag} vctrl{tag} 0 {vctrl:.4f}
"""


STATIC_CONTROL = """
op
let up = i(vmeteru) * 1e6
let down = -i(vmeterd) * 1e6
let mid = v(vmidu)
echo "up_ua = $&up"
echo "dn_ua = $&down"
echo "vmid_v = $&mid"
"""

PUMP_PROBES = ["i(vmeterp)", "v(up)", "v(dn)"]


def pump_run(icp, vctrl=VMID):
    """Up and down currents (uA) held on, charge offset (ps) and on-time (ps) at zero skew, and vmid."""
    static = supplies() + pump("u", "hi 0 0 hi", icp, vctrl) + pump("d", "0 hi hi 0", icp, vctrl)
    figures = run_figures(f"pump{icp}_static", static, STATIC_CONTROL, ["up_ua", "dn_ua", "vmid_v"])
    wave = simrun.run(f"pump{icp}", pfd_pump_circuit(icp, vctrl, 0.0, PUMP_TSTOP),
                      f"tran {PUMP_STEP:.3g} {PUMP_TSTOP:.4g} 0 {PUMP_STEP:.3g}", PUMP_PROBES)
    figures.update(pump_figures(wave, supply(), figures["up_ua"], figures["dn_ua"]))
    return figures


def pump_figures(wave, vdd, up, down, start=PUMP_FROM, cycles=PUMP_CYCLES):
    """Charge offset (ps) and on-time (ps) of a PFD-driven pump over whole reference cycles from start.

    The offset is the net charge into vctrl per cycle over the mean of the up and down currents (uA),
    positive when it charges vctrl.
    """
    if not (up > 0 and down > 0):
        raise BlockError(f"pump currents {up} and {down} uA do not flow the right way")
    t = wave["time"]
    stop = start + cycles * TREF
    charge = window_mean(t, wave["i(vmeterp)"], start, stop) * (stop - start)
    offset = charge / cycles / (0.5 * (up + down) * 1e-6) * 1e12
    widths = []
    for probe in ("v(up)", "v(dn)"):
        rise = waveform.crossings(t, wave[probe], vdd / 2, "rise")
        fall = waveform.crossings(t, wave[probe], vdd / 2, "fall")
        rise = rise[(rise >= start) & (rise < stop)]
        if rise.size != cycles:
            raise BlockError(f"{probe} has {rise.size} pulses in the window, expected {cycles}")
        for edge in rise:
            later = fall[fall > edge]
            if later.size == 0:
                raise BlockError(f"{probe} does not fall after its pulse at {edge:.4g} s")
            widths.append(float(later[0] - edge))
    return {"offset_ps": offset, "on_time_ps": float(np.mean(widths)) * 1e12}


def held_pump_circuit(icp):
    """The pump at one code driven by slitx_pfd at zero skew, held by en with one dnx pulse, with
    vctrl and C1's lower plate held by meters."""
    vdd = supply()
    edges = [PUMP_FIRST + k * TREF for k in range(int((HOLD_TSTOP - PUMP_FIRST) / TREF) + 1)]
    return (supplies() + clock_source("refd", edges, vdd) + clock_source("div", edges, vdd)
            + logic_source("en", HOLD_CHANGES["en"], vdd) + logic_source("dnx", HOLD_CHANGES["dnx"], vdd)
            + "cw_refd refd 0 30f\ncw_div div 0 30f\n"
            + "xpfd vdd 0 refd div up upb dn dnb lead slitx_pfd\n"
            + "xleadin lead 0 0 vdd vdd lead_in sky130_fd_sc_hd__buf_1\n"
            + f"""
xbiash vdd 0 hi ibcph ibldoh ibbufh vmidh slitx_bias
xibldoh ibldoh ibldoh 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xibbufh ibbufh ibbufh 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcph vdd 0 up upb dn dnb dnx en 0 {bits(icp, 4)} ibcph vmidh vctrlh c1bh slitx_cp
vmeterh vctrlh 0 {VMID:.4f}
vmeterb c1bh 0 0
""")


def held_pump_figures(wave):
    """dnx charge (fC), the charge of each en and dnx edge (fC) and the hold current (nA) of a held pump.

    Edge charges and the hold current are the charge into vctrl and C1's lower plate together, which a
    transfer across C1 leaves unchanged, positive when it charges vctrl. Each edge's window loses the
    hold current over its held part. The dnx charge is what reaches the lower plate.
    """
    t = wave["time"]
    pair = np.asarray(wave["i(vmeterh)"], dtype=float) + np.asarray(wave["i(vmeterb)"], dtype=float)
    plate = np.asarray(wave["i(vmeterb)"], dtype=float)
    hold = window_mean(t, pair, *HOLD_QUIET)
    figures = {"hold_na": hold * 1e9}
    for name, start, stop, held in HOLD_WINDOWS:
        figures[name] = (window_mean(t, pair, start, stop) * (stop - start) - hold * held) * 1e15
    start, stop = HOLD_DNX
    moved = (window_mean(t, plate, start, stop) - window_mean(t, plate, *HOLD_QUIET)) * (stop - start) * 1e15
    if not moved > 0:
        raise BlockError(f"dnx moved {moved:.4g} fC onto C1's lower plate, not a positive charge")
    figures["dnx_charge_fc"] = moved
    return figures


def held_pump_run(icp):
    """Held pump figures at one code, vctrl at vmid."""
    wave = simrun.run(f"held{icp}", held_pump_circuit(icp), f"tran {PUMP_STEP:.3g} {HOLD_TSTOP:.4g} 0 {PUMP_STEP:.3g}",
                      ["i(vmeterh)", "i(vmeterb)"])
    figures = held_pump_figures(wave)
    log(f"held pump: icp {icp}: dnx {figures['dnx_charge_fc']:.2f} fC, edges en {figures['en_fall_fc']:+.3f} / "
        f"{figures['en_rise_fc']:+.3f} fC, dnx {figures['dnx_rise_fc']:+.3f} / {figures['dnx_fall_fc']:+.3f} fC, "
        f"hold {figures['hold_na']:+.3f} nA")
    return figures


# Input inverters of slitx_cp, as the PFD's load in the lead runs
PUMP_INPUTS = """
xugn upg up 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xugp upg up vdd vdd sky130_fd_pr__pfet_01v8 l=0.62 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xubn upbg upb 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xubp upbg upb vdd vdd sky130_fd_pr__pfet_01v8 l=0.62 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdgp dng dnb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdgn dng dnb 0 0 sky130_fd_pr__nfet_01v8 l=1 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdbp dnbg dn vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdbn dnbg dn 0 0 sky130_fd_pr__nfet_01v8 l=1 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
"""


def lead_circuit(skew):
    """slitx_pfd with div skew (s) behind refd on two edges, the first of which only clears the flops."""
    vdd = supply()
    edges = [LEAD_FIRST, LEAD_FIRST + LEAD_GAP]
    return (supplies() + clock_source("refd", edges, vdd, LEAD_GAP / 2)
            + clock_source("div", [edge + skew for edge in edges], vdd, LEAD_GAP / 2)
            + "cw_refd refd 0 30f\ncw_div div 0 30f\n"
            + "xpfd vdd 0 refd div up upb dn dnb lead slitx_pfd\n"
            + "xleadin lead 0 0 vdd vdd lead_in sky130_fd_sc_hd__buf_1\n" + PUMP_INPUTS)


def lead_run(skew_ps):
    """lead after the second edge pair, with div skew_ps behind refd."""
    tag = f"{skew_ps:+.3f}".replace("+", "p").replace("-", "m").replace(".", "_")
    wave = simrun.run(f"lead_{tag}", lead_circuit(skew_ps * 1e-12),
                      f"tran {PUMP_STEP:.3g} {LEAD_TSTOP:.4g} 0 {PUMP_STEP:.3g}", ["v(lead)"])
    return logic_level(float(np.interp(LEAD_READ, wave["time"], wave["v(lead)"])), supply())


def lead_threshold():
    threshold = bisect_threshold(lead_run, -LEAD_SPAN_PS, LEAD_SPAN_PS, LEAD_STEPS)
    log(f"pfd: lead switches at a skew of {threshold:+.2f} ps")
    return threshold


# Filter and regulator

LPF_CONTROL = """
let fa = {fa:g}
let fb = {fb:g}
foreach n 5 6 7 8 9 10
  let b3 = floor($n / 8)
  let b2 = floor(($n - 8 * b3) / 4)
  let b1 = floor(($n - 8 * b3 - 4 * b2) / 2)
  let b0 = $n - 8 * b3 - 4 * b2 - 2 * b1
  let v3 = {vdd} * b3
  let v2 = {vdd} * b2
  let v1 = {vdd} * b1
  let v0 = {vdd} * b0
  alter vn3 dc = v3
  alter vn2 dc = v2
  alter vn1 dc = v1
  alter vn0 dc = v0
  ac lin 10 {fa:g} {fb:g}
  let y = -i(vprobe)
  let g = real(y)
  let last = length(g) - 1
  let wa = 2 * pi * fa
  let wb = 2 * pi * fb
  let slope = (1 / g[0] - 1 / g[last]) / (1 / wa^2 - 1 / wb^2)
  let r1 = 1 / g[last] - slope / wb^2
  let c1 = 1 / sqrt(slope * r1)
  let xc = 1 / (wb * c1)
  let c2 = (imag(y[last]) - xc / (r1^2 + xc^2)) / wb
  let yl = -i(vloaded)
  let c2l = (imag(yl[last]) - xc / (r1^2 + xc^2)) / wb
  let r1k = r1 / 1000
  let c1p = c1 * 1e12
  let c2p = c2l * 1e12
  let c2f = c2 * 1e12
  echo "r1_n{{$n}}_kohm = $&r1k"
  if $n = 10
    echo "c1_pf = $&c1p"
    echo "c2_pf = $&c2p"
    echo "c2_filter_pf = $&c2f"
  end
end
"""


# The two regulators that follow vctrl in slitx_core, each on its own bias, the ring's loaded by a
# kit resistor drawing about its current (0.5 mA) and the replica's behind its input RC with its diode load
REGULATORS = """
xbiasr vdd 0 vdd ibcpr ibldor ibbufr vmidr slitx_bias
xdcpr ibcpr ibcpr 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 m=1
xdbufr ibbufr ibbufr 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 m=1
xldor vdd 0 vdd ibldor {node} vringr slitx_ldo
xloadr vringr 0 0 sky130_fd_pr__res_high_po W=1 L=5 mult=1 m=1
xbiasc vdd 0 vdd ibcpc ibldoc ibbufc vmidc slitx_bias
xdcpc ibcpc ibcpc 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 m=1
xdldoc ibldoc ibldoc 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=1 m=1
xrepinc {node} vrepinc 0 sky130_fd_pr__res_high_po_0p35 L=90 mult=1 m=1
xrepincc vrepinc 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xldoc vdd 0 vdd ibbufc vrepinc vrepc slitx_ldo
xloadc vrepc vrepc 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=11 nf=2 ad=1.595 as=3.19 pd=11.58 ps=23.16 m=1
"""


def extracted_cells(netlist_text):
    """Cells that signoff's cell netlist gives from an extracted layout rather than a schematic."""
    return re.findall(r"^\*\s*(\S+), extracted by ", netlist_text, re.M)


def about_text(corner, netlist_path):
    """Provenance line of a parameter set."""
    if not netlist_path:
        return f"Generated by bench/blocks.py at the {corner} corner from a scratch header; schematic netlists."
    extracted = extracted_cells(pathlib.Path(netlist_path).read_text())
    views = f"{', '.join(extracted)} from extracted layout, every other cell schematic" if extracted else "every cell schematic"
    return f"Generated by bench/blocks.py at the {corner} corner from signoff's corner header and cell netlist; {views}."


def filter_run():
    """R1 at every N and C1 from the filter's admittance at two frequencies, and C2 from a copy
    loaded with the two regulators, so that C2 holds their inputs.

    The regulators' inputs carry a small conductance besides their capacitance, which the fit of
    R1 and C1 would take for the R1 C1 branch (C1 read 18 % high at tt), so those two come from
    the filter alone.
    """
    circuit = f"""
vsupply vdd 0 {supply()}
xdut vctrl c1b 0 n3 n2 n1 n0 slitx_lpf
xcopy vctrll c1bl 0 n3 n2 n1 n0 slitx_lpf
vn3 n3 0 0
vn2 n2 0 0
vn1 n1 0 0
vn0 n0 0 0
vprobe vctrl 0 dc 0.95 ac 1
vloaded vctrll 0 dc 0.95 ac 1
{REGULATORS.format(node="vctrll")}
"""
    names = [f"r1_n{n}_kohm" for n in N_RANGE] + ["c1_pf", "c2_pf", "c2_filter_pf"]
    control = LPF_CONTROL.format(fa=LPF_FREQS[0], fb=LPF_FREQS[1], vdd=supply())
    figures = run_figures("filter", circuit, control, names)
    log("filter: R1 " + ", ".join(f"{figures[f'r1_n{n}_kohm']:.2f}" for n in N_RANGE)
        + f" kOhm, C1 {figures['c1_pf']:.1f} pF, C2 {figures['c2_pf']:.3f} pF with the regulators' inputs, "
        f"{figures['c2_filter_pf']:.3f} pF without")
    return figures


# vctrl points of the preset sweep, from the reset state past the top of the window
PRESET_POINTS = [round(0.05 * k, 2) for k in range(31)]

PRESET_CONTROL = """
dc vmeter 0 1.5 0.05
let drive = i(vmeter) * 1e6
let count = length(drive)
echo "preset_points = $&count"
foreach tag {tags}
  let k = $tag / 50
  let value = drive[$&k]
  echo "preset_ua_mv$tag = $&value"
end
"""


def preset_run():
    """Current (uA) that the vmid buffer drives through the pump's preset switch into vctrl, held
    at each of PRESET_POINTS, with the filter on vctrl; positive into vctrl."""
    circuit = f"""{supplies()}
xbias vdd 0 hi ibcp ibldo ibbuf vmid slitx_bias
xdldo ibldo ibldo 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=1 m=1
xdbuf ibbuf ibbuf 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 m=1
xcp vdd 0 0 hi 0 hi 0 0 hi {bits(10, 4)} ibcp vmid vctrl c1b slitx_cp
xlpf vctrl c1b 0 {bits(10, 4)} slitx_lpf
vmeter vctrl 0 0.95
"""
    tags = [round(v * 1000) for v in PRESET_POINTS]
    names = ["preset_points"] + [f"preset_ua_mv{tag}" for tag in tags]
    figures = run_figures("preset", circuit, PRESET_CONTROL.format(tags=" ".join(str(tag) for tag in tags)), names)
    if round(figures["preset_points"]) != len(PRESET_POINTS):
        raise BlockError(f"the preset sweep holds {figures['preset_points']:.0f} points, not {len(PRESET_POINTS)}")
    current = [figures[f"preset_ua_mv{tag}"] for tag in tags]
    if not current[0] > 0 > current[-1]:
        raise BlockError(f"the preset drives {current[0]:.1f} uA at 0 V and {current[-1]:.1f} uA at "
                         f"{PRESET_POINTS[-1]} V, not towards vmid from both ends")
    log("preset: " + ", ".join(f"{v:g} V {i:+.1f}" for v, i in zip(PRESET_POINTS[::5], current[::5])) + " uA")
    return current


LDO_CONTROL = """
let trim = 0
let pass = 0
while pass < 10
  op
  let id = @m.xsink.msky130_fd_pr__nfet_01v8[id]
  let trim = trim + ({current} - id) / @m.xsink.msky130_fd_pr__nfet_01v8[gm]
  alter vtrim dc = trim
  let pass = pass + 1
end
op
let load = @m.xsink.msky130_fd_pr__nfet_01v8[id] * 1e3
echo "load_ma = $&load"
alter vref ac = 1
ac dec 50 100k 3g
let h = v(vring) / v(vctrl)
let tdb = db(h / (1 - h))
let ugb = -1
let k = 1
let n = length(tdb)
while k < n
  let d0 = tdb[$&k - 1]
  let d1 = tdb[$&k]
  if d0 >= 0 and d1 < 0
    let x = d0 / (d0 - d1)
    let f0 = real(frequency[$&k - 1])
    let f1 = real(frequency[$&k])
    let ugb = f0 * (f1 / f0) ^ x / 1e6
    break
  end
  let k = k + 1
end
echo "ugb_mhz = $&ugb"
"""


def ldo_run(vctrl, current_ma):
    """Unity-gain bandwidth of the regulator at a ring current, from its closed-loop response.

    The load is a mirrored NMOS sink trimmed to the ring current, with the ring's supply
    capacitance, and vctrl comes through R1 at N = 10.
    """
    circuit = f"""
vsupply vdd 0 {{vdd}} ac 0
xbias vdd 0 vdd ibcp ibldo ibbuf vmid slitx_bias
{IDLE_BIAS}
vref ref 0 dc {vctrl:.5f} ac 0
xr1 ref vctrl 0 sky130_fd_pr__res_high_po w=1 l=17.5 mult=1 m=1
xldo vdd 0 vdd ibldo vctrl vring slitx_ldo
xrs vdd dsink 0 sky130_fd_pr__res_high_po w=1 l=150 mult=1 m=1
xds dsink dsink 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=1 m=1
xrf dsink gsink 0 sky130_fd_pr__res_high_po w=0.35 l=1000 mult=1 m=1
xcf gsink 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=10 m=10
vtrim gtrim gsink dc 0
xsink vring gtrim 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=1 m={max(1, round(current_ma / 0.02))}
xcring vring 0 sky130_fd_pr__cap_mim_m3_1 w=15 l=15 mf=1 m=1
"""
    figures = run_figures("ldo", circuit, LDO_CONTROL.format(current=current_ma * 1e-3), ["load_ma", "ugb_mhz"])
    if abs(figures["load_ma"] - current_ma) > 0.01 * current_ma:
        raise BlockError(f"ldo: the sink settled at {figures['load_ma']:.4f} mA, not {current_ma:.4f} mA")
    if figures["ugb_mhz"] <= 0:
        raise BlockError("ldo: the loop gain never falls through 0 dB")
    log(f"ldo: unity-gain bandwidth {figures['ugb_mhz']:.1f} MHz at {current_ma:.3f} mA and vctrl {vctrl:.3f} V")
    return figures["ugb_mhz"]


# Paths between the reference, the pulse, the ring and the divider

REF_PROBES = ["v(ref)", "v(pulse)", "v(refd)"]
CONVERTER_PROBES = ["v(p1)", "v(divclk)", "v(out)", "v(vring)"]
FLOP_PROBES = ["v(p1)", "v(divclk)", "v(div)", "v(vring)"]


def trim_changes(code_bit):
    """(time, level) changes of one trim bit: code k is applied from 18 + 20 k ns."""
    changes = []
    for code in range(CODES):
        at = 0.0 if code == 0 else 18e-9 + 20e-9 * code
        changes.append((at, (code >> code_bit) & 1))
    return changes


def reference_circuit(vctrl):
    """Injector driven by the reference, trim stepped through its codes, with the regulator for vring.

    The pulse drives a copy of the ring's injection gate, and refd the clock pin of a kit flop as
    it does the PFD's.
    """
    vdd = supply()
    edges = [2e-9 + k * TREF for k in range(int((PATH_TSTOP - 2e-9) / TREF) + 1)]
    trims = "".join(logic_source(f"trim{bit}", trim_changes(bit), vdd) for bit in (2, 1, 0))
    return f"""{supplies()}
vcontrol vctrl 0 {vctrl:.5f}
xbias vdd 0 hi ibcp ibldo ibbuf vmid slitx_bias
xldo vdd 0 hi ibldo vctrl vring slitx_ldo
{IDLE_BIAS}
{clock_source("ref", edges, vdd)}cw_ref ref 0 30f
{trims}
xinj vdd 0 vrep ref hi trim2 trim1 trim0 pulse refd slitx_inj
* Replica supply on a bias copy of its own, because IDLE_BIAS sinks this deck's ibbuf
xbiasrep vdd 0 hi ibcprep ibldorep ibbufrep vmidrep slitx_bias
xrepin vctrl vrepin 0 sky130_fd_pr__res_high_po_0p35 L=90 mult=1 m=1
xrepinc vrepin 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xrepldo vdd 0 hi ibbufrep vrepin vrep slitx_ldo
xrepload vrep vrep 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=11 nf=2 ad=1.595 as=3.19 pd=11.58 ps=23.16 m=1
xinjgate 0 pulse 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
cw_inj pulse 0 3f
xpfdpin refd hi vdd 0 0 vdd vdd refd_q sky130_fd_sc_hd__dfrtp_1
""", edges


def reference_figures(wave, vdd):
    """Delays from the reference at the injector's input to the pulse at each code and to refd, in ps."""
    t = wave["time"]
    half = vdd / 2
    ref = waveform.crossings(t, wave["v(ref)"], half, "rise")
    pulse = waveform.crossings(t, wave["v(pulse)"], half, "rise")
    refd = waveform.crossings(t, wave["v(refd)"], half, "rise")
    if ref.size < 2 * CODES + 2:
        raise BlockError(f"only {ref.size} reference edges at the injector, need {2 * CODES + 2}")

    # Each code is read on the second reference edge after it is applied
    to_pulse = []
    for code in range(CODES):
        edge = ref[2 * code + 3]
        after = pulse[pulse > edge]
        if after.size == 0 or after[0] - edge > 0.5 * TREF:
            raise BlockError(f"no pulse follows reference edge {2 * code + 4} (code {code})")
        to_pulse.append(float(after[0] - edge) * 1e12)

    # The replica's converter settles slowly, so refd is read late in the run
    to_refd = settled_delays(refd, ref, 0.5 * TREF)
    return {"ref_to_pulse_ps": to_pulse, "ref_to_refd_ps": float(np.mean(to_refd)) * 1e12,
            "refd_walk_ps": float(to_refd[-1] - to_refd[0]) * 1e12}


def settled_delays(late, early, limit, count=3):
    """The last delays from an early edge to the late edge after it, read once the run has settled."""
    delays = pair_before(late, early, limit)
    if delays.size < count:
        raise BlockError(f"only {delays.size} delays, need {count}")
    return delays[-count:]


def divider_circuit(band, vctrl, state, divider):
    """Ring loaded by the buffer, and either the divider's clock input alone or the divider at N = 10
    into the clock pin of a kit flop, as into the PFD's."""
    extra = DIVIDER_INPUT
    if divider:
        extra = f"""
xdiv vdd 0 divclk {bits(10, 4)} hi div slitx_div
xpfdpin div hi vdd 0 0 vdd vdd div_q sky130_fd_sc_hd__dfrtp_1
"""
    return ring_circuit(band, vctrl, extra=extra, state=state)


def converter_delays(wave, vdd, start, stop):
    """Delays from p1's fall at half of vring to divclk's rise at half of vdd, for divclk edges in a window."""
    t = wave["time"]
    vring = window_mean(t, wave["v(vring)"], start, stop)
    falls = waveform.crossings(t, wave["v(p1)"], vring / 2, "fall")
    period = float(np.median(np.diff(falls[falls >= start])))
    divclk = waveform.crossings(t, wave["v(divclk)"], vdd / 2, "rise")
    delays = pair_before(divclk[(divclk >= start) & (divclk < stop)], falls, period)
    if delays.size < 3:
        raise BlockError(f"only {delays.size} divclk edges between {start:g} and {stop:g} s")
    return delays


def output_delays(wave, vdd, start, stop):
    """Delays from divclk's rise to out's rise, both at half of vdd, for out's edges in a window.

    Both come from node 1's converter, and out passes the mux and the output drivers as well, so it
    must rise within half a period after divclk, or it would follow the opposite edge of p1. At
    slow the path from p1 to out is longer than half the ring period, so it cannot be paired with
    p1's fall directly.
    """
    t = wave["time"]
    divclk = waveform.crossings(t, wave["v(divclk)"], vdd / 2, "rise")
    period = float(np.median(np.diff(divclk[divclk >= start])))
    rises = waveform.crossings(t, wave["v(out)"], vdd / 2, "rise")
    delays = pair_before(rises[(rises >= start) & (rises < stop)], divclk, 0.5 * period)
    if delays.size < 3:
        raise BlockError(f"only {delays.size} out edges between {start:g} and {stop:g} s")
    return delays


def converter_figures(wave, vdd):
    """p1 fall to divclk rise in ps, early (as in the short run) and late in the long run, and p1
    fall to out rise late in the long run."""
    t = wave["time"]
    late = converter_delays(wave, vdd, PATH_FROM, t[-1])[-3:]
    early = converter_delays(wave, vdd, EARLY_FROM, FLOP_TSTOP)
    out = output_delays(wave, vdd, PATH_FROM, t[-1])[-3:]
    return {"p1fall_to_divclk_ps": float(np.mean(late)) * 1e12, "divclk_walk_ps": float(late[-1] - late[0]) * 1e12,
            "early_ps": float(np.mean(early)) * 1e12, "p1fall_to_out_ps": float(np.mean(late) + np.mean(out)) * 1e12}


def flop_figures(wave, vdd):
    """divclk rise to div rise, and p1 fall to divclk rise over the same early window, in ps."""
    t = wave["time"]
    divclk = waveform.crossings(t, wave["v(divclk)"], vdd / 2, "rise")
    div = waveform.crossings(t, wave["v(div)"], vdd / 2, "rise")
    period = float(np.median(np.diff(divclk)))
    delays = settled_delays(div, divclk, 0.5 * period, count=2)
    early = converter_delays(wave, vdd, EARLY_FROM, FLOP_TSTOP)
    return {"divclk_to_div_ps": float(np.mean(delays)) * 1e12, "early_ps": float(np.mean(early)) * 1e12}


def divider_path(converter, flop):
    """p1 fall to div rise (ps): the settled converter delay, moved by what the divider's own clock
    input adds over its copy in the same early window, plus the divider's clock to output."""
    return (converter["p1fall_to_divclk_ps"] + flop["early_ps"] - converter["early_ps"]
            + flop["divclk_to_div_ps"])


def path_runs(band, vctrl, state):
    """Runs of the paths at the 1.0 GHz lock point, which can go in parallel.

    The level converter's coupling node settles over some 100 ns, and the divider costs more run
    time than the ring, so p1 to divclk is read late in a long run without the divider, and
    divclk to div early in a short run with it. The converter's output stage and its load are the
    same in both, so the divider sees the same clock edge.
    """
    def reference():
        circuit, _ = reference_circuit(vctrl)
        wave = simrun.run("refpath", circuit, timed_analysis(PATH_MAX_STEP, PATH_TSTOP), REF_PROBES,
                          options=TIMING_OPTIONS)
        figures = reference_figures(wave, supply())
        log("paths: ref to pulse " + ", ".join(f"{value:.1f}" for value in figures["ref_to_pulse_ps"])
            + f" ps; ref to refd {figures['ref_to_refd_ps']:.1f} ps, still moving {figures['refd_walk_ps']:+.2f} ps"
            f" over its last three edges")
        return figures

    def converter():
        step = PATH_MAX_STEP
        wave = simrun.run("convpath", divider_circuit(band, vctrl, state, False),
                          timed_analysis(step, PATH_TSTOP), CONVERTER_PROBES, options=TIMING_OPTIONS)
        figures = converter_figures(wave, supply())
        log(f"paths: p1 fall to divclk {figures['p1fall_to_divclk_ps']:.1f} ps, still moving "
            f"{figures['divclk_walk_ps']:+.2f} ps over its last three edges ({figures['early_ps']:.1f} ps before the "
            f"converter settles, with the divider's input copied); p1 fall to out {figures['p1fall_to_out_ps']:.1f} ps")
        return figures

    def flop():
        step = PATH_MAX_STEP
        wave = simrun.run("flop", divider_circuit(band, vctrl, state, True),
                          timed_analysis(step, FLOP_TSTOP), FLOP_PROBES, options=TIMING_OPTIONS)
        figures = flop_figures(wave, supply())
        log(f"paths: divclk to div {figures['divclk_to_div_ps']:.1f} ps, p1 fall to divclk {figures['early_ps']:.1f} ps "
            f"before the converter settles")
        return figures

    return reference, converter, flop


def injection_tstop(target_mhz):
    """End of the runs with a pulse; the free-running run takes its own reference edge here."""
    return INJ_PULSE_AT + max(THETA_PS) * 1e-12 + (INJ_SKIP + INJ_READ + 2) / (target_mhz * 1e6)


def kick_stop(falls, pulse, period, limit, skip=INJ_SKIP, read=INJ_READ):
    """End of one pulse run: one and a half ring periods after the last free-running fall that its
    reading uses, so the reading still fits if the pulse meets the neighbouring fall. Never later
    than limit, the common end of the row's runs.
    """
    falls = waveform._edges(falls, "free edges")
    if not (np.isfinite(period) and period > 0):
        raise BlockError(f"ring period {period} is not positive")
    last = nearest_edge(falls, pulse) + skip + read - 1
    if last >= falls.size:
        return float(limit)
    return float(min(falls[last] + 1.5 * period, limit))


def free_run(target, band, vctrl, state):
    """Free-running ring up to the end of the pulse runs, then one reference edge to time the pulse."""
    probe = injection_tstop(target)
    wave, falls, level = injection_run(f"free{target:.0f}", band, vctrl, target, probe + 2e-9, [probe], True,
                                       None, state)
    rise, width = pulse_edges(wave)
    falls = falls[falls < probe]
    met = int(np.searchsorted(falls, INJ_PULSE_AT))
    if met < 1 or met + 6 > falls.size:
        raise BlockError("the free-running run has too few edges around the pulse time")
    period = float(np.median(np.diff(falls[met:met + 6])))
    log(f"injection: {target:.0f} MHz free-running at {1e-6 / period:.1f} MHz, reference source to pulse "
        f"{(rise - probe) * 1e12:.1f} ps, pulse {width * 1e12:.1f} ps wide")
    return {"falls": falls, "level": level, "met": met, "period": period, "delay": rise - probe, "width": width,
            "state": state, "probe": probe}


def injection_sweep(workers, rows, free, sparse_rows=()):
    """c(theta) rows from one pulse a run; returns the pulse width, the rows' frequencies and the rows.

    rows holds (target MHz, band, vctrl, gain) and free the free-running runs of the rows; the rows
    in sparse_rows run only the sparse axis points.
    """
    # Reference edges of each row, and the free-running state just before the first of them
    edges = []
    for (target, _, _, _), run in zip(rows, free):
        start = run["falls"][run["met"]] - run["delay"]
        thetas = measured_thetas(THETA_PS, run["period"] * 1e12, target, sparse=target in sparse_rows)
        edges.append((start, [(theta, start + theta * 1e-12) for theta in thetas]))
    restarts = pool_map(workers, [lambda row=row, run=run, first=first, kicks=kicks:
                                  restart_state(f"restart{row[0]:.0f}", row[1], row[2], run,
                                                restart_moment([first] + [edge for _, edge in kicks]))
                                  for row, run, (first, kicks) in zip(rows, free, edges)])

    jobs, plan = [], []
    for (target, band, vctrl, _), run, (start, kicks), restart in zip(rows, free, edges, restarts):
        stop = injection_tstop(target)
        plan.append((target, None, start))
        jobs.append(lambda name=f"replica{target:.0f}", band=band, vctrl=vctrl, edge=start, level=run["level"],
                    target=target, stop=stop, state=run["state"], restart=restart:
                    injection_run(name, band, vctrl, target, stop, [edge], False, level, state, restart))
        for theta, edge in kicks:
            plan.append((target, theta, edge))
            end = kick_stop(run["falls"], edge + run["delay"], run["period"], stop)
            jobs.append(lambda name=f"kick{target:.0f}_{round(theta)}".replace("-", "m"), band=band, vctrl=vctrl,
                        edge=edge, level=run["level"], target=target, stop=end, state=run["state"], restart=restart:
                        injection_run(name, band, vctrl, target, stop, [edge], True, level, state, restart))
        log(f"injection: {target:.0f} MHz runs restart at {restart['moment'] * 1e9:.4f} ns from the free-running "
            f"ring's {len(restart['nodes'])} node voltages")
    log(f"injection: {len(jobs)} runs with one reference edge each")
    results = pool_map(workers, jobs)

    correction_rows, met_rows, ring_mhz, widths, measured = [], [], [], [], []
    for (target, band, vctrl, _), run in zip(rows, free):
        mine = [(theta, edge, result) for (row, theta, edge), result in zip(plan, results) if row == target]
        _, replica_edge, replica = mine[0]
        _, floor, _ = correction(run["falls"], replica[1], replica_edge + run["delay"])
        thetas, values, own = [], [], []
        for _, edge, (wave, kicked, _) in mine[1:]:
            rise, width = pulse_edges(wave)
            theta, advance, spread = correction(run["falls"], kicked, rise, replica[1], edge - replica_edge)
            thetas.append(theta * 1e12)
            values.append(advance * 1e12)
            own.append(met_advance(run["falls"], kicked, rise, replica[1], edge - replica_edge) * 1e12)
            widths.append(width * 1e12)
            if spread > 1e-12:
                log(f"injection: {target:.0f} MHz, theta {theta * 1e12:.1f} ps: advances spread by "
                    f"{spread * 1e12:.2f} ps")
        correction_rows.append(fill_row(THETA_PS, thetas, values, run["period"] * 1e12))
        met_rows.append(fill_row(THETA_PS, thetas, own, run["period"] * 1e12))
        measured.append(sorted(thetas))
        ring_mhz.append(1e-6 / run["period"])
        log(f"injection: {target:.0f} MHz row (band {band}, {vctrl:.4f} V): the replica run moves later edges by "
            f"{floor * 1e12:+.2f} ps, through the supply and the restart; c(theta) "
            + ", ".join(f"{theta:.0f}:{value:.2f}" for theta, value in sorted(zip(thetas, values))))
        log(f"injection: {target:.0f} MHz row: the met fall's own advance "
            + ", ".join(f"{theta:.0f}:{value:.2f}" for theta, value in sorted(zip(thetas, own))))
    return float(np.median(widths)), ring_mhz, correction_rows, met_rows, measured


# Whole measurement

def pool_map(workers, jobs):
    """Run callables in parallel and return their results in order."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(job) for job in jobs]
        return [future.result() for future in futures]


def measure_all(workers, rows_mhz=INJ_ROWS_MHZ, pump_codes=PUMP_CODES, sparse_rows=()):
    """Parameter set of the corner for the given injection rows and pump codes, and key figures."""
    started = time.time()
    corner = simrun.corner()
    log(f"blocks: {corner}, {workers} workers, rows at {', '.join(f'{row:g}' for row in rows_mhz)} MHz, "
        f"pump codes {', '.join(str(code) for code in pump_codes)}, bands at {', '.join(f'{v:g}' for v in CORE_POINTS)} V "
        f"and band {SEED_BAND} at {', '.join(f'{v:g}' for v in VCTRL_POINTS)} V")

    # Seed band with PFD, filter and pump, then the other bands from the seed's regulator state
    with ThreadPoolExecutor(max_workers=workers) as pool:
        seeds = [pool.submit(band_run, SEED_BAND, vctrl) for vctrl in VCTRL_POINTS]
        lead = pool.submit(lead_threshold)
        lpf = pool.submit(filter_run)
        preset = pool.submit(preset_run)
        pumps = {code: pool.submit(pump_run, code) for code in pump_codes}
        held = pool.submit(held_pump_run, max(pump_codes))
        presets = {vctrl: seed.result()[2] for vctrl, seed in zip(VCTRL_POINTS, seeds)}
        states = {vctrl: regulator_state(preset) for vctrl, preset in presets.items()}
        curves = {(SEED_BAND, vctrl): seed.result()[:2] for vctrl, seed in zip(VCTRL_POINTS, seeds)}
        points = sorted(((band, vctrl) for band in range(BANDS) for vctrl in CORE_POINTS if band != SEED_BAND),
                        key=lambda point: -guess_mhz(*point))
        core = [pool.submit(band_run, *point, presets[point[1]]) for point in points]
        curves.update((point, future.result()[:2]) for point, future in zip(points, core))

        # Window edges of the bands that the model's band search picks at the pump's vmid
        pumps = {code: future.result() for code, future in pumps.items()}
        vmid = pumps[max(pump_codes)]["vmid_v"]
        freq, _, _ = fill_edges(VCTRL_POINTS, curves)
        lock_bands = sorted({lock_point(VCTRL_POINTS, freq, target, vmid)[0] for target in rows_mhz} - {SEED_BAND})
        edges = [(band, vctrl) for band in lock_bands for vctrl in VCTRL_POINTS if (band, vctrl) not in curves]
        edge_runs = [pool.submit(band_run, *point, presets[point[1]]) for point in edges]
        curves.update((point, future.result()[:2]) for point, future in zip(edges, edge_runs))
        threshold, lpf, held, preset = lead.result(), lpf.result(), held.result(), preset.result()
        # The points of each lock band that bracket its lock point again at the timing control
        freq, _, _ = fill_edges(VCTRL_POINTS, curves)
        timing = sorted({point for target in rows_mhz for point in bracketing_points(VCTRL_POINTS, freq, target)})
        lock_bands = sorted({band for band, _ in timing})
        timing_runs = [pool.submit(band_run, *point, presets[point[1]], True) for point in timing]
        curves.update((point, future.result()[:2]) for point, future in zip(timing, timing_runs))
    freq, ring, filled = fill_edges(VCTRL_POINTS, curves)
    log("blocks: measured again at the timing control: " + ", ".join(f"band {band} at {vctrl:g} V" for band, vctrl in timing))
    log(f"blocks: {len(curves)} band points measured, {len(filled)} scaled from band {SEED_BAND}, "
        f"window edges measured on band {', '.join(str(band) for band in sorted({SEED_BAND, *lock_bands}))} "
        f"(vmid {vmid:.4f} V)")
    for code, figures in pumps.items():
        log(f"pump: icp {code}: up {figures['up_ua']:.3f} uA, down {figures['dn_ua']:.3f} uA, "
            f"offset {figures['offset_ps']:+.2f} ps, on-time {figures['on_time_ps']:.1f} ps")
    log(f"blocks: bands, pump, PFD and filter done after {(time.time() - started) / 60:.1f} minutes, "
        f"{simrun.cpu_minutes():.1f} CPU minutes")

    # Lock points of the injection rows, which must not rest on scaled points
    rows = []
    for target in rows_mhz:
        band, vctrl, gain = lock_point(VCTRL_POINTS, freq, target)
        if not CORE_POINTS[0] <= vctrl <= CORE_POINTS[-1] and [band, VCTRL_POINTS[0]] in filled:
            raise BlockError(f"{target:.0f} MHz locks band {band} at {vctrl:.4f} V, outside its measured points")
        rows.append((target, band, vctrl, gain))
        log(f"lock: {target:.0f} MHz on band {band} at {vctrl:.4f} V, gain {gain:.1f} MHz/V")
    _, band10, vctrl10, _ = rows[-1]
    current10 = float(np.interp(vctrl10, VCTRL_POINTS, ring[band10]))

    # Paths, free-running injection runs and the regulator
    jobs = list(path_runs(band10, vctrl10, interpolate_state(states, vctrl10)))
    jobs += [lambda row=row: free_run(*row[:3], interpolate_state(states, row[2])) for row in rows]
    jobs += [lambda: ldo_run(vctrl10, current10)]
    results = pool_map(workers, jobs)
    paths = dict(results[0])
    paths["p1fall_to_div_ps"] = divider_path(results[1], results[2])
    paths["p1fall_to_out_ps"] = results[1]["p1fall_to_out_ps"]
    free, ugb = results[3:-1], results[-1]
    log(f"blocks: paths, regulator and free-running rings done, {simrun.cpu_minutes():.1f} CPU minutes")
    width, ring_mhz, correction_rows, met_rows, measured_thetas_ps = injection_sweep(workers, rows, free, sparse_rows)

    params = {
        "about": about_text(corner, os.environ.get("SIGNOFF_NETLIST")),
        "corner": corner,
        "vdd": supply(),
        "temp": temperature(),
        "vmid_v": pumps[max(pump_codes)]["vmid_v"],
        "band": {"vctrl_v": list(VCTRL_POINTS), "freq_mhz": freq, "ring_ma": ring, "scaled": filled},
        "injection": {
            "width_ps": width,
            "ring_mhz": ring_mhz,
            "theta_ps": [float(theta) for theta in THETA_PS],
            "correction_ps": correction_rows,
            "met_ps": met_rows,
            "measured_theta_ps": measured_thetas_ps,
        },
        "pump": {
            "icp": list(pump_codes),
            "up_ua": [pumps[code]["up_ua"] for code in pump_codes],
            "dn_ua": [pumps[code]["dn_ua"] for code in pump_codes],
            "offset_ps": [pumps[code]["offset_ps"] for code in pump_codes],
            **held,
        },
        "filter": {
            "r1_kohm": {str(n): lpf[f"r1_n{n}_kohm"] for n in N_RANGE},
            "c1_pf": lpf["c1_pf"],
            "c2_pf": lpf["c2_pf"],
        },
        "ldo": {"ugb_mhz": ugb},
        "pfd": {"lead_threshold_ps": threshold, "on_time_ps": pumps[max(pump_codes)]["on_time_ps"]},
        "paths": {
            "ref_to_pulse_ps": paths["ref_to_pulse_ps"],
            "ref_to_refd_ps": paths["ref_to_refd_ps"],
            "p1fall_to_div_ps": paths["p1fall_to_div_ps"],
            "p1fall_to_out_ps": paths["p1fall_to_out_ps"],
        },
        "preset": {"vctrl_v": list(PRESET_POINTS), "current_ua": preset},
    }
    log(f"blocks: done after {(time.time() - started) / 60:.1f} minutes wall, {simrun.cpu_minutes():.1f} CPU minutes")
    return params, {"gain10": rows[-1][3], "current10": current10}


def measure(workers, rows_mhz=INJ_ROWS_MHZ, pump_codes=PUMP_CODES, sparse_rows=()):
    """Parameter set of the corner, measured on the blocks; it passes the model's check."""
    from model import params as parameter_set

    return parameter_set.check(measure_all(workers, rows_mhz, pump_codes, sparse_rows)[0])


def main():
    parser = argparse.ArgumentParser(description="Measure the blocks at one corner and write the model's parameter set.")
    parser.add_argument("out", help="JSON file to write")
    parser.add_argument("--corner", choices=sorted(simrun.SCRATCH_CORNERS), help="corner outside signoff")
    args = parser.parse_args()
    if args.corner:
        if os.environ.get("SIGNOFF_CORNER", args.corner) != args.corner:
            raise BlockError(f"--corner {args.corner} differs from signoff's corner {os.environ['SIGNOFF_CORNER']}")
        os.environ["SIGNOFF_CORNER"] = args.corner
        section, vdd, temp = simrun.SCRATCH_CORNERS[args.corner]
        os.environ.setdefault("SIGNOFF_VDD", str(vdd))
        os.environ.setdefault("SIGNOFF_TEMP", str(temp))

    from model import params as parameter_set

    workers = int(os.environ.get("SLITX_WORKERS", "4"))
    params, extra = measure_all(workers)
    parameter_set.save(params, args.out)
    log(f"blocks: parameter set written to {args.out}")

    # Key figures
    row = params["injection"]["correction_ps"][-1]
    k, theta_k = advancing_slope(params["injection"]["theta_ps"], row)
    print(f"kvco_mhz_per_v = {extra['gain10']:.6g}")
    print(f"ring_ma_1g = {extra['current10']:.6g}")
    print(f"k_slope = {k:.6g}")
    print(f"k_theta_ps = {theta_k:.6g}")
    print(f"c_max_ps = {float(np.max(row)):.6g}")
    print(f"width_ps = {params['injection']['width_ps']:.6g}")
    print(f"ldo_ugb_mhz = {params['ldo']['ugb_mhz']:.6g}")
    print(f"lead_threshold_ps = {params['pfd']['lead_threshold_ps']:.6g}")
    for code, offset in zip(params["pump"]["icp"], params["pump"]["offset_ps"]):
        print(f"pump_offset_icp{code}_ps = {offset:.6g}")
    print(f"cpu_min = {simrun.cpu_minutes():.3g}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"blocks failed: {error}", file=sys.stderr)
        sys.exit(1)
