"""dnx and C1's lower plate in the macro and the decks"""

import pathlib
import re

import pytest
from test_replica_supply import instances

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORE = ROOT / "spice" / "slitx_core.spice"
DECKS = [ROOT / "bench" / name for name in ("cp.sp", "pump.sp", "lpf.sp", "bias.sp")]


def symbol_pins(cell):
    """Pin names of a cell's symbol in netlist order."""
    text = (ROOT / "cells" / cell / f"{cell}.sym").read_text()
    return re.findall(r"^B 5 .*\{name=(\w+) dir=\w+\}", text, re.M)


def check_pin_counts(text, cells=("slitx_cp", "slitx_lpf")):
    """Every instance of the cells has exactly one node per symbol pin; returns the instance count."""
    count = 0
    for cell in cells:
        pins = symbol_pins(cell)
        assert pins, f"{cell} has no pins in its symbol"
        for nodes in instances(text, cell):
            assert len(nodes) == len(pins), f"{cell} instance has {len(nodes)} nodes for {len(pins)} pins"
            count += 1
    return count


def check_core_dnx(text):
    """slitx_core takes dnx into the pump, and the pump's c1b is the filter's c1b and nothing else."""
    print("checking dnx and c1b in slitx_core", flush=True)
    header = re.search(r"^\.subckt slitx_core ((?:.*\n\+)*.*)$", text, re.M)
    assert header, "no slitx_core subcircuit"
    ports = header.group(1).replace("\n+", " ").split()
    assert "dnx" in ports, "dnx is not a port of slitx_core"
    cp, lpf = instances(text, "slitx_cp"), instances(text, "slitx_lpf")
    assert len(cp) == 1 and len(lpf) == 1, "expected one pump and one filter"
    cp_pins = dict(zip(symbol_pins("slitx_cp"), cp[0]))
    lpf_pins = dict(zip(symbol_pins("slitx_lpf"), lpf[0]))
    assert cp_pins["dnx"] == "dnx", "the pump's dnx is not the macro's dnx"
    assert cp_pins["vctrl"] == lpf_pins["vctrl"], "pump and filter are on different vctrl nets"
    plate = cp_pins["c1b"]
    assert plate == lpf_pins["c1b"], "the pump's c1b does not reach the filter's c1b"
    assert plate not in ports and plate not in (lpf_pins["vss"], lpf_pins["vctrl"]), f"c1b is tied to {plate}"


def test_core_wires_dnx_to_the_plate():
    text = CORE.read_text()
    assert check_pin_counts(text) == 2
    check_core_dnx(text)


@pytest.mark.parametrize("deck", DECKS, ids=lambda path: path.name)
def test_deck_instances_match_the_symbols(deck):
    count = check_pin_counts(deck.read_text())
    print(f"{deck.name}: {count} pump and filter instances")
    assert count > 0


@pytest.mark.parametrize("old, new", [
    ("ibcp vmid vctrl c1b slitx_cp", "ibcp vmid vctrl vss slitx_cp"),
    ("xlpf vctrl c1b vss", "xlpf vctrl vss c1b"),
    ("preset icp3 icp2 icp1 icp0 ibcp vmid vctrl c1b slitx_cp", "preset icp3 icp2 icp1 icp0 ibcp vmid vctrl slitx_cp"),
    ("up upb dn dnb dnx en_cp", "up upb dn dnb vss en_cp"),
    ("en_buf bypass dnx\n", "en_buf bypass\n"),
])
def test_planted_wiring_faults_fail(old, new):
    text = CORE.read_text()
    assert old in text, f"{old!r} not in slitx_core"
    with pytest.raises(AssertionError):
        check_pin_counts(text.replace(old, new))
        check_core_dnx(text.replace(old, new))
