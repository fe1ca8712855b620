"""Closed loop on transistors"""

import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import core
import measure
import simrun

N = 10
TARGET_MHZ = 1000.0
TSTOP = 1.5e-6
STEP_AT = 0.3e-6
PUMP_AT = 0.12e-6
STEP = 100e-12
TAIL = 20
SETTLE_WINDOW = 0.4e-6
DRIFT_FLOOR = 0.5e-12


def window(wave, t0, t1):
    keep = (wave["time"] >= t0) & (wave["time"] <= t1)
    return {key: value[keep] for key, value in wave.items()}


def drift(wave, t0, t1):
    """Mean sawtooth step of the ring phase per reference cycle between t0 and t1."""
    part = window(wave, t0, t1)
    return float(np.mean(measure.drift_per_cycle(core.edges(part, "v(out)"), N)))


def figures(wave, label):
    """Lock, spur, power and drift of one closed-loop run."""
    offsets = core.offsets(wave)
    if len(offsets) < TAIL + 5:
        raise RuntimeError(f"{label}: only {len(offsets)} reference cycles were paired")
    t1 = wave["time"][-1]
    t0 = t1 - 100 * core.TREF
    tail = window(wave, t0, t1)
    result = {
        "lock_ps": measure.peak_to_peak(offsets, TAIL) * 1e12,
        "offset_ps": float(np.mean(offsets[-TAIL:])) * 1e12,
        "spur_measured_dbc": measure.spur_dbc(tail["time"], tail["v(out)"], core.FREF, N * core.FREF),
        "power_mw": measure.average_power(wave["time"], -wave["i(vsupply)"], core.supply(), t0, t1),
    }

    # Drift in three equal windows after the step
    edges = [t1 - SETTLE_WINDOW * k for k in (3, 2, 1, 0)]
    steps = [drift(wave, edges[k], edges[k + 1]) for k in range(3)]
    result.update(settle(steps, result["spur_measured_dbc"], label))
    return result


def settle(steps, spur_measured, label="run"):
    """Settle figure, final drift and the spur at that drift, from the drift of three equal windows.

    The spur grows as 20 log10 of the drift, so a run that ends short of its final drift reports
    the spur scaled to the extrapolated drift, never a figure better than the one measured.
    """
    last, before = steps[-1], steps[-2]
    try:
        final = measure.final_value(*steps)
    except measure.MeasureError:
        final = last
        print(f"{label}: drift {[round(x * 1e12, 2) for x in steps]} ps does not settle monotonically", flush=True)
    growth = 20 * np.log10(max(abs(final), DRIFT_FLOOR) / max(abs(last), DRIFT_FLOOR))
    return {
        "drift_ps": last * 1e12,
        "drift_final_ps": final * 1e12,
        "settle_pct": 100 * abs(last - before) / max(abs(last), DRIFT_FLOOR),
        "spur_dbc": spur_measured + max(growth, 0.0),
    }


def main():
    print(f"loop bench: N = {N}, target {TARGET_MHZ} MHz", flush=True)
    band, vlock, _ = core.presets(N, TARGET_MHZ)
    skews, slips, _, _ = core.align(N, band, vlock)
    trim = core.best_trim(skews)
    if core.sign_change(skews) is None:
        print(f"the skew keeps its sign over every trim code; code {trim} lies nearest zero", flush=True)
    release = core.release_time(slips[trim], N)
    print(f"presets: band {band}, vctrl {vlock:.4f} V, trim {trim}", flush=True)

    runs = {
        "inj": dict(name="loop_inj", inject=True),
        "pll": dict(name="loop_pll", inject=False),
    }
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {key: pool.submit(core.run_core, tstop=TSTOP, n=N, band=band, trim=trim, vctrl=vlock,
                                    pump=True, pump_at=PUMP_AT, release_at=release, step_at=STEP_AT, step=STEP,
                                    **job)
                   for key, job in runs.items()}
        waves = {key: future.result() for key, future in futures.items()}

    inj = figures(waves["inj"], "injection on")
    pll = figures(waves["pll"], "PLL-only")
    print(f"preset_band = {band}")
    print(f"preset_vctrl_v = {vlock:.4f}")
    print(f"preset_trim = {trim}")
    for key, value in inj.items():
        print(f"{key} = {value:.4g}")
    print(f"lock_pllonly_ps = {pll['lock_ps']:.4g}")
    print(f"spur_pllonly_dbc = {pll['spur_dbc']:.4g}")
    print(f"cpu_min = {simrun.cpu_minutes():.3g}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
