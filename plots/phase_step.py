#!/usr/bin/env python3
"""Phase step on transistors, from the loop bench's lock and step runs of a signoff run

Generates doc/phase_step.png: the offset of div against refd in every reference cycle of the loop
bench's lock run and step run (whole macro on transistors, read from the runs' out.dat), and the
step run less the lock run against the model's prediction that the bench printed in its
command.log. The title names the run and which cells of its netlist are extracted layouts.
"""

import os
import re
import sys

import numpy as np

import runlog

sys.path.insert(0, str(runlog.ROOT / "bench"))
import measure  # noqa: E402
import pll  # noqa: E402
import simrun  # noqa: E402

CORNERS = ("tt", "slow", "fast")
# The bench prints the response to two decimals, so the rerun reading must agree within rounding
AGREEMENT_PS = 0.006

PLAN_LINE = re.compile(r"^(lock|step) run: reference from ([\d.]+) ns, divider released at ([\d.]+) ns "
                       r"\(latency \d+ falls\), pump on at ([\d.]+) ns, (?:no step|(\d+) ps step at ([\d.]+) ns), "
                       r"(\d+) ns$")
CYCLE_LINE = re.compile(r"^step run: cycle (\d+) after the step: transistors ([+-]\d+\.\d+) ps, "
                        r"model ([+-]\d+\.\d+) ps$")


def parse_log(text):
    """Plan of the two runs and the per-cycle step response, transistors and model, from a loop bench log."""
    plans, transistors, model = {}, [], []
    for line in text.splitlines():
        if "bench failed" in line:
            raise runlog.RunError(f"the loop bench failed: {line}")
        if re.match(r"^(lock|step) run: reference from", line):
            match = PLAN_LINE.match(line)
            if not match:
                raise runlog.RunError(f"unparsed run line: {line}")
            kind = match.group(1)
            if kind in plans:
                raise runlog.RunError(f"the {kind} run is planned twice")
            plans[kind] = {"pump_at": float(match.group(4)) * 1e-9, "tstop": float(match.group(7)) * 1e-9}
            if match.group(5):
                plans[kind].update(step_ps=float(match.group(5)), step_at=float(match.group(6)) * 1e-9)
        elif line.startswith("step run: cycle "):
            match = CYCLE_LINE.match(line)
            if not match:
                raise runlog.RunError(f"unparsed step line: {line}")
            if int(match.group(1)) != len(transistors):
                raise runlog.RunError(f"step cycle {match.group(1)} out of order")
            transistors.append(float(match.group(2)))
            model.append(float(match.group(3)))
    if set(plans) != {"lock", "step"} or "step_at" not in plans["step"] or "step_at" in plans["lock"]:
        raise runlog.RunError("the log lacks the lock run's plan or the step run's plan with its step")
    if not transistors:
        raise runlog.RunError("the log holds no step response")
    return {"lock": plans["lock"], "step": plans["step"], "transistors": np.array(transistors),
            "model": np.array(model)}


def read_runs(folder, parsed):
    """Offsets of both runs from their out.dat, checked against the response in the log."""
    # The bench reads its edges at half the corner's own supply, which it takes from SIGNOFF_VDD
    os.environ["SIGNOFF_VDD"] = f"{runlog.supply(folder):g}"
    waves = {kind: simrun.read_wrdata(folder / kind / "out.dat", pll.RUN_PROBES) for kind in ("lock", "step")}
    refd, lock = pll.paired_offsets(waves["lock"])
    _, step = pll.paired_offsets(waves["step"])
    response = pll.step_response(waves["lock"], waves["step"], {"step_at": parsed["step"]["step_at"]})
    logged = parsed["transistors"]
    if response.size != logged.size or np.max(np.abs(response - logged)) > AGREEMENT_PS:
        raise runlog.RunError(f"{folder}: the out.dat files give a step response that differs from the log")
    first = int(np.searchsorted(refd, parsed["step"]["step_at"] + 0.5 * pll.TREF))
    return {"lock": lock * 1e12, "step": step * 1e12, "first": first,
            "pump_cycle": int(np.searchsorted(refd, parsed["lock"]["pump_at"])) - first}


def plot(data, run_name, source, path):
    plt = runlog.pyplot()
    figure, axes = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True, dpi=90)
    colours = {"tt": "C0", "slow": "C3", "fast": "C2"}
    for corner, (parsed, runs) in data.items():
        colour = colours[corner]
        lock_cycles = np.arange(runs["lock"].size) - runs["first"]
        step_cycles = np.arange(runs["step"].size) - runs["first"]
        axes[0].plot(lock_cycles, runs["lock"], "-", color=colour, linewidth=1, label=f"{corner} lock run")
        axes[0].plot(step_cycles, runs["step"], "--", color=colour, linewidth=1, label=f"{corner} step run")
        cycles = np.arange(parsed["transistors"].size)
        axes[1].plot(cycles, parsed["transistors"], "o-", color=colour, markersize=3, linewidth=1,
                     label=f"{corner} transistors")
        axes[1].plot(cycles, parsed["model"], "x:", color=colour, markersize=4, linewidth=1, label=f"{corner} model")
    step_ps = next(iter(data.values()))[0]["step"]["step_ps"]
    axes[0].axvline(-0.5, color="0.5", linewidth=0.6)
    axes[0].set_ylabel("div - refd (ps)", fontsize=8)
    axes[0].set_title(f"Offset in each reference cycle, {step_ps:.0f} ps reference step before cycle 0", fontsize=8)
    axes[1].axhline(0, color="0.5", linewidth=0.6)
    axes[1].set_ylabel("step run - lock run (ps)", fontsize=8)
    axes[1].set_xlabel("reference cycle after the step", fontsize=8)
    axes[1].set_title("Response to the step, transistors against the model's prediction", fontsize=8)
    for axis in axes:
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=7)
        axis.legend(fontsize=5, ncol=3)
    figure.suptitle(f"Loop bench at N = 10, 1.0 GHz, of the {run_name}\nwhole macro on transistors ({source})",
                    fontsize=7)
    figure.tight_layout()
    return runlog.save(figure, path)


def main(argv=None):
    parser = runlog.arguments("Phase step response from a signoff run's loop bench", "phase_step.png")
    args = parser.parse_args(argv)

    data, sources = {}, set()
    for corner in CORNERS:
        print(f"phase step: reading the loop bench's lock and step runs at {corner}", flush=True)
        folder = runlog.bench_folder(args.run, "loop", corner)
        parsed = parse_log(runlog.read_log(folder))
        data[corner] = (parsed, read_runs(folder, parsed))
        sources.add(runlog.netlist_source(folder))
    if len(sources) != 1:
        raise runlog.RunError(f"the corners ran different netlists: {sorted(sources)}")
    plot(data, args.name, sources.pop(), args.out)


if __name__ == "__main__":
    try:
        main()
    except (runlog.RunError, simrun.SimError, measure.MeasureError, pll.BenchError, OSError) as error:
        print(f"phase step plot failed: {error}", file=sys.stderr)
        sys.exit(1)
