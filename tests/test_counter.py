"""Frequency counter and reference monitor of slitx_ctrl"""

import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests" / "cases" / "counter_tb.sv"
SOURCES = [ROOT / "rtl" / name for name in
           ("slitx_sync.sv", "slitx_reset_sync.sv", "slitx_counter.sv", "slitx_refmon.sv")]

WINDOWS = ("band_125", "band_400", "lock_100", "lock_80", "stopped", "lead_high", "lead_low", "lead_half")
MONITOR = ("coincident", "sys_fast", "sys_slow")
STOPS = tuple(f"{level}_{step}" for step in range(4) for level in ("high", "low"))

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")


class BenchError(RuntimeError):
    pass


def parse(text):
    """Figures of the counter bench by case; raise unless every case printed exactly once."""
    results = {}
    for name in WINDOWS:
        found = re.findall(rf"^window {name} count = (\d+) lead = (\d+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"window {name} printed {len(found)} times")
        results[name] = tuple(int(value) for value in found[0])
    for name in MONITOR:
        found = re.findall(rf"^monitor {name} flagged = (\d+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"monitor {name} printed {len(found)} times")
        results[name] = int(found[0])
    for name in STOPS:
        found = re.findall(rf"^stop {name} edges = (\d+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"stop {name} printed {len(found)} times")
        results[name] = int(found[0])
    if "counter cases done" not in text:
        raise BenchError("the counter bench did not finish")
    return results


def run_bench(workdir, sources=SOURCES):
    print(f"compiling the counter bench in {workdir}", flush=True)
    image = workdir / "counter.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(BENCH), *map(str, sources)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed: {compiled.stderr.strip()}")
    print("running the counter bench", flush=True)
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    if ran.returncode != 0:
        raise BenchError(f"vvp failed: {ran.stderr.strip()}")
    return parse(ran.stdout)


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    return run_bench(tmp_path_factory.mktemp("counter"))


@pytest.mark.parametrize("name, expected", [
    ("band_125", 40),      # 125 MHz over 32 reference cycles
    ("band_400", 128),     # 400 MHz, the fastest band at N = 5, fast corner
    ("lock_100", 64),      # on target, 100 ppm fast
    ("lock_80", 51),       # 80 MHz over 64 reference cycles
])
def test_count_of_a_known_frequency(results, name, expected):
    count, _ = results[name]
    assert abs(count - expected) <= 1


def test_stopped_ring_reads_zero(results):
    assert results["stopped"][0] == 0


def test_lead_samples(results):
    assert results["lead_high"][1] == 32
    assert results["lead_low"][1] == 0
    assert abs(results["lead_half"][1] - 32) <= 1


@pytest.mark.parametrize("name", MONITOR)
def test_running_reference_is_never_flagged(results, name):
    assert results[name] == 0


@pytest.mark.parametrize("name", STOPS)
def test_stopped_reference_is_flagged_within_eleven_cycles(results, name):
    assert 1 <= results[name] <= 11


def test_missing_source_fails(tmp_path):
    with pytest.raises(BenchError, match="iverilog failed"):
        run_bench(tmp_path, SOURCES[:-1] + [tmp_path / "absent.sv"])


def test_garbled_output_fails():
    text = "\n".join(f"window {name} count = 1 lead = 0" for name in WINDOWS[:-1])
    with pytest.raises(BenchError, match="lead_half"):
        parse(text + "\ncounter cases done\n")
