"""Icarus reset test of slitx_ctrl"""

import argparse
import os
import pathlib
import re
import subprocess
import sys

import simrun

ROOT = pathlib.Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "bench" / "reset_tb.sv"
SOURCES = sorted((ROOT / "rtl").glob("*.sv"))

# Lines that the testbench must print, each with one count
EXPECTED = ("checked_outputs", "unknown_outputs")


class ResetTestError(RuntimeError):
    pass


def run(command, cwd):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    if result.returncode != 0:
        raise ResetTestError(f"{command[0]} failed:\n{result.stdout}{result.stderr}")
    return result.stdout


def parse(output):
    """Return the counts that the testbench printed; raise unless each is there exactly once."""
    figures = {}
    for name in EXPECTED:
        found = re.findall(rf"^{name} = (\d+)\s*$", output, re.MULTILINE)
        if len(found) != 1:
            raise ResetTestError(f"the testbench printed {len(found)} lines of {name}, expected one")
        figures[name] = int(found[0])
    if figures["checked_outputs"] == 0:
        raise ResetTestError("the testbench checked no output")
    return figures


def reset_test(testbench, sources, workdir):
    files = [pathlib.Path(testbench), *map(pathlib.Path, sources)]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise ResetTestError(f"missing source: {', '.join(missing)}")
    workdir.mkdir(parents=True, exist_ok=True)

    # Compile and run
    print(f"compiling {len(files)} files with iverilog -g2012", flush=True)
    run(["iverilog", "-g2012", "-o", "reset.vvp", *map(str, (path.resolve() for path in files))], workdir)
    print("running vvp", flush=True)
    output = run(["vvp", "-n", "reset.vvp"], workdir)
    (workdir / "reset.log").write_text(output)
    for line in output.splitlines():
        if line.startswith("unknown output "):
            print(line, flush=True)
    return parse(output)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--testbench", default=str(TESTBENCH))
    parser.add_argument("--source", action="append", help="design file (default: every rtl/*.sv)")
    parser.add_argument("--workdir", help="run folder (default: $SIGNOFF_DIR or build/reset)")
    args = parser.parse_args()

    sources = args.source if args.source else [str(path) for path in SOURCES]
    if not sources:
        raise ResetTestError("no design source under rtl/")
    workdir = pathlib.Path(args.workdir or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "reset")

    figures = reset_test(args.testbench, sources, workdir)
    print(f"checked_outputs = {figures['checked_outputs']}")
    print(f"unknown_outputs = {figures['unknown_outputs']}")
    print(f"cpu_min = {simrun.cpu_minutes():.3g}")


if __name__ == "__main__":
    try:
        main()
    except (ResetTestError, OSError) as error:
        print(f"reset test failed: {error}", file=sys.stderr)
        sys.exit(1)
