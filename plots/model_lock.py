#!/usr/bin/env python3
"""Lock from enable on the real-number model, with the parameter set of a signoff run's model bench

Generates doc/model_lock.png: vctrl, band and trim codes, sequencer state and lock against time
from enable, at N = 10 and N = 5, injection on. The run is model/slitx_tb.sv in Icarus with the
real slitx_ctrl around the model, dumping one WAVE line at each reference edge (+wave=1), on the
parameter set that the model bench measured at tt.
"""

import re
import sys

import runlog

sys.path.insert(0, str(runlog.ROOT))
from model import params as model_params  # noqa: E402
from model import run as model_run  # noqa: E402

DIVIDES = (10, 5)
CTRL = runlog.ROOT / "rtl" / "slitx_ctrl.sv"


def state_names(text):
    """Sequencer state names by code, from the state_t enum of slitx_ctrl."""
    match = re.search(r"typedef enum logic \[\d+:0\] \{([^}]*)\} state_t;", text)
    if not match:
        raise runlog.RunError("no state_t enum in the sequencer source")
    names = {}
    for item in match.group(1).split(","):
        pair = re.fullmatch(r"\s*(\w+)\s*=\s*\d+'d(\d+)\s*", item)
        if not pair:
            raise runlog.RunError(f"unparsed state: {item.strip()}")
        names[int(pair.group(2))] = pair.group(1)
    return names


def logged_lock_us(text, n):
    """The model bench's own lock time at N, from its figure line."""
    values = re.findall(rf"^lock_time_n{n}_us = ([\d.]+)$", text, re.MULTILINE)
    if len(values) != 1:
        raise runlog.RunError(f"the model bench log holds {len(values)} lock_time_n{n}_us figures")
    return float(values[0])


def plot(waves, names, run_name, path):
    plt = runlog.pyplot()
    figure, axes = plt.subplots(3, 1, figsize=(6.4, 5.2), sharex=True, dpi=90,
                                gridspec_kw={"height_ratios": [2, 1.3, 1.6]})
    colours = {10: "C0", 5: "C1"}
    used = set()
    for n, wave in waves.items():
        rows = wave["rows"]
        time = [row["t_ns"] / 1e3 - wave["enable_us"] for row in rows]
        lock_at = wave["lock_us"] - wave["enable_us"]
        colour = colours[n]
        axes[0].plot(time, [row["vctrl_v"] for row in rows], color=colour, linewidth=1, label=f"N = {n}")
        axes[1].step(time, [row["band"] for row in rows], where="post", color=colour, linewidth=1,
                     label=f"band, N = {n}")
        axes[1].step(time, [row["trim"] for row in rows], where="post", color=colour, linewidth=1,
                     linestyle=":", label=f"trim, N = {n}")
        axes[2].step(time, [row["state"] for row in rows], where="post", color=colour, linewidth=1,
                     label=f"N = {n}, lock at {lock_at:.2f} us")
        used.update(int(row["state"]) for row in rows)
        for axis in axes:
            axis.axvline(lock_at, color=colour, linewidth=0.6, linestyle="--")
    axes[0].set_ylabel("vctrl (V)", fontsize=8)
    axes[1].set_ylabel("code", fontsize=8)
    axes[2].set_ylabel("state", fontsize=8)
    axes[2].set_yticks(sorted(used))
    axes[2].set_yticklabels([names[code] for code in sorted(used)])
    axes[2].set_xlabel("time from enable (us), dashed at lock", fontsize=8)
    for axis in axes:
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=7)
        axis.legend(fontsize=6, loc="upper left" if axis is not axes[0] else "lower right", ncol=2)
    figure.suptitle(f"Lock from enable, real-number model around slitx_ctrl in Icarus, injection on\n"
                    f"parameter set of the model bench at tt of the {run_name}", fontsize=7)
    figure.tight_layout()
    return runlog.save(figure, path)


def main(argv=None):
    parser = runlog.arguments("Model lock transient from a signoff run's parameter set", "model_lock.png")
    parser.add_argument("--workdir", default=str(runlog.ROOT / "build" / "plots" / "model_lock"))
    args = parser.parse_args(argv)

    folder = runlog.bench_folder(args.run, "model", "tt")
    params = model_params.load(folder / "pll" / "params.json")
    names = state_names(CTRL.read_text())
    waves = {}
    for n in DIVIDES:
        print(f"model lock: running the model from enable at N = {n}", flush=True)
        waves[n] = model_run.lock_wave(params, n, f"{args.workdir}/n{n}")
        lock_us = waves[n]["lock_us"] - waves[n]["enable_us"]
        print(f"model lock: lock at N = {n} after {lock_us:.2f} us", flush=True)

        # Check the rerun against the bench, so the plot shows the run that it names
        logged = logged_lock_us(runlog.read_log(folder), n)
        if abs(lock_us - logged) > 0.001:
            raise runlog.RunError(f"the model locks at N = {n} after {lock_us:.3f} us, the bench printed {logged} us")
    plot(waves, names, args.name, args.out)


if __name__ == "__main__":
    try:
        main()
    except (runlog.RunError, model_run.ModelError, model_params.ParamsError, OSError) as error:
        print(f"model lock plot failed: {error}", file=sys.stderr)
        sys.exit(1)
