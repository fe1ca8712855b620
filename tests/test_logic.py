"""Tests of the logic bench's verdict and case inputs"""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))
import logic  # noqa: E402
from model import run as model_run  # noqa: E402

PASSING = """CASE lock_inj_n10
CHECK PASS lock within 20 us of enable (lock after 12.00 us)
CHECK PASS pump and injection never on with cal_fail
RESULT checks=2 failures=0 assertions=0 late_edges=0
END
"""


def test_clean_case_passes():
    assert logic.judge(PASSING, "", 0, "lock_inj_n10") == (True, "", 2)


@pytest.mark.parametrize("change, why", [
    (("CHECK PASS pump", "CHECK FAIL pump"), "CHECK FAIL"),
    (("END\n", ""), "no END"),
    (("CASE lock_inj_n10\n", ""), "no CASE"),
    (("failures=0", "failures=x"), "unparsed"),
    (("RESULT checks=2 failures=0 assertions=0 late_edges=0\n", ""), "no RESULT"),
    (("assertions=0", "assertions=1"), "assertions"),
    (("checks=2", "checks=3"), "failed checks"),
])
def test_garbled_or_failing_output_fails(change, why):
    verdict, reason, _ = logic.judge(PASSING.replace(*change), "", 0, "lock_inj_n10")
    print(reason)
    assert not verdict
    assert why in reason


def test_assertion_line_fails():
    verdict, reason, _ = logic.judge("ASSERTION vctrl outside\n" + PASSING, "", 0, "lock_inj_n10")
    assert not verdict and reason.startswith("ASSERTION")


def test_crash_fails():
    assert not logic.judge(PASSING, "", 1, "lock_inj_n10")[0]


def test_other_case_name_fails():
    assert not logic.judge(PASSING, "", 0, "bypass")[0]


# Case inputs

@pytest.fixture(scope="module")
def tt():
    return logic.corner("tt")


def test_lock_range_is_the_largest_correction(tt):
    # The typed tt set peaks at 30 ps at 1.0 GHz and at about 42 ps at 500 MHz
    assert logic.lock_range_ps(tt, 10) == pytest.approx(30.0, abs=0.01)
    assert logic.lock_range_ps(tt, 5) == pytest.approx(42.43, abs=0.01)


def test_lock_theta_on_the_advancing_side(tt):
    # c(theta) = 0.29 (10 - theta) near the onset, so 8.7 ps of detune sits at theta = -20
    assert logic.lock_theta_ps(tt, 10, 8.7) == pytest.approx(-20.0, abs=0.15)


def test_detune_is_slow_and_near_nine_ps(tt):
    detune = logic.detune_ps(tt, 10)
    assert 6.0 < detune < 12.0


def test_r8_trim_targets_the_end_codes(tt):
    # Skew of each code at the lock theta, against the arbiter threshold
    for offset, centre, end in ((-60.0, 3.25, 0.25), (65.0, 3.5, 6.75)):
        params = logic.r8_trim(offset, centre)
        detune = logic.detune_ps(params, 10)
        theta = logic.lock_theta_ps(params, 10, detune)
        paths = params["paths"]
        skews = [pulse - theta - detune + paths["p1fall_to_div_ps"] - paths["ref_to_refd_ps"]
                 - params["pfd"]["lead_threshold_ps"] for pulse in paths["ref_to_pulse_ps"]]
        crossing = next(code - skews[code] / (skews[code + 1] - skews[code])
                        for code in range(7) if skews[code] <= 0 < skews[code + 1])
        print(offset, [round(s, 1) for s in skews], round(crossing, 3))
        assert crossing == pytest.approx(end, abs=0.01)


def test_band7_lock_point_is_50_mv_under_vmid(tt):
    params = logic.slow_band7_n5(tt, 0.05)
    band, vctrl = model_run.lock_point(params, 5)
    assert band == 7
    assert vctrl == pytest.approx(params["vmid_v"] - 0.05, abs=1e-4)


def test_midway_between_bands(tt):
    params = logic.midway_n10(logic.corner("slow"))
    vmid = params["vmid_v"]
    low = model_run.ring_freq_mhz(params, 1, vmid)
    high = model_run.ring_freq_mhz(params, 0, vmid)
    assert 1000.0 - low == pytest.approx(high - 1000.0, abs=0.01)
