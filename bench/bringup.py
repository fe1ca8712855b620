"""Loop bring-up from behavioural blocks"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import core
import measure
import simrun

N = 10
VLOCK = 0.95
VSTART = 0.955
STEP_AT = 2.4e-6
STEP = 0.2e-9
TSTOP = 3.4e-6
TOLERANCE = 5e-12
WINDOW = 20
TAIL = 25

# Blocks in transistors at each step, in the order they are swapped in
STEPS = ["behav", "lpf", "cp", "pfd", "div", "ldo", "ring"]

# The models below are ideal stand-ins for bring-up only. They must never reach a product bench.

# Behavioural ring: 1.0 GHz at 0.95 V and 2 GHz/V, thx is the excess phase in cycles
RING_MODEL = """
.param fcenter = 1e9
.param kvco = 2e9
.func wave(x, a) {{1.8 * (min(1, (x - floor(x)) / a) - min(1, max(0, (x - floor(x) - 0.5) / a)))}}
.func lg(x) {{0.5 * (1 + tanh(20 * (x - 0.9)))}}
bvco 0 thx i = 1p * kvco * (v({tune}) - {vlock})
cvco thx 0 1p
"""

# Behavioural divider, aligned with the first reference edge
DIV_MODEL = f"""
bdiv divsrc 0 v = wave((fcenter * (time - {core.FIRST_EDGE}) + v(thx)) / {N}, 0.01)
xdivdrv vdd 0 divsrc div clkdrv
"""

# Behavioural PFD: two set-reset latches and a reset about 150 ps after both are set
PFD_MODEL = """
rrefd ref refdet 1k
crefd refdet 0 30f
rdivd div divdet 1k
cdivd divdet 0 30f
bup 0 up i = 1m * (1.8 * (1 - lg(v(rst))) * (lg(v(ref)) * (1 - lg(v(refdet))) + (1 - lg(v(ref)) * (1 - lg(v(refdet)))) * lg(v(up))) - v(up))
cup up 0 10f
bdn 0 dn i = 1m * (1.8 * (1 - lg(v(rst))) * (lg(v(div)) * (1 - lg(v(divdet))) + (1 - lg(v(div)) * (1 - lg(v(divdet)))) * lg(v(dn))) - v(dn))
cdn dn 0 10f
band both 0 v = 1.8 * lg(v(up)) * lg(v(dn))
rrst both rst 1k
crst rst 0 200f
"""


def blocks(step):
    """Behavioural and transistor parts of one bring-up step."""
    level = STEPS.index(step)
    code = core.bits(N, 4)
    parts = [
        ".include " + str(simrun.ROOT / "bench" / "clkdrv.spice"),
        "vsupply vdd 0 {vdd}",
        "vlogic hi 0 {vdd}",
        f"vref refsrc 0 {core.reference(TSTOP, STEP_AT, STEP)}",
        "xrefdrv vdd 0 refsrc ref clkdrv",
    ]

    # Hold the divider in reset for the first 20 ns
    parts += ["vreset rstsrc 0 pwl(0 0 20n 0 20.1n {vdd})", "xrstdrv vdd 0 rstsrc rstb clkdrv"]

    # Filter; C1 of the cell sits above R1, so its resistor node starts at ground
    if level >= STEPS.index("lpf"):
        parts.append(f"xlpf vctrl c1b 0 {code} slitx_lpf")
        top, vtop = "c1b", 0.0
    else:
        parts += ["r1 vctrl c1top 5.75k", "c1 c1top 0 100p", "c2 vctrl 0 0.67p"]
        top, vtop = "c1top", VSTART

    # Pump and its bias
    if level >= STEPS.index("cp"):
        parts += [
            "xbias vdd 0 hi ibcp ibldo ibbuf vmid slitx_bias",
            f"xcp vdd 0 up upb dn dnb 0 hi 0 {code} ibcp vmid vctrl 0 slitx_cp",
            "xibbuf ibbuf ibbuf 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=5 ad=1.45 as=1.45 pd=10.58 ps=10.58",
        ]
    else:
        parts.append("bcp 0 vctrl i = 15u * (lg(v(up)) - lg(v(dn)))")

    # Phase detector
    if level >= STEPS.index("pfd"):
        parts.append("xpfd vdd 0 ref div up upb dn dnb lead slitx_pfd")
    else:
        parts.append(PFD_MODEL)
        if level >= STEPS.index("cp"):
            parts += ["bupb upb 0 v = 1.8 - v(up)", "bdnb dnb 0 v = 1.8 - v(dn)"]

    # Regulator, or a copy of its bias diode while it is behavioural
    if level >= STEPS.index("ldo"):
        parts.append("xldo vdd 0 hi ibldo vctrl vring slitx_ldo")
        tune = "vring"
    else:
        if level >= STEPS.index("cp"):
            parts.append("xibldo ibldo ibldo 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=5 ad=1.45 as=1.45 pd=10.58 ps=10.58")
        tune = "vctrl"

    # Ring and converters, or the ring model with a resistor for the ring current
    if level >= STEPS.index("ring"):
        parts += [
            "xring vring 0 0 0 0 hi p1 p2 p3 slitx_ring",
            "xbuf vdd 0 p1 p2 p3 0 0 hi out divclk slitx_buf",
            "xload out 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7",
        ]
    else:
        parts.append(RING_MODEL.format(tune=tune, vlock=VLOCK))
        if level >= STEPS.index("ldo"):
            parts += [
                "xringload vring 0 0 sky130_fd_pr__res_high_po w=1.41 l=7.6",
                "xringcap vring 0 sky130_fd_pr__cap_mim_m3_1 w=15 l=15",
            ]

    # Divider
    if level >= STEPS.index("div"):
        parts.append(f"xdiv vdd 0 divclk {code} rstb div slitx_div")
        if level < STEPS.index("ring"):
            parts += ["bclk clksrc 0 v = wave(fcenter * time + v(thx), 0.1)", "xclkdrv vdd 0 clksrc divclk clkdrv"]
    else:
        parts.append(DIV_MODEL)

    # Start with C1 charged to VSTART
    ic = [f"v(vctrl)={VSTART}", f"v({top})={vtop}"]
    if level >= STEPS.index("ldo"):
        ic.append(f"v(vring)={VSTART}")
    if level >= STEPS.index("ring"):
        ic += ["v(p1)=0", f"v(p2)={VSTART}", "v(p3)=0"]
    else:
        ic.append("v(thx)=0")
    if level < STEPS.index("pfd"):
        ic += ["v(up)=0", "v(dn)=0", "v(rst)=0"]
    parts.append(".ic " + " ".join(ic))
    return "\n".join(parts)


def settled(step, label, times, values, start):
    """Lock time from start, or None when the run ends before the offset holds still."""
    try:
        return (measure.lock_time(times, values, TOLERANCE, WINDOW) - start) * 1e9
    except measure.MeasureError as error:
        print(f"bring-up step {step}: no lock {label}: {error}", flush=True)
        return None


def final_offset(step, offset):
    """Static offset extrapolated from the means of the last three runs of TAIL cycles."""
    if offset.size < 3 * TAIL:
        print(f"bring-up step {step}: only {offset.size} cycles after the step", flush=True)
        return None
    means = offset[-3 * TAIL:].reshape(3, TAIL).mean(axis=1)
    try:
        return measure.final_value(*means) * 1e12
    except measure.MeasureError as error:
        print(f"bring-up step {step}: no final offset: {error}", flush=True)
        return None


def figures(step, wave):
    """Lock after the start and after the phase step, offsets and final vctrl."""
    ref, offset = measure.pair_edges(core.edges(wave, "v(ref)"), core.edges(wave, "v(div)"))
    before = ref < STEP_AT
    after = ref > STEP_AT + core.TREF
    result = {
        f"{step}_lock_ns": settled(step, "after the start", ref[before], offset[before], ref[0]),
        f"{step}_offset_ps": float(np.mean(offset[before][-WINDOW:])) * 1e12,
        f"{step}_step_peak_ps": float(np.max(np.abs(offset[after]))) * 1e12,
        f"{step}_step_lock_ns": settled(step, "after the step", ref[after], offset[after], STEP_AT),
        f"{step}_step_offset_ps": float(np.mean(offset[after][-WINDOW:])) * 1e12,
        f"{step}_offset_final_ps": final_offset(step, offset[after]),
        f"{step}_vctrl_v": float(np.mean(wave["v(vctrl)"][-200:])),
    }
    if "v(vring)" in wave:
        result[f"{step}_vring_v"] = float(np.mean(wave["v(vring)"][-200:]))
    return {key: value for key, value in result.items() if value is not None}


def run(step):
    print(f"bring-up step {step}: started", flush=True)
    max_step = 20e-12 if STEPS.index(step) >= STEPS.index("div") else 50e-12
    analysis = f"tran {max_step:.3g} {TSTOP:.6g} 0 {max_step:.3g}"
    probes = ["v(ref)", "v(div)", "v(vctrl)"]
    if STEPS.index(step) >= STEPS.index("ldo"):
        probes.append("v(vring)")
    wave = simrun.run(f"bringup_{step}", blocks(step), analysis, probes, options="reltol=1e-4 rshunt=1e12")
    result = figures(step, wave)
    print(f"bring-up step {step}: done", flush=True)
    return result


def main():
    global VSTART, STEP_AT, TSTOP
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("steps", nargs="*", default=STEPS, choices=STEPS)
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--vstart", type=float, default=VSTART, help="vctrl at the start (V)")
    parser.add_argument("--step-at", type=float, default=STEP_AT * 1e6, help="time of the phase step (us)")
    parser.add_argument("--tstop", type=float, default=TSTOP * 1e6, help="run length (us)")
    args = parser.parse_args()

    # Shorter schedules serve the slow steps
    VSTART, STEP_AT, TSTOP = args.vstart, args.step_at * 1e-6, args.tstop * 1e-6
    if not 0 < STEP_AT < TSTOP:
        raise ValueError(f"the phase step at {STEP_AT} s must fall inside the run of {TSTOP} s")
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        results = list(pool.map(run, args.steps))
    for result in results:
        for key, value in result.items():
            print(f"{key} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"bring-up failed: {error}", file=sys.stderr)
        sys.exit(1)
