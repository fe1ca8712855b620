"""Icarus reset test"""

import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "bench" / "reset.py"
TESTBENCH = ROOT / "bench" / "reset_tb.sv"
CASE = ROOT / "tests" / "cases" / "reset_unknown_outputs.sv"

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")


def reset_script(tmp_path, *arguments):
    print(f"running the reset test with {' '.join(arguments) or 'its defaults'}", flush=True)
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    return subprocess.run([sys.executable, str(SCRIPT), "--workdir", str(tmp_path / "run"), *arguments],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def figures(result):
    lines = [line.split(" = ") for line in result.stdout.splitlines() if " = " in line]
    return {name: float(value) for name, value in lines}


def pointed_at_case(tmp_path, edit=None):
    """Copy the testbench, with its instance pointed at the faulty module."""
    text = TESTBENCH.read_text()
    assert "  slitx_ctrl dut (.*);" in text
    text = text.replace("  slitx_ctrl dut (.*);", "  reset_unknown_outputs dut (.*);")
    if edit:
        text = edit(text)
    copy = tmp_path / "reset_tb_case.sv"
    copy.write_text(text)
    return copy


def test_slitx_ctrl_comes_out_of_reset_known(tmp_path):
    result = reset_script(tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result)
    assert found["unknown_outputs"] == 0
    assert found["checked_outputs"] == 25
    assert found["cpu_min"] >= 0


def test_unknown_and_floating_outputs_are_counted(tmp_path):
    copy = pointed_at_case(tmp_path)
    result = reset_script(tmp_path, "--testbench", str(copy), "--source", str(CASE))
    assert result.returncode == 0, result.stderr
    assert figures(result)["unknown_outputs"] == 2
    assert "unknown output lock" in result.stdout
    assert "unknown output cfg_rdata at address 7" in result.stdout


def test_missing_source_fails(tmp_path):
    result = reset_script(tmp_path, "--source", str(tmp_path / "absent.sv"))
    assert result.returncode != 0
    assert "missing source" in result.stderr
    assert "unknown_outputs" not in result.stdout


def test_missing_summary_line_fails(tmp_path):
    copy = pointed_at_case(tmp_path, lambda text: text.replace('$display("unknown_outputs', '$display("other'))
    result = reset_script(tmp_path, "--testbench", str(copy), "--source", str(CASE))
    assert result.returncode != 0
    assert "unknown_outputs" in result.stderr


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module slitx_ctrl (input logic clk_sys\nendmodule\n")
    result = reset_script(tmp_path, "--source", str(broken))
    assert result.returncode != 0
    assert "iverilog failed" in result.stderr
