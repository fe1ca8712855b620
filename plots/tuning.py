#!/usr/bin/env python3
"""Tuning curves from the osc and model benches of a signoff run (transistors, not the model)

Generates doc/tuning_curves.png: ring frequency against vctrl for the eight bands at tt, slow and
fast. The points at 0.6, 0.95 and 1.3 V come from the osc bench's command.log, and those at 0.85,
0.95 and 1.05 V from the model bench's block measurements in its own command.log. The title names
the run and which cells of its netlist are extracted layouts.
"""

import re
import sys

import runlog

BANDS = range(8)
CORNERS = ("tt", "slow", "fast")
OSC_VCTRL = (0.6, 0.95, 1.3)
TARGET_MHZ = (500.0, 1000.0)

OSC_LINE = re.compile(r"^band (\d) at (\d+\.\d{3}) V runs at (\d+\.\d+) MHz$")
BLOCK_LINE = re.compile(r"^band (\d) at (\d+\.\d{3}) V: (\d+\.\d+) MHz, .+$")
REMEASURE = "blocks: measured again at the timing control"


def parse_osc(text):
    """Frequency in MHz by (band, vctrl) from an osc bench log, which must hold every band at every point."""
    points = {}
    for line in text.splitlines():
        if "bench failed" in line:
            raise runlog.RunError(f"the osc bench failed: {line}")
        if not line.startswith("band "):
            continue
        match = OSC_LINE.match(line)
        if not match:
            raise runlog.RunError(f"unparsed osc line: {line}")
        key = (int(match.group(1)), float(match.group(2)))
        if key in points:
            raise runlog.RunError(f"band {key[0]} at {key[1]} V appears twice")
        points[key] = float(match.group(3))
    missing = [(band, vctrl) for band in BANDS for vctrl in OSC_VCTRL if (band, vctrl) not in points]
    if missing:
        band, vctrl = missing[0]
        raise runlog.RunError(f"the osc log lacks {len(missing)} points, first band {band} at {vctrl} V")
    return points


def parse_blocks(text):
    """Band points in MHz by (band, vctrl) from the block measurements of a model or loop bench log.

    The bench measures a few points a second time at the timing control and names them in its
    REMEASURE line. Only those may appear twice, and their first value is kept.
    """
    points, repeats = {}, set()
    for line in text.splitlines():
        if line.startswith(REMEASURE):
            for band, vctrl in re.findall(r"band (\d) at (\d+\.\d+) V", line):
                repeats.add((int(band), round(float(vctrl), 3)))
            continue
        if not line.startswith("band "):
            continue
        match = BLOCK_LINE.match(line)
        if not match:
            raise runlog.RunError(f"unparsed band line: {line}")
        key = (int(match.group(1)), float(match.group(2)))
        if key in points:
            repeats.add(("twice",) + key)
            continue
        points[key] = float(match.group(3))
    unnamed = [key[1:] for key in repeats if key[0] == "twice" and key[1:] not in repeats]
    if unnamed:
        raise runlog.RunError(f"band {unnamed[0][0]} at {unnamed[0][1]} V appears twice and is not a remeasured point")
    if not points:
        raise runlog.RunError("the log holds no band points")
    return points


def curves(osc, blocks):
    """Points of each band sorted by vctrl, the osc bench's value taken where both benches measured."""
    merged = dict(blocks)
    merged.update(osc)
    return {band: sorted((vctrl, mhz) for (b, vctrl), mhz in merged.items() if b == band) for band in BANDS}


def plot(data, run_name, source, path):
    plt = runlog.pyplot()
    figure, axes = plt.subplots(1, len(data), figsize=(8.0, 3.0), sharey=True, dpi=90)
    colours = plt.get_cmap("viridis")
    for axis, (corner, (osc, blocks)) in zip(axes, data.items()):
        axis.axhspan(*TARGET_MHZ, color="0.88", zorder=0, label="500 to 1000 MHz")
        for band, points in curves(osc, blocks).items():
            colour = colours(band / 8)
            axis.semilogy([v for v, _ in points], [f for _, f in points], "-", color=colour, linewidth=1,
                          label=f"band {band}")
            axis.semilogy([v for (b, v) in osc if b == band], [f for (b, _), f in osc.items() if b == band],
                          "o", color=colour, markersize=3)
            axis.semilogy([v for (b, v) in blocks if b == band], [f for (b, _), f in blocks.items() if b == band],
                          "^", color=colour, markersize=3, fillstyle="none")
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("vctrl (V)", fontsize=8)
        axis.grid(True, which="both", linewidth=0.3)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("ring frequency (MHz)", fontsize=8)
    axes[0].legend(fontsize=5, loc="lower right", ncol=2)
    figure.suptitle(f"Tuning curves on transistors, osc bench (dots) and the model bench's block measurements "
                    f"(triangles)\nof the {run_name}, {source}", fontsize=7)
    figure.tight_layout()
    return runlog.save(figure, path)


def main(argv=None):
    parser = runlog.arguments("Tuning curves from a signoff run", "tuning_curves.png")
    args = parser.parse_args(argv)

    data, sources = {}, set()
    for corner in CORNERS:
        print(f"tuning: reading the osc and model benches at {corner}", flush=True)
        osc_folder = runlog.bench_folder(args.run, "osc", corner)
        model_folder = runlog.bench_folder(args.run, "model", corner)
        data[corner] = (parse_osc(runlog.read_log(osc_folder)), parse_blocks(runlog.read_log(model_folder)))
        sources.update({runlog.netlist_source(osc_folder), runlog.netlist_source(model_folder)})
    if len(sources) != 1:
        raise runlog.RunError(f"the benches ran different netlists: {sorted(sources)}")
    plot(data, args.name, sources.pop(), args.out)


if __name__ == "__main__":
    try:
        main()
    except (runlog.RunError, OSError) as error:
        print(f"tuning plot failed: {error}", file=sys.stderr)
        sys.exit(1)
