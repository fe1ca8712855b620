"""Stock OpenROAD flow of slitx_ctrl"""

import argparse
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys

import simrun

ROOT = pathlib.Path(__file__).resolve().parent.parent
FLOW_SCRIPT = ROOT / "flow" / "run.sh"
SDC = ROOT / "flow" / "slitx_ctrl.sdc"
DESIGN = "slitx_ctrl"
PLATFORM = "sky130hd"
LIBRARY = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"

# Library of each corner, the same files that flow/config.mk gives the flow
CORNER_LIBS = {
    "slow": LIBRARY / "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": LIBRARY / "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}

# Session of OpenSTA for one corner. Only the corner's Liberty is read, as the flow's two-corner
# session mixes the corners in a propagated clock's latency.
STA_SCRIPT = """\
read_liberty {lib}
read_verilog {netlist}
link_design {design}
read_spef {spef}
set ::clock_tree_built 1
read_sdc {sdc}
report_parasitic_annotation
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""


class FlowError(RuntimeError):
    pass


def parse_route_violations(text):
    """Violations after the detailed router's last pass, from its log."""
    found = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", text, re.MULTILINE)
    if not found:
        raise FlowError("the router's log has no line of DRT-0199")
    return int(found[-1])


def parse_worst_slack(text):
    """Worst setup and hold slack in ns from one OpenSTA session of report_worst_slack."""
    errors = [line for line in text.splitlines() if line.startswith("Error")]
    if errors:
        raise FlowError("OpenSTA: " + "; ".join(errors[:3]))
    # Unloaded outputs (spare sum pins, tie cells' unused side, the tree's dummy loads) have no
    # parasitics at all, so only a partly annotated driver marks a SPEF that misses the netlist.
    partial = re.findall(r"^Found (\d+) partially unannotated drivers\.\s*$", text, re.MULTILINE)
    if len(partial) != 1:
        raise FlowError("OpenSTA printed no count of partially unannotated drivers")
    if int(partial[0]) > 0:
        raise FlowError(f"the SPEF annotates {partial[0]} drivers only in part")
    slack = {}
    for side in ("max", "min"):
        lines = re.findall(rf"^worst slack {side} (\S+)\s*$", text, re.MULTILINE)
        if len(lines) != 1:
            raise FlowError(f"OpenSTA printed {len(lines)} lines of worst slack {side}, expected one")
        if not re.fullmatch(r"-?\d+\.\d+", lines[0]):
            raise FlowError(f"unparsed worst slack {side}: {lines[0]}")
        slack[side] = float(lines[0])
    return slack["max"], slack["min"]


def parse_design_size(text):
    """Standard cells and their area in um2 from the final report's metrics, well taps and fill left out."""
    try:
        metrics = json.loads(text)
        cells = metrics["finish__design__instance__count__stdcell"] - metrics["finish__design__instance__count__class:tap_cell"]
        area = metrics["finish__design__instance__area__stdcell"] - metrics["finish__design__instance__area__class:tap_cell"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise FlowError(f"unreadable final metrics: {error!r}") from error
    if not isinstance(cells, int) or cells <= 0 or not isinstance(area, (int, float)) or area <= 0:
        raise FlowError(f"final metrics hold no design: {cells} cells, {area} um2")
    return cells, float(area)


def read(path):
    if not path.is_file():
        raise FlowError(f"missing flow output {path}")
    return path.read_text()


def run_flow(workdir, script=FLOW_SCRIPT):
    # Start from an empty run, as the flow's make tracks the sources but not its own settings
    shutil.rmtree(workdir / "orfs", ignore_errors=True)
    workdir.mkdir(parents=True, exist_ok=True)
    log_path = workdir / "flow.log"
    print(f"running {script} into {workdir}, log in {log_path}", flush=True)
    with open(log_path, "w") as log:
        result = subprocess.run(["sh", str(script), str(workdir / "orfs")], cwd=ROOT,
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log_path.read_text().splitlines()[-15:]
        raise FlowError(f"the flow exited {result.returncode}:\n" + "\n".join(tail))


def time_corner(corner, results, workdir):
    script = workdir / f"sta_{corner}.tcl"
    script.write_text(STA_SCRIPT.format(lib=CORNER_LIBS[corner], netlist=results / "6_final.v",
                                        design=DESIGN, spef=results / "6_final.spef", sdc=SDC))
    for path in (CORNER_LIBS[corner], results / "6_final.v", results / "6_final.spef"):
        read(path)
    print(f"timing the routed logic at {corner}", flush=True)
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], cwd=workdir,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    (workdir / f"sta_{corner}.log").write_text(output)
    if result.returncode != 0:
        raise FlowError(f"OpenSTA exited {result.returncode} at {corner}, see {workdir}/sta_{corner}.log")
    return parse_worst_slack(output)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workdir", help="run folder (default: $SIGNOFF_DIR or build/flow_bench)")
    args = parser.parse_args()
    workdir = pathlib.Path(args.workdir or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow_bench").resolve()

    # Run the flow below the loop benches' priority
    simrun.yield_cores()
    run_flow(workdir)
    orfs = workdir / "orfs"
    results = orfs / "results" / PLATFORM / DESIGN / "base"
    logs = orfs / "logs" / PLATFORM / DESIGN / "base"

    # Read its reports
    figures = {"route_violations": parse_route_violations(read(logs / "5_2_route.log"))}
    cells, area = parse_design_size(read(logs / "6_report.json"))

    # Time each corner alone
    for corner in CORNER_LIBS:
        setup, hold = time_corner(corner, results, workdir)
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold

    print(f"route_violations = {figures['route_violations']}")
    for corner in CORNER_LIBS:
        print(f"setup_slack_{corner}_ns = {figures[f'setup_slack_{corner}_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures[f'hold_slack_{corner}_ns']:.4f}")
    print(f"cells = {cells}")
    print(f"area_um2 = {area:.1f}")
    print(f"cpu_min = {simrun.cpu_minutes():.3g}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
