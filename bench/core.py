"""Whole-core decks and loop presets"""

import os
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import measure
import osc
import simrun

FREF = 100e6
TREF = 1.0 / FREF
EDGE = 100e-12
FIRST_EDGE = 2e-9
VMID = 0.95
RELEASE = 80.5e-9
WORKERS = int(os.environ.get("SLITX_WORKERS", "4"))

PROBES = ["v(xcore.refd)", "v(div)", "v(out)", "i(vsupply)", "v(xcore.vctrl)", "v(lead)"]


def supply():
    return float(os.environ.get("SIGNOFF_VDD", "1.8"))


def bits(value, width):
    """Code as tie nets, MSB first."""
    if not 0 <= value < 2 ** width:
        raise ValueError(f"code {value} does not fit {width} bits")
    return " ".join("hi" if (value >> bit) & 1 else "0" for bit in reversed(range(width)))


def reference(tstop, step_at=None, step=0.0, first_edge=FIRST_EDGE):
    """PWL of the 100 MHz reference with 100 ps edges and an optional phase step (positive is later)."""
    high = supply()
    points = [(0.0, 0.0)]
    rise = first_edge
    while rise + TREF / 2 + EDGE < tstop:
        shift = step if step_at is not None and rise >= step_at else 0.0
        start = rise + shift
        points += [(start, 0.0), (start + EDGE, high),
                   (start + TREF / 2, high), (start + TREF / 2 + EDGE, 0.0)]
        rise += TREF
    text = " ".join(f"{t:.6e} {v:.4f}" for t, v in points)
    return "pwl(" + text + ")"


def logic_step(name, at):
    """A logic input that rises at the given time, through a driver with real edges."""
    high = supply()
    return (f"v{name} {name}_src 0 pwl(0 0 {at:.5e} 0 {at + EDGE:.5e} {high})\n"
            f"x{name} vdrv 0 {name}_src {name} clkdrv\n")


def circuit(n, band, trim, vctrl, tstop, inject=True, pump=True, step_at=None, step=0.0, pump_at=0.0,
            release_at=0.0, rsel=None, first_edge=FIRST_EDGE, vc1=None, ic=None):
    """The macro with its codes tied, the reference driven and vctrl preset.

    The divider's reset is released at release_at, which sets which ring edge the divider retimes,
    and the pump is enabled at pump_at, as the sequencer does once the divider runs. R1 takes the
    code rsel (n when not given). vc1 presets the voltage across C1 (vctrl, so R1 carries no
    current, when not given), and ic adds initial voltages of further nodes.
    """
    en_inj = "hi" if inject else "0"
    vdd = supply()
    steps = ""
    en_cp = "0"
    if pump and pump_at > 0:
        en_cp = "en_cp"
        steps += logic_step("en_cp", pump_at)
    elif pump:
        en_cp = "hi"
    rstb = "hi"
    if release_at > 0:
        rstb = "rstb"
        steps += logic_step("rstb", release_at)

    # Preset the filter, the ring supply and one ring state
    top = 0.0 if vc1 is None else vctrl - vc1
    nodes = {"xcore.vctrl": vctrl, "xcore.c1b": top, "xcore.vring": vctrl,
             "xcore.p1": 0.0, "xcore.p2": vctrl, "xcore.p3": 0.0}
    nodes.update(ic or {})
    initial = " ".join(f"v({node})={value:.6f}" for node, value in nodes.items())
    return f"""
.include {simrun.ROOT}/bench/clkdrv.spice
.include {simrun.ROOT}/spice/slitx_core.spice
vsupply vdd 0 {vdd}
vlogic hi 0 {vdd}
vdriver vdrv 0 {vdd}
vref refsrc 0 {reference(tstop, step_at, step, first_edge)}
xdrv vdrv 0 refsrc ref clkdrv
{steps}xcore vdd 0 ref {rstb} hi hi {en_cp} 0 {en_inj} hi 0 0
+ {bits(n, 4)} {bits(n if rsel is None else rsel, 4)} {bits(n, 4)} {bits(band, 3)} {bits(trim, 3)} out div lead slitx_core
xload out 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
.ic {initial}
"""


def run_core(name, tstop, probes=PROBES, max_step=20e-12, options="", save_only=False, **settings):
    analysis = f"tran {max_step:.3g} {tstop:.6g} 0 {max_step:.3g}"
    return simrun.run(name, circuit(tstop=tstop, **settings), analysis, probes, options=options, save_only=save_only)


def edges(wave, probe):
    return measure.crossings(wave["time"], wave[probe], supply() / 2, "rise")


def offsets(wave):
    """Divider-to-reference offset of every reference cycle, positive when div is late."""
    return measure.offsets(edges(wave, "v(xcore.refd)"), edges(wave, "v(div)"))


# Presets

def pick_band(target_mhz, vctrl=VMID):
    """Band whose frequency at vmid lies nearest the target."""
    header, netlist = simrun.header(), simrun.netlist()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        freqs = list(pool.map(lambda band: osc.frequency(header, netlist, simrun.workdir(f"band{band}"), band, vctrl),
                              range(8)))
    for band, freq in enumerate(freqs):
        print(f"band {band} at {vctrl:.3f} V runs at {freq:.1f} MHz", flush=True)
    best = int(np.argmin([abs(freq - target_mhz) for freq in freqs]))
    return best, freqs


def lock_vctrl(band, target_mhz, low=0.6, high=1.3, steps=6):
    """vctrl at which the ring runs at the target, by secant steps inside the window, and the gain there in MHz/V."""
    header, netlist = simrun.header(), simrun.netlist()
    points = []
    for index, vctrl in enumerate((VMID - 0.1, VMID + 0.1)):
        points.append((vctrl, osc.frequency(header, netlist, simrun.workdir(f"vlock{index}"), band, vctrl)))
    for index in range(steps):
        (v0, f0), (v1, f1) = points[-2], points[-1]
        if f1 == f0:
            raise RuntimeError(f"band {band}: frequency does not move with vctrl near {v1:.3f} V")
        gain = (f1 - f0) / (v1 - v0)
        guess = float(np.clip(v1 + (target_mhz - f1) / gain, low, high))
        freq = osc.frequency(header, netlist, simrun.workdir(f"vlock{index + 2}"), band, guess)
        points.append((guess, freq))
        print(f"vctrl {guess:.4f} V gives {freq:.2f} MHz", flush=True)
        if abs(freq - target_mhz) < 0.5:
            return guess, gain
    raise RuntimeError(f"band {band}: no vctrl in {low} to {high} V reaches {target_mhz} MHz within {steps} steps")


def free_running(n, band, vctrl, tstop=160e-9, settle=60e-9):
    """Frequency in MHz of the ring in the whole core, injection off and pump held.

    The divider's reset is released as in the loop runs. A divider that runs from the operating
    point makes the PFD toggle the pump's switches from the start, and their charge moves vctrl, so
    the ring drifts by several percent over the first 150 ns.
    """
    wave = run_core(f"free{band}_{vctrl:.5f}", tstop, n=n, band=band, trim=4, vctrl=vctrl, inject=False, pump=False,
                    release_at=RELEASE)
    ring = edges(wave, "v(out)")
    ring = ring[ring > settle]
    if ring.size < 20:
        raise RuntimeError(f"band {band} at {vctrl:.4f} V: only {ring.size} output edges after {settle * 1e9:.0f} ns")
    return (ring.size - 1) / (ring[-1] - ring[0]) / 1e6


def core_vctrl(n, band, guess, target_mhz, span=0.005):
    """vctrl for the target frequency in the whole core, from two free-running runs around a guess."""
    points = (guess - span, guess + span)
    with ThreadPoolExecutor(max_workers=2) as pool:
        low, high = pool.map(lambda vctrl: free_running(n, band, vctrl), points)
    gain = (high - low) / (points[1] - points[0])
    if gain <= 0:
        raise RuntimeError(f"band {band}: the core's ring does not speed up with vctrl near {guess:.4f} V")
    vctrl = points[0] + (target_mhz - low) / gain
    print(f"core ring: {low:.2f} MHz at {points[0]:.4f} V, {high:.2f} MHz at {points[1]:.4f} V, "
          f"{target_mhz:.0f} MHz at {vctrl:.4f} V", flush=True)
    return vctrl, gain


def presets(n, target_mhz, band=None):
    """Band, free-running vctrl and gain for the target: band (unless given) and a first guess from the
    oscillator bench's deck, then the vctrl measured in the whole core, whose loading the oscillator deck lacks."""
    if band is None:
        band, _ = pick_band(target_mhz)
    guess, _ = lock_vctrl(band, target_mhz)
    vctrl, gain = core_vctrl(n, band, guess, target_mhz)
    return band, vctrl, gain


def align(n, band, vctrl, tstop=200e-9, tail=8, codes=range(8)):
    """Skew and ring drift at each trim code, pump held and injection on.

    The divider retimes one of the N ring edges in each reference period, chosen by when its reset
    is released. That choice moves the skew by whole ring periods and does not move the ring, so
    the alignment is the skew's residue within one ring period, and the whole periods are kept to
    move the divider onto the right edge in the closed-loop runs.
    """
    jobs = [dict(name=f"align{trim}", tstop=tstop, n=n, band=band, trim=trim, vctrl=vctrl,
                 inject=True, pump=False, release_at=RELEASE) for trim in codes]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        waves = list(pool.map(lambda job: run_core(**job), jobs))
    period = TREF / n
    skews, slips, leads, drifts = [], [], [], []
    for trim, wave in zip(codes, waves):
        residue, slip = split_skew(float(np.mean(offsets(wave)[-tail:])), period)
        skews.append(residue)
        slips.append(slip)
        leads.append(int(wave["v(lead)"][-1] > supply() / 2))
        ring = edges(wave, "v(out)")
        drifts.append(float(np.mean(measure.drift_per_cycle(ring[-(tail * n + 1):], n))))
        print(f"trim {trim}: skew {skews[-1] * 1e12:+.1f} ps after {slips[-1]:+d} ring periods, "
              f"drift {drifts[-1] * 1e12:+.2f} ps, lead {leads[-1]}", flush=True)
    return skews, slips, leads, drifts


def split_skew(skew, period):
    """Skew as a residue within half a ring period and a whole number of ring periods."""
    slip = int(round(skew / period))
    return skew - slip * period, slip


def release_time(slip, n):
    """Reset release that moves the divider back by the given number of ring periods."""
    return RELEASE - slip * TREF / n


def best_trim(skews):
    """Code whose skew lies nearest zero."""
    return int(np.argmin(np.abs(skews)))


def sign_change(skews):
    """First code after which the skew changes sign, or None when it keeps its sign."""
    for trim in range(len(skews) - 1):
        if (skews[trim] > 0) != (skews[trim + 1] > 0):
            return trim
    return None
