"""Corner crossings run"""

import argparse
import dataclasses
import json
import os
import pathlib
import re
import resource
import shutil
import signal
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "crossings"
DOC = ROOT / "doc" / "crossings.rst"
PROJECT = "signoff/slitx.toml"
PASSIVES = "bench/crossings.toml"

# A run past this is killed and recorded as a crash
RUN_TIMEOUT_S = 3600


@dataclasses.dataclass(frozen=True)
class Crossing:
    name: str
    title: str
    config: str
    corner: str
    at: tuple = ()
    reference: bool = False


CROSSINGS = [
    Crossing("slow_cold", "ss, 1.71 V, -40 C, res and cap high", PROJECT, "slow", (("temp", "-40"),)),
    Crossing("fast_hot_low", "ff, 1.71 V, 105 C, res and cap low", PROJECT, "fast", (("temp", "105"), ("vdd", "1.71"))),
    Crossing("ss_rclow", "ss, 1.71 V, 105 C, res and cap low", PASSIVES, "ss_rclow"),
    Crossing("ff_rchigh", "ff, 1.89 V, -40 C, res and cap high", PASSIVES, "ff_rchigh"),
    Crossing("tt", "tt, 1.8 V, 27 C, res and cap typical", PROJECT, "tt", reference=True),
]

# Block benches in run order, div last
BENCHES = ["lpf", "ldo", "bias", "cp", "pfd", "inj", "buf", "osc", "div"]

# The reference corner only feeds the Icp x R1 spread
REFERENCE_BENCHES = ["lpf", "cp"]

# The filter deck has no supply, so signoff refuses a vdd setting for it
NO_SUPPLY = {"lpf"}


@dataclasses.dataclass(frozen=True)
class Budget:
    figure: str
    low: float | None = None
    high: float | None = None
    source: str = ""
    above: bool = False

    def text(self):
        if self.above:
            return f"above {self.low:g}"
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}"
        if self.low is not None:
            return f"at least {self.low:g}"
        if self.high is not None:
            return f"at most {self.high:g}"
        return ""

    def holds(self, least, greatest):
        if self.above and least <= self.low:
            return False
        return (self.low is None or least >= self.low) and (self.high is None or greatest <= self.high)


# Cell budgets from the architecture's Blocks table and the cells' own pages
BLOCK_BUDGETS = {
    "pfd": [
        Budget("lead_threshold_ps", -10, 10, "slitx_pfd, arbiter threshold within 10 ps of zero skew"),
        Budget("reset_delay_ps", 150, None, "slitx_pfd, reset path delay, no dead zone"),
        Budget("ton_max_ps", None, 500, "slitx_pfd, on-time under 0.5 ns"),
        Budget("deadzone_gain", 0, None, "slitx_pfd, gain above zero near zero skew", above=True),
    ],
    "cp": [
        Budget("match_pct", None, 2, "slitx_cp, up and down currents within 2 %"),
        Budget("charge_offset_ps", -10, 10, "slitx_cp, charge offset under slitx_pfd drive within 10 ps"),
    ],
    "ldo": [
        Budget("ugb_mhz_0p2ma", 40, None, "slitx_ldo, unity-gain bandwidth at 0.2 mA"),
        Budget("ugb_mhz_3ma", 40, None, "slitx_ldo, unity-gain bandwidth at 3 mA"),
        Budget("pm_deg_0p2ma", 50, None, "slitx_ldo, phase margin at 0.2 mA"),
        Budget("pm_deg_3ma", 50, None, "slitx_ldo, phase margin at 3 mA"),
        Budget("psrr_db_1mhz_0p2ma", 30, None, "slitx_ldo, rejection at 1 MHz (slow corner budget)"),
        Budget("psrr_db_1mhz_3ma", 30, None, "slitx_ldo, rejection at 1 MHz (slow corner budget)"),
        Budget("dropout_mv", None, 400, "slitx_ldo, dropout at 1.3 V out (slow corner budget)"),
    ],
    "bias": [
        Budget("start_10us_ok", 1, None, "slitx_bias, starts from a 10 us supply ramp"),
        Budget("start_10ms_ok", 1, None, "slitx_bias, starts from a 10 ms supply ramp"),
        Budget("vmid_source_ua", 75, None, "slitx_bias, vmid buffer drive of about 75 uA"),
        Budget("vmid_sink_ua", 75, None, "slitx_bias, vmid buffer drive of about 75 uA"),
        Budget("vmid_charge_us", None, 1.4, "regulator-up step of the sequence (70 cycles of clk_sys)"),
    ],
    "inj": [
        Budget("lsb_ps", 20, 25, "slitx_inj, trim step 20 to 25 ps"),
        Budget("lsb_min_ps", 20, None, "slitx_inj, trim step 20 to 25 ps"),
        Budget("lsb_max_ps", None, 25, "slitx_inj, trim step 20 to 25 ps"),
        Budget("width_ps", 80, 150, "slitx_inj, pulse width 80 to 150 ps"),
    ],
    "div": [
        Budget("ok_1g8", 1, None, "slitx_div, N = 5 and 10 divide right at 1.8 GHz"),
        Budget("ok_0g3", 1, None, "slitx_div, N = 5 and 10 divide right at 0.3 GHz"),
        Budget("ok_2g0", 1, None, "slitx_div, every N divides right at 2.0 GHz, the fastest band at vmid"),
        Budget("reset_restart_ratio", 6.99, 7.01, "slitx_div, every period after release is N cycles (N = 7)"),
    ] + [Budget(f"n{n}_ratio", n - 0.01, n + 0.01, "slitx_div, ratio within 0.01 of N") for n in range(5, 11)]
      + [Budget(f"n{n}_ratio_{speed}", n - 0.01, n + 0.01, "slitx_div, ratio within 0.01 of N")
         for n in (5, 10) for speed in ("1g8", "0g3")]
      + [Budget(f"n{n}_ratio_2g0", n - 0.01, n + 0.01, "slitx_div, ratio within 0.01 of N") for n in range(5, 11)],
    "buf": [
        Budget("duty_pct", 46, 54, "specification's duty row, here nominal devices and no injection"),
        Budget("bypass_ok", 1, None, "slitx_buf, out follows ref in bypass"),
        Budget("en_ok", 1, None, "slitx_buf, out held low with en low"),
    ],
}

# Icp x R1 at N = 10 must hold within 15 % of the typical corner
SPREAD_LIMIT_PCT = 15


class CrossingError(RuntimeError):
    pass


def budgets_of(bench):
    return BLOCK_BUDGETS.get(bench, [])


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
WORD = re.compile(rf"(\w+)=(none|{NUMBER})(?:\.\.({NUMBER}))?")


def parse_summary(text, bench):
    """Figures of one bench from the summary line of signoff sim, as (least, greatest)."""
    lines = [line for line in text.splitlines() if line.startswith(f"{bench} ") and ": " in line]
    if len(lines) != 1:
        raise CrossingError(f"expected one summary line for {bench}, found {len(lines)}")
    body = lines[0].split(": ", 1)[1].strip()
    figures = {}
    for word in body.split(", "):
        match = WORD.fullmatch(word.strip())
        if not match:
            raise CrossingError(f"the run failed or printed no figures: {body}")
        name, least, greatest = match.groups()
        if least == "none":
            raise CrossingError(f"{name} was printed without a number")
        if name in figures:
            raise CrossingError(f"{name} appears twice in the summary")
        figures[name] = (float(least), float(greatest if greatest else least))
    return figures


def judge(figures, budgets):
    """Misses of the budgets; a budgeted figure that was not printed is a miss too."""
    misses = []
    for budget in budgets:
        if budget.figure not in figures:
            misses.append(f"{budget.figure} not printed")
            continue
        least, greatest = figures[budget.figure]
        if not budget.holds(least, greatest):
            misses.append(f"{budget.figure} = {show(least, greatest)}, budget {budget.text()}")
    return misses


def show(least, greatest):
    return f"{least:.5g}" if least == greatest else f"{least:.5g} to {greatest:.5g}"


def command_of(crossing, bench):
    command = ["signoff", "sim", crossing.config, bench, "--corner", crossing.corner, "-j", "1",
               "--out", f"build/crossings/runs/{crossing.name}-{bench}"]
    for name, value in crossing.at:
        if name == "vdd" and bench in NO_SUPPLY:
            continue
        command += ["--at", f"{name}={value}"]
    return command


def children_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_one(crossing, bench):
    """One bench at one crossing; a crash is recorded, never raised."""
    command = command_of(crossing, bench)
    log = BUILD / "logs" / f"{crossing.name}-{bench}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, SLITX_WORKERS="1")
    before = children_cpu_s()
    record = {"crossing": crossing.name, "bench": bench, "command": " ".join(command), "log": str(log.relative_to(ROOT))}

    # Run in its own process group so that a time-out can end signoff and its ngspice runs
    with open(log, "w") as stream:
        try:
            process = subprocess.Popen(command, cwd=ROOT, env=env, stdout=stream, stderr=subprocess.STDOUT,
                                       start_new_session=True)
        except OSError as error:
            record.update(status="crash", reason=f"cannot start signoff: {error}", cpu_min=0.0, returncode=None,
                          figures={}, rows=[], misses=[])
            return record
        try:
            returncode = process.wait(timeout=RUN_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            returncode = None
    record["cpu_min"] = round((children_cpu_s() - before) / 60, 2)
    record["returncode"] = returncode
    text = log.read_text(errors="replace")

    # Read the figures; signoff exits 1 for a missed row as well as for a failed run
    try:
        if returncode is None:
            raise CrossingError(f"timed out after {RUN_TIMEOUT_S} s")
        if returncode not in (0, 1):
            last = text.strip().splitlines()[-1:] or ["no output"]
            raise CrossingError(f"signoff exited {returncode}: {last[0]}")
        figures = parse_summary(text, bench)
        rows = re.findall(r"^row (\w+), ([^:]+):", text, re.MULTILINE)
        if returncode == 1 and all(status.startswith("met") for _, status in rows):
            raise CrossingError("signoff exited 1 with no missed row")
        if "Not a sign-off. Schematic of" not in text:
            raise CrossingError("signoff did not report a schematic run")
        record.update(status="ok", figures={name: list(pair) for name, pair in figures.items()},
                      rows=[list(row) for row in rows])
        # Take the rows' verdicts from signoff itself; the budgets are the cells' own
        record["misses"] = judge(figures, budgets_of(bench)) + [f"row {name}: {status}" for name, status in rows
                                                                  if not status.startswith("met")]
    except CrossingError as error:
        record.update(status="crash", reason=str(error), figures={}, rows=[], misses=[])
    return record


def result_path(crossing, bench):
    return BUILD / "results" / f"{crossing}-{bench}.json"


def load_results():
    results = {}
    for crossing in CROSSINGS:
        for bench in BENCHES:
            path = result_path(crossing.name, bench)
            if path.is_file():
                results[(crossing.name, bench)] = json.loads(path.read_text())
    return results


def planned(crossing):
    return REFERENCE_BENCHES if crossing.reference else BENCHES


def spread(results):
    """Icp x R1 at N = 10 by crossing, in mV, and its departure from tt in %."""
    def product(crossing):
        cp, lpf = results.get((crossing, "cp")), results.get((crossing, "lpf"))
        if not cp or not lpf or cp["status"] != "ok" or lpf["status"] != "ok":
            return None
        try:
            return cp["figures"]["iup_ua"][0] * lpf["figures"]["r1_n10_kohm"][0]
        except KeyError:
            return None

    typical = product("tt")
    table = {}
    for crossing in CROSSINGS:
        value = product(crossing.name)
        share = None if value is None or typical is None else (value / typical - 1) * 100
        table[crossing.name] = (value, share)
    return table


def cell(result, budgets, figure):
    if result is None:
        return "not run"
    if result["status"] != "ok":
        return "left out" if result["status"] == "skipped" else "crash"
    if figure not in result["figures"]:
        return "not printed"
    least, greatest = result["figures"][figure]
    text = show(least, greatest)
    budget = next((one for one in budgets if one.figure == figure), None)
    if budget and not budget.holds(least, greatest):
        text += " **miss**"
    return text


def list_table(title, header, rows, widths=None):
    lines = [f".. list-table:: {title}", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(map(str, widths))}")
    lines.append("")
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}".rstrip())
        lines += [f"     - {value}".rstrip() for value in row[1:]]
    return lines + [""]


def write_doc(results):
    """doc/crossings.rst from every recorded run."""
    crossings = [crossing for crossing in CROSSINGS if not crossing.reference]
    names = [crossing.name for crossing in crossings]
    lines = [
        "Corner crossings",
        "================",
        "",
        "This page is generated by bench/crossings.py from the runs recorded under build/crossings.",
        "Do not edit it by hand.",
        "",
        "In the slow and fast corners that CI runs, process, supply, temperature and the passives all",
        "move the same way. The crossings below move them apart, within the supply range (1.8 V within",
        "5 %) and the temperature range (-40 to 105 C), and each block's shortest bench is run once at",
        "each of them, outside CI. Every figure comes from the schematic netlists of the cells, with",
        "their wire loads, and nominal devices.",
        "",
    ]
    lines += list_table("Crossings", ["Crossing", "Process, supply, temperature, passives", "How it is run"], [
        [crossing.name, crossing.title,
         f"``--corner {crossing.corner}``" + "".join(f" ``--at {name}={value}``" for name, value in crossing.at)
         + f" on {crossing.config}"]
        for crossing in crossings])
    lines += [
        "signoff sets the resistor and capacitor corners only through a corner of its own, so the two",
        "crossings of passives against transistors are corners of bench/crossings.toml. That file holds the",
        "same cells and benches as the project's configuration and no rows. The filter bench has no supply,",
        "and at fast_hot_low it runs at 105 C without the supply setting.",
        "",
        "You run the whole set with ``make crossings``, one simulation at a time. The options ``--bench``",
        "and ``--crossing`` of the script run a part of it and keep the other recorded runs, and ``--skip``",
        "records a part as left out with its reason. Each run's log is kept in build/crossings/logs, and its",
        "signoff command is listed under Runs below. A figure outside its budget is marked **miss**. A run",
        "that crashed or timed out is marked crash, and the script then exits non-zero.",
        "",
        "Results",
        "-------",
        "",
    ]

    # One table per bench
    for bench in BENCHES:
        budgets = budgets_of(bench)
        figures = []
        for name in names:
            result = results.get((name, bench))
            if result and result["status"] == "ok":
                figures += [figure for figure in result["figures"] if figure not in figures]
        for budget in budgets:
            if budget.figure not in figures:
                figures.append(budget.figure)
        rows = []
        for figure in figures or ["(no figures)"]:
            budget = next((one for one in budgets if one.figure == figure), None)
            rows.append([f"``{figure}``", budget.text() if budget else ""]
                        + [cell(results.get((name, bench)), budgets, figure) for name in names])
        lines += [bench, "~" * len(bench), ""]
        lines += list_table(f"{bench} bench", ["Figure", "Budget"] + names, rows)

    # Icp x R1 spread
    table = spread(results)
    typical = table["tt"][0]
    lines += [
        "Icp x R1",
        "~~~~~~~~",
        "",
        "The pump current and R1 must move against each other so that Icp x R1 holds within",
        f"{SPREAD_LIMIT_PCT} % of its typical value. The product below is iup_ua of the cp bench (icp = 10)",
        "times r1_n10_kohm of the lpf bench at the same crossing, against the same two benches at tt"
        + (f" ({typical:.2f} mV)." if typical is not None else " (not run)."),
        "",
    ]
    rows = [["Icp x R1, N = 10 (mV)", ""], ["Change from tt (%)", f"-{SPREAD_LIMIT_PCT} to {SPREAD_LIMIT_PCT}"]]
    for name in names:
        value, share = table[name]
        rows[0].append("not run" if value is None else f"{value:.2f}")
        if share is None:
            rows[1].append("not run")
        else:
            rows[1].append(f"{share:+.1f}" + (" **miss**" if abs(share) > SPREAD_LIMIT_PCT else ""))
    lines += list_table("Icp x R1", ["Figure", "Budget"] + names, rows)

    # Misses and crashes
    lines += ["Misses and runs left out", "------------------------", ""]
    problems = []
    for crossing in CROSSINGS:
        for bench in planned(crossing):
            result = results.get((crossing.name, bench))
            if result is None:
                problems.append(f"- {bench} at {crossing.name}: not run.")
            elif result["status"] == "skipped":
                problems.append(f"- {bench} at {crossing.name}: left out, {result['reason']}.")
            elif result["status"] != "ok":
                problems.append(f"- {bench} at {crossing.name}: crash, ``{result['reason']}``")
            else:
                figures = {name: tuple(pair) for name, pair in result["figures"].items()}
                problems += [f"- {bench} at {crossing.name}: {miss}." for miss in judge(figures, budgets_of(bench))]
    for name in names:
        share = table[name][1]
        if share is not None and abs(share) > SPREAD_LIMIT_PCT:
            problems.append(f"- Icp x R1 at {name}: {share:+.1f} % from tt.")
    lines += problems or ["No figure missed its budget and every run finished."]
    lines += ["", "The causes that could be read from the runs are in the failure notes whose names begin with",
              "crossing.", ""]

    # Budgets and where they come from
    lines += ["Budgets", "-------", "",
              "The rows of the specification are judged by signoff itself, and its verdict is shown. The",
              "other budgets are the first-cut budgets of the cells, from the Blocks table of the Slitx",
              "architecture and the cells' own pages. A budget that a cell sets for the slow corner is held at",
              "every crossing.", ""]
    rows = [[bench, f"``{budget.figure}``", budget.text(), budget.source]
            for bench in BENCHES for budget in budgets_of(bench)]
    rows.append(["cp, lpf", "Icp x R1, N = 10", f"within {SPREAD_LIMIT_PCT} % of tt", "slitx_bias, Icp x R1 holds over corners"])
    lines += list_table("Budgets", ["Bench", "Figure", "Budget", "Source"], rows)

    # Runs and their cost
    lines += ["Runs", "----", ""]
    rows = []
    total = 0.0
    for crossing in CROSSINGS:
        for bench in planned(crossing):
            result = results.get((crossing.name, bench))
            if result is None:
                rows.append([crossing.name, bench, "not run", "", ""])
                continue
            total += result["cpu_min"]
            status = {"ok": "finished", "skipped": "left out"}.get(result["status"], "crash")
            rows.append([crossing.name, bench, status, f"{result['cpu_min']:.1f}", f"``{result['command']}``"])
    lines += list_table("Runs", ["Crossing", "Bench", "Result", "CPU (min)", "Command"], rows)
    lines += [f"The runs took {total:.0f} CPU minutes in all.", ""]
    DOC.write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description="Run the block benches at the corner crossings")
    parser.add_argument("--bench", help="only these benches, with commas between them")
    parser.add_argument("--crossing", help="only these crossings, with commas between them")
    parser.add_argument("--report", action="store_true", help="write the page from the recorded runs and run nothing")
    parser.add_argument("--skip", metavar="REASON", help="record the chosen runs as left out, for this reason, and run nothing")
    args = parser.parse_args()

    benches = args.bench.split(",") if args.bench else BENCHES
    chosen = args.crossing.split(",") if args.crossing else [crossing.name for crossing in CROSSINGS]
    if unknown := [name for name in benches if name not in BENCHES] + [
            name for name in chosen if name not in {crossing.name for crossing in CROSSINGS}]:
        raise CrossingError(f"unknown bench or crossing: {', '.join(unknown)}")

    # A whole run starts from empty results, a partial one adds to them
    if not args.report and not args.skip and not args.bench and not args.crossing:
        shutil.rmtree(BUILD / "results", ignore_errors=True)
    (BUILD / "results").mkdir(parents=True, exist_ok=True)

    crashes = 0
    cpu = 0.0
    jobs = [(crossing, bench) for bench in BENCHES for crossing in CROSSINGS
            if crossing.name in chosen and bench in benches and bench in planned(crossing)]

    # Record runs left out, with their reason
    if args.skip:
        for crossing, bench in jobs:
            record = {"crossing": crossing.name, "bench": bench, "status": "skipped", "reason": args.skip,
                      "command": " ".join(command_of(crossing, bench)), "cpu_min": 0.0,
                      "figures": {}, "rows": [], "misses": []}
            result_path(crossing.name, bench).write_text(json.dumps(record, indent=1) + "\n")
            print(f"crossings: {bench} at {crossing.name} left out: {args.skip}", flush=True)
    elif not args.report:
        for index, (crossing, bench) in enumerate(jobs, 1):
            print(f"crossings: {index} of {len(jobs)}, {bench} at {crossing.name}", flush=True)
            record = run_one(crossing, bench)
            result_path(crossing.name, bench).write_text(json.dumps(record, indent=1) + "\n")
            cpu += record["cpu_min"]
            if record["status"] != "ok":
                crashes += 1
                print(f"crossings: {bench} at {crossing.name} crashed: {record['reason']}", flush=True)
            for miss in record["misses"]:
                print(f"crossings: {bench} at {crossing.name} misses {miss}", flush=True)
            print(f"crossings: {bench} at {crossing.name} took {record['cpu_min']:.1f} CPU min", flush=True)

    results = load_results()
    write_doc(results)
    crashes_recorded = sum(result["status"] == "crash" for result in results.values())
    print(f"crossings: wrote {DOC.relative_to(ROOT)} from {len(results)} runs, {crashes_recorded} crashed", flush=True)
    print(f"cpu_min = {cpu:.2f}")
    return 1 if crashes or crashes_recorded else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(1)
