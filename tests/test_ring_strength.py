"""Ring injection strength"""

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench"))
import ring_strength  # noqa: E402

THETAS = [-24.6, -12.1, 0.4, 12.9, 25.4]


# Known slopes

def test_line_gives_its_slope():
    advances = [11.0 - 0.3 * theta for theta in THETAS]
    assert ring_strength.strength(THETAS, advances) == pytest.approx(0.3, rel=1e-9)


def test_steeper_line_reads_twice_the_strength():
    weak = ring_strength.strength(THETAS, [11.0 - 0.15 * theta for theta in THETAS])
    strong = ring_strength.strength(THETAS, [11.0 - 0.3 * theta for theta in THETAS])
    assert strong == pytest.approx(2 * weak, rel=1e-9)


def test_rising_advance_reads_negative():
    # A pulse that moves the edge more the later it comes is not injection locking
    assert ring_strength.strength(THETAS, [11.0 + 0.3 * theta for theta in THETAS]) == pytest.approx(-0.3)


def test_points_outside_the_span_are_left_out():
    thetas = THETAS + [-100.0, 100.0]
    advances = [11.0 - 0.2 * theta for theta in THETAS] + [60.0, 0.0]
    assert ring_strength.strength(thetas, advances) == pytest.approx(0.2, rel=1e-9)


def test_order_of_points_does_not_matter():
    advances = [11.0 - 0.25 * theta for theta in THETAS]
    forward = ring_strength.strength(THETAS, advances)
    backward = ring_strength.strength(THETAS[::-1], advances[::-1])
    assert forward == pytest.approx(backward, rel=1e-12)


# Bad input

@pytest.mark.parametrize("thetas, advances", [
    ([], []),
    (THETAS, [1.0, 2.0]),
    (THETAS, [1.0, 2.0, np.nan, 4.0, 5.0]),
    ([-25.0, 0.0], [3.0, 1.0]),
    ([0.0, 10.0, 20.0, 25.0], [4.0, 3.0, 2.0, 1.0]),
])
def test_bad_input_fails(thetas, advances):
    with pytest.raises(ring_strength.StrengthError):
        ring_strength.strength(thetas, advances)
