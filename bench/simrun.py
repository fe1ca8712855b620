"""ngspice deck runner"""

import contextlib
import fcntl
import os
import pathlib
import resource
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# Lines that void a run even when ngspice exits 0
FATAL = (
    "error:",
    "timestep too small",
    "simulation(s) aborted",
    "could not find a valid modelname",
    "unknown subckt",
    "no such vector",
    "singular matrix",
)


class SimError(RuntimeError):
    pass


def cpu_minutes():
    """CPU minutes of this process and of every simulator run it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


# Priorities under a whole sign-off run, as nice increments. The fast corner's loop bench has the
# longest serial runs and sets the wall time; the other loop benches have a few minutes to spare, and
# the model, osc and ripple benches have many. At nice 19 a bench takes about 1.5 % of a core that a
# bench at nice 0 also wants, so the serial runs keep their cores (at nice 5 they kept about 60 %).
NICE_BACKGROUND = 19
NICE_LOOP_SHORT = 4


def yield_cores(increment=NICE_BACKGROUND):
    """Run below normal priority by the given nice increment."""
    os.nice(increment)


def corner():
    return os.environ.get("SIGNOFF_CORNER", "tt")


# signoff's own ngspice start-up lines; without ngbehavior=hsa the ring runs 2.3 % slower at tt
SIGNOFF_INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]

# Corners for runs outside signoff: the kit's library section, supply and temperature
SCRATCH_CORNERS = {"tt": ("tt", 1.8, 27), "slow": ("ss", 1.71, 105), "fast": ("ff", 1.89, -40)}


def header():
    """Model header of the corner: signoff's, or one calling the kit's library outside signoff.

    Outside signoff the slow and fast corners take the kit's nominal resistors and capacitors.
    """
    path = os.environ.get("SIGNOFF_HEADER")
    if path:
        if not os.path.isfile(path):
            raise SimError(f"model header {path} is missing")
        return path
    if corner() not in SCRATCH_CORNERS:
        raise SimError(f"unknown corner {corner()}")
    section, vdd, temp = SCRATCH_CORNERS[corner()]
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
    path = ROOT / "build" / "dev" / f"scratch_header_{corner()}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* {corner()} outside signoff\n.lib {kit} {section}\n.temp {temp}\n.param vdd={vdd}\n")
    return str(path)


def netlist():
    """Cell netlists: signoff's, or every xschem netlist plus the kit cells outside signoff."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if path:
        if not os.path.isfile(path):
            raise SimError(f"cell netlist {path} is missing")
        return path
    cells = sorted((ROOT / "build" / "xschem").glob("slitx_*.spice"))
    if not cells:
        raise SimError("no cell netlists in build/xschem: run make first")
    path = ROOT / "build" / "dev" / "cells_all.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_CELLS)
    text = [f".include {kit}"] + [f".include {cell}" for cell in cells]
    path.write_text("\n".join(text) + "\n")
    return str(path)


def workdir(name):
    base = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "dev" / "runs" / corner())
    path = base / name
    path.mkdir(parents=True, exist_ok=True)
    return path


def environment(folder):
    """Environment for ngspice in a run folder, with signoff's start-up file outside signoff.

    signoff passes its own start-up file through SPICE_USERINIT_DIR. A scratch run gets the same
    lines in a .spiceinit beside its deck, and SPICE_USERINIT_DIR points there.
    """
    env = dict(os.environ)
    if env.get("SPICE_USERINIT_DIR"):
        return env
    folder = pathlib.Path(folder)
    (folder / ".spiceinit").write_text("\n".join(SIGNOFF_INIT) + "\n")
    env["SPICE_USERINIT_DIR"] = str(folder)
    return env


def ngspice(deck_name, folder, timeout=None):
    """Run one deck in its folder; returns the exit code and the log."""
    result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, capture_output=True, text=True,
                            env=environment(folder), timeout=timeout)
    return result.returncode, result.stdout + result.stderr


def check_log(name, folder, code, log):
    bad = [line for line in log.splitlines() if any(key in line.lower() for key in FATAL)]
    if code != 0 or bad:
        raise SimError(f"{name}: ngspice failed in {folder}: " + "; ".join(bad[:3] or [f"exit {code}"]))


def deck(title, circuit, analysis, vectors, datafile, options="", extra_control="", save_only=False):
    """Full deck text with the corner's models and cells; save_only keeps just the written vectors in memory."""
    return "\n".join([
        f"* {title}",
        f".include {header()}",
        f".include {netlist()}",
        circuit.strip(),
        f".options method=trap {options}".rstrip(),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        *(["save " + " ".join(vectors)] if save_only else []),
        analysis,
        extra_control,
        f"wrdata {datafile} " + " ".join(vectors),
        ".endc",
        ".end",
        "",
    ])


def read_wrdata(path, vectors):
    """Columns of a wrdata file by vector name, with the scale under 'time'."""
    path = pathlib.Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise SimError(f"{path} was not written")
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise SimError(f"{path} holds {data.shape} values for {len(names)} names")
    if len(names) != len(vectors) + 1:
        raise SimError(f"{path} has columns {names}, expected {len(vectors)} vectors")
    out = {"time": data[:, 0]}
    for index, vector in enumerate(vectors):
        out[vector] = data[:, index + 1]
    if not np.all(np.isfinite(data)):
        raise SimError(f"{path} holds NaN or infinite values")
    return out


def run(name, circuit, analysis, vectors, options="", extra_control="", save_only=False):
    """Write, run and read one deck in its own folder."""
    folder = workdir(name)
    datafile = "out.dat"
    text = deck(name, circuit, analysis, vectors, datafile, options, extra_control, save_only)
    (folder / "run.sp").write_text(text)
    (folder / datafile).unlink(missing_ok=True)
    started = time.monotonic()
    code, log = ngspice("run.sp", folder)
    (folder / "run.log").write_text(log)
    (folder / "wall_s.txt").write_text(f"{time.monotonic() - started:.1f}\n")
    check_log(name, folder, code, log)
    return read_wrdata(folder / datafile, vectors)


def run_many(jobs, workers=4):
    """Run decks in parallel, one ngspice thread each; jobs are dicts of run()'s arguments."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run, **job) for job in jobs]
        return [future.result() for future in futures]


@contextlib.contextmanager
def slot(folder, count, poll=0.5):
    """Hold one of count lock files in folder, waiting until one is free; yields its index.

    Scripts that run several processes side by side share these to cap their simulators.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    while True:
        for index in range(count):
            handle = open(folder / f"slot{index}.lock", "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield index
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)
                handle.close()
            return
        time.sleep(poll)
