"""Ring oscillator tuning bench"""

import math
import os
import pathlib
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import measure
import simrun

BANDS = range(8)
VCTRL_LOW, VMID, VCTRL_HIGH = 0.6, 0.95, 1.3
WORKERS = int(os.environ.get("SLITX_WORKERS", "4"))

# Whole cycles averaged after start-up, and the agreement asked of p1 and divclk
CYCLES = 12
SETTLE = 30e-9
AGREEMENT = 0.01
RUNS = 5

# Band 7 runs first at each control voltage from the operating point, and the other bands start
# from its regulator state and converter inputs, so they need only a short settle. The regulator
# still takes up the band's own current, up to 1.5 % away from band 7's, within about 10 ns.
SEED_BAND = 7
PRESET_SETTLE = 10e-9
REGULATOR_NODES = ("xldo.pgate", "xldo.lag", "vring")

# Converter inputs of the buffer
# Each input is AC-coupled to its ring node and settles through its feedback resistor with a time
# constant of 30 to 45 ns, and while it settles the ring's period moves by up to 0.05 %. A preset
# input starts where the ring's first swing leaves it at its own trip point: the trip point less the
# coupled share of the ring node's step from its start level to its mean. Both shares were read from
# scratch band runs at tt and slow (extracted ring).
CONVERTER_INPUTS = {"p1": "xbuf.a1", "p2": "xbuf.a2", "p3": "xbuf.a3"}
CONVERTER_COUPLING = 0.87
RING_NODE_MEAN = 0.49

# Band 0 at tt by control voltage (MHz) and the period step of one band, for run lengths only
# The time step allows for a fast corner half again above the guess
BAND0_GUESS = {0.6: 130.0, 0.95: 1450.0, 1.3: 2700.0}
PERIOD_STEP = 0.45
STEPS_PER_CYCLE = 50

# Band frequency against tt, for run lengths only
CORNER_SPEED = {"tt": 1.0, "slow": 0.76, "fast": 1.39}

# At the bottom of the window a step of a 50th of the guessed period leaves the reading about
# 0.05 % from its converged value and rejects a fifth of the time points; twice as many steps cost
# less and read closer.
LOW_STEPS_PER_CYCLE = 100

PROBES = ["v(divclk)", "v(p1)", "v(vring)"]
SEED_PROBES = PROBES + ["v(xldo.pgate)", "v(xldo.lag)", "v(xbuf.a1)"]


class OscError(RuntimeError):
    pass


def supply():
    return float(os.environ.get("SIGNOFF_VDD", "1.8"))


def speed():
    return CORNER_SPEED.get(os.environ.get("SIGNOFF_CORNER", "tt"), 1.0)


def ring_start(vctrl):
    """Ring node voltages at the start of a run."""
    return {"p1": 0.0, "p2": vctrl, "p3": 0.0}


def converter_preset(trip, vring, vctrl):
    """Start of each converter input that puts its mean at its trip point once the ring swings."""
    if not (math.isfinite(trip) and math.isfinite(vring) and 0 < trip < 2 * vring):
        raise OscError(f"converter trip point {trip} V and vring {vring} V do not make a preset")
    return {node: trip + CONVERTER_COUPLING * (ring_start(vctrl)[ring] - RING_NODE_MEAN * vring)
            for ring, node in CONVERTER_INPUTS.items()}


def guess_mhz(band, vctrl):
    """Rough tt frequency, used only to size the run."""
    points = sorted(BAND0_GUESS.items())
    vctrl = min(max(vctrl, points[0][0]), points[-1][0])
    for (v0, f0), (v1, f1) in zip(points, points[1:]):
        if v0 <= vctrl <= v1:
            share = (vctrl - v0) / (v1 - v0)
            band0 = math.exp(math.log(f0) + share * (math.log(f1) - math.log(f0)))
            return band0 / (1 + PERIOD_STEP * band)
    raise OscError(f"vctrl {vctrl} is outside the guess table")


def circuit(band, vctrl, preset=None):
    """Bias, regulator, ring and buffer with the band tied and vctrl driven.

    preset holds start voltages of the regulator and converter nodes; without it vring starts at vctrl.
    """
    bits = " ".join("hi" if (band >> bit) & 1 else "0" for bit in (2, 1, 0))
    start = " ".join(f"v({node})={value:.5f}" for node, value in preset.items()) if preset else f"v(vring)={vctrl:.4f}"
    return f"""
vsupply vdd 0 {{vdd}}
vlogic hi 0 {{vdd}}
vcontrol vctrl 0 {vctrl:.4f}

xbias vdd 0 hi ibcp ibldo ibbuf vmid slitx_bias
xldo vdd 0 hi ibldo vctrl vring slitx_ldo
xring vring 0 0 {bits} p1 p2 p3 slitx_ring
xbuf vdd 0 p1 p2 p3 0 0 hi out divclk slitx_buf

* copy of the pump and buffer bias input diodes
xibcp ibcp ibcp 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xibbuf ibbuf ibbuf 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* copy of the slitx_div clock input gates
xdivp vdd divclk vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2.68 ad=0.78 as=0.78 pd=6.16 ps=6.16
xdivn 0 divclk 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=3.34 ad=0.97 as=0.97 pd=7.26 ps=7.26
cw_divclk divclk 0 7.5f

* 100 fF output load
xload out 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

.ic {start} v(p1)=0 v(p2)={vctrl:.4f} v(p3)=0
"""


def deck(header, netlist, band, vctrl, tstop, step, preset=None, probes=PROBES):
    return "\n".join([
        f"* osc band {band} vctrl {vctrl:.3f}",
        f".include {header}",
        f".include {netlist}",
        circuit(band, vctrl, preset).strip(),
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"tran {step:.4g} {tstop:.6g} 0 {step:.4g}",
        "wrdata out.dat " + " ".join(probes),
        ".endc",
        ".end",
        "",
    ])


def run_length(mhz, settle=SETTLE):
    """Simulated time that holds the read cycles twice over after settling, at mhz."""
    return settle + 2.0 * (CYCLES + 4) / (mhz * 1e6)


def longer_run(tstop, period, settle=SETTLE):
    """Next run length after a run that held too few cycles: doubled, or longer for a slow ring."""
    if period is None:
        return 2.0 * tstop
    if not (period > 0 and math.isfinite(period)):
        raise OscError(f"period {period} is not a positive number")
    return max(2.0 * tstop, run_length(1e-6 / period, settle))


def time_step(band, vctrl):
    steps = LOW_STEPS_PER_CYCLE if vctrl <= VCTRL_LOW else STEPS_PER_CYCLE
    return 1.0 / (1.5 * guess_mhz(band, vctrl) * 1e6) / steps


def simulate(header, netlist, workdir, band, vctrl, tstop, preset=None, probes=PROBES):
    """Run one deck in workdir and return its waveforms."""
    folder = pathlib.Path(workdir)
    folder.mkdir(parents=True, exist_ok=True)
    step = time_step(band, vctrl)
    (folder / "osc.sp").write_text(deck(header, netlist, band, vctrl, tstop, step, preset, probes))
    (folder / "out.dat").unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", "osc.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "osc.log").write_text(log)
    bad = [line for line in log.splitlines() if any(key in line.lower() for key in simrun.FATAL)]
    if result.returncode != 0 or bad:
        reason = "; ".join(bad[:3]) or f"exit {result.returncode}"
        raise OscError(f"band {band} at {vctrl:.3f} V: ngspice failed in {folder}: {reason}")
    return simrun.read_wrdata(folder / "out.dat", probes)


def cycle_frequency(t, v, level, edge, start):
    """Mean frequency over the last CYCLES whole cycles after start, or None if too few."""
    times = measure.crossings(t, v, level, edge, required=False)
    times = times[times >= start]
    if times.size < CYCLES + 1:
        return None
    times = times[-(CYCLES + 1):]
    return CYCLES / (times[-1] - times[0])


def swing_middle(t, v, start):
    """Level halfway between the lowest and highest value after start."""
    window = np.asarray(v, dtype=float)[np.asarray(t) >= start]
    if window.size < 2 or not np.all(np.isfinite(window)):
        raise OscError("no finite samples to read a swing from")
    return float(window.min() + window.max()) / 2


def rough_period(t, v, start):
    """Mean period of the falls of v through the middle of its swing after start, or None below two."""
    times = measure.crossings(t, v, swing_middle(t, v, start), "fall", required=False)
    times = times[times >= start]
    if times.size < 2:
        return None
    return float(times[-1] - times[0]) / (times.size - 1)


def measure_point(header, netlist, workdir, band, vctrl, preset=None, probes=PROBES):
    """Ring frequency in MHz for one band and control voltage, read from divclk and checked on p1,
    the run's waveforms and the start of its reading."""
    settle = PRESET_SETTLE if preset else SETTLE
    tstop = run_length(guess_mhz(band, vctrl) * speed(), settle)
    for _ in range(RUNS):
        ran = tstop
        wave = simulate(header, netlist, workdir, band, vctrl, ran, preset, probes)
        t = wave["time"]
        start = max(settle, t[-1] / 3)
        buffered = cycle_frequency(t, wave["v(divclk)"], supply() / 2, "rise", start)

        # Cross-check the ring node itself: divclk rises on the falling edge of p1
        # p1 is read at the middle of its own swing, because a weak stage need not reach vring / 2.
        ring = cycle_frequency(t, wave["v(p1)"], swing_middle(t, wave["v(p1)"], start), "fall", start)

        # Lengthen a run that the guess made too short; p1 can also lose a whole cycle to start,
        # because it leads divclk by the converter's delay.
        # At ss and -40 C band 0 runs about 20 times below the guess at 0.6 V, so the next run is
        # sized from the period that p1 has shown so far, not only doubled. The step stays that of
        # the guess, so a run that the guess sized well is unchanged.
        if buffered is None or ring is None:
            tstop = longer_run(tstop, rough_period(t, wave["v(p1)"], settle), settle)
            continue
        if abs(ring - buffered) > AGREEMENT * ring:
            raise OscError(f"band {band} at {vctrl:.3f} V: divclk gives {buffered / 1e6:.2f} MHz "
                           f"but p1 gives {ring / 1e6:.2f} MHz")
        return buffered / 1e6, wave, start
    raise OscError(f"band {band} at {vctrl:.3f} V: fewer than {CYCLES} whole cycles on divclk or p1 by {ran:.3g} s")


def frequency(header, netlist, workdir, band, vctrl, preset=None):
    """Ring frequency in MHz for one band and control voltage."""
    return measure_point(header, netlist, workdir, band, vctrl, preset)[0]


def window_mean(t, v, start):
    """Time average of v from start to the end of the run."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    inside = t >= start
    if np.count_nonzero(inside) < 2 or not np.all(np.isfinite(v[inside])):
        raise OscError(f"no finite samples after {start:g} s to average")
    return float(np.sum(0.5 * (v[inside][1:] + v[inside][:-1]) * np.diff(t[inside])) / (t[inside][-1] - t[inside][0]))


def seed_preset(wave, start, vctrl):
    """Regulator state over a seed run's reading and the converter inputs' start, for the other bands."""
    preset = {node: window_mean(wave["time"], wave[f"v({node})"], start) for node in REGULATOR_NODES}
    preset.update(converter_preset(float(wave["v(xbuf.a1)"][0]), preset["vring"], vctrl))
    return preset


def overlaps(bottom, top):
    """Overlap of each adjacent pair in percent.

    Band b + 1 is the slower one. Its top (f at the upper end of the window) must reach past
    the bottom of band b (f at the lower end), and the overlap is
    (top[b + 1] - bottom[b]) / bottom[b] x 100, negative when a gap is left.
    """
    if len(bottom) != len(top) or len(bottom) < 2:
        raise OscError("overlap needs the same number of bands, at least two, at both ends")
    for value in list(bottom) + list(top):
        if not (value > 0 and math.isfinite(value)):
            raise OscError(f"band frequency {value} is not a positive number")
    return [(top[band + 1] - bottom[band]) / bottom[band] * 100 for band in range(len(bottom) - 1)]


def sweep(header, netlist, base, vctrls, workers=WORKERS):
    """Frequencies in MHz by (band, vctrl), run in parallel, band 7 first at each vctrl."""
    def folder(band, vctrl):
        return pathlib.Path(base) / f"b{band}_mv{round(vctrl * 1000)}"

    def seed(vctrl):
        freq, wave, start = measure_point(header, netlist, folder(SEED_BAND, vctrl), SEED_BAND, vctrl,
                                          probes=SEED_PROBES)
        print(f"band {SEED_BAND} at {vctrl:.3f} V runs at {freq:.1f} MHz", flush=True)
        return freq, seed_preset(wave, start, vctrl)

    def one(job):
        band, vctrl = job
        freq = frequency(header, netlist, folder(band, vctrl), band, vctrl, presets[vctrl])
        print(f"band {band} at {vctrl:.3f} V runs at {freq:.1f} MHz", flush=True)
        return freq

    with ThreadPoolExecutor(max_workers=workers) as pool:
        seeds = dict(zip(vctrls, pool.map(seed, vctrls)))
        presets = {vctrl: preset for vctrl, (_, preset) in seeds.items()}
        jobs = [(band, vctrl) for vctrl in vctrls for band in BANDS if band != SEED_BAND]
        result = dict(zip(jobs, pool.map(one, jobs)))
    result.update(((SEED_BAND, vctrl), freq) for vctrl, (freq, _) in seeds.items())
    return result


def main():
    simrun.yield_cores()
    header, netlist = simrun.header(), simrun.netlist()
    base = os.environ.get("SIGNOFF_DIR") or str(simrun.workdir("osc"))
    print(f"osc bench: 8 bands at {VCTRL_LOW}, {VMID} and {VCTRL_HIGH} V in {base}", flush=True)
    result = sweep(header, netlist, base, (VCTRL_LOW, VMID, VCTRL_HIGH))

    bottom = [result[(band, VCTRL_LOW)] for band in BANDS]
    top = [result[(band, VCTRL_HIGH)] for band in BANDS]
    print(f"fmin_mhz = {min(bottom):.2f}")
    print(f"fmax_mhz = {max(top):.2f}")
    for value in overlaps(bottom, top):
        print(f"overlap_pct = {value:.2f}")
    for band in BANDS:
        print(f"f_b{band}_mv950_mhz = {result[(band, VMID)]:.2f}")
    print(f"cpu_min = {simrun.cpu_minutes():.3g}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"osc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
