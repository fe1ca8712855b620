#!/usr/bin/env python3
"""Phase noise estimate by source, the noise budget rerun on a signoff run's tt model bench

Generates doc/phase_noise.png with model/noise.py on the parameter set, header.spice and
cells.spice of the model bench at tt, and fails unless the rerun gives the jitter estimates that
the bench printed. The spectra are estimates from .noise and the ring's impulse sensitivity, not
simulated jitter.
"""

import os
import re
import sys

import runlog

sys.path.insert(0, str(runlog.ROOT / "bench"))
sys.path.insert(0, str(runlog.ROOT / "model"))
import measure  # noqa: E402
import noise  # noqa: E402
import params as model_params  # noqa: E402
import simrun  # noqa: E402

ESTIMATE_LINE = re.compile(r"^model: jitter estimate (\d+\.\d{3}) ps rms with injection, (\d+\.\d{3}) ps PLL-only ")


def logged_jitter(text):
    """Jitter estimates in ps rms with injection and PLL-only, from the model bench's log."""
    values = [ESTIMATE_LINE.match(line) for line in text.splitlines() if line.startswith("model: jitter estimate")]
    if len(values) != 1 or not values[0]:
        raise runlog.RunError("the model bench log holds no single parsed jitter estimate line")
    return float(values[0].group(1)), float(values[0].group(2))


def main(argv=None):
    parser = runlog.arguments("Phase noise estimate from a signoff run's model bench", "phase_noise.png")
    parser.add_argument("--workdir", default=str(runlog.ROOT / "build" / "plots" / "noise"))
    parser.add_argument("--workers", type=int, default=int(os.environ.get("SLITX_WORKERS", "2")))
    args = parser.parse_args(argv)

    folder = runlog.bench_folder(args.run, "model", "tt")
    expected = logged_jitter(runlog.read_log(folder))
    source = runlog.netlist_source(folder)
    os.environ.update(SIGNOFF_CORNER="tt", SIGNOFF_VDD=f"{runlog.supply(folder):g}",
                      SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(folder / "cells.spice"))
    print(f"phase noise: rerunning the noise budget on {folder}", flush=True)
    result = noise.budget(model_params.load(folder / "pll" / "params.json"), args.workers, args.workdir)
    got = (result["jitter_inj_ps"], result["jitter_pll_ps"])
    print(f"phase noise: {got[0]:.3f} ps rms with injection, {got[1]:.3f} ps PLL-only, estimates, "
          f"{result['cpu_min']:.2f} CPU minutes in ngspice", flush=True)
    if any(abs(a - b) > 0.0015 for a, b in zip(got, expected)):
        raise runlog.RunError(f"the rerun gives {got[0]:.3f} and {got[1]:.3f} ps, the bench printed "
                              f"{expected[0]} and {expected[1]} ps")
    noise.plot(result, args.out, f"not simulated jitter\nnoise budget on the model bench at tt of the {args.name} "
                                 f"({source})")
    size = os.path.getsize(args.out)
    print(f"wrote {args.out} ({size / 1000:.0f} kB)", flush=True)
    if size > runlog.MAX_PNG_BYTES:
        raise runlog.RunError(f"{args.out} is {size} bytes, over {runlog.MAX_PNG_BYTES}")


if __name__ == "__main__":
    try:
        main()
    except (runlog.RunError, noise.NoiseError, model_params.ParamsError, simrun.SimError, measure.MeasureError,
            OSError, ImportError) as error:
        print(f"phase noise plot failed: {error}", file=sys.stderr)
        sys.exit(1)
