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

# Diode load of the replica supply, sized to draw the ring's current
REPLICA_LOAD = {"model": "sky130_fd_pr__nfet_01v8_lvt", "l": 0.5, "w": 11.0, "nf": 2.0, "m": 1.0}

# RC ahead of the follower's input, about 90 kOhm and 0.1 pF
INPUT_RESISTOR = {"model": "sky130_fd_pr__res_high_po_0p35", "l": 90.0}
INPUT_CAPACITOR = {"model": "sky130_fd_pr__cap_mim_m3_1", "w": 7.0, "l": 7.0}


def instance_words(text):
    """Words of every subcircuit instance line, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x"):
            yield words


def instances(text, cell):
    """Node lists of every instance of a subcircuit."""
    return [words[1:-1] for words in instance_words(text) if words[-1] == cell]


def diodes(text):
    """Nodes tied as NMOS diodes (drain on gate)."""
    return {words[1] for words in instance_words(text) if len(words) > 5 and "nfet" in words[5] and words[1] == words[2]}


def sizes_of(words):
    return dict(word.lower().split("=", 1) for word in words if "=" in word)


def diode_loads(text, node):
    """Model and sizes of every NMOS diode from node to ground."""
    loads = []
    for words in instance_words(text):
        if len(words) >= 6 and "nfet" in words[5] and words[1] == words[2] == node and words[3] in ("vss", "0"):
            sizes = sizes_of(words[6:])
            loads.append({"model": words[5], **{key: float(sizes.get(key, "1")) for key in ("l", "w", "nf", "m")}})
    return loads


def passives(text, kind):
    """Nodes, model and sizes of every kit resistor or capacitor whose model contains kind."""
    found = []
    for words in instance_words(text):
        models = [index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__") and kind in word]
        if not models:
            continue
        index = models[0]
        sizes = sizes_of(words[index + 1:])
        found.append({"nodes": words[1:3], "model": words[index],
                      **{key: float(value) for key, value in sizes.items() if key in ("l", "w")}})
    return found


def check_replica_supply(text, vctrl="vctrl", vring="vring"):
    """The injector's supply is its own loaded follower of vctrl behind an RC, biased alone, and not the ring supply."""
    print("checking the injector's supply and its follower", flush=True)
    injectors = instances(text, "slitx_inj")
    assert len(injectors) == 1, "expected one slitx_inj"
    supply = injectors[0][INJ_SUPPLY]
    assert supply != vring, "the replica's ring-stage copy is on the ring supply"

    regulators = instances(text, "slitx_ldo")
    followers = [nodes for nodes in regulators if nodes[LDO_OUTPUT] == supply]
    assert len(followers) == 1, f"{supply} must be driven by exactly one slitx_ldo"
    follower = followers[0]

    # The follower takes vctrl through an RC, whose capacitor takes the packet the pair couples back
    source = follower[LDO_INPUT]
    assert source != vctrl, "the follower takes vctrl directly, so the copy's packet reaches the filter"
    resistors = [{key: item[key] for key in INPUT_RESISTOR if key in item}
                 for item in passives(text, "res_") if sorted(item["nodes"]) == sorted([vctrl, source])]
    assert resistors == [INPUT_RESISTOR], f"expected one {INPUT_RESISTOR} from {vctrl} to {source}, found {resistors}"
    capacitors = [item for item in passives(text, "cap_") if source in item["nodes"]]
    assert len(capacitors) == 1, f"expected one capacitor on {source}, found {capacitors}"
    ground = [node for node in capacitors[0]["nodes"] if node != source]
    assert ground in (["vss"], ["0"]), f"the capacitor on {source} must go to ground, found {capacitors[0]['nodes']}"
    assert {key: capacitors[0][key] for key in INPUT_CAPACITOR} == INPUT_CAPACITOR

    # The follower's bias current must not be shared with another diode
    bias = follower[LDO_BIAS]
    assert all(nodes[LDO_BIAS] != bias for nodes in regulators if nodes is not follower)
    assert bias not in diodes(text), f"{bias} also feeds a bench diode"
    assert any(nodes[LDO_OUTPUT] == vring for nodes in regulators), "no regulator drives the ring supply"

    # Without the ring's current the follower sits several mV above vring
    loads = diode_loads(text, supply)
    assert loads == [REPLICA_LOAD], f"{supply} carries {loads}, expected one diode load {REPLICA_LOAD}"


def test_core_netlist():
    check_replica_supply((ROOT / "spice" / "slitx_core.spice").read_text())


def test_block_measurement_decks():
    check_replica_supply(blocks.injection_circuit(1, 0.95, True, [2e-9]))
    text, _ = blocks.reference_circuit(0.95)
    check_replica_supply(text)


def test_duty_deck():
    check_replica_supply(duty.circuit(1, 0.95, True))


def core_text():
    return (ROOT / "spice" / "slitx_core.spice").read_text()


def injection_text():
    return blocks.injection_circuit(1, 0.95, True, [2e-9])


def duty_text():
    return duty.circuit(1, 0.95, True)


def drop_lines(text, *starts):
    return "\n".join(line for line in text.splitlines() if not line.startswith(starts))


PLANTED = {
    "missing load": lambda: drop_lines(core_text(), "xrepload"),
    "half load": lambda: duty_text().replace("L=0.5 W=11 nf=2", "L=0.5 W=5.5 nf=2"),
    "load on the ring": lambda: injection_text().replace("xrepload vrep vrep", "xrepload vring vring"),
    "missing input filter": lambda: drop_lines(core_text(), "xrepin ", "xrepinc ").replace(
        "ibbuf vrepin vrep slitx_ldo", "ibbuf vctrl vrep slitx_ldo"),
    "missing input capacitor": lambda: drop_lines(duty_text(), "xrepinc "),
    "short input resistor": lambda: injection_text().replace("res_high_po_0p35 L=90", "res_high_po_0p35 L=45"),
    "ring supply": lambda: core_text().replace("xinj vdd vss vrep", "xinj vdd vss vring"),
    "shared bias": lambda: injection_text().replace(
        "vrepin vrep slitx_ldo", "vrepin vrep slitx_ldo\nxshare ibbufrep ibbufrep 0 0 sky130_fd_pr__nfet_01v8"),
    "missing follower": lambda: drop_lines(core_text(), "xrepldo"),
}


@pytest.mark.parametrize("case", sorted(PLANTED))
def test_check_catches(case):
    print(f"replica supply check: planted {case}")
    with pytest.raises(AssertionError):
        check_replica_supply(PLANTED[case]())
