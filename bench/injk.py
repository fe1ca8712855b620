"""Injection strength from the decay of a reference phase step"""

import sys

import numpy as np

import core
import measure

N = 10
TARGET_MHZ = 1000.0
STEP_AT = 300e-9
STEP = 50e-12
TSTOP = 600e-9
FIT_CYCLES = 6


def strength(offsets, step_index):
    """k from the per-cycle decay ratio (1 - k) of the offset after the step."""
    final = np.mean(offsets[-5:])
    error = np.abs(offsets[step_index:step_index + FIT_CYCLES] - final)
    if np.any(error <= 0):
        raise RuntimeError("offset reached its final value within the fit; step too small")
    slope = np.polyfit(np.arange(error.size), np.log(error), 1)[0]
    return 1.0 - float(np.exp(slope))


def main():
    print(f"injection strength bench: N = {N}, pump held, reference step {STEP * 1e12:.0f} ps", flush=True)
    band, vlock, _ = core.presets(N, TARGET_MHZ)
    skews, slips, _, _ = core.align(N, band, vlock)
    trim = core.best_trim(skews)
    wave = core.run_core("injk", TSTOP, n=N, band=band, trim=trim, vctrl=vlock, inject=True, pump=False,
                         release_at=core.release_time(slips[trim], N), step_at=STEP_AT, step=STEP)
    ref, offsets = measure.pair_edges(core.edges(wave, "v(xcore.refd)"), core.edges(wave, "v(div)"))
    first = int(np.searchsorted(ref, STEP_AT + 2e-9))
    for index in range(first - 2, first + FIT_CYCLES):
        print(f"cycle {index}: offset {offsets[index] * 1e12:+.2f} ps", flush=True)
    print(f"k = {strength(offsets, first):.3f}")
    print(f"trim_used = {trim}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"injection strength bench failed: {error}", file=sys.stderr)
        sys.exit(1)
