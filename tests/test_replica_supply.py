"""Replica supply connections"""

import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import blocks  # noqa: E402
import duty  # noqa: E402

INJ_SUPPLY = 2
LDO_BIAS, LDO_INPUT, LDO_OUTPUT = 3, 4, 5


def instances(text, cell):
    """Node lists of every instance of a subcircuit, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    found = []
    for line in joined.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1] == cell:
            found.append(words[1:-1])
    return found


def diodes(text):
    """Nodes tied as NMOS diodes (drain on gate)."""
    joined = re.sub(r"\n\+", " ", text)
    tied = set()
    for line in joined.splitlines():
        words = line.split()
        if len(words) > 5 and words[0].lower().startswith("x") and "nfet" in words[5] and words[1] == words[2]:
            tied.add(words[1])
    return tied


def check_replica_supply(text, vctrl="vctrl", vring="vring"):
    """The injector's supply is its own follower of vctrl, biased alone, and not the ring supply."""
    print("checking the injector's supply and its follower", flush=True)
    injectors = instances(text, "slitx_inj")
    assert len(injectors) == 1, "expected one slitx_inj"
    supply = injectors[0][INJ_SUPPLY]
    assert supply != vring, "the replica's ring-stage copy is on the ring supply"

    regulators = instances(text, "slitx_ldo")
    followers = [nodes for nodes in regulators if nodes[LDO_OUTPUT] == supply]
    assert len(followers) == 1, f"{supply} must be driven by exactly one slitx_ldo"
    follower = followers[0]
    assert follower[LDO_INPUT] == vctrl, "the follower must take vctrl"

    # The follower's bias current must not be shared with another diode
    bias = follower[LDO_BIAS]
    assert all(nodes[LDO_BIAS] != bias for nodes in regulators if nodes is not follower)
    assert bias not in diodes(text), f"{bias} also feeds a bench diode"
    assert any(nodes[LDO_OUTPUT] == vring for nodes in regulators), "no regulator drives the ring supply"


def test_core_netlist():
    check_replica_supply((ROOT / "spice" / "slitx_core.spice").read_text())


def test_block_measurement_decks():
    check_replica_supply(blocks.injection_circuit(1, 0.95, True, [2e-9]))
    text, _ = blocks.reference_circuit(0.95)
    check_replica_supply(text)


def test_duty_deck():
    check_replica_supply(duty.circuit(1, 0.95, True))


def test_check_catches_the_ring_supply():
    text = (ROOT / "spice" / "slitx_core.spice").read_text().replace("xinj vdd vss vrep", "xinj vdd vss vring")
    with pytest.raises(AssertionError):
        check_replica_supply(text)


def test_check_catches_a_shared_bias():
    text = blocks.injection_circuit(1, 0.95, True, [2e-9]).replace("vctrl vrep slitx_ldo", "vctrl vrep slitx_ldo\n"
                                                                    "xshare ibbufrep ibbufrep 0 0 sky130_fd_pr__nfet_01v8")
    with pytest.raises(AssertionError):
        check_replica_supply(text)


def test_check_catches_a_missing_follower():
    text = (ROOT / "spice" / "slitx_core.spice").read_text()
    text = "\n".join(line for line in text.splitlines() if not line.startswith("xrepldo"))
    with pytest.raises(AssertionError):
        check_replica_supply(text)
