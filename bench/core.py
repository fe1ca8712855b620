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
WORKERS = int(os.environ.get("SLITX_WORKERS", "4"))

PROBES = ["v(xcore.refd)", "v(div)", "v(out)", "i(vsupply)", "v(xcore.vctrl)", "v(lead)"]


def supply():
    return float(os.environ.get("SIGNOFF_VDD", "1.8"))


def bits(value, width):
    """Code as tie nets, MSB first."""
    if not 0 <= value < 2 ** width:
        raise ValueError(f"code {value} does not fit {width} bits")
    return " ".join("hi" if (value >> bit) & 1 else "0" for bit in reversed(range(width)))


def reference(tstop, step_at=None, step=0.0):
    """PWL of the 100 MHz reference with 100 ps edges and an optional phase step."""
    high = supply()
    points = [(0.0, 0.0)]
    rise = FIRST_EDGE
    while rise + TREF / 2 + EDGE < tstop:
        shift = step if step_at is not None and rise >= step_at else 0.0
        start = rise + shift
        points += [(start, 0.0), (start + EDGE, high),
                   (start + TREF / 2, high), (start + TREF / 2 + EDGE, 0.0)]
        rise += TREF
    text = " ".join(f"{t:.6e} {v:.4f}" for t, v in points)
    return "pwl(" + text + ")"


def circuit(n, band, trim, vctrl, tstop, inject=True, pump=True, step_at=None, step=0.0):
    """The macro with its codes tied, the reference driven and vctrl preset."""
    en_cp = "hi" if pump else "0"
    en_inj = "hi" if inject else "0"
    vdd = supply()
    return f"""
.include {simrun.ROOT}/bench/clkdrv.spice
.include {simrun.ROOT}/spice/slitx_core.spice
vsupply vdd 0 {vdd}
vlogic hi 0 {vdd}
vdriver vdrv 0 {vdd}
vref refsrc 0 {reference(tstop, step_at, step)}
xdrv vdrv 0 refsrc ref clkdrv
xcore vdd 0 ref hi hi hi {en_cp} 0 {en_inj} hi 0
+ {bits(n, 4)} {bits(n, 4)} {bits(band, 3)} {bits(trim, 3)} out div lead slitx_core
xload out 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
.ic v(xcore.vctrl)={vctrl:.4f} v(xcore.vring)={vctrl:.4f} v(xcore.p1)=0 v(xcore.p2)={vctrl:.4f} v(xcore.p3)=0
"""


def run_core(name, tstop, probes=PROBES, max_step=20e-12, **settings):
    analysis = f"tran {max_step:.3g} {tstop:.6g} 0 {max_step:.3g}"
    return simrun.run(name, circuit(tstop=tstop, **settings), analysis, probes)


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
    """vctrl at which the ring runs at the target, by secant steps inside the window."""
    header, netlist = simrun.header(), simrun.netlist()
    points = []
    for index, vctrl in enumerate((VMID - 0.1, VMID + 0.1)):
        points.append((vctrl, osc.frequency(header, netlist, simrun.workdir(f"vlock{index}"), band, vctrl)))
    for index in range(steps):
        (v0, f0), (v1, f1) = points[-2], points[-1]
        if f1 == f0:
            raise RuntimeError(f"band {band}: frequency does not move with vctrl near {v1:.3f} V")
        guess = float(np.clip(v1 + (target_mhz - f1) * (v1 - v0) / (f1 - f0), low, high))
        freq = osc.frequency(header, netlist, simrun.workdir(f"vlock{index + 2}"), band, guess)
        points.append((guess, freq))
        print(f"vctrl {guess:.4f} V gives {freq:.2f} MHz", flush=True)
        if abs(freq - target_mhz) < 0.5:
            return guess
    raise RuntimeError(f"band {band}: no vctrl in {low} to {high} V reaches {target_mhz} MHz within {steps} steps")


def align(n, band, vctrl, tstop=200e-9):
    """Mean divider-to-reference skew at each trim code, pump held and injection on."""
    jobs = [dict(name=f"align{trim}", tstop=tstop, n=n, band=band, trim=trim, vctrl=vctrl,
                 inject=True, pump=False) for trim in range(8)]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        waves = list(pool.map(lambda job: run_core(**job), jobs))
    skews, leads = [], []
    for trim, wave in enumerate(waves):
        skew = offsets(wave)[-10:]
        skews.append(float(np.mean(skew)))
        leads.append(int(wave["v(lead)"][-1] > supply() / 2))
        print(f"trim {trim}: skew {skews[-1] * 1e12:+.1f} ps, lead {leads[-1]}", flush=True)
    return skews, leads


def best_trim(skews):
    """Code nearest zero skew; a sign change must lie inside the range."""
    signs = np.sign(skews)
    if np.all(signs == signs[0]):
        raise RuntimeError("skew keeps its sign over every trim code")
    return int(np.argmin(np.abs(skews)))
