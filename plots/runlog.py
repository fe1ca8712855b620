"""Signoff run folders for the datasheet plots"""

import argparse
import os
import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parent.parent
MAX_PNG_BYTES = 100_000


class RunError(RuntimeError):
    pass


def bench_folder(run, bench, corner):
    """A bench's work folder at one corner, which must hold the bench's own command.log."""
    folder = pathlib.Path(run) / "spec" / bench / corner
    if not (folder / "command.log").is_file():
        raise RunError(f"{folder} holds no command.log")
    return folder


def read_log(folder):
    return (pathlib.Path(folder) / "command.log").read_text()


def netlist_source(folder):
    """Which cells of the bench's netlist are extracted layouts and which are schematics."""
    path = pathlib.Path(folder) / "cells.spice"
    if not path.is_file():
        raise RunError(f"{path} is missing, so the netlist's source is unknown")
    extracted, schematic = [], []
    for line in path.read_text().splitlines():
        match = re.match(r"^\* (slitx_\w+)(, extracted by Magic)?$", line)
        if match:
            (extracted if match.group(2) else schematic).append(match.group(1))
    if not extracted and not schematic:
        raise RunError(f"{path} names no slitx cell")
    if not extracted:
        return "schematics"
    if not schematic:
        return "extracted layout"
    return f"{', '.join(extracted)} extracted layout, other cells schematics"


def supply(folder):
    """The corner's supply in volts, from the vdd parameter of the bench's header.spice."""
    path = pathlib.Path(folder) / "header.spice"
    if not path.is_file():
        raise RunError(f"{path} is missing, so the corner's supply is unknown")
    values = re.findall(r"^\.param vdd=([\d.]+)\s*$", path.read_text(), re.MULTILINE)
    if len(values) != 1:
        raise RunError(f"{path} sets vdd {len(values)} times")
    return float(values[0])


def save(figure, path):
    """Write a figure as a small PNG and report its size."""
    import matplotlib.pyplot as plt

    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=figure.dpi)
    plt.close(figure)
    size = os.path.getsize(path)
    print(f"wrote {path} ({size / 1000:.0f} kB)", flush=True)
    if size > MAX_PNG_BYTES:
        raise RunError(f"{path} is {size} bytes, over {MAX_PNG_BYTES}")
    return size


def pyplot():
    """matplotlib with a file-only backend, imported late so the parsers run without it."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def arguments(description, png):
    """Command line of a plot script: the signoff run folder, its name and the PNG to write."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("run", help="signoff run folder (holds spec/)")
    parser.add_argument("--name", required=True, help="run name for the title")
    parser.add_argument("--out", default=str(ROOT / "doc" / png))
    return parser
