"""Random jitter budget"""

import argparse
import math
import os
import pathlib
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))

import measure  # noqa: E402
import osc  # noqa: E402
import params as paramset  # noqa: E402
import simrun  # noqa: E402
from blocks import PUMP_INPUTS  # noqa: E402

N = 10
FREF = 100e6
F0 = N * FREF
BAND = (10e3, 50e6)
GRID_POINTS = 601
BOLTZMANN = 1.380649e-23

# Assumed reference: a clean crystal-class 100 MHz source with a flat floor
REFERENCE_DBC = -150.0

# Drift per reference cycle that the trim's detuning pulse leaves, where k is read off c(theta)
WORKING_DRIFT_PS = 9.0

# Every ring node carries the same stage and load, so node 1's result counts three times
NODES = 3

# Kick train for the impulse sensitivity
KICKS = 40
KICK_SPACING = 6
KICK_CHARGE = 2e-15
KICK_RAMP = 3e-12
KICK_FLAT = 4e-12
SETTLE = 40e-9
STEPS_PER_CYCLE = 200
SETTLE_CYCLES = 2.0
GUARD_CYCLES = 0.05
GOLDEN = (math.sqrt(5) - 1) / 2

# Bias points through one cycle, and the .noise sweep
BIAS_POINTS = 40
NOISE_SWEEP = "dec 10 1e3 2e9"

SOURCES = ("ring", "ldo", "r1", "pump", "reference")


class NoiseError(RuntimeError):
    pass


# Lock point and loop values from the parameter set

def lock_point(params, target_mhz=F0 / 1e6):
    """Band, control voltage, oscillator gain (Hz/V) and ring current (mA) at the lock."""
    vctrl = np.array(params["band"]["vctrl_v"], dtype=float)
    freq = np.array(params["band"]["freq_mhz"], dtype=float)
    at_vmid = [np.interp(params["vmid_v"], vctrl, row) for row in freq]
    band = int(np.argmin([abs(value - target_mhz) for value in at_vmid]))
    row = freq[band]
    if np.any(np.diff(row) <= 0):
        raise NoiseError(f"band {band} frequency does not rise with vctrl")
    if not row[0] <= target_mhz <= row[-1]:
        raise NoiseError(f"band {band} spans {row[0]:.0f} to {row[-1]:.0f} MHz, missing {target_mhz:.0f} MHz")
    lock = float(np.interp(target_mhz, row, vctrl))
    slope = np.gradient(row, vctrl)
    kvco = float(np.interp(lock, vctrl, slope)) * 1e6
    ring_ma = float(np.interp(lock, vctrl, params["band"]["ring_ma"][band]))
    if kvco <= 0 or ring_ma <= 0:
        raise NoiseError(f"lock point gives Kvco {kvco:g} Hz/V and ring current {ring_ma:g} mA")
    return {"band": band, "vctrl": lock, "kvco": kvco, "ring_ma": ring_ma}


ROW_TOLERANCE = 0.01


def injection_strength(params, ring_mhz, drift_ps=WORKING_DRIFT_PS):
    """Slope k of c(theta) where the correction first reaches the working drift.

    The curve is walked from the late-pulse end (dead zone) towards earlier pulses, so the
    advancing side's onset is found before any saturated part of the curve.
    """
    rows = np.array(params["injection"]["ring_mhz"], dtype=float)
    theta = np.array(params["injection"]["theta_ps"], dtype=float)
    grid = np.array(params["injection"]["correction_ps"], dtype=float)
    # Take a row measured within 1 % of the ring's frequency as measured there, because the block
    # measurements set each row's frequency by a search that stops within a fraction of a MHz
    if not rows[0] * (1 - ROW_TOLERANCE) <= ring_mhz <= rows[-1] * (1 + ROW_TOLERANCE):
        raise NoiseError(f"c(theta) is measured from {rows[0]:g} to {rows[-1]:g} MHz, not at {ring_mhz:g} MHz")
    curve = np.array([np.interp(ring_mhz, rows, grid[:, column]) for column in range(theta.size)])
    for index in range(theta.size - 1, 0, -1):
        late, early = curve[index], curve[index - 1]
        if late < drift_ps <= early:
            k = (early - late) / (theta[index] - theta[index - 1])
            if not 0 < k < 1:
                raise NoiseError(f"c(theta) slope {k:g} per cycle is not a correction strength")
            return float(k)
    raise NoiseError(f"c(theta) never reaches the working drift of {drift_ps:g} ps")


def pump_current(params, code=N):
    """Mean of the up and down currents at the pump code, in A."""
    codes = params["pump"]["icp"]
    up = np.interp(code, codes, params["pump"]["up_ua"])
    down = np.interp(code, codes, params["pump"]["dn_ua"])
    if up <= 0 or down <= 0:
        raise NoiseError(f"pump currents {up:g} and {down:g} uA at icp {code}")
    return float(up + down) / 2 * 1e-6


def loop_values(params, lock):
    values = {
        "icp": pump_current(params),
        "r1": params["filter"]["r1_kohm"][str(N)] * 1e3,
        "c1": params["filter"]["c1_pf"] * 1e-12,
        "c2": params["filter"]["c2_pf"] * 1e-12,
        "kvco": lock["kvco"],
        "ldo_hz": params["ldo"]["ugb_mhz"] * 1e6,
    }
    for name, value in values.items():
        if not value > 0:
            raise NoiseError(f"loop value {name} = {value:g} must be positive")
    return values


# Loop and injection transfer functions

def filter_impedance(freq, r1, c1, c2):
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    return (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2)))


def ldo_response(freq, ldo_hz):
    return 1 / (1 + 1j * np.asarray(freq, dtype=float) / ldo_hz)


def loop_gain(freq, icp, r1, c1, c2, kvco, ldo_hz, n=N):
    """Open-loop gain of the PLL, in output time over output time."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    return icp * filter_impedance(freq, r1, c1, c2) * ldo_response(freq, ldo_hz) * kvco / (n * s)


def injection_gain(freq, k, fref=FREF):
    """Injection as a correction of k of the error once per reference cycle."""
    if not 0 <= k < 1:
        raise NoiseError(f"injection strength k = {k:g} must lie in [0, 1)")
    delay = np.exp(-2j * np.pi * np.asarray(freq, dtype=float) / fref)
    return k * delay / (1 - delay)


def injection_highpass(freq, k, fref=FREF):
    """How much injection alone leaves of the ring's own phase noise."""
    return np.abs(1 / (1 + injection_gain(freq, k, fref)))


def bandwidth(freq, gain):
    """-3 dB frequency of the closed loop gain / (1 + gain) and its peaking in dB."""
    closed = np.abs(gain / (1 + gain))
    below = np.nonzero(closed < 1 / math.sqrt(2))[0]
    if below.size == 0:
        raise NoiseError("the closed loop does not fall 3 dB inside the grid")
    index = below[0]
    if index == 0:
        raise NoiseError("the closed loop is already 3 dB down at the grid's first point")
    span = np.log(freq[index - 1:index + 1])
    level = closed[index - 1:index + 1]
    corner = math.exp(np.interp(1 / math.sqrt(2), level[::-1], span[::-1]))
    return corner, 20 * math.log10(max(closed.max(), 1.0))


# Spectra and integration

def frequency_grid(low=BAND[0], high=BAND[1], points=GRID_POINTS):
    return np.geomspace(low, high, points)


def jitter_rms(freq, psd, low=BAND[0], high=BAND[1]):
    """rms time jitter in s from a one-sided time-jitter spectrum in s^2/Hz."""
    freq = np.asarray(freq, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if freq.ndim != 1 or freq.shape != psd.shape or freq.size < 2:
        raise NoiseError("spectrum and frequencies must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(psd))):
        raise NoiseError("spectrum holds NaN or infinite values")
    if np.any(np.diff(freq) <= 0) or np.any(psd < 0):
        raise NoiseError("frequencies must rise and the spectrum must not be negative")
    if freq[0] > low * (1 + 1e-9) or freq[-1] < high * (1 - 1e-9):
        raise NoiseError(f"spectrum covers {freq[0]:g} to {freq[-1]:g} Hz, not {low:g} to {high:g} Hz")
    # Cut the spectrum at the band edges
    inside = (freq > low) & (freq < high)
    f = np.concatenate([[low], freq[inside], [high]])
    s = np.concatenate([[_power_interp(low, freq, psd)], psd[inside], [_power_interp(high, freq, psd)]])

    # Integrate piecewise as power laws, which is exact for 1/f^n segments
    total = 0.0
    for f0, f1, s0, s1 in zip(f[:-1], f[1:], s[:-1], s[1:]):
        if s0 <= 0 or s1 <= 0:
            total += 0.5 * (s0 + s1) * (f1 - f0)
            continue
        slope = math.log(s1 / s0) / math.log(f1 / f0)
        if abs(slope + 1) < 1e-9:
            total += s0 * f0 * math.log(f1 / f0)
        else:
            total += s0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
    return math.sqrt(total)


def _power_interp(point, freq, psd):
    right = min(max(int(np.searchsorted(freq, point)), 1), freq.size - 1)
    f0, f1, s0, s1 = freq[right - 1], freq[right], psd[right - 1], psd[right]
    if s0 <= 0 or s1 <= 0:
        return float(np.interp(point, [f0, f1], [s0, s1]))
    return float(s0 * (s1 / s0) ** (math.log(point / f0) / math.log(f1 / f0)))


def phase_noise_dbc(psd, f0=F0):
    """Single-sideband phase noise in dBc/Hz from a time-jitter spectrum."""
    return 10 * np.log10((2 * np.pi * f0) ** 2 * np.asarray(psd, dtype=float) / 2)


def time_psd_from_dbc(dbc, f0):
    return 2 * 10 ** (np.asarray(dbc, dtype=float) / 10) / (2 * np.pi * f0) ** 2


def loglog_interp(freq, known_freq, known_psd):
    known_psd = np.maximum(np.asarray(known_psd, dtype=float), 1e-300)
    return np.exp(np.interp(np.log(freq), np.log(known_freq), np.log(known_psd)))


# Impulse sensitivity from paired kick runs

def kick_times(period, kicks=KICKS, spacing=KICK_SPACING, start=SETTLE):
    """Kick centres spread over the cycle by the golden ratio."""
    return np.array([start + (index * spacing + (index * GOLDEN) % 1.0) * period for index in range(kicks)])


def kick_source(times, charge):
    """PWL current into p1: a trapezoid of the given charge at each time."""
    peak = charge / (KICK_FLAT + KICK_RAMP)
    half = KICK_FLAT / 2 + KICK_RAMP
    points = [(0.0, 0.0)]
    for centre in times:
        start = centre - half
        points += [(start, 0.0), (start + KICK_RAMP, peak), (start + KICK_RAMP + KICK_FLAT, peak),
                   (centre + half, 0.0)]
    return "ikick 0 p1 pwl(" + " ".join(f"{t:.6e} {i:.6e}" for t, i in points) + ")"


def isf_from_edges(plus, minus, rises, kicks, charge):
    """Kick phases (0 at the rising crossing of p1) and the edge delay per unit charge (s/C).

    plus and minus are the p1 crossings of two runs kicked with +charge and -charge, so half
    their difference is the delay that +charge caused, with the even part of any error removed.
    """
    plus = np.asarray(plus, dtype=float)
    minus = np.asarray(minus, dtype=float)
    rises = np.asarray(rises, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if charge <= 0:
        raise NoiseError("kick charge must be positive")
    if rises.size < 3 or kicks.size < 2:
        raise NoiseError("too few edges or kicks to read the impulse sensitivity")
    count = min(plus.size, minus.size)
    if abs(plus.size - minus.size) > 1 or count < 4:
        raise NoiseError(f"kicked runs give {plus.size} and {minus.size} edges")
    plus, minus = plus[:count], minus[:count]
    period = float(np.median(np.diff(rises)))
    shift = (plus - minus) / 2
    if np.any(np.abs(shift) > period / 4):
        raise NoiseError("kicked runs drift apart by more than a quarter cycle: a kick is too large")

    # Mean delay between kicks, reading each window once the ring has settled
    settle, guard = SETTLE_CYCLES * period, GUARD_CYCLES * period
    windows = [(kicks[0] - 3 * period, kicks[0] - guard)]
    ends = list(kicks[1:] - guard) + [plus[-1] + guard]
    windows += [(kick + settle, end) for kick, end in zip(kicks, ends)]
    levels = []
    for low, high in windows:
        inside = (plus >= low) & (plus <= high)
        if np.count_nonzero(inside) < 2:
            raise NoiseError(f"fewer than two edges between {low:.4g} and {high:.4g} s")
        levels.append(float(shift[inside].mean()))
    steps = np.diff(levels)

    # Phase of each kick against the last rising crossing before it
    phases = []
    for kick in kicks:
        before = rises[rises <= kick]
        if before.size == 0:
            raise NoiseError(f"kick at {kick:.4g} s comes before the first rising edge")
        phases.append(((kick - before[-1]) / period) % 1.0)
    return np.array(phases), steps / charge, period


def periodic_weights(targets, phases):
    """Matrix that interpolates values at phases (in [0, 1)) linearly onto targets, wrapping at 1."""
    phases = np.asarray(phases, dtype=float)
    order = np.argsort(phases)
    sorted_phases = phases[order]
    if np.any(np.diff(sorted_phases) <= 0):
        raise NoiseError("phases must be distinct")
    extended = np.concatenate([[sorted_phases[-1] - 1.0], sorted_phases, [sorted_phases[0] + 1.0]])
    index = np.concatenate([[order[-1]], order, [order[0]]])
    weights = np.zeros((len(targets), phases.size))
    for row, target in enumerate(np.asarray(targets, dtype=float) % 1.0):
        right = int(np.searchsorted(extended, target, side="right"))
        left = right - 1
        share = (target - extended[left]) / (extended[right] - extended[left])
        weights[row, index[left]] += 1 - share
        weights[row, index[right]] += share
    return weights


def ring_psd(freq, kick_phases, isf, bias_phases, white, flicker_freq, flicker, nodes=NODES, fine=720):
    """Free-running time-jitter spectrum of the ring (s^2/Hz).

    white holds the white current noise into the node at each bias point (A^2/Hz). flicker holds
    each device's 1/f current noise, shaped (devices, bias points, flicker_freq). White noise is
    taken as uncorrelated from cycle to cycle, so it weighs the mean square of the sensitivity;
    a device's flicker noise is slow and only modulated by the cycle, so it weighs the mean of
    the sensitivity times that device's noise amplitude.
    """
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    if np.any(white < 0) or np.any(flicker < 0):
        raise NoiseError("noise densities must not be negative")
    if flicker.ndim != 3 or flicker.shape[1] != white.size or flicker.shape[2] != len(flicker_freq):
        raise NoiseError(f"flicker array has shape {flicker.shape}")
    grid = (np.arange(fine) + 0.5) / fine
    sensitivity = periodic_weights(grid, kick_phases) @ np.asarray(isf, dtype=float)
    to_grid = periodic_weights(grid, bias_phases)
    white_term = float(np.mean(sensitivity ** 2 * (to_grid @ white)))
    projection = sensitivity @ to_grid / fine
    coefficients = np.einsum("m,dmf->df", projection, np.sqrt(flicker))
    flicker_term = loglog_interp(freq, flicker_freq, np.sum(coefficients ** 2, axis=0))
    return nodes * (white_term + flicker_term) / (2 * np.pi * np.asarray(freq)) ** 2


# Combining the sources

def output_spectra(freq, sources, values, k):
    """Output time-jitter spectra by source, for injection on (k) and PLL-only.

    sources holds, on freq: ring (free-running time jitter, s^2/Hz), ldo (vring noise, V^2/Hz),
    pump (averaged pump current noise, A^2/Hz) and reference (reference time jitter, s^2/Hz).
    R1 is taken from the loop values and temperature in sources["temp_k"].
    """
    s = 2j * np.pi * freq
    gain = loop_gain(freq, **values)
    to_time = values["kvco"] / F0 / s
    r1_share = (1 / (s * values["c2"])) / (values["r1"] + 1 / (s * values["c1"]) + 1 / (s * values["c2"]))
    r1_volts = 4 * BOLTZMANN * sources["temp_k"] * values["r1"]
    at_input = {
        "ring": (sources["ring"], 1.0),
        "ldo": (sources["ldo"], to_time),
        "r1": (np.full(freq.shape, r1_volts), to_time * r1_share * ldo_response(freq, values["ldo_hz"])),
        "pump": (sources["pump"] * (1 / (FREF * values["icp"])) ** 2, gain),
        "reference": (sources["reference"], None),
    }
    result = {}
    for mode, strength in (("inj", k), ("pll", 0.0)):
        injection = injection_gain(freq, strength)
        denominator = 1 + gain + injection
        spectra = {}
        for name, (psd, transfer) in at_input.items():
            if transfer is None:
                transfer = gain + injection
            spectra[name] = psd * np.abs(transfer / denominator) ** 2
        result[mode] = spectra
    return result


# ngspice runs

def _ngspice(folder, text, outputs):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    (folder / "run.sp").write_text(text)
    code, log = simrun.ngspice("run.sp", folder)
    (folder / "run.log").write_text(log)
    simrun.check_log(folder.name, folder, code, log)
    for name in outputs:
        if not (folder / name).is_file():
            raise NoiseError(f"ngspice wrote no {name} in {folder}")
    return log


def read_raw(path):
    """Vectors of an ngspice ASCII raw file with real values."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise NoiseError(f"{path} is missing")
    lines = path.read_text().split("\n")
    try:
        header = {line.split(":", 1)[0]: line.split(":", 1)[1].strip() for line in lines[:12] if ":" in line}
        variables = int(header["No. Variables"])
        points = int(header["No. Points"])
        start = lines.index("Variables:")
        names = [lines[start + 1 + index].split()[1] for index in range(variables)]
        values = " ".join(lines[lines.index("Values:") + 1:]).split()
        if header.get("Flags", "real") != "real" or len(values) != points * (variables + 1):
            raise ValueError(f"holds {len(values)} numbers for {points} points of {variables} vectors")
        table = np.array(values, dtype=float).reshape(points, variables + 1)[:, 1:]
    except (KeyError, ValueError, IndexError) as error:
        raise NoiseError(f"{path} is not a real ASCII raw file: {error}") from None
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{path} holds NaN or infinite values")
    return dict(zip(names, table.T))


def _noise_deck(title, circuit, control):
    return "\n".join([
        f"* {title}",
        f".include {simrun.header()}",
        f".include {simrun.netlist()}",
        circuit.strip(),
        # KLU gives wrong .noise results in this ngspice, so the sparse solver is used
        ".options sparse",
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        control.strip(),
        ".endc",
        ".end",
        "",
    ])


def _ring_circuit(lock):
    """The osc bench's ring on its regulator, with its loads, and no initial conditions."""
    lines = osc.circuit(lock["band"], lock["vctrl"]).strip().split("\n")
    return "\n".join(line for line in lines if not line.lower().startswith(".ic"))


def kicked_runs(lock, folder, workers):
    """Two transients of the loaded ring kicked with +q and -q at the same times."""
    period = 1 / F0
    kicks = kick_times(period)
    tstop = kicks[-1] + (KICK_SPACING + 1) * period
    step = period / STEPS_PER_CYCLE
    probes = ["v(p1)", "v(p3)", "v(vring)"]
    circuit = osc.circuit(lock["band"], lock["vctrl"])

    def one(sign):
        name = "plus" if sign > 0 else "minus"
        text = simrun.deck(f"ring kicked {name}", circuit + kick_source(kicks, sign * KICK_CHARGE),
                           f"tran {step:.4g} {tstop:.6g} 0 {step:.4g}", probes, "out.dat")
        _ngspice(pathlib.Path(folder) / name, text, ["out.dat"])
        print(f"noise: kicked run {name} done", flush=True)
        return simrun.read_wrdata(pathlib.Path(folder) / name / "out.dat", probes)

    with ThreadPoolExecutor(max_workers=max(1, min(2, workers))) as pool:
        plus, minus = pool.map(one, (1, -1))
    return plus, minus, kicks


def impulse_sensitivity(lock, folder, workers):
    plus, minus, kicks = kicked_runs(lock, folder, workers)
    settled = plus["time"] >= SETTLE / 2
    level = float(plus["v(vring)"][settled].mean()) / 2

    def both(wave):
        edges = np.concatenate([measure.crossings(wave["time"], wave["v(p1)"], level, edge) for edge in ("rise", "fall")])
        return np.sort(edges)

    rises = measure.crossings(plus["time"], plus["v(p1)"], level, "rise")
    phases, isf, period = isf_from_edges(both(plus), both(minus), rises, kicks, KICK_CHARGE)

    # Bias points through the last whole cycle before the first kick
    start = rises[rises + period <= kicks[0] - GUARD_CYCLES * period][-1]
    bias_phases = np.arange(BIAS_POINTS) / BIAS_POINTS
    times = start + bias_phases * period
    bias = {name: np.interp(times, plus["time"], plus[name]) for name in ("v(p1)", "v(p3)", "v(vring)")}
    return {"phases": phases, "isf": isf, "period": period, "bias_phases": bias_phases, "bias": bias}


def _white(total, flicker):
    """Total less flicker; a deficit beyond rounding means a device gave negative noise."""
    total, flicker = np.asarray(total, dtype=float), np.asarray(flicker, dtype=float)
    white = total - flicker
    if np.any(white < -1e-6 * total):
        raise NoiseError("flicker noise exceeds the total: a device gives negative noise")
    return np.maximum(white, 0.0)


def _split(vectors):
    """Total noise and each device's flicker noise, as A^2/Hz or V^2/Hz."""
    if "onoise_spectrum" not in vectors or "frequency" not in vectors:
        raise NoiseError("noise output lacks onoise_spectrum or frequency")
    flicker = {name[:-len(".1overf")]: vectors[name] ** 2 for name in vectors if name.endswith(".1overf")}
    if not flicker:
        raise NoiseError("noise output lists no device flicker noise")
    return vectors["frequency"], vectors["onoise_spectrum"] ** 2, flicker


def stage_noise(lock, bias, folder):
    """Current noise into p1 with p1, p3 and vring held at each bias point."""
    first = {name: float(values[0]) for name, values in bias.items()}

    # Hold the nodes at one instant of the cycle; the sense source reads the current into p1
    circuit = _ring_circuit(lock) + "\n" + "\n".join([
        f"vhold vring 0 dc {first['v(vring)']:.6f}",
        f"vin p3 0 dc {first['v(p3)']:.6f} ac 1",
        f"vout p1 0 dc {first['v(p1)']:.6f}",
        "hsense sense 0 vout 1",
    ])
    control = []
    count = len(bias["v(p1)"])
    for index in range(count):
        control += [f"alter vhold dc = {bias['v(vring)'][index]:.6f}",
                    f"alter vin dc = {bias['v(p3)'][index]:.6f}",
                    f"alter vout dc = {bias['v(p1)'][index]:.6f}",
                    f"noise v(sense) vin {NOISE_SWEEP} 1",
                    f"setplot noise{2 * index + 1}",
                    f"write stage{index}.raw"]
    outputs = [f"stage{index}.raw" for index in range(count)]
    _ngspice(folder, _noise_deck("ring stage noise at the cycle's bias points", circuit, "\n".join(control)), outputs)

    white, flicker, devices = [], [], None
    for name in outputs:
        freq, total, parts = _split(read_raw(pathlib.Path(folder) / name))
        if devices is None:
            devices = sorted(parts)
        if sorted(parts) != devices:
            raise NoiseError(f"{name} lists other devices than the first bias point")
        at_carrier = float(np.interp(math.log(F0), np.log(freq), _white(total, sum(parts.values()))))
        white.append(at_carrier)
        flicker.append([parts[device] for device in devices])
    print(f"noise: stage noise read at {count} bias points", flush=True)
    return freq, np.array(white), np.transpose(np.array(flicker), (1, 0, 2)), devices


def ldo_noise(lock, folder):
    """vring noise of the regulator with the ring's lock current drawn through a kit resistor."""
    resistance = lock["vctrl"] / (lock["ring_ma"] * 1e-3)
    width = 2.0
    length = max(resistance * width / 325.0 - 0.247, 1.0)
    circuit = f"""
vsupply vdd 0 {{vdd}}
vlogic hi 0 {{vdd}}
vcontrol vctrl 0 dc {lock['vctrl']:.6f} ac 1
xbias vdd 0 hi ibcp ibldo ibbuf vmid slitx_bias
xldo vdd 0 hi ibldo vctrl vring slitx_ldo
vmeter vring load 0
xload load 0 0 sky130_fd_pr__res_high_po W={width} L={length:.3f}
xibcp ibcp ibcp 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xibbuf ibbuf ibbuf 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
"""
    control = "\n".join(["op", "let load_ma = i(vmeter) * 1000", 'echo "load_ma $&load_ma"',
                         f"noise v(vring) vcontrol {NOISE_SWEEP} 1", "setplot noise1", "write ldo.raw"])
    log = _ngspice(folder, _noise_deck("regulator output noise at the ring current", circuit, control), ["ldo.raw"])
    drawn = [line.split()[1] for line in log.splitlines() if line.startswith("load_ma ")]
    if not drawn:
        raise NoiseError("regulator noise run printed no load current")
    load_ma = float(drawn[0])
    if not 0.7 * lock["ring_ma"] < load_ma < 1.3 * lock["ring_ma"]:
        raise NoiseError(f"regulator load draws {load_ma:.3f} mA against the ring's {lock['ring_ma']:.3f} mA")
    freq, total, _ = _split(read_raw(pathlib.Path(folder) / "ldo.raw"))
    print(f"noise: regulator noise read at {load_ma:.3f} mA load", flush=True)
    return freq, total


def pump_noise(lock, folder, code=N):
    """Current noise into vctrl with up and down both on, vctrl held at the lock point."""
    bits = " ".join("{vdd}" if (code >> bit) & 1 else "0" for bit in (3, 2, 1, 0)).split()
    circuit = f"""
vsupply vdd 0 {{vdd}}
xbias vdd 0 vdd ibcp ibldo ibbuf vmid slitx_bias
xdldo ibldo ibldo 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=1 m=1
xdbuf ibbuf ibbuf 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 m=1
ven en 0 {{vdd}}
vpreset preset 0 0
vup up 0 {{vdd}}
vupb upb 0 0
vdn dn 0 {{vdd}}
vdnb dnb 0 0
vicp3 icp3 0 {bits[0]}
vicp2 icp2 0 {bits[1]}
vicp1 icp1 0 {bits[2]}
vicp0 icp0 0 {bits[3]}
xcp vdd 0 up upb dn dnb 0 en preset icp3 icp2 icp1 icp0 ibcp vmid vctrl 0 slitx_cp
vhold vctrl 0 dc {lock['vctrl']:.6f} ac 1
hsense sense 0 vhold 1
"""
    control = "\n".join([f"noise v(sense) vhold {NOISE_SWEEP} 1", "setplot noise1", "write pump.raw"])
    _ngspice(folder, _noise_deck("pump current noise, up and down on", circuit, control), ["pump.raw"])
    freq, total, parts = _split(read_raw(pathlib.Path(folder) / "pump.raw"))
    print("noise: pump noise read with up and down on", flush=True)
    return freq, total, sum(parts.values())


def pump_average(total, flicker, duty):
    """Pump noise averaged over the reference cycle.

    The pump passes its noise only while up and down are on. White noise then scales with the
    duty cycle, while slow flicker is chopped and keeps the square of the duty cycle in band.
    """
    if not 0 < duty < 1:
        raise NoiseError(f"pump duty cycle {duty:g} must lie in (0, 1)")
    white = _white(total, flicker)
    return duty * white + duty ** 2 * np.asarray(flicker)


# Edge paths outside the ring

# Trim code that the model keeps at N = 10 at tt
REFERENCE_TRIM = 1

# Edge noise sweep, whose last two points also give each node's capacitance
EDGE_SWEEP = "dec 1 1e3 1e10"
EDGE_LEVELS = (0.1, 0.5)

# Edge search; a node can pass its mid-swing just after the node it drives through a coupling
# capacitor, so each search reaches OVERLAP past the later edge
STAGE_LIMIT = 1.5e-9
OVERLAP = 100e-12

# Short transients for the bias points; halving the step to 2 ps moves no source's edge jitter by
# more than 1.5 %, but a ring run cut to 24 ns moves the converter's by 14 %, because its coupling
# node is still settling
EDGE_STEP = 4e-12
REFERENCE_EDGES = 2
RING_FROM = 18e-9
RING_TSTOP = 32e-9

# The kit flop's clock-to-Q path: clock inverted, clock, slave node, Q inverted
FLOP_PATH = "a_27_47# fall, a_193_47# rise, a_1108_47# rise, a_1283_21# fall"


def _path(text, prefix=""):
    """Nodes and their edges from 'node edge, node edge, ...'."""
    return [(prefix + item.split()[0], item.split()[1]) for item in text.split(",")]


# Traces: deck, trigger node and edge, then each node and its edge up to the edge that matters
TRACES = {
    "ref_to_pulse": ("reference", "ref", "rise", _path(
        "xinj.refb fall, xinj.main_offset1 rise, xinj.main_offset2 fall, xinj.main_d1 rise, xinj.main_d2 fall, "
        "xinj.main_d3a rise, xinj.main_d3b fall, xinj.main_d3 rise, xinj.main_nb fall, pulse rise")),
    "ref_to_refd": ("reference", "ref", "rise", _path(
        "xinj.refb fall, xinj.rep_d1 rise, xinj.rep_d2 fall, xinj.rep_d3a rise, xinj.rep_d3b fall, "
        "xinj.rep_d3 rise, xinj.rep_nb fall, xinj.pr rise, xinj.qb fall, xinj.q rise, xinj.vn fall, "
        "xinj.ca fall, xinj.cb rise, xinj.cc fall, xinj.conv rise, xinj.clock_b fall, xinj.clock rise, "
        "xinj.f_outb fall, refd rise")),
    "refd_to_up": ("reference", "refd", "rise",
                   _path(FLOP_PATH, "xpfd.xfu.") + _path("xpfd.upq rise, xpfd.upn fall, up rise")),
    "div_to_dn": ("reference", "div", "rise",
                  _path(FLOP_PATH, "xpfd.xfd.") + _path("xpfd.dnq rise, xpfd.dnn fall, dn rise")),
    "p1_to_div": ("ring", "p1", "fall", _path(
        "xbuf.a1 fall, xbuf.b1 rise, xbuf.c1 fall, xbuf.conv1 rise, xbuf.divb1 fall, divclk rise, "
        "xdiv.out_outb fall, div rise")),
    "p1_to_out": ("ring", "p1", "fall", _path(
        "xbuf.a1 fall, xbuf.b1 rise, xbuf.c1 fall, xbuf.conv1 rise, xbuf.mux_a fall, xbuf.mux_out rise, "
        "xbuf.out_b fall, out rise")),
}


def _nodes(trace, first=0, last=None):
    return [node for node, _ in TRACES[trace][3][first:last]]


# Budget sources: the traces each is read on and its nodes there
EDGE_SOURCES = {
    "common": [("ref_to_pulse", _nodes("ref_to_pulse", 0, 1))],
    "injection": [("ref_to_pulse", _nodes("ref_to_pulse", 1))],
    "replica": [("ref_to_refd", _nodes("ref_to_refd", 1))],
    "pfd": [("refd_to_up", _nodes("refd_to_up")), ("div_to_dn", _nodes("div_to_dn"))],
    "converter": [("p1_to_out", _nodes("p1_to_out", 0, 4))],
    "divider": [("p1_to_div", _nodes("p1_to_div", 4))],
    "buffer": [("p1_to_out", _nodes("p1_to_out", 4))],
}



def _clock(name, edges, vdd, width=0.5 / FREF, rise=100e-12):
    points = [(0.0, 0.0)]
    for at in edges:
        points += [(at, 0.0), (at + rise, vdd), (at + width, vdd), (at + width + rise, 0.0)]
    text = " ".join(f"{t:.6e} {v:.4f}" for t, v in points)
    return f"v{name} {name}_src 0 pwl({text})\nx{name} vdrv 0 {name}_src {name} clkdrv\n"


def reference_circuit(params, lock):
    """Injector at the kept trim code, its replica supply, and the PFD into copies of the pump's gates.

    div reaches the PFD from the bench's driver ref_to_refd after each reference edge, as in lock.
    """
    vdd = float(params["vdd"])
    edges = [2e-9 + index / FREF for index in range(REFERENCE_EDGES)]
    delay = float(params["paths"]["ref_to_refd_ps"]) * 1e-12
    trim = " ".join("hi" if (REFERENCE_TRIM >> bit) & 1 else "0" for bit in (2, 1, 0))
    text = f"""
.include {ROOT / 'bench' / 'clkdrv.spice'}
vsupply vdd 0 {vdd}
vlogic hi 0 {vdd}
vdriver vdrv 0 {vdd}
vcontrol vctrl 0 {lock['vctrl']:.5f}
xbias vdd 0 hi ibcp ibldo ibbuf vmid slitx_bias
xrepldo vdd 0 hi ibbuf vctrl vrep slitx_ldo
xibcp ibcp ibcp 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xibldo ibldo ibldo 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
{_clock("ref", edges, vdd)}cw_ref ref 0 30f
xinj vdd 0 vrep ref hi {trim} pulse refd slitx_inj
* the ring's injection device as the pulse's load
xinjgate 0 pulse 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
cw_inj pulse 0 3f
* the logic's counter clock pins on refd and div
xcountref refd hi vdd 0 0 vdd vdd count_ref sky130_fd_sc_hd__dfrtp_1
{_clock("div", [edge + delay for edge in edges], vdd)}
xcountdiv div hi vdd 0 0 vdd vdd count_div sky130_fd_sc_hd__dfrtp_1
cw_div div 0 30f
xpfd vdd 0 refd div up upb dn dnb lead slitx_pfd
{PUMP_INPUTS}
"""
    return text, edges[-1] - 2e-9, edges[-1] + 3e-9


def ring_circuit(lock):
    """The osc bench's ring and buffer at the lock point, with the divider at N = 10 into a PFD flop."""
    bits = " ".join("hi" if (lock["band"] >> bit) & 1 else "0" for bit in (2, 1, 0))
    ratio = " ".join("hi" if (N >> bit) & 1 else "0" for bit in (3, 2, 1, 0))
    return f"""
vsupply vdd 0 {{vdd}}
vlogic hi 0 {{vdd}}
vcontrol vctrl 0 {lock['vctrl']:.5f}
xbias vdd 0 hi ibcp ibldo ibbuf vmid slitx_bias
xldo vdd 0 hi ibldo vctrl vring slitx_ldo
xring vring 0 0 {bits} p1 p2 p3 slitx_ring
xbuf vdd 0 p1 p2 p3 0 0 hi out divclk slitx_buf
xdiv vdd 0 divclk {ratio} hi div slitx_div
xpfdpin div hi vdd 0 0 vdd vdd div_q sky130_fd_sc_hd__dfrtp_1
xibcp ibcp ibcp 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xibbuf ibbuf ibbuf 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xload out 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
.ic v(vring)={lock['vctrl']:.4f} v(p1)=0 v(p2)={lock['vctrl']:.4f} v(p3)=0
""", RING_FROM, RING_TSTOP


def edge_transient(name, circuit, start, stop, folder):
    """Every node voltage of one short transient, from start on."""
    control = "\n".join([f"tran {EDGE_STEP:.3g} {stop:.6g} {start:.6g} {EDGE_STEP:.3g}", "write tran.raw"])
    text = _noise_deck(f"{name} edges for the noise budget", circuit + "\n.options method=trap", control)
    _ngspice(folder, text, ["tran.raw"])
    vectors = read_raw(pathlib.Path(folder) / "tran.raw")
    if "time" not in vectors:
        raise NoiseError(f"{name} transient wrote no time vector")

    # Keep node voltages by node name; m. names are the models' own body nodes
    wave = {"time": vectors["time"]}
    wave.update({key[2:-1]: values for key, values in vectors.items()
                 if key.startswith("v(") and not key.startswith("v(m.")})
    print(f"noise: {name} edges simulated", flush=True)
    return wave


def crossing(time, wave, level, before, direction=None):
    """Last crossing of level before a time, its direction and the slope there (V/s)."""
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[time[index + 1] <= before]
    if direction is not None:
        rising = ~above[index]
        index = index[rising if direction == "rise" else ~rising]
    if index.size == 0:
        return None
    last = index[-1]
    share = (level - wave[last]) / (wave[last + 1] - wave[last])
    at = time[last] + share * (time[last + 1] - time[last])
    slope = (wave[last + 1] - wave[last]) / (time[last + 1] - time[last])
    return at, "rise" if slope > 0 else "fall", slope


def node_edge(time, wave, before, direction=None, name="node"):
    """One node's edge before a time: instants at EDGE_LEVELS of its swing, and the slope at mid-swing."""
    low, high = float(np.min(wave)), float(np.max(wave))
    if high - low < 0.05:
        raise NoiseError(f"{name} swings only {1e3 * (high - low):.1f} mV")
    middle = crossing(time, wave, (low + high) / 2, before, direction)
    if middle is None:
        raise NoiseError(f"no edge of {name} before {before:.4g} s")
    at, edge, slope = middle
    instants = []
    for share in EDGE_LEVELS:
        level = low + share * (high - low) if edge == "rise" else high - share * (high - low)
        found = crossing(time, wave, level, at + EDGE_STEP * 5, edge)
        if found is None:
            raise NoiseError(f"no {share:.0%} point before the node's {edge}")
        instants.append(found[0])
    return {"time": at, "edge": edge, "slew": abs(slope), "instants": instants}


def trace(wave, trigger, trigger_edge, path):
    """Edges along a path of (node, edge), traced back from the last edge of its last node."""
    time = wave["time"]
    for name in [trigger] + [node for node, _ in path]:
        if name not in wave:
            raise NoiseError(f"the transient holds no node {name}")
    edges = {}
    before = time[-1]
    for position, (name, direction) in enumerate(reversed(path)):
        reach = before if position == 0 else before + OVERLAP
        edge = node_edge(time, wave[name], reach, direction, name)
        if position > 0 and before - edge["time"] > STAGE_LIMIT:
            raise NoiseError(f"{name} switches {1e12 * (before - edge['time']):.0f} ps before the next node")
        edges[name] = edge
        before = edge["time"]
    first = node_edge(time, wave[trigger], before + OVERLAP, trigger_edge, trigger)
    if before - first["time"] > STAGE_LIMIT:
        raise NoiseError(f"no {trigger_edge} of {trigger} starts the path to {path[-1][0]}")
    return {name: edges[name] for name, _ in path}


def _total(vectors):
    """Frequencies and total output noise (V^2/Hz) of a noise run that wrote its total alone."""
    if "onoise_spectrum" not in vectors or "frequency" not in vectors:
        raise NoiseError("noise output lacks onoise_spectrum or frequency")
    total = vectors["onoise_spectrum"] ** 2
    if not np.all(total > 0):
        raise NoiseError("noise output is not positive")
    return vectors["frequency"], total


def driven_nodes(circuit):
    """Nodes that a voltage source sets, which cannot be held again."""
    nodes = {"0"}
    for line in circuit.lower().splitlines():
        words = line.split()
        if words and words[0].startswith("v"):
            nodes.update(words[1:3])
    return nodes


def held_noise(circuit, wave, edges, folder):
    """Current noise into each node at its edge's instants, and the node's capacitance, every node held.

    Every node is held at its voltage at the instant, so each device's noise flows straight into
    the holding sources and one node's source reads the noise that charges it. The flicker part is
    the total less its value at the sweep's top. The same run's gain from the node's own source to
    its current is the node's admittance g + j w C, and its rise between the last two points gives C.
    """
    driven = driven_nodes(circuit)
    held = [name for name in wave if name != "time" and name not in driven]
    index = {name: number for number, name in enumerate(held)}
    for name in edges:
        if name not in index:
            raise NoiseError(f"{name} cannot be held")
    lines = [f"vh{number} {name} 0 dc 0 ac 0" for name, number in index.items()]
    lines += [f"hs{index[name]} s{index[name]} 0 vh{index[name]} 1" for name in edges]

    # Hold every node at each instant, altering only what moved
    control, outputs, runs = [], [], 0
    previous = {}
    for name, edge in edges.items():
        number = index[name]
        control.append(f"alter vh{number} acmag = 1")
        for step, instant in enumerate(edge["instants"]):
            for other in held:
                value = float(np.interp(instant, wave["time"], wave[other]))
                if abs(previous.get(other, math.inf) - value) > 1e-5:
                    control.append(f"alter vh{index[other]} dc = {value:.6f}")
                    previous[other] = value
            output = f"n{number}_{step}.raw"
            control += [f"noise v(s{number}) vh{number} {EDGE_SWEEP}", f"setplot noise{2 * runs + 1}",
                        f"write {output} onoise_spectrum inoise_spectrum"]
            outputs.append(output)
            runs += 1
        control.append(f"alter vh{number} acmag = 0")
    _ngspice(folder, _noise_deck("edge noise with every node held", circuit + "\n" + "\n".join(lines),
                                 "\n".join(control)), outputs)

    result = {}
    for name, edge in edges.items():
        white, flicker, freq = [], [], None
        for step in range(len(edge["instants"])):
            vectors = read_raw(pathlib.Path(folder) / f"n{index[name]}_{step}.raw")
            freq, total = _total(vectors)
            white.append(float(total[-1]))
            flicker.append(np.maximum(total - total[-1], 0.0))
        if "inoise_spectrum" not in vectors or not np.all(vectors["inoise_spectrum"] > 0):
            raise NoiseError(f"no input noise to read the admittance of {name}")
        admittance = vectors["onoise_spectrum"] / vectors["inoise_spectrum"]
        omega = 2 * np.pi * freq[-2:]
        squared = (admittance[-1] ** 2 - admittance[-2] ** 2) / (omega[1] ** 2 - omega[0] ** 2)
        if not squared > 0:
            raise NoiseError(f"the admittance of {name} does not rise with frequency")
        result[name] = {**edge, "cap": math.sqrt(squared), "white": white, "flicker": flicker, "freq": freq}
    print(f"noise: edge noise read at {len(edges)} nodes", flush=True)
    return result


def edge_parts(freq, nodes):
    """White variance (s^2) and flicker spectrum (s^2/Hz) of one edge's time error from its nodes.

    A charge on a node during its edge moves the edge by the charge over the node's capacitance
    and slew. White noise adds as charge variance over the edge. Flicker is slow, so its amplitude
    adds over the edge, which bounds it from above where different devices take turns.
    """
    white = 0.0
    flicker = np.zeros(len(freq))
    for name, node in nodes.items():
        instants = np.asarray(node["instants"], dtype=float)
        if np.any(np.diff(instants) < 0) or not node["cap"] > 0 or not node["slew"] > 0:
            raise NoiseError(f"{name} has unordered instants, or no capacitance or slew")
        if np.any(np.asarray(node["white"]) < 0) or np.any(np.asarray(node["flicker"]) < 0):
            raise NoiseError(f"{name} has negative noise")
        charging = node["cap"] * node["slew"]
        white += np.trapezoid(np.asarray(node["white"]) / 2, instants) / charging ** 2
        amplitude = np.trapezoid(np.sqrt(np.asarray(node["flicker"])), instants, axis=0) / charging
        flicker += loglog_interp(freq, node["freq"], amplitude ** 2)
    return float(white), flicker


def edge_psd(freq, nodes, rate):
    """Time-error spectrum (s^2/Hz) of an edge once per 1/rate: a variance s^2 gives 2 s^2 / rate."""
    white, flicker = edge_parts(freq, nodes)
    return 2 * white / rate + flicker


def supply_and_injector_noise(lock, vring, folder):
    """vrep noise of the replica's regulator, and the injection device's current noise while on.

    The injection device is held with its gate at vdd and its drain at node 1's mid-swing, where
    the pulse meets the ring.
    """
    circuit = f"""
vsupply vdd 0 {{vdd}}
vlogic hi 0 {{vdd}}
vcontrol vctrl 0 dc {lock['vctrl']:.6f} ac 1
xbias vdd 0 hi ibcp ibldo ibbuf vmid slitx_bias
xrepldo vdd 0 hi ibbuf vctrl vrep slitx_ldo
xibcp ibcp ibcp 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xibldo ibldo ibldo 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
vgate gate 0 {{vdd}}
vdrain drain 0 dc {vring / 2:.6f} ac 1
xinjector drain gate 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
hsense sense 0 vdrain 1
"""
    control = "\n".join([f"noise v(vrep) vcontrol {NOISE_SWEEP}", "setplot noise1", "write vrep.raw onoise_spectrum",
                         f"noise v(sense) vdrain {NOISE_SWEEP}", "setplot noise3",
                         "write injector.raw onoise_spectrum"])
    _ngspice(folder, _noise_deck("replica supply and injection device noise", circuit, control),
             ["vrep.raw", "injector.raw"])
    vrep_freq, vrep = _total(read_raw(pathlib.Path(folder) / "vrep.raw"))
    injector_freq, injector = _total(read_raw(pathlib.Path(folder) / "injector.raw"))
    print("noise: replica supply and injection device noise read", flush=True)
    return {"vrep_freq": vrep_freq, "vrep": vrep, "injector_freq": injector_freq, "injector": injector}


def sampled(freq, known_freq, known_psd, rate):
    """Spectrum of a noise read once per 1/rate: every band folds onto the offsets below rate / 2."""
    known_freq = np.asarray(known_freq, dtype=float)
    total = np.zeros(len(freq))
    for shift in range(-int(known_freq[-1] / rate) - 1, int(known_freq[-1] / rate) + 2):
        image = np.abs(np.asarray(freq, dtype=float) + shift * rate)
        inside = (image >= known_freq[0]) & (image <= known_freq[-1])
        total[inside] += loglog_interp(image[inside], known_freq, known_psd)
    return total


def pulse_phase(bias_phases, p1, vring):
    """Phase of node 1's falling mid-swing in the cycle, where the pulse meets it."""
    p1 = np.asarray(p1, dtype=float)
    level = float(np.mean(vring)) / 2
    for index in range(len(p1)):
        after = (index + 1) % len(p1)
        if p1[index] >= level > p1[after]:
            share = (p1[index] - level) / (p1[index] - p1[after])
            step = (bias_phases[after] - bias_phases[index]) % 1.0
            return float((bias_phases[index] + share * step) % 1.0)
    raise NoiseError("node 1 never falls through its mid-swing in the bias cycle")


def injector_psd(freq, white, flicker, width, sensitivity, fref=FREF):
    """Free-running time-jitter spectrum (s^2/Hz) from the injection device's noise while on.

    Each pulse lets a noise charge onto node 1 for its width, which moves the ring by the charge
    times the impulse sensitivity there. White charge is new each cycle, flicker charge is slow,
    and the moves add up as the ring's own phase walk does.
    """
    if not width > 0 or white < 0 or np.any(np.asarray(flicker) < 0):
        raise NoiseError("injector noise needs a positive width and non-negative noise")
    per_cycle = sensitivity ** 2 * white * width / 2
    slow = (fref * sensitivity * width) ** 2 * np.asarray(flicker, dtype=float)
    return (2 * fref * per_cycle + slow) / (2 * np.pi * np.asarray(freq, dtype=float)) ** 2


# Transfers to the output

def transfers(freq, gain, k, fref=FREF):
    """Transfer of a time error at each point of the loops to the output's time error.

    Per reference cycle the output error e moves by the ring's own walk w, injection removes k of
    (e - p) where p is the pulse's error, and the PLL adds its correction of (r - d), where r is
    refd's error and d = e + delta is div's. With I = k z^-1 / (1 - z^-1) and the PLL's open-loop
    gain G, both in output time over output time,

        E (1 + G + I) = W + I P + G (R - delta)

    A delay on the reference side ahead of the split (the reference buffer) moves P and R alike,
    so it passes as (G + I) / D and is counted once, with D = 1 + G + I. The pulse's own path
    passes as I / D, refd's and div's as G / D (the sign drops out of the power). The converter
    moves div and out alike, so out moves by 1 - G / D = (1 + I) / D, and the output buffer lies
    outside both loops.
    """
    injection = injection_gain(freq, k, fref)
    denominator = 1 + np.asarray(gain) + injection
    return {
        "ring": 1 / denominator,
        "common": (gain + injection) / denominator,
        "injection": injection / denominator,
        "loop": gain / denominator,
        "converter": (1 + injection) / denominator,
        "buffer": np.ones(len(freq), dtype=complex),
    }


EDGE_NAMES = ("common", "injection", "injector", "replica", "pfd", "converter", "divider", "buffer")


def edge_spectra(freq, edges, values, k):
    """Output time-jitter spectra of the edge sources, for injection on (k) and PLL-only.

    edges holds, on freq: common, injection, replica, pfd and divider (edge errors once a reference
    cycle), injector (free-running), buffer (edge errors once an output cycle), and for the
    converter its white variance per edge (s^2) and its flicker spectrum. The injection path and
    the injector carry nothing with injection off.
    """
    for name in EDGE_NAMES:
        if name not in edges:
            raise NoiseError(f"edge sources lack {name}")
    white, flicker = edges["converter"]
    parts = {name: np.asarray(edges[name], dtype=float) for name in EDGE_NAMES if name != "converter"}
    parts["converter"] = np.asarray(flicker, dtype=float)
    for name, psd in parts.items():
        if psd.shape != np.shape(freq) or not np.all(np.isfinite(psd)) or np.any(psd < 0):
            raise NoiseError(f"edge source {name} is not a finite, non-negative spectrum on the grid")
    if not white >= 0:
        raise NoiseError("converter white variance must not be negative")

    gain = loop_gain(freq, **values)
    result = {}
    for mode, strength in (("inj", k), ("pll", 0.0)):
        through = {name: np.abs(value) ** 2 for name, value in transfers(freq, gain, strength).items()}
        spectra = {
            "common": parts["common"] * through["common"],
            "injection": parts["injection"] * through["injection"],
            "injector": parts["injector"] * through["ring"] if mode == "inj" else np.zeros(len(freq)),
            "replica": parts["replica"] * through["loop"],
            "pfd": parts["pfd"] * through["loop"],
            "divider": parts["divider"] * through["loop"],
            "converter": (2 * white / F0 * through["buffer"] + 2 * white / FREF * through["loop"]
                          + parts["converter"] * through["converter"]),
            "buffer": parts["buffer"] * through["buffer"],
        }
        result[mode] = spectra
    return result


def edge_sources(freq, held, supply, sensitivity, width):
    """Spectra of the edge sources at their own points, as edge_spectra takes them."""
    def nodes(name):
        return {node: held[node] for _, names in EDGE_SOURCES[name] for node in names}

    result = {name: edge_psd(freq, nodes(name), FREF) for name in ("common", "injection", "replica", "pfd", "divider")}
    result["buffer"] = edge_psd(freq, nodes("buffer"), F0)
    result["converter"] = edge_parts(freq, nodes("converter"))

    # vrep lifts the start of the copy's fall and, through the coupling capacitor, half its trip point
    slew = held["xinj.vn"]["slew"]
    result["replica"] = result["replica"] + sampled(freq, supply["vrep_freq"], supply["vrep"], FREF) / (2 * slew) ** 2

    # Injection device while on, at node 1's falling mid-swing
    bias = sensitivity["bias"]
    phase = pulse_phase(sensitivity["bias_phases"], bias["v(p1)"], bias["v(vring)"])
    gamma = float((periodic_weights([phase], sensitivity["phases"]) @ np.asarray(sensitivity["isf"]))[0])
    total = supply["injector"]
    white = float(total[-1])
    flicker = loglog_interp(freq, supply["injector_freq"], np.maximum(total - white, 0.0))
    result["injector"] = injector_psd(freq, white, flicker, width, gamma)
    return result


# Budget

def budget(params, workers=1, workdir=None, drift_ps=WORKING_DRIFT_PS):
    """Integrated jitter estimate at 1.0 GHz with injection on and off, from simulated noise."""
    paramset.check(params)
    folder = pathlib.Path(workdir or simrun.workdir("noise"))
    folder.mkdir(parents=True, exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    # Lock point, loop values and injection strength
    lock = lock_point(params)
    values = loop_values(params, lock)
    k = injection_strength(params, F0 / 1e6, drift_ps)
    freq = frequency_grid()
    corner, peaking = bandwidth(np.geomspace(1e3, 1e9, 3001), loop_gain(np.geomspace(1e3, 1e9, 3001), **values))
    print(f"noise: band {lock['band']}, vctrl {lock['vctrl']:.4f} V, Kvco {lock['kvco'] / 1e9:.3f} GHz/V, "
          f"k {k:.3f}, PLL-only bandwidth {corner / 1e6:.2f} MHz, peaking {peaking:.2f} dB", flush=True)

    # Simulated sensitivities and device noise
    sensitivity = impulse_sensitivity(lock, folder / "isf", workers)
    stage_freq, white, flicker, _ = stage_noise(lock, sensitivity["bias"], folder / "stage")
    ldo_freq, ldo_psd = ldo_noise(lock, folder / "ldo")
    pump_freq, pump_total, pump_flicker = pump_noise(lock, folder / "pump")
    duty = params["pfd"]["on_time_ps"] * 1e-12 * FREF

    sources = {
        "ring": ring_psd(freq, sensitivity["phases"], sensitivity["isf"], sensitivity["bias_phases"],
                         white, stage_freq, flicker),
        "ldo": loglog_interp(freq, ldo_freq, ldo_psd),
        "pump": loglog_interp(freq, pump_freq, pump_average(pump_total, pump_flicker, duty)),
        "reference": np.full(freq.shape, float(time_psd_from_dbc(REFERENCE_DBC, FREF))),
        "temp_k": params["temp"] + 273.15,
    }
    spectra = output_spectra(freq, sources, values, k)

    # Edges outside the ring: a short transient for the bias points, then noise with every node held
    edges_before = resource.getrusage(resource.RUSAGE_CHILDREN)
    decks = {"reference": reference_circuit(params, lock), "ring": ring_circuit(lock)}
    pool_size = max(1, min(2, workers))
    with ThreadPoolExecutor(max_workers=pool_size) as pool:
        waves = dict(zip(decks, pool.map(lambda name: edge_transient(name, *decks[name], folder / f"edges_{name}"),
                                         decks)))
    # Nodes that two traces share keep the later trace's edge
    found = {name: {} for name in decks}
    for deck, trigger, edge, path in TRACES.values():
        found[deck].update(trace(waves[deck], trigger, edge, path))
    held = {}
    with ThreadPoolExecutor(max_workers=pool_size) as pool:
        for part in pool.map(lambda name: held_noise(decks[name][0], waves[name], found[name], folder / f"held_{name}"),
                             decks):
            held.update(part)
    vring = float(np.mean(sensitivity["bias"]["v(vring)"]))
    supply = supply_and_injector_noise(lock, vring, folder / "supply")
    extra = edge_spectra(freq, edge_sources(freq, held, supply, sensitivity, params["injection"]["width_ps"] * 1e-12),
                         values, k)
    for mode in spectra:
        spectra[mode].update(extra[mode])
    edges_after = resource.getrusage(resource.RUSAGE_CHILDREN)
    edge_cpu = (edges_after.ru_utime + edges_after.ru_stime - edges_before.ru_utime - edges_before.ru_stime) / 60
    print(f"noise: edges outside the ring took {edge_cpu:.2f} CPU minutes in child processes", flush=True)

    # Integrate over the band
    jitter = {mode: jitter_rms(freq, sum(spectra[mode].values())) for mode in spectra}
    by_source = {mode: {name: jitter_rms(freq, psd) * 1e12 for name, psd in spectra[mode].items()} for mode in spectra}
    for mode in ("inj", "pll"):
        parts = ", ".join(f"{name} {value:.3f}" for name, value in by_source[mode].items())
        print(f"noise: {mode} by source (ps rms): {parts}", flush=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime) / 60
    return {
        "jitter_inj_ps": jitter["inj"] * 1e12,
        "jitter_pll_ps": jitter["pll"] * 1e12,
        "jitter_gain_db": 20 * math.log10(jitter["pll"] / jitter["inj"]),
        "by_source_ps": by_source,
        "k": k,
        "lock": lock,
        "pll_bandwidth_mhz": corner / 1e6,
        "pll_peaking_db": peaking,
        "pump_duty": duty,
        "reference_dbc": REFERENCE_DBC,
        "isf_peak_ps_per_fc": float(np.max(np.abs(sensitivity["isf"]))) * 1e-3,
        "period_ps": sensitivity["period"] * 1e12,
        "freq": freq,
        "spectra": spectra,
        "cpu_min": cpu,
        "edge_cpu_min": edge_cpu,
    }


def plot(result, path, run):
    """Phase noise by source, injection on and off, as a small PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    freq = result["freq"]
    figure, axes = plt.subplots(1, 2, figsize=(8.0, 3.4), sharey=True, dpi=90)
    for axis, mode, label in ((axes[0], "inj", "injection on"), (axes[1], "pll", "PLL-only")):
        # Draw the sources outside the ring dashed, because the colours repeat past ten
        for name in SOURCES + EDGE_NAMES:
            if np.any(result["spectra"][mode][name] > 0):
                style = "--" if name in EDGE_NAMES else "-"
                axis.semilogx(freq, phase_noise_dbc(np.maximum(result["spectra"][mode][name], 1e-40)), style,
                              linewidth=1, label=name)
        total = sum(result["spectra"][mode].values())
        jitter = result[f"jitter_{mode}_ps"]
        axis.semilogx(freq, phase_noise_dbc(total), "k", linewidth=1.6, label=f"total, {jitter:.2f} ps rms")
        axis.set_title(label, fontsize=9)
        axis.set_xlabel("offset (Hz)", fontsize=8)
        axis.grid(True, which="major", linewidth=0.3)
        axis.tick_params(labelsize=7)
        axis.legend(fontsize=5, loc="lower left", ncol=3)
    axes[0].set_ylabel("L(f) at 1.0 GHz (dBc/Hz)", fontsize=8)
    axes[0].set_ylim(-200, -60)
    figure.suptitle(f"Phase noise estimate, {run}", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Integrated jitter estimate at 1.0 GHz")
    parser.add_argument("params", help="parameter set (JSON)")
    parser.add_argument("--plot", help="write a phase noise PNG here")
    parser.add_argument("--workdir", help="run folder (default build/dev/runs/CORNER/noise)")
    parser.add_argument("--workers", type=int, default=int(os.environ.get("SLITX_WORKERS", "1")))
    parser.add_argument("--drift-ps", type=float, default=WORKING_DRIFT_PS)
    parser.add_argument("--run", help="run name for the plot title")
    args = parser.parse_args(argv)

    params = paramset.load(args.params)
    result = budget(params, args.workers, args.workdir, args.drift_ps)
    print("noise: these figures are estimates from .noise and the ring's impulse sensitivity, "
          f"with an assumed reference floor of {REFERENCE_DBC:g} dBc/Hz; they are not simulated jitter")
    print(f"jitter_inj_ps = {result['jitter_inj_ps']:.3f}")
    print(f"jitter_pll_ps = {result['jitter_pll_ps']:.3f}")
    print(f"jitter_gain_db = {result['jitter_gain_db']:.2f}")
    print(f"noise: {result['cpu_min']:.2f} CPU minutes in ngspice", flush=True)
    if args.plot:
        run = args.run or f"{pathlib.Path(args.params).name}, {params['corner']} (model)"
        plot(result, args.plot, run)
        print(f"noise: wrote {args.plot}")


if __name__ == "__main__":
    try:
        main()
    except (NoiseError, paramset.ParamsError, simrun.SimError, measure.MeasureError, OSError, ImportError) as error:
        print(f"noise budget failed: {error}", file=sys.stderr)
        sys.exit(1)
