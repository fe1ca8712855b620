"""Supply ripple bench"""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import measure
import simrun

N = 10
TARGET_MHZ = 1000.0
VMID = 0.95
WINDOW = (0.6, 1.3)
WORKERS = int(os.environ.get("SLITX_WORKERS", "2"))

# Ripple on the rail and the run that reads it
RIPPLE_HZ = 1e6
RIPPLE_VPP = 20e-3
SETTLE = 0.1e-6
TSTOP = SETTLE + 1 / RIPPLE_HZ + 20e-9
STEP = 20e-12

# Ten cycles are 1 % of a ripple period, so the average loses under 0.02 % of the deviation
AVERAGE = 10

# Short runs of the band search, and longer ones for vctrl after the regulator has settled
COARSE_SETTLE = 20e-9
COARSE_CYCLES = 6
SEARCH_SETTLE = 40e-9
SEARCH_CYCLES = 16
TOLERANCE_MHZ = 0.5

# Oscillator gain over frequency for the first vctrl step
KVCO_PER_V = 2.9

# Gates of slitx_div on divclk, and the 100 fF chip load on out
LOADS = """
xdivp vdd divclk vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=5.1 ad=1.48 as=1.48 pd=10.78 ps=10.78
xdivn 0 divclk 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4.34 ad=1.26 as=1.26 pd=9.26 ps=9.26
xload out 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
"""

PROBES = ["v(p1)", "v(divclk)", "v(vring)", "v(vdd)", "v(vctrl)"]


class RippleError(RuntimeError):
    pass


def supply():
    return float(os.environ.get("SIGNOFF_VDD", "1.8"))


def bits(value, width, high="vdd"):
    """Code as tie nets, MSB first."""
    if not 0 <= value < 2 ** width:
        raise RippleError(f"code {value} does not fit {width} bits")
    return " ".join(high if (value >> bit) & 1 else "0" for bit in reversed(range(width)))


# Band and vctrl search

def nearest_band(frequency, target):
    """Band whose frequency lies nearest the target, and every frequency read on the way.

    Frequency falls as the band code rises. A binary search from the top bit finds the slowest
    band still above the target, and the next slower band is read too, keeping the nearer.
    """
    seen = {}

    def at(band):
        if band not in seen:
            value = frequency(band)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise RippleError(f"band {band} gave {value!r}, not a frequency")
            seen[band] = float(value)
        return seen[band]

    code = 0
    for bit in (2, 1, 0):
        trial = code | (1 << bit)
        if at(trial) > target:
            code = trial
    candidates = [code] + ([code + 1] if code < 7 else [])
    best = min(candidates, key=lambda band: abs(at(band) - target))
    return best, seen


def lock_vctrl(frequency, start, target, window=WINDOW, tolerance=TOLERANCE_MHZ, steps=6):
    """vctrl inside the window at which frequency(vctrl) lies within the tolerance of the target.

    start is a (vctrl, frequency) pair already read. The first step assumes KVCO_PER_V and the
    others are secant steps.
    """
    low, high = window
    points = [tuple(start)]
    guess = start[0] + (target / start[1] - 1) / KVCO_PER_V
    for _ in range(steps):
        guess = float(np.clip(guess, low, high))
        value = frequency(guess)
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise RippleError(f"vctrl {guess:.4f} V gave {value!r}, not a frequency")
        points.append((guess, float(value)))
        print(f"vctrl {guess:.4f} V gives {value:.2f} MHz", flush=True)
        if abs(value - target) <= tolerance:
            return guess, float(value)
        (v0, f0), (v1, f1) = points[-2], points[-1]
        if v1 == v0 or (f1 - f0) / (v1 - v0) <= 0:
            raise RippleError(f"the ring does not speed up with vctrl between {v0:.4f} and {v1:.4f} V")
        guess = v1 + (target - f1) * (v1 - v0) / (f1 - f0)
        if (guess < low and v1 == low) or (guess > high and v1 == high):
            raise RippleError(f"{target} MHz lies outside the control window {low} to {high} V")
    raise RippleError(f"no vctrl within {tolerance} MHz of {target} MHz after {steps} steps")


# Frequency deviation

def deviation_pct(edges, start, span, average=AVERAGE):
    """Peak deviation of the cycle frequency from its mean, in percent, and the mean in Hz.

    The cycle frequency is taken over every run of `average` consecutive cycles whose edges lie
    between start and start + span, so the record must reach past start + span.
    """
    if edges is None:
        raise RippleError("edges are missing")
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2 or not np.all(np.isfinite(edges)):
        raise RippleError("edges must be a finite one-dimensional record")
    if np.any(np.diff(edges) <= 0):
        raise RippleError("edges are not strictly increasing")
    if not (math.isfinite(start) and math.isfinite(span) and span > 0):
        raise RippleError(f"start {start} and span {span} must be finite, span positive")
    if int(average) != average or average < 1:
        raise RippleError(f"average must be a whole number of cycles, got {average}")
    if edges[0] > start or edges[-1] < start + span:
        raise RippleError(f"edges from {edges[0]:.4g} to {edges[-1]:.4g} s do not cover "
                          f"{start:.4g} to {start + span:.4g} s")

    average = int(average)
    inside = edges[(edges >= start) & (edges <= start + span)]
    if inside.size < 2 * average + 1:
        raise RippleError(f"only {inside.size} edges in the span")
    runs = average / (inside[average:] - inside[:-average])
    mean = (inside.size - 1) / (inside[-1] - inside[0])
    return float(np.max(np.abs(runs - mean)) / mean * 100), float(mean)


# Circuit

def start_state(band, vctrl):
    """.ic line for the ring nodes near mid-swing and the plates of the switched-off bank capacitors.

    The plates start at their node's voltage, which is where the ring's plate ties hold the
    capacitor of a switched-off band, so the run skips the ties' few nanoseconds of settling.
    """
    nodes = {1: vctrl / 2, 2: vctrl / 2 - 0.05, 3: vctrl / 2 + 0.05}
    terms = [f"v(vring)={vctrl:.5f}"] + [f"v(p{node})={value:.5f}" for node, value in nodes.items()]
    terms += [f"v(xring.plate{node}_{bit})={value:.5f}" for node, value in nodes.items()
              for bit in range(3) if not (band >> bit) & 1]
    return ".ic " + " ".join(terms)


def circuit(band, vctrl, ripple):
    """Rail with its ripple and route, bias, idle pump, filter, regulator, ring and buffer.

    vctrl is held by C1, as in lock with the pump idle. The ring nodes start near mid-swing, so
    the converters' coupling capacitors begin close to their settled charge.
    """
    vdd = supply()
    return f"""
vrail rail 0 dc {vdd} sin({vdd} {ripple / 2:.6g} {RIPPLE_HZ:.6g})
rroute rail vdd sky130_fd_pr__res_generic_m1 w=4 l=32

xbias vdd 0 vdd ibcp ibldo ibbuf vmid slitx_bias
xcp vdd 0 0 vdd 0 vdd 0 0 0 {bits(N, 4)} ibcp vmid vctrl c1b slitx_cp
xlpf vctrl c1b 0 {bits(N, 4)} slitx_lpf
xldo vdd 0 vdd ibldo vctrl vring slitx_ldo
xring vring 0 0 {bits(band, 3)} p1 p2 p3 slitx_ring
xbuf vdd 0 p1 p2 p3 0 0 vdd out divclk slitx_buf
{LOADS}
.ic v(vctrl)={vctrl:.5f}
{start_state(band, vctrl)}
"""


def simulate(name, text, tstop, step, probes=PROBES):
    analysis = f"tran {step:.4g} {tstop:.6g} 0 {step:.4g}"
    return simrun.run(name, text, analysis, probes)


def ring_frequency(name, text, band, settle, cycles, probes=("v(divclk)",)):
    """Mean ring frequency in MHz over the last whole cycles of divclk after settle, and the run."""
    # Size the run from the tt band curve, allowing 0.5 to 1.4 times its frequency
    # The extracted ring runs at 0.57 of the curve at slow, and a run sized for 0.7 started over at
    # three times its length.
    guess = 1.48e9 / (1 + 0.45 * band)
    tstop = settle + (cycles + 2) / (0.5 * guess)
    probes = sorted(set(probes) | {"v(divclk)"})
    for _ in range(3):
        wave = simulate(name, text, tstop, min(1 / (1.4 * guess) / 50, STEP), probes)
        edges = measure.crossings(wave["time"], wave["v(divclk)"], supply() / 2, "rise")
        edges = edges[edges >= settle]
        if edges.size > cycles:
            edges = edges[-(cycles + 1):]
            return cycles / (edges[-1] - edges[0]) / 1e6, wave
        tstop *= 3
    raise RippleError(f"{name}: fewer than {cycles} cycles on divclk by {tstop / 3:.3g} s")


def lock_point(frequency, target=TARGET_MHZ, tolerance=TOLERANCE_MHZ):
    """Band and vctrl of the band search for the target, and the frequency reached there.

    frequency(band, vctrl, coarse) is in MHz. Coarse reads serve the band search, where the bands
    lie 30 % apart, and the first step of the vctrl search. Fine reads serve the rest of it.
    """
    def at_vmid(band):
        return frequency(band, VMID, True)

    # Read the top bit's two outcomes together, since 1.0 GHz always lies above band 4
    with ThreadPoolExecutor(max_workers=max(1, min(WORKERS, 2))) as pool:
        list(pool.map(at_vmid, (4, 2)))
    band, seen = nearest_band(at_vmid, target)
    for code, value in sorted(seen.items()):
        print(f"band {code} at {VMID} V runs at {value:.1f} MHz", flush=True)
    # Start the vctrl search from the band read of the same point
    start = (VMID, seen[band])
    vctrl, value = lock_vctrl(lambda v: frequency(band, v, False), start, target, tolerance=tolerance)
    return band, vctrl, value


def main():
    simrun.yield_cores()
    print(f"ripple bench: {RIPPLE_VPP * 1e3:.0f} mVpp at {RIPPLE_HZ / 1e6:.0f} MHz on the rail, "
          f"ring at {TARGET_MHZ:.0f} MHz", flush=True)
    cache = {}

    def frequency(band, vctrl, coarse):
        key = (band, round(vctrl, 6), coarse)
        if key not in cache:
            settle, cycles = (COARSE_SETTLE, COARSE_CYCLES) if coarse else (SEARCH_SETTLE, SEARCH_CYCLES)
            name = f"{'band' if coarse else 'vctrl'}{band}_{vctrl:.5f}"
            cache[key] = ring_frequency(name, circuit(band, vctrl, 0.0), band, settle, cycles)[0]
        return cache[key]

    band, vctrl, found = lock_point(frequency)
    print(f"lock point: band {band}, vctrl {vctrl:.4f} V, {found:.2f} MHz", flush=True)

    wave = simulate("ripple", circuit(band, vctrl, RIPPLE_VPP), TSTOP, STEP)
    span = wave["time"] >= SETTLE
    level = float(np.mean(wave["v(vring)"][span])) / 2
    edges = measure.crossings(wave["time"], wave["v(p1)"], level, "fall")
    peak, mean = deviation_pct(edges, SETTLE, 1 / RIPPLE_HZ)
    rail = float(np.ptp(wave["v(vdd)"][span]))
    vring = float(np.ptp(wave["v(vring)"][span]))
    drift = float(wave["v(vctrl)"][-1] - wave["v(vctrl)"][np.argmax(span)])

    print(f"band = {band}")
    print(f"vctrl_v = {vctrl:.4f}")
    print(f"fmean_mhz = {mean / 1e6:.3f}")
    print(f"rail_ripple_mvpp = {rail * 1e3:.3f}")
    print(f"vring_ripple_mvpp = {vring * 1e3:.4f}")
    print(f"vctrl_drift_mv = {drift * 1e3:.4f}")
    print(f"fdev_pct = {peak:.4f}")
    print(f"cpu_min = {simrun.cpu_minutes():.3g}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"ripple bench failed: {error}", file=sys.stderr)
        sys.exit(1)
