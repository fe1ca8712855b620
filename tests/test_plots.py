"""Datasheet plot readers"""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "plots"))
sys.path.insert(0, str(ROOT))

import model_lock  # noqa: E402
import phase_noise  # noqa: E402
import phase_step  # noqa: E402
import runlog  # noqa: E402
import tuning  # noqa: E402
from model import run as model_run  # noqa: E402


def osc_text():
    return (CASES / "plots_osc.log").read_text()


def replace_line(text, old, new):
    assert old in text
    return text.replace(old, new)


# Osc bench log

def test_osc_log_parsed_exactly():
    points = tuning.parse_osc(osc_text())
    assert len(points) == 24
    for (band, vctrl), mhz in points.items():
        assert mhz == pytest.approx(100 * (band + 1) + 1000 * vctrl)
    assert points[(3, 0.95)] == 1350.0
    assert points[(0, 1.3)] == 1400.0


def test_osc_log_missing_point_fails():
    text = replace_line(osc_text(), "band 5 at 0.950 V runs at 1550.0 MHz\n", "")
    with pytest.raises(runlog.RunError, match="lacks 1 points"):
        tuning.parse_osc(text)


@pytest.mark.parametrize("garbled", ["band 5 at 0.950 V runs at MHz", "band 5 at 0.95 V runs at 1550.0 MHz",
                                     "band 5 at 0.950 V: 1550.0 MHz"])
def test_osc_log_garbled_line_fails(garbled):
    text = replace_line(osc_text(), "band 5 at 0.950 V runs at 1550.0 MHz", garbled)
    with pytest.raises(runlog.RunError, match="unparsed"):
        tuning.parse_osc(text)


def test_osc_log_failure_and_repeat_fail():
    with pytest.raises(runlog.RunError, match="failed"):
        tuning.parse_osc(osc_text() + "osc bench failed: ngspice exit 1\n")
    with pytest.raises(runlog.RunError, match="twice"):
        tuning.parse_osc(osc_text() + "band 2 at 0.600 V runs at 900.0 MHz\n")
    with pytest.raises(runlog.RunError):
        tuning.parse_osc("")


# Block measurements of the model bench

def test_block_points_keep_the_first_of_a_remeasured_point():
    points = tuning.parse_blocks((CASES / "plots_blocks.log").read_text())
    assert points == {(7, 0.6): 29.33, (0, 0.85): 764.61, (0, 0.95): 1069.21}


def test_block_points_unnamed_repeat_and_garbled_line_fail():
    text = (CASES / "plots_blocks.log").read_text()
    repeated = text + "band 7 at 0.600 V: 30.00 MHz, 0.0305 mA, period change +0.021 %, vring change +0.005 mV\n"
    with pytest.raises(runlog.RunError, match="twice"):
        tuning.parse_blocks(repeated)
    with pytest.raises(runlog.RunError, match="unparsed"):
        tuning.parse_blocks(replace_line(text, "29.33 MHz,", "29.33 MHz"))
    with pytest.raises(runlog.RunError, match="no band points"):
        tuning.parse_blocks("model bench at tt: N = 10\n")


@pytest.mark.parametrize("osc_mhz, block_mhz", [(1000.0, 1010.0), (1010.0, 1000.0)])
def test_curves_take_the_osc_bench_where_both_measured(osc_mhz, block_mhz):
    osc = {(0, 0.95): osc_mhz, (0, 0.6): 100.0}
    blocks = {(0, 0.95): block_mhz, (0, 0.85): 700.0}
    assert tuning.curves(osc, blocks)[0] == [(0.6, 100.0), (0.85, 700.0), (0.95, osc_mhz)]


# Loop bench log

def test_loop_log_parsed_exactly():
    parsed = phase_step.parse_log((CASES / "plots_loop.log").read_text())
    assert parsed["step"]["step_at"] == pytest.approx(49.0e-9)
    assert parsed["step"]["step_ps"] == 30.0
    assert parsed["lock"]["pump_at"] == pytest.approx(18.97e-9)
    assert parsed["lock"]["tstop"] == pytest.approx(384e-9)
    assert "step_at" not in parsed["lock"]
    assert list(parsed["transistors"]) == [-23.17, -14.48, 0.07]
    assert list(parsed["model"]) == [-28.93, -16.58, 0.17]


def test_loop_log_garbled_missing_or_disordered_fails():
    text = (CASES / "plots_loop.log").read_text()
    with pytest.raises(runlog.RunError, match="unparsed step"):
        phase_step.parse_log(replace_line(text, "transistors -14.48 ps", "transistors -14.48ps"))
    with pytest.raises(runlog.RunError, match="out of order"):
        phase_step.parse_log(replace_line(text, "cycle 1 after", "cycle 2 after"))
    with pytest.raises(runlog.RunError, match="plan"):
        phase_step.parse_log("\n".join(line for line in text.splitlines() if not line.startswith("step run: ref")))
    with pytest.raises(runlog.RunError, match="unparsed run"):
        phase_step.parse_log(replace_line(text, "no step, 384 ns", "no step"))
    with pytest.raises(runlog.RunError, match="no step response"):
        phase_step.parse_log("\n".join(line for line in text.splitlines() if "after the step" not in line))
    with pytest.raises(runlog.RunError, match="failed"):
        phase_step.parse_log(text + "loop bench failed: the lock and step runs pair fewer than two cycles\n")


# Run folders

def test_netlist_source_and_supply(tmp_path):
    (tmp_path / "cells.spice").write_text("* The cells of bench loop\n* slitx_ring, extracted by Magic\n"
                                          ".subckt slitx_ring a b\n.ends\n* slitx_bias\n.subckt slitx_bias a\n.ends\n")
    assert runlog.netlist_source(tmp_path) == "slitx_ring extracted layout, other cells schematics"
    (tmp_path / "cells.spice").write_text("* slitx_bias\n* slitx_ldo\n")
    assert runlog.netlist_source(tmp_path) == "schematics"
    (tmp_path / "header.spice").write_text("* slow\n.temp 105\n.param vdd=1.71\n")
    assert runlog.supply(tmp_path) == 1.71


def test_run_folder_without_its_files_fails(tmp_path):
    with pytest.raises(runlog.RunError, match="command.log"):
        runlog.bench_folder(tmp_path, "osc", "tt")
    with pytest.raises(runlog.RunError, match="cells.spice"):
        runlog.netlist_source(tmp_path)
    with pytest.raises(runlog.RunError, match="header.spice"):
        runlog.supply(tmp_path)
    (tmp_path / "cells.spice").write_text("* nothing here\n")
    with pytest.raises(runlog.RunError, match="names no slitx cell"):
        runlog.netlist_source(tmp_path)
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n.param vdd=1.71\n")
    with pytest.raises(runlog.RunError, match="2 times"):
        runlog.supply(tmp_path)


# Model bench figures

def test_logged_figures_parsed_or_refused():
    text = ("model: lock from enable at N = 10 in 14.520 us\nlock_time_n10_us = 14.52\nlock_time_n5_us = 13.8\n"
            "model: jitter estimate 3.035 ps rms with injection, 3.886 ps PLL-only (estimates from .noise)\n")
    assert model_lock.logged_lock_us(text, 10) == 14.52
    assert model_lock.logged_lock_us(text, 5) == 13.8
    assert phase_noise.logged_jitter(text) == (3.035, 3.886)
    with pytest.raises(runlog.RunError):
        model_lock.logged_lock_us("lock_time_n10_us = \n", 10)
    with pytest.raises(runlog.RunError):
        phase_noise.logged_jitter("model: jitter estimate 3.0 ps rms with injection\n")
    with pytest.raises(runlog.RunError):
        phase_noise.logged_jitter("")


def test_state_names_from_the_sequencer():
    names = model_lock.state_names(model_lock.CTRL.read_text())
    assert names[0] == "OFF" and names[2] == "BAND" and names[8] == "LOCKED"
    assert len(names) == 12
    with pytest.raises(runlog.RunError, match="unparsed state"):
        model_lock.state_names("typedef enum logic [3:0] {\n OFF = 4'd0,\n BAND\n} state_t;")
    with pytest.raises(runlog.RunError, match="no state_t"):
        model_lock.state_names("module x; endmodule")


def test_model_wave_runs_from_enable_to_lock(tmp_path):
    wave = model_run.lock_wave(CASES / "params_tt_typed.json", 10, tmp_path)
    rows = wave["rows"]
    times = [row["t_ns"] for row in rows]
    assert all(later - earlier == pytest.approx(10.0) for earlier, later in zip(times, times[1:]))
    assert wave["enable_us"] * 1e3 <= times[0] < wave["enable_us"] * 1e3 + 10
    assert wave["lock_us"] * 1e3 - 20 <= times[-1] <= wave["lock_us"] * 1e3
    assert rows[0]["state"] in (0, 1) and rows[-1]["state"] in (7, 8)
    assert rows[0]["vctrl_v"] == pytest.approx(0.0, abs=0.01)
    assert 0.6 < rows[-1]["vctrl_v"] < 1.3

    # Check that the dump stays off without its plusarg
    model_run.lock_time_us(CASES / "params_tt_typed.json", 10, tmp_path / "plain")
    assert "WAVE" not in (tmp_path / "plain" / "lock_n10_inj.log").read_text()


# Lock and step runs read from out.dat

def edge_wave(time, rises, rise_time, vdd):
    """Clock of 5 ns high time with linear edges that rise through vdd / 2 at the given times."""
    wave = np.zeros_like(time)
    for rise in rises:
        start = rise - rise_time / 2
        up = np.clip((time - start) / rise_time, 0, 1)
        down = np.clip((time - start - 5e-9) / rise_time, 0, 1)
        wave += vdd * (up - down)
    return wave


def write_run(folder, offsets_ps, vdd):
    time = np.arange(0, 152e-9, 5e-12)
    refd = 1e-9 + 10e-9 * np.arange(len(offsets_ps))
    columns = {probe: np.zeros_like(time) for probe in phase_step.pll.RUN_PROBES}
    columns["v(xcore.refd)"] = edge_wave(time, refd, 100e-12, vdd)
    columns["v(div)"] = edge_wave(time, refd + np.array(offsets_ps) * 1e-12, 300e-12, vdd)
    folder.mkdir(parents=True)
    names = ["time"] + phase_step.pll.RUN_PROBES
    data = np.column_stack([time] + [columns[probe] for probe in phase_step.pll.RUN_PROBES])
    np.savetxt(folder / "out.dat", data, fmt="%.12e", header=" ".join(names), comments="")


def step_case(tmp_path, logged):
    lock = [5.0] * 15
    step = [5.0] * 6 + [-15.0, -5.0, 1.0, 4.0, 5.0, 5.0, 5.0, 5.0, 5.0]
    write_run(tmp_path / "lock", lock, 1.71)
    write_run(tmp_path / "step", step, 1.71)
    (tmp_path / "header.spice").write_text(".param vdd=1.71\n")
    cycles = [f"step run: cycle {k} after the step: transistors {value:+.2f} ps, model {value:+.2f} ps"
              for k, value in enumerate(logged)]
    text = (CASES / "plots_loop.log").read_text().splitlines()
    text = [line for line in text if not line.startswith("step run: cycle")] + cycles
    return phase_step.parse_log("\n".join(text))


def test_step_runs_read_with_known_offsets(tmp_path):
    parsed = step_case(tmp_path, [-20.0, -10.0, -4.0, -1.0, 0.0, 0.0, 0.0, 0.0, 0.0])
    runs = phase_step.read_runs(tmp_path, parsed)
    assert runs["first"] == 6
    assert runs["lock"] == pytest.approx([5.0] * 15, abs=0.01)
    assert runs["step"][6:9] == pytest.approx([-15.0, -5.0, 1.0], abs=0.01)
    assert runs["pump_cycle"] == 2 - 6


@pytest.mark.parametrize("logged", [[-20.0, -10.0, -4.0, -1.0, 0.0, 0.0, 0.0, 0.0, 0.02],
                                    [-10.0, -20.0, -4.0, -1.0, 0.0, 0.0, 0.0, 0.0, 0.0],
                                    [-20.0, -10.0, -4.0, -1.0, 0.0, 0.0, 0.0, 0.0]])
def test_step_runs_that_disagree_with_the_log_fail(tmp_path, logged):
    parsed = step_case(tmp_path, logged)
    with pytest.raises(runlog.RunError, match="differs from the log"):
        phase_step.read_runs(tmp_path, parsed)


def test_step_run_without_its_data_fails(tmp_path):
    parsed = step_case(tmp_path, [-20.0, -10.0, -4.0, -1.0, 0.0, 0.0, 0.0, 0.0, 0.0])
    (tmp_path / "step" / "out.dat").unlink()
    with pytest.raises(phase_step.simrun.SimError):
        phase_step.read_runs(tmp_path, parsed)
