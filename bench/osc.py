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

# Band 0 at tt by control voltage (MHz) and the period step of one band, for run lengths only
# The time step allows for a fast corner half again above the guess
BAND0_GUESS = {0.6: 130.0, 0.95: 1450.0, 1.3: 2700.0}
PERIOD_STEP = 0.45
STEPS_PER_CYCLE = 50

PROBES = ["v(divclk)", "v(p1)", "v(vring)"]


class OscError(RuntimeError):
    pass


def supply():
    return float(os.environ.get("SIGNOFF_VDD", "1.8"))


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


def circuit(band, vctrl):
    """Bias, regulator, ring and buffer with the band tied and vctrl driven."""
    bits = " ".join("hi" if (band >> bit) & 1 else "0" for bit in (2, 1, 0))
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

.ic v(vring)={vctrl:.4f} v(p1)=0 v(p2)={vctrl:.4f} v(p3)=0
"""


def deck(header, netlist, band, vctrl, tstop, step):
    return "\n".join([
        f"* osc band {band} vctrl {vctrl:.3f}",
        f".include {header}",
        f".include {netlist}",
        circuit(band, vctrl).strip(),
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"tran {step:.4g} {tstop:.6g} 0 {step:.4g}",
        "wrdata out.dat " + " ".join(PROBES),
        ".endc",
        ".end",
        "",
    ])


def run_length(mhz):
    """Simulated time that holds the read cycles twice over after settling, at mhz."""
    return SETTLE + 2.0 * (CYCLES + 4) / (mhz * 1e6)


def longer_run(tstop, period):
    """Next run length after a run that held too few cycles: doubled, or longer for a slow ring."""
    if period is None:
        return 2.0 * tstop
    if not (period > 0 and math.isfinite(period)):
        raise OscError(f"period {period} is not a positive number")
    return max(2.0 * tstop, run_length(1e-6 / period))


def simulate(header, netlist, workdir, band, vctrl, tstop):
    """Run one deck in workdir and return its waveforms."""
    folder = pathlib.Path(workdir)
    folder.mkdir(parents=True, exist_ok=True)
    step = 1.0 / (1.5 * guess_mhz(band, vctrl) * 1e6) / STEPS_PER_CYCLE
    (folder / "osc.sp").write_text(deck(header, netlist, band, vctrl, tstop, step))
    (folder / "out.dat").unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", "osc.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "osc.log").write_text(log)
    bad = [line for line in log.splitlines() if any(key in line.lower() for key in simrun.FATAL)]
    if result.returncode != 0 or bad:
        reason = "; ".join(bad[:3]) or f"exit {result.returncode}"
        raise OscError(f"band {band} at {vctrl:.3f} V: ngspice failed in {folder}: {reason}")
    return simrun.read_wrdata(folder / "out.dat", PROBES)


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


def frequency(header, netlist, workdir, band, vctrl):
    """Ring frequency in MHz for one band and control voltage, read from divclk and checked on p1."""
    tstop = run_length(guess_mhz(band, vctrl))
    for _ in range(RUNS):
        ran = tstop
        wave = simulate(header, netlist, workdir, band, vctrl, ran)
        t = wave["time"]
        start = max(SETTLE, t[-1] / 3)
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
            tstop = longer_run(tstop, rough_period(t, wave["v(p1)"], SETTLE))
            continue
        if abs(ring - buffered) > AGREEMENT * ring:
            raise OscError(f"band {band} at {vctrl:.3f} V: divclk gives {buffered / 1e6:.2f} MHz "
                           f"but p1 gives {ring / 1e6:.2f} MHz")
        return buffered / 1e6
    raise OscError(f"band {band} at {vctrl:.3f} V: fewer than {CYCLES} whole cycles on divclk or p1 by {ran:.3g} s")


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
    """Frequencies in MHz by (band, vctrl), run in parallel."""
    jobs = [(band, vctrl) for vctrl in vctrls for band in BANDS]

    def one(job):
        band, vctrl = job
        freq = frequency(header, netlist, pathlib.Path(base) / f"b{band}_mv{round(vctrl * 1000)}", band, vctrl)
        print(f"band {band} at {vctrl:.3f} V runs at {freq:.1f} MHz", flush=True)
        return freq

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return dict(zip(jobs, pool.map(one, jobs)))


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
