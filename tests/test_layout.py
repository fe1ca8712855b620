"""Drawn ring: node loads read from its extraction"""

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import extracted  # noqa: E402

NETLIST = """* test
.subckt slitx_ring p1 p2 vss
C0 p1 vss 10.5f
C1 plate1_0 p1 2.0f
C2 p2 p1 0.5f
C3 p2 vss 7e-15
.ends
"""


def test_node_ff_known_answer():
    assert extracted.node_ff(NETLIST, "p1") == pytest.approx(13.0)
    assert extracted.node_ff(NETLIST, "p2") == pytest.approx(7.5)


def test_node_ff_skips_named_nets_in_either_order():
    assert extracted.node_ff(NETLIST, "p1", skip=("plate",)) == pytest.approx(11.0)
    swapped = NETLIST.replace("C1 plate1_0 p1", "C1 p1 plate1_0")
    assert extracted.node_ff(swapped, "p1", skip=("plate",)) == pytest.approx(11.0)


@pytest.mark.parametrize("value, ff", [("1p", 1000.0), ("250a", 0.25), ("3.5e-15", 3.5), ("2f", 2.0)])
def test_farads_to_ff_units(value, ff):
    assert extracted.farads_to_ff(value) == pytest.approx(ff)


@pytest.mark.parametrize("text, node", [
    (NETLIST, "p3"),
    (NETLIST.replace("10.5f", "ten"), "p1"),
    (NETLIST.replace("C3 p2 vss 7e-15", "C3 p2"), "p2"),
    ("", "p1"),
])
def test_node_ff_refuses_garbled_input(text, node):
    with pytest.raises(ValueError):
        extracted.node_ff(text, node)


@pytest.fixture(scope="module")
def ring_netlist():
    subprocess.run(["make", "-s", "gds", "netlists"], cwd=ROOT, check=True)
    subprocess.run(["signoff", "extract", "signoff/slitx_ring.toml", "slitx_ring"], cwd=ROOT, check=True,
                   capture_output=True)
    return (ROOT / "build" / "extracted" / "slitx_ring.spice").read_text()


def test_ring_nodes_carry_equal_loads(ring_netlist):
    loads = [extracted.node_ff(ring_netlist, node) for node in ("p1", "p2", "p3")]
    print(f"extracted node loads {loads} fF")
    assert max(loads) - min(loads) < 0.05 * min(loads)


def test_replica_stage_carries_node_1_wiring(ring_netlist):
    wiring = extracted.node_ff(ring_netlist, "p1", skip=("plate",))
    line = next(line for line in (ROOT / "build" / "xschem" / "slitx_inj.spice").read_text().splitlines()
                if line.startswith("cw_vn "))
    replica = extracted.farads_to_ff(line.split()[3])
    print(f"p1 wiring outside the bank {wiring:.2f} fF, replica's cw_vn {replica:.2f} fF")
    assert replica == pytest.approx(wiring, rel=0.03)
