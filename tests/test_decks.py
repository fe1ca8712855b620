"""Deck bench arithmetic on stand-ins"""

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import simrun  # noqa: E402

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s+\w+=.*)?\s*$")

class Run:
    def __init__(self, returncode, log):
        self.returncode = returncode
        self.log = log
        self.figures = {}
        self.repeated = []
        for line in log.splitlines():
            found = FIGURE.match(line)
            if found:
                if found.group(1) in self.figures:
                    self.repeated.append(found.group(1))
                self.figures[found.group(1)] = float(found.group(2))
        self.errors = [line for line in log.splitlines() if any(key in line.lower() for key in simrun.FATAL)]

    @property
    def clean(self):
        return self.returncode == 0 and not self.errors

    def __getitem__(self, name):
        assert name in self.figures, f"{name} not printed; log ends:\n{self.log[-1500:]}"
        return self.figures[name]


def control(bench):
    path = ROOT / "bench" / f"{bench}.sp"
    assert path.is_file(), f"{path} is missing"
    text = path.read_text()
    start = re.search(r"^\s*\.control\b", text, re.M | re.I)
    stop = re.search(r"^\s*\.endc\b", text, re.M | re.I)
    assert start and stop and start.start() < stop.start(), f"{path} has no .control block"
    return text[start.start():stop.end()]


def run_deck(bench, standin, folder, timeout=120):
    """Run the bench's own control block on a stand-in circuit."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = "\n".join([f"Stand-in circuit for the {bench} bench", ".param vdd=1.8", standin.strip(),
                      control(bench), ".end", ""])
    (folder / f"{bench}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{bench}.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=timeout)
    run = Run(result.returncode, result.stdout + result.stderr)
    (folder / f"{bench}.log").write_text(run.log)
    print(f"{bench}: exit {run.returncode}, {len(run.figures)} figures, {len(run.errors)} error lines")
    return run


def check_clean(run, names):
    assert run.clean, "run failed: " + "; ".join(run.errors[:3] or [f"exit {run.returncode}"])
    missing = set(names) - set(run.figures)
    assert not missing, f"not printed: {sorted(missing)}"


def check_only(run, names):
    check_clean(run, names)
    assert not run.repeated, f"printed twice: {sorted(set(run.repeated))}"
    extra = set(run.figures) - set(names)
    assert not extra, f"printed as figures too: {sorted(extra)}"


def check_failed(run, name, low=0.0, high=math.inf):
    """A dead or garbled input must void the run or leave the figure unprinted or out of its range."""
    value = run.figures.get(name)
    print(f"  {name} = {value}, clean = {run.clean}")
    assert not run.clean or value is None or not low <= value <= high


# Check the filter fit

LPF = """
vn3 n3 0 0
vn2 n2 0 0
vn1 n1 0 0
vn0 n0 0 0
vprobe vctrl 0 dc 0.95 ac 1
c1 vctrl top {c1}
bleg top 0 i = v(top) * (8 * v(n3) + 4 * v(n2) + 2 * v(n1) + v(n0)) / 1.8 / {runit}
rleak top 0 1e12
c2 vctrl 0 {c2}
vloaded vctrll 0 dc 0.95 ac 1
c1l vctrll topl {c1}
blegl topl 0 i = v(topl) * (8 * v(n3) + 4 * v(n2) + 2 * v(n1) + v(n0)) / 1.8 / {runit}
rleakl topl 0 1e12
c2l vctrll 0 {c2}
cload vctrll 0 {cload}
rload vctrll 0 {rload}
"""


LPF_FIGURES = [f"r1_n{n}_kohm" for n in range(5, 11)] + ["c1_pf", "c2_pf", "c2_loaded_pf"]


def lpf_standin(runit, c1, c2, cload=0.34e-12, rload=1e12):
    """Filter on vprobe, and a copy on vloaded with a load of cload in parallel with rload."""
    return f".param runit={runit} c1={c1} c2={c2} cload={cload} rload={rload}\n" + LPF


@pytest.mark.parametrize("runit, c1, c2, cload", [(57.5e3, 100e-12, 100e-12 / 150, 0.34e-12),
                                                  (40e3, 60e-12, 2e-12, 1e-12)])
def test_lpf_fit(tmp_path, runit, c1, c2, cload):
    print(f"lpf: R1 = {runit / 1e3:g} kOhm / N, C1 = {c1 * 1e12:g} pF, C2 = {c2 * 1e12:g} pF, "
          f"load {cload * 1e12:g} pF")
    run = run_deck("lpf", lpf_standin(runit, c1, c2, cload), tmp_path)
    check_clean(run, LPF_FIGURES)
    for n in range(5, 11):
        assert run[f"r1_n{n}_kohm"] == pytest.approx(runit / n / 1e3, rel=1e-3)
    assert run["c1_pf"] == pytest.approx(c1 * 1e12, rel=1e-3)
    assert run["c2_pf"] == pytest.approx(c2 * 1e12, rel=1e-3)
    assert run["c2_loaded_pf"] == pytest.approx((c2 + cload) * 1e12, rel=1e-3)


def test_lpf_load_conductance_leaves_the_fit_alone(tmp_path):
    # 1 uS on the loaded copy moves 1/Re(Y) by tens of ohms at 1 MHz, which the fit on the loaded
    # node would take for R1 and C1
    print("lpf: a load of 0.34 pF and 1 MOhm on the loaded copy only")
    run = run_deck("lpf", lpf_standin(57.5e3, 100e-12, 100e-12 / 150, 0.34e-12, 1e6), tmp_path)
    check_clean(run, LPF_FIGURES)
    assert run["r1_n10_kohm"] == pytest.approx(5.75, rel=1e-3)
    assert run["c1_pf"] == pytest.approx(100.0, rel=1e-3)
    assert run["c2_loaded_pf"] == pytest.approx(100 / 150 + 0.34, rel=1e-3)


def test_lpf_without_c1_fails(tmp_path):
    print("lpf: C1 shorted, so the admittance has no zero to fit")
    run = run_deck("lpf", lpf_standin(57.5e3, 100e-12, 1e-12).replace("c1 vctrl top {c1}", "r0 vctrl top 1m"),
                   tmp_path)
    check_failed(run, "c1_pf", 1, 1000)


# Check the pump currents

CP = """
.csparam vlogic = {vdd}
vdd vdd 0 {vdd}
ven en 0 dc {vdd} pwl(0 {vdd} 66.5n {vdd} 66.6n 0 146.5n 0 146.6n {vdd})
vdnx dnx 0 dc 0 pwl(0 0 106.5n 0 106.6n {vdd} 126.5n {vdd} 126.6n 0)
vupin upin 0 dc 0 pulse(0 {vdd} 2n 100p 100p 0.4n 10n)
vupbin upbin 0 dc {vdd} pulse({vdd} 0 2n 100p 100p 0.4n 10n)
vdnin dnin 0 dc 0 pulse(0 {vdd} 2n 100p 100p 0.4n 10n)
vdnbin dnbin 0 dc {vdd} pulse({vdd} 0 2n 100p 100p 0.4n 10n)
vmeter vctrl 0 0.95
vmeterb c1b 0 0
bmove vctrl c1b i = {move} * v(dnx) / {vdd}
iedges 0 vctrl pwl(0 0 66.6n 0 67.1n {enf} 67.6n 0 106.6n 0 107.1n {dxr} 107.6n 0
+ 126.6n 0 127.1n {dxf} 127.6n 0 146.6n 0 147.1n {enr} 147.6n 0)
bpump 0 vctrl i = v(en) / {vdd} * (v(upin) / {vdd} * {iup} * (1 + {kup} * (v(vctrl) - 0.95))
+ - v(dnin) / {vdd} * {idn} * (1 + {kdn} * (v(vctrl) - 0.95))) + {leak} * (1 - v(en) / {vdd})
vuppin upp 0 pulse(0 {vdd} 2n 100p 100p {wup} 10n)
vdnpin dnp 0 pulse(0 {vdd} 2n 100p 100p {wdn} 10n)
vmeterp pctrl 0 0.95
bpumpp 0 pctrl i = v(upp) / {vdd} * {iup} - v(dnp) / {vdd} * {idn}
"""


PUMP_FIGURES = ["iup_ua", "idn_ua"]

CP_FIGURES = ["iup_ua", "idn_ua", "match_pct", "offset_ps", "en_off_na", "charge_offset_ps", "dnx_charge_fc",
              "en_fall_fc", "en_rise_fc", "dnx_rise_fc", "dnx_fall_fc", "hold_na"]


def cp_standin(iup, idn, kup, kdn, leak, wup=0.4e-9, wdn=0.4e-9, move=1.5e-6, edges=(0.4e-6, 0.8e-6, -0.6e-6, 0.2e-6)):
    """Behavioural pump; move is the dnx current across C1, edges the peaks of 1 ns triangles of current
    into vctrl after the en fall, dnx rise, dnx fall and en rise."""
    enf, dxr, dxf, enr = edges
    return (f".param iup={iup} idn={idn} kup={kup} kdn={kdn} leak={leak} wup={wup} wdn={wdn} move={move}\n"
            f".param enf={enf} dxr={dxr} dxf={dxf} enr={enr}\n" + CP)


@pytest.mark.parametrize("iup, idn, kup, kdn", [
    (16e-6, 15e-6, -0.2, 0.1),
    (15e-6, 16e-6, 0.1, -0.2),
    (15e-6, 15.5e-6, -0.3, 0.3),
])
def test_cp_currents_and_match(tmp_path, iup, idn, kup, kdn):
    print(f"cp: up {iup * 1e6:g} uA and down {idn * 1e6:g} uA, slopes {kup:g} and {kdn:g} per volt")
    run = run_deck("cp", cp_standin(iup, idn, kup, kdn, 3e-9), tmp_path)
    check_clean(run, CP_FIGURES)
    vctrl = np.linspace(0.775, 1.125, 71)
    up = iup * (1 + kup * (vctrl - 0.95))
    down = idn * (1 + kdn * (vctrl - 0.95))
    worst = np.max(np.abs(up - down) / ((up + down) / 2)) * 100
    print(f"  worst match {worst:.3f} % at {vctrl[np.argmax(np.abs(up - down) / (up + down))]:.3f} V")
    assert run["iup_ua"] == pytest.approx(iup * 1e6, rel=1e-4)
    assert run["idn_ua"] == pytest.approx(idn * 1e6, rel=1e-4)
    assert run["match_pct"] == pytest.approx(worst, rel=1e-3)
    assert run["offset_ps"] == pytest.approx(500 * worst / 100, rel=1e-3)
    assert run["en_off_na"] == pytest.approx(3.0, rel=1e-3)
    assert run["charge_offset_ps"] == pytest.approx(500 * (iup - idn) / ((iup + idn) / 2), rel=0.01)


@pytest.mark.parametrize("wup, wdn", [(0.42e-9, 0.40e-9), (0.40e-9, 0.42e-9)])
def test_cp_charge_offset_from_widths(tmp_path, wup, wdn):
    print(f"cp: PFD pulses of {wup * 1e12:g} ps up and {wdn * 1e12:g} ps down on equal currents")
    run = run_deck("cp", cp_standin(15e-6, 15e-6, 0, 0, 3e-9, wup, wdn), tmp_path)
    check_clean(run, CP_FIGURES)
    assert run["charge_offset_ps"] == pytest.approx((wup - wdn) * 1e12, rel=0.01)


@pytest.mark.parametrize("move, edges, leak", [
    (1.5e-6, (0.4e-6, 0.8e-6, -0.6e-6, 0.2e-6), 3e-9),
    (0.75e-6, (-0.6e-6, 0.2e-6, 0.4e-6, 0.8e-6), -1e-9),
])
def test_cp_held_pump_figures(tmp_path, move, edges, leak):
    print(f"cp: dnx moves {move * 1e6:g} uA for 20 ns, edge peaks {edges} A, {leak * 1e9:g} nA while held")
    run = run_deck("cp", cp_standin(15e-6, 15e-6, 0, 0, leak, move=move, edges=edges), tmp_path)
    check_clean(run, CP_FIGURES)
    assert run["dnx_charge_fc"] == pytest.approx(move * 20e-9 * 1e15, rel=1e-3)
    for name, peak in zip(("en_fall_fc", "dnx_rise_fc", "dnx_fall_fc", "en_rise_fc"), edges):
        print(f"  {name} = {run[name]:.4f}, expected {peak * 0.5e-9 * 1e15:.4f}")
        assert run[name] == pytest.approx(peak * 0.5e-9 * 1e15, abs=0.005)
    assert run["hold_na"] == pytest.approx(leak * 1e9, rel=0.01)


def test_cp_reversed_dnx_fails(tmp_path):
    print("cp: a dnx path that moves its charge the wrong way across C1")
    run = run_deck("cp", cp_standin(15e-6, 15e-6, 0, 0, 3e-9, move=-1.5e-6), tmp_path)
    check_failed(run, "dnx_charge_fc", 0, 100)


def test_cp_without_plate_meter_fails(tmp_path):
    print("cp: no meter on C1's lower plate")
    standin = cp_standin(15e-6, 15e-6, 0, 0, 3e-9).replace("vmeterb c1b 0 0", "rplate c1b 0 1")
    run = run_deck("cp", standin, tmp_path)
    check_failed(run, "dnx_charge_fc", 0, 100)


def test_cp_dead_pump_fails(tmp_path):
    print("cp: a pump that gives no current")
    run = run_deck("cp", cp_standin(0, 0, 0, 0, 0), tmp_path)
    check_failed(run, "match_pct", 0, 100)


@pytest.mark.parametrize("iup, idn", [(16e-6, 15e-6), (15e-6, 16e-6)])
def test_pump_currents(tmp_path, iup, idn):
    print(f"pump: up {iup * 1e6:g} uA and down {idn * 1e6:g} uA")
    run = run_deck("pump", cp_standin(iup, idn, -0.2, 0.1, 3e-9), tmp_path)
    check_only(run, PUMP_FIGURES)
    assert run["iup_ua"] == pytest.approx(iup * 1e6, rel=1e-4)
    assert run["idn_ua"] == pytest.approx(idn * 1e6, rel=1e-4)


def test_pump_dead_reads_zero(tmp_path):
    print("pump: a pump that gives no current reads zero, under the row's 10 uA")
    run = run_deck("pump", cp_standin(0, 0, 0, 0, 0), tmp_path)
    check_clean(run, PUMP_FIGURES)
    assert abs(run["iup_ua"]) < 1e-6 and abs(run["idn_ua"]) < 1e-6


def test_pump_without_meter_fails(tmp_path):
    print("pump: no meter on vctrl")
    standin = cp_standin(15e-6, 15e-6, 0, 0, 3e-9).replace("vmeter vctrl 0 0.95", "rload vctrl 0 1k")
    run = run_deck("pump", standin, tmp_path)
    assert not run.clean


# Check the injector delays

def inj_standin(delays, width, refd_delay, residual, skip=(), runts=(), refd_missed=0):
    """Pulse edges at each reference edge plus the delay of the code set for it; refd starts
    refd_missed reference periods late."""
    points = [(0.0, 0.0)]
    for edge in range(1, 19):
        if edge in skip:
            continue
        code = min(7, max(0, (edge - 3) // 2))
        cross = 1.05e-9 + 10e-9 * (edge - 1) + delays[code] * 1e-12
        points += [(cross - 25e-12, 0.0), (cross + 25e-12, 1.8),
                   (cross + width * 1e-12 - 25e-12, 1.8), (cross + width * 1e-12 + 25e-12, 0.0)]
    for start in runts:
        points += [(start, 0.0), (start + 50e-12, 1.8), (start + 100e-12, 0.0)]
    points += [(178e-9, 0.0), (180e-9, residual), (195e-9, residual)]
    points.sort()
    pwl = " ".join(f"{time:.6e} {value:g}" for time, value in points)
    return f"""
vdd vdd 0 {{vdd}}
vref ref 0 pulse(0 {{vdd}} 1n 100p 100p 4.9n 10n)
vrefd refd 0 pulse(0 {{vdd}} {1e-9 + refd_missed * 10e-9 + refd_delay * 1e-12:.6e} 100p 100p 4.9n 10n)
vpulse pulse 0 pwl({pwl})
"""


INJ = ["lsb_ps", "lsb_min_ps", "lsb_max_ps", "width_ps", "delay_code0_ps", "refd_delay_ps",
       "en_low_pulse_mv", "en_low_refd_delay_ps"]


@pytest.mark.parametrize("steps", [[22, 21, 22, 23, 20, 22, 24], [24, 22, 20, 23, 22, 21, 22]])
def test_inj_trim_steps(tmp_path, steps):
    delays = np.concatenate([[43.0], 43.0 + np.cumsum(steps)])
    print(f"inj: delays {delays.tolist()} ps, 117 ps wide, refd 612 ps late")
    run = run_deck("inj", inj_standin(delays, 117, 612, 0.012), tmp_path)
    check_clean(run, INJ)
    assert run["lsb_ps"] == pytest.approx(sum(steps) / 7, abs=0.05)
    assert run["lsb_min_ps"] == pytest.approx(min(steps), abs=0.05)
    assert run["lsb_max_ps"] == pytest.approx(max(steps), abs=0.05)
    assert run["width_ps"] == pytest.approx(117, abs=0.1)
    assert run["delay_code0_ps"] == pytest.approx(43, abs=0.1)
    assert run["refd_delay_ps"] == pytest.approx(612, abs=0.1)
    assert run["en_low_pulse_mv"] == pytest.approx(12, abs=0.1)
    assert run["en_low_refd_delay_ps"] == pytest.approx(612, abs=0.1)


@pytest.mark.parametrize("missed", [1, 2])
def test_inj_refd_pairs_with_its_own_edge(tmp_path, missed):
    print(f"inj: refd misses the first {missed} reference edges and still reads 612 ps")
    delays = 43.0 + 22.0 * np.arange(8)
    run = run_deck("inj", inj_standin(delays, 117, 612, 0.012, refd_missed=missed), tmp_path)
    check_clean(run, INJ)
    assert run["refd_delay_ps"] == pytest.approx(612, abs=0.1)
    assert run["en_low_refd_delay_ps"] == pytest.approx(612, abs=0.1)


def test_inj_missing_refd_fails(tmp_path):
    print("inj: refd never rises")
    delays = 43.0 + 22.0 * np.arange(8)
    run = run_deck("inj", inj_standin(delays, 117, 612, 0.012, refd_missed=30), tmp_path)
    assert not run.clean


def test_inj_missing_pulse_fails(tmp_path):
    print("inj: no pulse on the edge that measures code 5")
    delays = 43.0 + 22.0 * np.arange(8)
    run = run_deck("inj", inj_standin(delays, 117, 612, 0.012, skip=(14,)), tmp_path)
    check_failed(run, "lsb_min_ps", 1, 100)


def test_inj_extra_pulse_fails(tmp_path):
    print("inj: a runt pulse just before the reference edge that measures code 3")
    delays = 43.0 + 22.0 * np.arange(8)
    run = run_deck("inj", inj_standin(delays, 117, 612, 0.012, runts=(85e-9,)), tmp_path)
    check_failed(run, "lsb_min_ps", 1, 100)


# Check the phase detector timing

def pfd_standin(threshold, gain, up_rise, dn_rise, up_fall, dn_fall, complements, flop_gap, stuck=False):
    """Edges in ps after each refd edge, div edge at the swept skew, reset 170 ps after the later flop."""
    up_bar_fall, up_bar_rise, dn_bar_fall, dn_bar_rise = complements
    lead = "0" if stuck else f"{{vdd * (skew > {threshold})}}"
    return f"""
.param skew=0
.param t0=1.05n
.param reset_at={{t0 + max(50p, 50p + ({flop_gap} + skew) * 1p) + 170p}}
.param up_on={{t0 + {up_rise}p}} up_off={{reset_at + {up_fall}p}}
.param dn_on={{t0 + {dn_rise}p + {gain} * skew * 1p}} dn_off={{reset_at + {dn_fall}p}}
vdd vdd 0 {{vdd}}
vref refd 0 pulse(0 {{vdd}} {{t0 - 10p}} 20p 20p 4.98n 10n)
vdiv div 0 pulse(0 {{vdd}} {{t0 + skew * 1p - 10p}} 20p 20p 4.98n 10n)
vup up 0 pulse(0 {{vdd}} {{up_on - 10p}} 20p 20p {{up_off - up_on - 20p}} 10n)
vupb upb 0 pulse({{vdd}} 0 {{up_on + {up_bar_fall}p - 10p}} 20p 20p
+ {{up_off - up_on + ({up_bar_rise} - {up_bar_fall}) * 1p - 20p}} 10n)
vdn dn 0 pulse(0 {{vdd}} {{dn_on - 10p}} 20p 20p {{dn_off - dn_on - 20p}} 10n)
vdnb dnb 0 pulse({{vdd}} 0 {{dn_on + {dn_bar_fall}p - 10p}} 20p 20p
+ {{dn_off - dn_on + ({dn_bar_rise} - {dn_bar_fall}) * 1p - 20p}} 10n)
vlead lead 0 {lead}
xdut vdd slitx_pfd
.subckt slitx_pfd vdd
vsample sample 0 pulse(0 {{vdd}} {{t0 + 300p}} 20p 20p 1n 10n)
vupq upq 0 pulse(0 {{vdd}} {{t0 + 40p}} 20p 20p 1n 10n)
vdnq dnq 0 pulse(0 {{vdd}} {{t0 + ({flop_gap} + skew) * 1p + 40p}} 20p 20p 1n 10n)
vrstb rstb 0 pulse({{vdd}} 0 {{reset_at - 10p}} 20p 20p 100p 10n)
.ends
"""


def pfd_threshold(threshold):
    """Sweep in 2 ps steps, then three halvings, as the bench does."""
    skews = np.arange(-40, 41, 2)
    upper = int(np.argmax(skews > threshold))
    low, high = skews[upper - 1], skews[upper]
    for _ in range(3):
        middle = 0.5 * (low + high)
        low, high = (low, middle) if middle > threshold else (middle, high)
    return 0.5 * (low + high)


PFD = ["lead_threshold_ps", "ton_min_ps", "ton_max_ps", "reset_delay_ps", "complement_skew_ps", "deadzone_gain"]


@pytest.mark.parametrize("threshold, gain, edges, complements, flop_gap", [
    (3.3, 0.8, (80, 92, 50, 45), (4, -7, 3, 5), 6),
    (-7.1, 1.25, (92, 80, 45, 50), (-3, 2, 9, -1), -6),
])
def test_pfd_figures(tmp_path, threshold, gain, edges, complements, flop_gap):
    up_rise, dn_rise, up_fall, dn_fall = edges
    print(f"pfd: lead above {threshold} ps, dn moves {gain} ps a ps, edges {edges}, complements {complements}, "
          f"dn flop {flop_gap} ps after up")
    run = run_deck("pfd", pfd_standin(threshold, gain, *edges, complements, flop_gap), tmp_path)
    check_clean(run, PFD)
    reset = 50 + max(0, flop_gap) + 170
    widths = [reset + up_fall - up_rise, reset + dn_fall - dn_rise]
    print(f"  expect threshold {pfd_threshold(threshold)}, widths {widths}")
    assert abs(run["lead_threshold_ps"] - threshold) <= 0.125
    assert run["lead_threshold_ps"] == pytest.approx(pfd_threshold(threshold), abs=1e-3)
    assert run["ton_min_ps"] == pytest.approx(min(widths), abs=0.2)
    assert run["ton_max_ps"] == pytest.approx(max(widths), abs=0.2)
    assert run["reset_delay_ps"] == pytest.approx(170, abs=0.2)
    assert run["complement_skew_ps"] == pytest.approx(max(abs(c) for c in complements), abs=0.2)


@pytest.mark.parametrize("gain, edges", [(0.8, (80, 92, 50, 45)), (1.25, (92, 80, 45, 50))])
def test_pfd_deadzone_gain_is_a_slope(tmp_path, gain, edges):
    print(f"pfd: net on-time grows {gain} ps a ps of skew, widths unequal at zero skew")
    run = run_deck("pfd", pfd_standin(3.3, gain, *edges, (0, 0, 0, 0), 0), tmp_path)
    check_clean(run, PFD)
    assert run["deadzone_gain"] == pytest.approx(gain, abs=0.01)


def test_pfd_stuck_lead_fails(tmp_path):
    print("pfd: lead never rises")
    run = run_deck("pfd", pfd_standin(3.3, 1.0, 80, 80, 50, 50, (0, 0, 0, 0), 0, stuck=True), tmp_path)
    check_failed(run, "lead_threshold_ps", -40, 40)


# Check the divide ratio and delay

def div_standin(tcq_base, tcq_slope, first=7, stuck=False, fast_slip=0, slip_below="0.6n", slip_n=0):
    """div rises tcq after every Nth divclk rise, sits at 50 mV in reset and restarts on the given edge.

    With fast_slip, the ratio gains that many counts for clock periods under slip_below, at every N
    or at slip_n alone.
    """
    running = "0" if stuck else ("pulse(0 {vdd} {0.35n + period - 10p + tcq} 20p 20p {ratio * period / 2} "
                                 "{ratio * period})")
    only = "1" if slip_n == 0 else f"(code == {slip_n})"
    return f"""
.param period=1n bit3=0 bit2=1 bit1=0 bit0=1 reset_at=1 release_at=2
.param code={{8 * bit3 + 4 * bit2 + 2 * bit1 + bit0}}
.param ratio={{code + {fast_slip} * (period < {slip_below}) * {only}}}
.param tcq={{({tcq_base} + {tcq_slope} * ratio) * 1p}}
vdd vdd 0 {{vdd}}
vclk divclk 0 pulse(0 {{vdd}} 0.3n 100p 100p {{period / 2 - 100p}} {{period}})
vrun running 0 {running}
vrestart restarted 0 pulse(0 {{vdd}} {{release_at + 0.8n + ({first} - 1) * period - 10p + tcq}} 20p 20p
+ {{ratio * period / 2}} {{ratio * period}})
bdiv div 0 v = time < {{reset_at}} ? v(running) : (time < {{release_at}} + 50p ? 0.05 : v(restarted))
"""


DIV = ([f"n{n}_ratio" for n in range(5, 11)] + ["tcq_ps", "tcq_spread_ps"]
       + [f"n{n}_ratio_{speed}" for speed in ("1g8", "0g3") for n in (5, 10)]
       + [f"n{n}_ratio_2g0" for n in range(5, 11)]
       + ["ok_1g8", "ok_0g3", "ok_2g0", "reset_div_v", "reset_restart_ratio", "reset_first_cycles"])


@pytest.mark.parametrize("tcq_base, tcq_slope", [(150, 10), (300, -12)])
def test_div_ratio_and_delay(tmp_path, tcq_base, tcq_slope):
    delays = [tcq_base + tcq_slope * n for n in range(5, 11)]
    print(f"div: clock-to-output {delays} ps at N = 5 to 10, first edge 7 cycles after release")
    run = run_deck("div", div_standin(tcq_base, tcq_slope), tmp_path)
    check_clean(run, DIV)
    for n in range(5, 11):
        assert run[f"n{n}_ratio"] == pytest.approx(n, abs=1e-3)
        assert run[f"n{n}_ratio_2g0"] == pytest.approx(n, abs=1e-3)
    assert run["tcq_ps"] == pytest.approx(max(delays), abs=0.5)
    assert run["tcq_spread_ps"] == pytest.approx(max(delays) - min(delays), abs=0.5)
    for speed in ("1g8", "0g3"):
        for n in (5, 10):
            assert run[f"n{n}_ratio_{speed}"] == pytest.approx(n, abs=1e-3)
    for speed in ("1g8", "0g3", "2g0"):
        assert run[f"ok_{speed}"] == 1
    assert run["reset_div_v"] == pytest.approx(0.05, abs=1e-3)
    assert run["reset_restart_ratio"] == pytest.approx(7, abs=1e-3)
    assert run["reset_first_cycles"] == pytest.approx(6.7 + (tcq_base + tcq_slope * 7) / 1000, abs=1e-3)


def test_div_slip_at_1g8(tmp_path):
    print("div: one extra count at 1.8 and 2.0 GHz")
    run = run_deck("div", div_standin(200, 0, fast_slip=1), tmp_path)
    check_clean(run, DIV)
    assert run["n5_ratio_1g8"] == pytest.approx(6, abs=1e-3)
    assert run["n10_ratio_1g8"] == pytest.approx(11, abs=1e-3)
    assert run["ok_1g8"] == 0
    assert run["ok_2g0"] == 0
    assert run["ok_0g3"] == 1


@pytest.mark.parametrize("slip_n", [5, 10, 7])
def test_div_slip_at_2g0_alone(tmp_path, slip_n):
    print(f"div: one count short at 2.0 GHz and N = {slip_n} only")
    run = run_deck("div", div_standin(200, 0, fast_slip=-1, slip_below="0.52n", slip_n=slip_n), tmp_path)
    check_clean(run, DIV)
    for n in range(5, 11):
        assert run[f"n{n}_ratio_2g0"] == pytest.approx(n - (n == slip_n), abs=1e-3)
    assert run["ok_2g0"] == 0
    assert run["ok_1g8"] == 1
    assert run["ok_0g3"] == 1


def test_div_stuck_output_fails(tmp_path):
    print("div: div never rises")
    run = run_deck("div", div_standin(200, 0, stuck=True), tmp_path)
    check_failed(run, "tcq_ps", 1, 1000)
    check_failed(run, "n5_ratio", 4.99, 5.01)
    check_failed(run, "n5_ratio_2g0", 4.99, 5.01)


# Check the regulator loop

LDO_LOAD = """
.subckt sky130_fd_pr__nfet_01v8 d g s b L=1 W=1 nf=1
msky130_fd_pr__nfet_01v8 d g s b standin_nmos L={L * 1u} W={W * 1u}
.ends
.model standin_nmos nmos level=1 vto=0.45 kp=200u
"""


def ldo_regulator(side, gain, pole1, pole2, drop, supply_gain):
    """Ideal follower with loop gain gain / ((1 + s/p1)(1 + s/p2)), clamped drop below vdd."""
    return f"""
vref_{side} ref_{side} 0 dc 0.95 ac 0
rin_{side} ref_{side} vctrl_{side} 10k
eamp_{side} amp_{side} 0 vctrl_{side} vring_{side} {gain}
rpole1_{side} amp_{side} pole1_{side} 1k
cpole1_{side} pole1_{side} 0 {1 / (2 * math.pi * 1e3 * pole1):.6e}
ebuf_{side} buf_{side} 0 pole1_{side} 0 1
rpole2_{side} buf_{side} pole2_{side} 1k
cpole2_{side} pole2_{side} 0 {1 / (2 * math.pi * 1e3 * pole2):.6e}
bout_{side} vring_{side} 0 v = min(v(pole2_{side}), v(vdd) - {drop}) + {supply_gain} * v(vdd)
vbias_{side} gsink_{side} 0 0.7
vtrim_{side} gtrim_{side} gsink_{side} dc 0
"""


def ldo_standin(light, heavy, drop=0.18, supply_gain=1e-3):
    return "\n".join([
        "vsup vdd 0 dc {vdd} ac 0",
        LDO_LOAD,
        ldo_regulator("a", *light, drop, supply_gain),
        ldo_regulator("b", *heavy, drop, supply_gain),
        "xsink_a vring_a gtrim_a 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 m=10",
        "xsink_b vring_b gtrim_b 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 m=150",
    ])


def loop_gain(frequency, gain, pole1, pole2):
    return gain / ((1 + 1j * frequency / pole1) * (1 + 1j * frequency / pole2))


def crossover(gain, pole1, pole2):
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop_gain(middle, gain, pole1, pole2)) > 1 else (low, middle)
    return low, 180 + math.degrees(np.angle(loop_gain(low, gain, pole1, pole2)))


LDO = ["ugb_mhz_0p2ma", "pm_deg_0p2ma", "ugb_mhz_3ma", "pm_deg_3ma", "psrr_db_1mhz_0p2ma", "psrr_db_1mhz_3ma",
       "dropout_mv"]


@pytest.mark.parametrize("light, heavy", [
    ((1000, 100e3, 30e6), (200, 100e3, 80e6)),
    ((200, 100e3, 80e6), (1000, 100e3, 30e6)),
])
def test_ldo_loop_gain(tmp_path, light, heavy):
    print(f"ldo: light-load loop {light}, heavy-load loop {heavy}, 180 mV clamp, supply gain 1e-3")
    run = run_deck("ldo", ldo_standin(light, heavy), tmp_path)
    check_clean(run, LDO)
    for suffix, loop in (("0p2ma", light), ("3ma", heavy)):
        ugb, margin = crossover(*loop)
        psrr = -20 * math.log10(abs(1e-3 / (1 + loop_gain(1e6, *loop))))
        print(f"  {suffix}: crossover {ugb / 1e6:.3f} MHz, margin {margin:.2f} deg, rejection {psrr:.2f} dB")
        assert run[f"ugb_mhz_{suffix}"] == pytest.approx(ugb / 1e6, rel=0.01)
        assert run[f"pm_deg_{suffix}"] == pytest.approx(margin, abs=0.5)
        assert run[f"psrr_db_1mhz_{suffix}"] == pytest.approx(psrr, abs=0.05)
    assert run["dropout_mv"] == pytest.approx(180 - 1.8, abs=0.5)


def test_ldo_without_crossover_fails(tmp_path):
    print("ldo: light-load loop gain below 0 dB everywhere")
    run = run_deck("ldo", ldo_standin((0.5, 100e3, 30e6), (300, 200e3, 80e6)), tmp_path)
    check_failed(run, "ugb_mhz_0p2ma", 1e-3, 1e4)


# Check the bias figures

def bias_standin(source, sink, settle1=0.95, settle2=0.95):
    """Fixed currents into resistor diodes, vmid with separate source and sink resistance, 1 us preset charge."""
    return f"""
vdd vdd 0 {{vdd}}
rquiescent vdd 0 60k
icp vdd ibcp 6.2u
vmcp ibcp dcp 0
rdcp dcp 0 50k
ildo vdd ibldo 10.3u
vmldo ibldo dldo 0
rdldo dldo 0 40k
ibuf vdd ibbuf 9.7u
vmbuf ibbuf dbuf 0
rdbuf dbuf 0 50k
bmid 0 vmid i = (0.95 - v(vmid)) / (v(vmid) < 0.95 ? {source} : {sink})
iload vmid 0 0

vramp1 vr1 0 pwl(0 0 10u {{vdd}})
bil1 il1 0 v = 0.412 * min(1, v(vr1) / {{vdd}})
bmid1 vmid1 0 v = {settle1} * min(1, v(vr1) / {{vdd}})
vramp2 vr2 0 pwl(0 0 10m {{vdd}})
bil2 il2 0 v = 0.412 * min(1, v(vr2) / {{vdd}})
bmid2 vmid2 0 v = {settle2} * min(1, v(vr2) / {{vdd}})

vmidc midc 0 0.95
rcharge midc vc 10k
ccharge vc 0 100p
.ic v(vc)=0.25
"""


BIAS = ["ibcp_ua", "ibldo_ua", "ibbuf_ua", "vmid_v", "bias_supply_ua", "vmid_source_ua", "vmid_sink_ua",
        "vmid_droop_75ua_mv", "vmid_lift_75ua_mv", "start_10us_ok", "vmid_charge_us", "start_10ms_ok"]


@pytest.mark.parametrize("source, sink", [(2e3, 1.25e3), (1.25e3, 2e3)])
def test_bias_figures(tmp_path, source, sink):
    print(f"bias: vmid source resistance {source:g} Ohm, sink {sink:g} Ohm, preset time constant 1 us")
    run = run_deck("bias", bias_standin(source, sink), tmp_path)
    check_clean(run, BIAS)
    assert run["ibcp_ua"] == pytest.approx(6.2, rel=1e-4)
    assert run["ibldo_ua"] == pytest.approx(10.3, rel=1e-4)
    assert run["ibbuf_ua"] == pytest.approx(9.7, rel=1e-4)
    assert run["vmid_v"] == pytest.approx(0.95, abs=1e-5)
    assert run["bias_supply_ua"] == pytest.approx(6.2 + 10.3 + 9.7 + 30, rel=1e-4)
    assert run["vmid_source_ua"] == pytest.approx(0.2 / source * 1e6, rel=1e-3)
    assert run["vmid_sink_ua"] == pytest.approx(0.2 / sink * 1e6, rel=1e-3)
    assert run["vmid_droop_75ua_mv"] == pytest.approx(75e-6 * source * 1e3, rel=1e-3)
    assert run["vmid_lift_75ua_mv"] == pytest.approx(75e-6 * sink * 1e3, rel=1e-3)
    assert run["start_10us_ok"] == 1
    assert run["start_10ms_ok"] == 1
    assert run["vmid_charge_us"] == pytest.approx(math.log(0.7 / 0.02), rel=0.01)


@pytest.mark.parametrize("settle1, settle2", [(0.92, 0.95), (0.95, 0.98)])
def test_bias_start_off_target(tmp_path, settle1, settle2):
    print(f"bias: vmid settles at {settle1} V after the 10 us ramp and {settle2} V after the 10 ms ramp")
    run = run_deck("bias", bias_standin(2e3, 1.25e3, settle1, settle2), tmp_path)
    check_clean(run, BIAS)
    assert run["start_10us_ok"] == (settle1 == 0.95)
    assert run["start_10ms_ok"] == (settle2 == 0.95)


def test_bias_vmid_beyond_sweep_fails(tmp_path):
    print("bias: vmid moves less than 0.2 V at 200 uA, so the sweep never reaches the crossing")
    run = run_deck("bias", bias_standin(500, 500), tmp_path)
    check_failed(run, "vmid_source_ua", 0, 200)


# Check the output buffer

def buf_standin(center=1.0, duty=0.48, divclk_duty=0.53, delay=137, cin=4.7, bypass_lag=300, residual=0.03):
    """Ring at 1 GHz at vring = center, 2.5 per volt, p1 into a capacitor, out from ring, then ref, then low."""
    return f"""
.param vring=0.95
.param period={{1 / (1e9 * (1 + 2.5 * (vring - {center})))}}
.param fall_at=0.21n
.csparam vhalf='vdd/2'
vvdd vdd 0 {{vdd}}
bsupply vdd 0 i = time < 100n ? 180u : 2u
vp1 p1 0 pulse({{vring}} 0 {{fall_at - 10p}} 20p 20p {{period / 2 - 20p}} {{period}})
vsense1 p1 p1_in 0
cin p1_in 0 {cin}f
vdivclk divclk 0 pulse(0 {{vdd}} {{fall_at + {delay}p - 10p}} 20p 20p {{{divclk_duty} * period - 20p}} {{period}})
vref ref 0 pulse(0 {{vdd}} 1n 100p 100p 4.9n 10n)
vring_out ring_out 0 pulse(0 {{vdd}} 0.5n 20p 20p {{{duty} * period - 20p}} {{period}})
vref_out ref_out 0 pulse(0 {{vdd}} {{1n + {bypass_lag}p}} 100p 100p 4.9n 10n)
bout out 0 v = time < 64n ? v(ring_out) : (time < 100n ? v(ref_out) : {residual})
"""


BUF = ["vring_v", "freq_mhz", "duty_pct", "duty_divclk_pct", "delay_ps", "p1_swing_v", "cin_ff", "power_uw",
       "bypass_mismatch_pct", "out_off_max_v", "power_off_uw", "bypass_ok", "en_ok"]


@pytest.mark.parametrize("center, duty, divclk_duty", [(1.0, 0.48, 0.53), (0.9, 0.53, 0.47)])
def test_buf_figures(tmp_path, center, duty, divclk_duty):
    print(f"buf: 1 GHz at vring {center} V, out duty {duty}, divclk duty {divclk_duty}, delay 137 ps")
    run = run_deck("buf", buf_standin(center, duty, divclk_duty), tmp_path, timeout=300)
    check_clean(run, BUF)
    assert run["vring_v"] == pytest.approx(center, abs=2e-3)
    assert run["freq_mhz"] == pytest.approx(1000, rel=2e-3)
    assert run["duty_pct"] == pytest.approx(100 * duty, abs=0.3)
    assert run["duty_divclk_pct"] == pytest.approx(100 * divclk_duty, abs=0.3)
    assert run["delay_ps"] == pytest.approx(137, abs=3)
    assert run["p1_swing_v"] == pytest.approx(center, abs=2e-3)
    assert run["cin_ff"] == pytest.approx(4.7, rel=0.02)
    assert run["power_uw"] == pytest.approx(1.8 * 180, rel=1e-3)
    assert run["bypass_mismatch_pct"] == pytest.approx(100 * 2 * 0.3 / 10, abs=0.1)
    assert run["out_off_max_v"] == pytest.approx(0.03, abs=1e-3)
    assert run["power_off_uw"] == pytest.approx(1.8 * 2, rel=1e-3)
    assert run["bypass_ok"] == 1
    assert run["en_ok"] == 1


@pytest.mark.parametrize("lag, good", [(300, 1), (700, 0), (1200, 0)])
def test_buf_bypass_within_half_ns(tmp_path, lag, good):
    print(f"buf: out follows ref {lag} ps late on each edge, good = {good}")
    run = run_deck("buf", buf_standin(bypass_lag=lag), tmp_path, timeout=300)
    check_clean(run, BUF)
    assert run["bypass_ok"] == good


def test_buf_en_residual(tmp_path):
    print("buf: out stays at 0.3 V with en low")
    run = run_deck("buf", buf_standin(residual=0.3), tmp_path, timeout=300)
    check_clean(run, BUF)
    assert run["en_ok"] == 0


def test_buf_dead_out_fails(tmp_path):
    print("buf: out never toggles")
    standin = buf_standin().replace("bout out 0 v = time < 64n ? v(ring_out)", "bout out 0 v = time < 64n ? 0")
    assert "? 0 :" in standin
    run = run_deck("buf", standin, tmp_path, timeout=300)
    check_failed(run, "freq_mhz", 1, 1e4)



# Check what each deck prints

FIGURES = [
    pytest.param("lpf", lambda: lpf_standin(57.5e3, 100e-12, 100e-12 / 150), LPF_FIGURES, id="lpf"),
    pytest.param("cp", lambda: cp_standin(16e-6, 15e-6, -0.2, 0.1, 3e-9), CP_FIGURES, id="cp"),
    pytest.param("inj", lambda: inj_standin(43.0 + 22.0 * np.arange(8), 117, 612, 0.012), INJ,
                 id="inj"),
    pytest.param("pfd", lambda: pfd_standin(3.3, 1.0, 80, 80, 50, 50, (0, 0, 0, 0), 0), PFD, id="pfd"),
    pytest.param("div", lambda: div_standin(200, 0), DIV, id="div"),
    pytest.param("ldo", lambda: ldo_standin((1000, 100e3, 30e6), (200, 100e3, 80e6)), LDO, id="ldo"),
    pytest.param("bias", lambda: bias_standin(2e3, 1.25e3), BIAS, id="bias"),
    pytest.param("buf", lambda: buf_standin(), BUF, id="buf"),
]


@pytest.mark.parametrize("bench, standin, names", FIGURES)
def test_prints_only_its_figures(tmp_path, bench, standin, names):
    print(f"{bench}: every name = number line is a figure, printed once")
    run = run_deck(bench, standin(), tmp_path, timeout=300)
    check_only(run, names)


# Check the behavioural loop

def loop_standin(first_ps, first_tau, step_ps, step_tau, natural, damping, ripple_ps=0):
    """Offset decays after the start and after the step, linear copy is a second-order low pass times N."""
    inductance = 1e-6
    capacitance = 1 / ((2 * math.pi * natural) ** 2 * inductance)
    resistance = 2 * damping * math.sqrt(inductance / capacitance)
    return f"""
.param fref=100e6 ndiv=10 tstep=4.008u tstop=8u phstep=0.5n
.csparam fref={{fref}}
.csparam ndiv={{ndiv}}
.csparam tstep={{tstep}}
.csparam tstop={{tstop}}
.csparam phstep={{phstep}}
boffset offset 0 v = {ripple_ps} * sin(2 * pi * 20e6 * time)
+ + (time < {{tstep}} ? {first_ps} * exp(-time / {first_tau}) : 7 + {step_ps} * exp(-(time - {{tstep}}) / {step_tau}))
vin pin 0 dc 0 ac 1
rseries pin mid {resistance:.6e}
lseries mid out {inductance}
cshunt out 0 {capacitance:.6e}
ephase lphase 0 out 0 {{ndiv}}
"""


def lock_cycle(offsets, window=20, limit=5.0):
    """First cycle from which every run of window cycles spans at most limit."""
    start = None
    for first in range(len(offsets) - window + 1):
        run = offsets[first:first + window]
        if max(run) - min(run) > limit:
            start = None
        elif start is None:
            start = first
    return start


def test_loop_behav_lock_and_bandwidth(tmp_path):
    print("loop_behav: 100 ps decaying over 0.5 us, 50 ps over 0.3 us after the step, 3 MHz second order at 0.5")
    run = run_deck("loop_behav", loop_standin(100, 0.5e-6, 50, 0.3e-6, 3e6, 0.5), tmp_path, timeout=300)
    check_only(run, ["lock_ns", "settled_pp_ps", "step_lock_ns", "step_settled_pp_ps", "bw_mhz", "peaking_db"])
    start = [100 * math.exp(-(k + 0.4) * 10e-9 / 0.5e-6) for k in range(400)]
    step = [7 + 50 * math.exp(-((k + 0.4) * 10e-9 + 0.5e-9 - 4.008e-6) / 0.3e-6) for k in range(401, 799)]
    print(f"  expect lock at cycle {lock_cycle(start)} and {lock_cycle(step)} after the step")
    assert run["lock_ns"] == pytest.approx(10 * lock_cycle(start), abs=1e-6)
    assert run["step_lock_ns"] == pytest.approx(10 * lock_cycle(step), abs=1e-6)
    assert run["settled_pp_ps"] == pytest.approx(max(start[-20:]) - min(start[-20:]), abs=0.01)
    assert run["step_settled_pp_ps"] == pytest.approx(max(step[-20:]) - min(step[-20:]), abs=0.01)
    ratio = 1 - 2 * 0.5 ** 2
    assert run["bw_mhz"] == pytest.approx(3 * math.sqrt(ratio + math.sqrt(ratio ** 2 + 1)), rel=2e-3)
    assert run["peaking_db"] == pytest.approx(-20 * math.log10(2 * 0.5 * math.sqrt(1 - 0.5 ** 2)), abs=0.02)


def test_loop_behav_no_lock_fails(tmp_path):
    print("loop_behav: 10 ps of 20 MHz ripple on the offset, so it never settles")
    standin = loop_standin(100, 0.5e-6, 50, 0.3e-6, 3e6, 0.5, ripple_ps=10)
    run = run_deck("loop_behav", standin, tmp_path, timeout=300)
    check_failed(run, "lock_ns", 0, 4000)


# Check the preset drive

def preset_standin(vmid, source_kohm, sink_kohm, limit_ua):
    """vmid through separate source and sink resistances, clamped at a current limit."""
    return f"""
bdrive 0 vctrl i = max(-{limit_ua}u, min({limit_ua}u, (v(vctrl) < {vmid} ? ({vmid} - v(vctrl)) / {source_kohm}k
+ : ({vmid} - v(vctrl)) / {sink_kohm}k)))
vmeter vctrl 0 0.95
"""


PRESET = ["vmid_v", "rout_kohm", "r_below_kohm", "r_above_kohm", "source_025v_ua", "sink_130v_ua"]


@pytest.mark.parametrize("source, sink", [(2.0, 3.0), (3.0, 2.0)])
def test_preset_drive_figures(tmp_path, source, sink):
    print(f"preset_drive: vmid 0.95 V, {source} kOhm sourcing, {sink} kOhm sinking, 150 uA limit")
    run = run_deck("preset_drive", preset_standin(0.95, source, sink, 150), tmp_path)
    check_only(run, PRESET)
    assert run["vmid_v"] == pytest.approx(0.95, abs=1e-4)
    assert run["rout_kohm"] == pytest.approx(2 / (1 / source + 1 / sink), rel=1e-3)
    assert run["r_below_kohm"] == pytest.approx(source, rel=1e-3)
    assert run["r_above_kohm"] == pytest.approx(sink, rel=1e-3)
    assert run["source_025v_ua"] == pytest.approx(min(150, 700 / source), rel=1e-3)
    assert run["sink_130v_ua"] == pytest.approx(min(150, 350 / sink), rel=1e-3)


def test_preset_drive_without_a_crossing_fails(tmp_path):
    print("preset_drive: vmid above the sweep, so the drive never crosses zero")
    run = run_deck("preset_drive", preset_standin(2.5, 2.0, 2.0, 90), tmp_path)
    check_failed(run, "vmid_v", 0, 1.8)


# Check the regulator load on vctrl

def vctrl_load_standin(ring_ff, copy_ff, c2_ff):
    """Capacitors on the three driven nodes, with resistive outputs at the regulators' levels."""
    return f"""
vin_r vc_r 0 dc 0.95 ac 1
cin_r vc_r 0 {ring_ff}f
rin_r vc_r 0 1meg
bout_r vring_r 0 v = v(vc_r) + 0.007
vin_c vc_c 0 dc 0.95 ac 1
cin_c vc_c 0 {copy_ff}f
bout_c vrep_c 0 v = v(vc_c) + 0.01
vin_k vc_k 0 dc 0.95 ac 1
ck vc_k 0 {c2_ff}f
"""


VCTRL_LOAD = ([f"{name}_mv{tag}" for tag in (900, 950, 1020) for name in
               ("vring", "vrep", "cin_ring_1mhz_ff", "cin_ring_10mhz_ff", "cin_copy_1mhz_ff", "cin_copy_10mhz_ff")]
              + ["c2_copy_ff"])


@pytest.mark.parametrize("ring, copy", [(170.0, 120.0), (120.0, 170.0)])
def test_vctrl_load_figures(tmp_path, ring, copy):
    print(f"vctrl_load: {ring} fF on the ring regulator's input, {copy} fF on the copy's, 600 fF for C2")
    run = run_deck("vctrl_load", vctrl_load_standin(ring, copy, 600.0), tmp_path)
    check_only(run, VCTRL_LOAD)
    for tag in (900, 950, 1020):
        assert run[f"vring_mv{tag}"] == pytest.approx(tag / 1000 + 0.007, abs=1e-6)
        assert run[f"vrep_mv{tag}"] == pytest.approx(tag / 1000 + 0.01, abs=1e-6)
        for band in ("1mhz", "10mhz"):
            assert run[f"cin_ring_{band}_ff_mv{tag}"] == pytest.approx(ring, rel=1e-4)
            assert run[f"cin_copy_{band}_ff_mv{tag}"] == pytest.approx(copy, rel=1e-4)
    assert run["c2_copy_ff"] == pytest.approx(600.0, rel=1e-4)


def test_vctrl_load_without_the_c2_copy_fails(tmp_path):
    print("vctrl_load: the C2 copy's source is missing")
    standin = "\n".join(line for line in vctrl_load_standin(170.0, 120.0, 600.0).splitlines()
                        if not line.startswith(("vin_k", "ck ")))
    run = run_deck("vctrl_load", standin, tmp_path)
    check_failed(run, "c2_copy_ff", 500, 700)
