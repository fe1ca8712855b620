"""Buffered duty cycle bench"""

import math
import os
import sys

import numpy as np

import measure
import ripple
import simrun

N = 10
TRIM = 4
FREF = 100e6
TREF = 1 / FREF
TARGET_MHZ = 1000.0

# The free-running ring is set 1 MHz slow, so each pulse advances its edge by about 10 ps, near
# the detuning that the trim leaves in lock. Its frequency is read over the cycles after 26 ns,
# when the preset regulator below has settled, and the run still passes the reference edge that
# enables injection (42 ns), which the reference delay is read from. A slower bias tail still holds
# the ring at slow up to 0.17 MHz faster than at 70 ns, which moves its worst duty by up to 0.08 points.
DETUNE_MHZ = 1.0
TOLERANCE_MHZ = 0.3
VCTRL_SETTLE = 26e-9

# Preset the ring regulator's pass gate and compensation node this far below vdd, where they settle
# at each corner's lock point. From the operating point they start 0.2 to 0.25 V low, and at slow
# the ring still ran up to 1.9 MHz fast when read from 30 ns.
PASS_GATE_V = {"tt": 0.50, "slow": 0.50, "fast": 0.54}

# Reference edges start once the ring runs, and injection is enabled before the third one. Twelve
# cycles then pass before the window, because at slow a pulse removes only about 14 % of the drawn
# ring's timing error in band 0, and after five cycles the ring was still 5.3 ps from lock.
FIRST_EDGE = 20e-9
ENABLE_EDGE = 2
LOCK_CYCLES = 12
MEASURE_CYCLES = 4
STEP = 10e-12

# The first pulse is placed on p1's falling edge 80 ps after its gate's delayed edge (main_d3)
# rises. A ring 1 MHz slow settles with that edge about 100 ps after main_d3 at tt and 130 ps at
# slow, and is still pulling in by a few ps over N cycles when the window opens. A ring that runs
# free shows its whole detuning of 7 to 13 ps there.
PULSE_LAG = 80e-12
LOCK_PS = 5.0

PROBES = ["v(out)", "v(divclk)", "v(p1)", "v(xinj.main_d3)", "v(vring)", "v(pulse)"]


class DutyError(RuntimeError):
    pass


def supply():
    return float(os.environ.get("SIGNOFF_VDD", "1.8"))


# Duty of every cycle

def cycle_duties(t, v, level, start, stop):
    """Duty in percent of every whole cycle of v that begins at or after start and ends by stop.

    A cycle runs from a rising edge to the next, and must hold exactly one falling edge.
    """
    if not (math.isfinite(start) and math.isfinite(stop) and start < stop):
        raise DutyError(f"window {start} to {stop} s is not an interval")
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 2:
        raise DutyError(f"fewer than two rising edges between {start:.4g} and {stop:.4g} s")
    duties = []
    for begin, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > begin) & (falls < end)]
        if inside.size != 1:
            raise DutyError(f"the cycle from {begin:.5g} s holds {inside.size} falling edges")
        duties.append(100 * (inside[0] - begin) / (end - begin))
    return np.array(duties)


def worst(duties):
    """The duty farthest from 50 %; the first one where two tie."""
    duties = np.asarray(duties, dtype=float)
    if duties.ndim != 1 or duties.size == 0 or not np.all(np.isfinite(duties)):
        raise DutyError("duties must be a finite, non-empty list")
    if np.any((duties <= 0) | (duties >= 100)):
        raise DutyError("a duty lies outside 0 to 100 %")
    return float(duties[np.argmax(np.abs(duties - 50))])


def lock_error(edges, start, stop, n=N, tref=TREF):
    """Largest difference in seconds between N ring cycles and one reference period in the window."""
    edges = np.asarray(edges, dtype=float)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < n + 1:
        raise DutyError(f"fewer than {n + 1} edges between {start:.4g} and {stop:.4g} s")
    return float(np.max(np.abs(edges[n:] - edges[:-n] - tref)))


def alignment(t, gate, p1, level, after):
    """Delay of the reference that puts the pulse of the first reference edge after `after` onto
    a falling edge of p1, taken from a run with injection off; between 0 and one ring period."""
    gates = measure.crossings(t, gate, supply() / 2, "rise")
    gates = gates[gates >= after]
    falls = measure.crossings(t, p1, level, "fall")
    if gates.size == 0 or falls.size < 2:
        raise DutyError(f"no pulse gate edge or ring edges after {after:.4g} s")
    pulse = gates[0] + PULSE_LAG
    later = falls[falls >= pulse]
    if later.size == 0:
        raise DutyError("no ring edge after the pulse")
    period = float(np.median(np.diff(falls[-(N + 1):])))
    return float((later[0] - pulse) % period)


# Circuit

def circuit(band, vctrl, inject, shift=0.0, enable_at=0.0):
    """Bias, regulator, ring, injector and buffer at the given band and vctrl, trim at the middle code.

    The reference starts at FIRST_EDGE plus shift. With inject, en rises at enable_at. The ring's
    injection gate is driven by slitx_inj whether or not en is high, so the netlist and therefore
    the mismatch draw are the same in every run of a sample.
    """
    vdd = supply()
    if simrun.corner() not in PASS_GATE_V:
        raise DutyError(f"no regulator preset for corner {simrun.corner()!r}")
    gate = vdd - PASS_GATE_V[simrun.corner()]
    first = FIRST_EDGE + shift
    enable = f"pwl(0 0 {enable_at:.6g} 0 {enable_at + 100e-12:.6g} {vdd})" if inject else "0"
    return f"""
.include {simrun.ROOT}/bench/clkdrv.spice
vsupply vdd 0 {vdd}
vcontrol vctrl 0 {vctrl:.5f}
venable en_inj 0 {enable}
vref refsrc 0 pulse(0 {vdd} {first:.6g} 100p 100p {TREF / 2 - 100e-12:.6g} {TREF:.6g})
xdrv vdd 0 refsrc ref clkdrv
cw_ref ref 0 30f

xbias vdd 0 vdd ibcp ibldo ibbuf vmid slitx_bias
xldo vdd 0 vdd ibldo vctrl vring slitx_ldo
xring vring 0 pulse {ripple.bits(band, 3)} p1 p2 p3 slitx_ring
xbuf vdd 0 p1 p2 p3 ref 0 vdd out divclk slitx_buf
xinj vdd 0 vrep ref en_inj {ripple.bits(TRIM, 3)} pulse refd slitx_inj
xrepin vctrl vrepin 0 sky130_fd_pr__res_high_po_0p35 L=90 mult=1 m=1
xrepinc vrepin 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xrepldo vdd 0 vdd ibbuf vrepin vrep slitx_ldo
xrepload vrep vrep 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=11 nf=2 ad=1.595 as=3.19 pd=11.58 ps=23.16 m=1

* pump input diode on ibcp
xibcp ibcp ibcp 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
{ripple.LOADS}
{ripple.start_state(band, vctrl)}
.ic v(xldo.lag)={gate:.5f} v(xldo.pgate)={gate:.5f}
"""


# Lock points

# Nominal lock point of each corner: band, vctrl in V, the free-running frequency's slope in MHz/V
# and the reference delay's slope in ps/mV around that vctrl. They come from this bench's point mode
# on nominal devices (make duty-point CORNER=..., extracted ring); run it again and copy its figures here
# after any change to the ring, regulator, injector or buffer.
POINTS = {
    "tt": (0, 0.9271, 3066.2, -123.86),
    "slow": (0, 1.0185, 2356.1, -93.15),
    "fast": (2, 0.9871, 2683.9, -110.05),
}

# Mismatch moves the ring by about 1 % at a fixed vctrl (986 to 1008 MHz over 16 samples against
# 999 MHz nominal), far more than the pulses hold, and in the loop vctrl takes that offset out. A
# sample therefore reads its own ring once at the nominal vctrl and steps vctrl once along the
# nominal slope, in place of a search. The reference delay that the free run gives is moved along its nominal slope too,
# because the step shifts the ring's phase by some 100 ps a mV by the time the pulses start.
SLOPE_STEP_V = 0.002
STEP_LIMIT_V = 0.02


def point(name, points=POINTS):
    """Band, vctrl in V, frequency slope in MHz/V and delay slope in s/V of a corner."""
    if name not in points:
        raise DutyError(f"no lock point for corner {name!r}")
    band, vctrl, gain, delay_slope = points[name]
    if not (isinstance(band, int) and 0 <= band < 8):
        raise DutyError(f"corner {name}: band {band!r} is not a code of 0 to 7")
    if not ripple.WINDOW[0] <= vctrl <= ripple.WINDOW[1]:
        raise DutyError(f"corner {name}: vctrl {vctrl!r} V lies outside the control window")
    if not (1000 < gain < 10000 and math.isfinite(delay_slope)):
        raise DutyError(f"corner {name}: slopes {gain!r} MHz/V and {delay_slope!r} ps/mV out of range")
    return band, vctrl, gain, delay_slope * 1e-9


def corrected_vctrl(vctrl, measured, target, gain, limit=STEP_LIMIT_V):
    """vctrl that moves a ring read at `measured` MHz to `target` MHz along the slope `gain` MHz/V."""
    values = np.array([vctrl, measured, target, gain], dtype=float)
    if not np.all(np.isfinite(values)) or gain <= 0 or measured <= 0:
        raise DutyError(f"cannot correct vctrl from {values.tolist()}")
    step = (target - measured) / gain
    if abs(step) > limit:
        raise DutyError(f"the ring runs at {measured:.2f} MHz against {target:.2f} MHz, "
                        f"a vctrl step of {step * 1e3:.1f} mV, over {limit * 1e3:.0f} mV")
    return vctrl + step


def moved_delay(delay, step, slope, period):
    """Reference delay after a vctrl step, from its slope in s/V, within 0 to one period."""
    values = np.array([delay, step, slope, period], dtype=float)
    if not np.all(np.isfinite(values)) or period <= 0 or not 0 <= delay < period:
        raise DutyError(f"cannot move the delay from {values.tolist()}")
    return float((delay + slope * step) % period)


def wrapped(difference, period):
    """A difference of two delays taken modulo period, within half a period of zero."""
    return (difference + period / 2) % period - period / 2


def delay_move(delays, period):
    """Move of a reference delay read at three evenly spaced vctrl, added up in two halves.

    Over the whole span the move comes near half a period, where its sign is lost to the wrap.
    """
    delays = np.asarray(delays, dtype=float)
    if delays.shape != (3,) or not np.all(np.isfinite(delays)) or not period > 0:
        raise DutyError(f"need three finite delays and a period, got {delays.tolist()} and {period}")
    halves = wrapped(np.diff(delays), period)
    if np.max(np.abs(halves)) > 0.4 * period:
        raise DutyError(f"the delay moves {halves[0] * 1e12:+.0f} and {halves[1] * 1e12:+.0f} ps, "
                        f"too near half a period to tell the sign")
    return float(np.sum(halves))


def reference_delay(wave):
    """Delay of the reference that places the first enabled pulse on a falling edge of p1."""
    enable_edge = FIRST_EDGE + ENABLE_EDGE * TREF
    t = wave["time"]
    if t[-1] < enable_edge + 2e-9:
        raise DutyError(f"the free run ends before {enable_edge + 2e-9:.3g} s")
    level = float(np.mean(wave["v(vring)"][t > enable_edge - 5e-9])) / 2
    return alignment(t, wave["v(xinj.main_d3)"], wave["v(p1)"], level, enable_edge - 1e-9)


def free_run(name, band, vctrl):
    """Frequency in MHz after the regulator has settled, and the run, with injection off."""
    return ripple.ring_frequency(name, circuit(band, vctrl, False), band, VCTRL_SETTLE,
                                 ripple.SEARCH_CYCLES, PROBES)


def search():
    """Band and vctrl search and both slopes on the corner's devices."""
    target = TARGET_MHZ - DETUNE_MHZ
    print(f"duty lock point: {target:.0f} MHz free-running, trim {TRIM}", flush=True)
    cache = {}

    def frequency(band, vctrl, coarse):
        key = (band, round(vctrl, 6), coarse)
        if key not in cache:
            settle, cycles = ((ripple.COARSE_SETTLE, ripple.COARSE_CYCLES) if coarse
                              else (VCTRL_SETTLE, ripple.SEARCH_CYCLES))
            name = f"{'band' if coarse else 'vctrl'}{band}_{vctrl:.5f}"
            cache[key] = ripple.ring_frequency(name, circuit(band, vctrl, False), band, settle, cycles,
                                               PROBES)
        return cache[key][0]

    band, vctrl, found = ripple.lock_point(frequency, target, TOLERANCE_MHZ)
    vctrl = round(vctrl, 4)
    print(f"lock point: band {band}, vctrl {vctrl:.4f} V, {found:.2f} MHz free-running", flush=True)

    # Slopes of frequency and reference delay, 2 mV either side
    low, low_wave = free_run("slope_low", band, vctrl - SLOPE_STEP_V)
    _, middle_wave = free_run("slope_middle", band, vctrl)
    high, high_wave = free_run("slope_high", band, vctrl + SLOPE_STEP_V)
    gain = (high - low) / (2 * SLOPE_STEP_V)

    period = 1e-6 / target
    moved = delay_move([reference_delay(wave) for wave in (low_wave, middle_wave, high_wave)], period)
    delay_slope = moved / (2 * SLOPE_STEP_V)
    print(f"{low:.2f} / {high:.2f} MHz and reference delays {moved * 1e12:+.0f} ps apart "
          f"at {SLOPE_STEP_V * 1e3:.0f} mV either side", flush=True)

    print(f"band = {band}")
    print(f"vctrl_v = {vctrl:.4f}")
    print(f"free_mhz = {found:.3f}")
    print(f"gain_mhz_per_v = {gain:.1f}")
    print(f"delay_ps_per_mv = {delay_slope * 1e9:.2f}")
    print(f"cpu_min = {simrun.cpu_minutes():.3g}")


def sample():
    """A free run, one vctrl step, a locked run and the duty of every output cycle."""
    band, nominal, gain, delay_slope = point(simrun.corner())
    target = TARGET_MHZ - DETUNE_MHZ
    print(f"duty bench: {TARGET_MHZ:.0f} MHz, injection on, trim {TRIM}, band {band}, "
          f"seed {os.environ.get('SIGNOFF_SEED', 'none')}", flush=True)

    # Read the sample's ring at the nominal vctrl, then step vctrl and the reference delay once
    free, wave = free_run("free", band, nominal)
    vctrl = corrected_vctrl(nominal, free, target, gain)
    shift = moved_delay(reference_delay(wave), vctrl - nominal, delay_slope, 1e-6 / target)
    print(f"ring runs free at {free:.2f} MHz at {nominal:.4f} V; vctrl set to {vctrl:.4f} V, "
          f"reference delayed {shift * 1e12:.0f} ps", flush=True)

    # Lock, then read every output cycle
    enable_edge = FIRST_EDGE + ENABLE_EDGE * TREF
    start = enable_edge + shift + LOCK_CYCLES * TREF
    stop = start + MEASURE_CYCLES * TREF
    wave = ripple.simulate("duty", circuit(band, vctrl, True, shift, enable_edge + shift - 3e-9),
                           stop + 1e-9, STEP, PROBES)
    t = wave["time"]
    out_edges = measure.crossings(t, wave["v(out)"], supply() / 2, "rise")
    error = lock_error(out_edges, start, stop)
    duties = cycle_duties(t, wave["v(out)"], supply() / 2, start, stop)
    divider = cycle_duties(t, wave["v(divclk)"], supply() / 2, start, stop)

    # Report where the last pulse peaked against p1, for the log only
    level = float(np.mean(wave["v(vring)"][t >= start])) / 2
    last = t >= stop - TREF
    peak = t[last][np.argmax(wave["v(pulse)"][last])]
    falls = measure.crossings(t, wave["v(p1)"], level, "fall")
    nearest = falls[np.argmin(np.abs(falls - peak))]
    print(f"last pulse peaks {(nearest - peak) * 1e12:+.0f} ps before the falling edge of p1 nearest it", flush=True)

    print(f"free_mhz = {free:.3f}")
    print(f"vctrl_v = {vctrl:.4f}")
    print(f"shift_ps = {shift * 1e12:.0f}")
    print(f"lock_error_ps = {error * 1e12:.3f}")
    print(f"cycles = {duties.size}")
    print(f"duty_low_pct = {duties.min():.3f}")
    print(f"duty_high_pct = {duties.max():.3f}")
    print(f"duty_mean_pct = {duties.mean():.3f}")
    print(f"divclk_mean_pct = {divider.mean():.3f}")
    if error * 1e12 > LOCK_PS:
        raise DutyError(f"the ring is not injection-locked: {N} cycles differ from a reference period "
                        f"by up to {error * 1e12:.1f} ps")
    print(f"duty_pct = {worst(duties):.3f}")
    print(f"cpu_min = {simrun.cpu_minutes():.3g}")


def main(argv):
    if argv == ["point"]:
        search()
    elif argv == []:
        # Run below the loop benches, whose serial runs set CI's wall time
        simrun.yield_cores()
        sample()
    else:
        raise DutyError(f"unknown arguments {argv}; give none, or point")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except Exception as error:
        print(f"duty bench failed: {error}", file=sys.stderr)
        sys.exit(1)
