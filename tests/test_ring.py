"""Ring bench: frequency of the ring alone and its deck"""

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench"))
import ring  # noqa: E402
import simrun  # noqa: E402


def wave(freq, duration=20e-9, low=0.0, high=1.3, samples=400):
    t = np.linspace(0, duration, int(duration * freq * samples) + 1)
    return {"time": t, "v(p1)": low + (high - low) * (0.5 + 0.5 * np.sin(2 * np.pi * freq * t))}


@pytest.mark.parametrize("freq", [1.0e9, 2.0e9, 2.7e9])
def test_fmax_known_answer(freq):
    assert ring.fmax_mhz(wave(freq)) == pytest.approx(freq / 1e6, rel=1e-4)


def test_fmax_reads_after_the_start():
    slow, fast = wave(0.5e9, duration=ring.START), wave(2.0e9)
    later = fast["time"] > ring.START
    joined = {"time": np.concatenate([slow["time"], fast["time"][later]]),
              "v(p1)": np.concatenate([slow["v(p1)"], fast["v(p1)"][later]])}
    assert ring.fmax_mhz(joined) == pytest.approx(2000.0, rel=1e-3)


def test_fmax_refuses_a_small_swing():
    with pytest.raises(simrun.SimError):
        ring.fmax_mhz(wave(2e9, low=0.4, high=0.9))


def test_fmax_refuses_too_few_cycles():
    with pytest.raises(simrun.SimError):
        ring.fmax_mhz(wave(0.5e9, duration=ring.START + 5e-9))


def test_fmax_refuses_a_garbled_wave():
    data = wave(2e9)
    data["v(p1)"][-100] = math.nan
    with pytest.raises((simrun.SimError, ring.osc.OscError, ValueError)):
        ring.fmax_mhz(data)


def test_missing_output_fails(tmp_path):
    with pytest.raises(simrun.SimError):
        simrun.read_wrdata(tmp_path / "out.dat", ring.PROBES)


def test_circuit_adds_the_converters_only_when_missing():
    alone = ring.circuit(".subckt slitx_ring vring vss inj band2 band1 band0 p1 p2 p3\n", "/x/slitx_buf.spice")
    both = ring.circuit(".subckt slitx_ring a\n.subckt slitx_buf b\n", "/x/slitx_buf.spice")
    assert ".include /x/slitx_buf.spice" in alone
    assert "slitx_buf.spice" not in both
    assert "xring vring 0 0 0 0 0 p1 p2 p3 slitx_ring" in alone
    assert "vvring vring 0 1.3" in alone
