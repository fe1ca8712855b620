"""Held pump error over the trim"""

import copy
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import hold  # noqa: E402


def example(en_fall=0.4, dnx_rise=0.7, dnx_fall=-0.3, hold_na=-0.7, c1=100.0, c2=0.66):
    return {"pump": {"en_fall_fc": en_fall, "en_rise_fc": -0.03, "dnx_rise_fc": dnx_rise, "dnx_fall_fc": dnx_fall,
                     "dnx_charge_fc": 28.6, "hold_na": hold_na},
            "filter": {"c1_pf": c1, "c2_pf": c2}}


def test_known_answer_at_the_end_of_the_hold():
    # 0.8 fC of edges, then -0.7 nA for 3.2 us takes it to -1.44 fC on 100.66 pF
    error = hold.hold_error_mv(example())
    print(f"hold error {error:.6f} mV")
    assert error == pytest.approx(-1.44 / 100.66, rel=1e-9)


def test_known_answer_at_the_start_of_the_hold():
    # Edges of 4 fC outweigh the 1.6 fC that a -0.5 nA hold takes back
    error = hold.hold_error_mv(example(en_fall=3.0, dnx_rise=1.5, dnx_fall=-0.5, hold_na=-0.5))
    print(f"hold error {error:.6f} mV")
    assert error == pytest.approx(4.0 / 100.66, rel=1e-9)


def test_sign_follows_the_charge():
    up = hold.hold_error_mv(example(hold_na=2.0))
    down = hold.hold_error_mv(example(en_fall=-0.4, dnx_rise=-0.7, dnx_fall=0.3, hold_na=-2.0))
    print(f"charging {up:.6f} mV, discharging {down:.6f} mV")
    assert up == pytest.approx((0.8 + 6.4) / 100.66) and down == pytest.approx(-up)


def test_hold_time_scales_the_current_term():
    assert hold.hold_error_mv(example(en_fall=0, dnx_rise=0, dnx_fall=0, hold_na=1.0), hold_us=6.4) == \
        pytest.approx(2 * hold.hold_error_mv(example(en_fall=0, dnx_rise=0, dnx_fall=0, hold_na=1.0)))


def test_architecture_example_reaches_the_limit():
    # 10 fC at the edges of en, or 3 nA over the 3.2 us hold, is about 0.1 mV
    assert hold.hold_error_mv(example(en_fall=10.0, dnx_rise=0, dnx_fall=0, hold_na=0)) == pytest.approx(0.0993, abs=1e-4)
    assert hold.hold_error_mv(example(en_fall=0, dnx_rise=0, dnx_fall=0, hold_na=3.0)) == pytest.approx(0.0954, abs=1e-4)


@pytest.mark.parametrize("change", [
    lambda p: p["pump"].pop("hold_na"),
    lambda p: p["pump"].update(dnx_rise_fc=float("nan")),
    lambda p: p["pump"].update(en_fall_fc="0.4"),
    lambda p: p["pump"].update(dnx_fall_fc=True),
    lambda p: p["filter"].update(c1_pf=-0.66),
    lambda p: p.pop("filter"),
    lambda p: p.update(pump=[]),
])
def test_missing_or_garbled_input_fails(change):
    bad = copy.deepcopy(example())
    change(bad)
    with pytest.raises(hold.HoldError):
        hold.hold_error_mv(bad)


def test_zero_hold_time_fails():
    with pytest.raises(hold.HoldError):
        hold.hold_error_mv(example(), hold_us=0)
