"""Ring injection strength and supply current"""

import os
import sys

import numpy as np

import blocks
import simrun

BAND = 1
VCTRL = 0.95

# Ring current runs as (band, vctrl). Band 1 at 0.6 V left the regulator moving by 1.2 mV in its
# window at slow, so the range ends are read on band 7, the model bench's seed band.
CURRENT_RUNS = ((7, 0.6), (7, 0.95), (7, 1.3), (BAND, VCTRL))

# Pulse timings around alignment with the free-running fall of p1 (ps)
THETA_PS = (-25.0, -12.5, 0.0, 12.5, 25.0)
SPAN_PS = 25.0

# A pulse lands a few ps from its planned timing, so the fit takes this much beyond the span
SLACK_PS = 5.0


class StrengthError(RuntimeError):
    pass


# Measurements

def strength(thetas, advances, span=SPAN_PS, slack=SLACK_PS):
    """Fraction of the timing error that one pulse removes: minus the slope of the advance of
    later edges against the pulse timing, fitted over span either side of alignment."""
    thetas = np.asarray(thetas, dtype=float)
    advances = np.asarray(advances, dtype=float)
    if thetas.ndim != 1 or thetas.shape != advances.shape:
        raise StrengthError("pulse timings and advances must be two lists of one length")
    if not (np.all(np.isfinite(thetas)) and np.all(np.isfinite(advances))):
        raise StrengthError("pulse timings and advances must be finite")
    inside = np.abs(thetas) <= span + slack
    if np.count_nonzero(inside) < 3:
        raise StrengthError(f"fewer than three pulse timings within {span:g} ps of alignment")
    early, late = thetas[inside].min(), thetas[inside].max()
    if early > -span / 2 or late < span / 2:
        raise StrengthError(f"pulse timings {early:g} to {late:g} ps do not straddle alignment")
    slope = np.polyfit(thetas[inside], advances[inside], 1)[0]
    return float(-slope)


# Runs

def main():
    corner = simrun.corner()
    workers = int(os.environ.get("SLITX_WORKERS", "2"))

    # Read the ring current on the regulator
    blocks.log(f"ring strength: {corner}, ring current in "
               + ", ".join(f"band {band} at {vctrl:g} V" for band, vctrl in CURRENT_RUNS))
    points = blocks.pool_map(workers, [lambda band=band, vctrl=vctrl: blocks.band_run(band, vctrl)
                                       for band, vctrl in CURRENT_RUNS])
    for (band, vctrl), (freq, current, _) in zip(CURRENT_RUNS, points):
        tag = f"b{band}_mv{round(vctrl * 1000)}"
        print(f"ring_mhz_{tag} = {freq:.6g}")
        print(f"ring_ma_{tag} = {current:.6g}")
    target, _, preset = points[CURRENT_RUNS.index((BAND, VCTRL))]
    state = blocks.regulator_state(preset)

    # Time the pulse on the free-running ring
    blocks.log(f"ring strength: band {BAND} free-running at {VCTRL} V, {target:.1f} MHz")
    free = blocks.free_run(target, BAND, VCTRL, state)
    start = free["falls"][free["met"]] - free["delay"]
    stop = blocks.injection_tstop(target)

    # Kick the ring once at each timing, with the replica run for the reference edge's own effect
    blocks.log(f"ring strength: {len(THETA_PS)} pulse runs and one with the pulse held off")
    jobs = [lambda: blocks.injection_run("replica", BAND, VCTRL, target, stop, [start], False, free["level"],
                                         state)]
    for theta in THETA_PS:
        edge = start + theta * 1e-12
        end = blocks.kick_stop(free["falls"], edge + free["delay"], free["period"], stop)
        jobs.append(lambda edge=edge, end=end, name=f"kick_{round(theta * 10)}".replace("-", "m"):
                    blocks.injection_run(name, BAND, VCTRL, target, end, [edge], True, free["level"], state))
    results = blocks.pool_map(workers, jobs)

    # Read each pulse's timing and the advance of the later edges
    replica = results[0][1]
    thetas, advances, widths = [], [], []
    for theta, (wave, kicked, _) in zip(THETA_PS, results[1:]):
        rise, width = blocks.pulse_edges(wave)
        edge = start + theta * 1e-12
        measured, advance, _ = blocks.correction(free["falls"], kicked, rise, replica, edge - start)
        thetas.append(measured * 1e12)
        advances.append(advance * 1e12)
        widths.append(width * 1e12)
        blocks.log(f"ring strength: theta {measured * 1e12:+.2f} ps, advance {advance * 1e12:+.3f} ps, "
                   f"pulse {width * 1e12:.1f} ps wide")

    print(f"ring_mhz = {1e-6 / free['period']:.6g}")
    print(f"width_ps = {float(np.median(widths)):.6g}")
    print(f"inj_strength = {strength(thetas, advances):.6g}")
    print(f"cpu_min = {simrun.cpu_minutes():.3g}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"ring strength failed: {error}", file=sys.stderr)
        sys.exit(1)
