"""Closed loop on transistors"""

import os
import sys

import numpy as np

import core
import measure
import simrun

N = 10
TARGET_MHZ = 1000.0
STEP_AT = 0.3e-6
PUMP_AT = 0.12e-6
STEP = 100e-12
TAIL = 20
SETTLE_WINDOW = 0.4e-6
DRIFT_FLOOR = 0.5e-12

# The drift's slow tail with injection on decays with about 1.6 us (least-squares fit over the
# windows of the slow run in doc/loop_long.rst), so the run goes four of those past the pump's start
TAU = 1.6e-6
TSTOP = PUMP_AT + 4 * TAU + 0.08e-6

# Same step control as the loop bench's lock run, so that the two spurs compare
MAX_STEP = 5e-12
OPTIONS = "trtol=1"
SPUR_AGREEMENT_DB = 1.0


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

    # Drift in equal windows from the step to the end
    count = int((t1 - STEP_AT) // SETTLE_WINDOW)
    edges = [t1 - SETTLE_WINDOW * k for k in range(count, -1, -1)]
    steps = [drift(wave, edges[k], edges[k + 1]) for k in range(count)]
    for start, step in zip(edges, steps):
        print(f"{label}: drift {step * 1e12:+.3f} ps a cycle from {start * 1e6:.2f} us", flush=True)
    result.update(settle(steps[-3:], result["spur_measured_dbc"], label))
    try:
        tau = time_constant(steps, SETTLE_WINDOW)
        result["tau_us"] = tau * 1e6
        result["run_taus"] = (t1 - PUMP_AT) / tau
    except measure.MeasureError as error:
        print(f"{label}: no time constant from the drift's windows ({error})", flush=True)
    return result


def time_constant(steps, width, shortest=0.05e-6, longest=20e-6):
    """Time constant of an exponential settling, a + b exp(-t / tau), fitted by least squares to
    samples spaced by width.

    The fit takes every sample, because three samples at the end of a run follow the cycle noise
    more than the tail. A fit that ends at either end of the searched range raises.
    """
    values = np.asarray(steps, dtype=float)
    if values.ndim != 1 or values.size < 4 or not np.all(np.isfinite(values)):
        raise measure.MeasureError(f"a time constant needs four or more finite samples, not {steps!r}")
    times = width * np.arange(values.size)
    candidates = np.geomspace(shortest, longest, 2000)
    residues = []
    for tau in candidates:
        basis = np.column_stack([np.ones_like(times), np.exp(-times / tau)])
        coefficients = np.linalg.lstsq(basis, values, rcond=None)[0]
        residues.append(float(np.sum((basis @ coefficients - values) ** 2)))
    best = int(np.argmin(residues))
    if best in (0, candidates.size - 1):
        raise measure.MeasureError(f"samples {np.round(values, 15).tolist()} do not settle exponentially within "
                                   f"{shortest * 1e6:.2f} to {longest * 1e6:.0f} us")
    return float(candidates[best])


def ci_spur():
    """The loop bench's spur at this corner in CI, which the run is compared with."""
    text = os.environ.get("LOOP_CI_SPUR_DBC", "")
    try:
        return float(text)
    except ValueError:
        raise RuntimeError(f"LOOP_CI_SPUR_DBC must give the CI run's spur in dBc, not {text!r}") from None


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


def ci_codes():
    """Band and trim code that the model chose at this corner in CI, or None to search them here."""
    text = os.environ.get("LOOP_CI_CODES", "")
    if not text:
        return None
    try:
        band, trim = (int(word) for word in text.split())
    except ValueError:
        raise RuntimeError(f"LOOP_CI_CODES must give a band and a trim code, not {text!r}") from None
    if not (0 <= band < 8 and 0 <= trim < 8):
        raise RuntimeError(f"LOOP_CI_CODES gives band {band} and trim {trim}, outside 0 to 7")
    return band, trim


def main():
    print(f"loop bench: N = {N}, target {TARGET_MHZ} MHz", flush=True)
    reference_spur = ci_spur()
    codes = ci_codes()

    # Take the calibrated codes where given, so the run settles where the CI run locked
    if codes is None:
        band, vlock, _ = core.presets(N, TARGET_MHZ)
        skews, slips, _, _ = core.align(N, band, vlock)
        trim = core.best_trim(skews)
        if core.sign_change(skews) is None:
            print(f"the skew keeps its sign over every trim code; code {trim} lies nearest zero", flush=True)
        slip = slips[trim]
    else:
        band, trim = codes
        print(f"codes from CI: band {band}, trim {trim}", flush=True)
        band, vlock, _ = core.presets(N, TARGET_MHZ, band=band)
        _, slips, _, _ = core.align(N, band, vlock, codes=[trim])
        slip = slips[0]
    release = core.release_time(slip, N)
    print(f"presets: band {band}, vctrl {vlock:.4f} V, trim {trim}", flush=True)

    print(f"closed loop: {TSTOP * 1e6:.2f} us, injection on, step {MAX_STEP * 1e12:.1f} ps with {OPTIONS}", flush=True)
    # Keep only the probes in memory: every node of the macro over 5.4 us would take tens of GB
    wave = core.run_core("loop_inj", tstop=TSTOP, max_step=MAX_STEP, options=OPTIONS, save_only=True, n=N, band=band, trim=trim,
                         vctrl=vlock, inject=True, pump=True, pump_at=PUMP_AT, release_at=release, step_at=STEP_AT,
                         step=STEP)
    inj = figures(wave, "injection on")
    gap = inj["spur_dbc"] - reference_spur
    print(f"spur {inj['spur_dbc']:.2f} dBc against {reference_spur:.2f} dBc in CI: {gap:+.2f} dB, "
          f"{'within' if abs(gap) <= SPUR_AGREEMENT_DB else 'outside'} {SPUR_AGREEMENT_DB:.0f} dB", flush=True)
    print(f"preset_band = {band}")
    print(f"preset_vctrl_v = {vlock:.4f}")
    print(f"preset_trim = {trim}")
    for key, value in inj.items():
        print(f"{key} = {value:.4g}")
    print(f"spur_gap_db = {gap:.4g}")
    print(f"cpu_min = {simrun.cpu_minutes():.3g}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
