"""Ring bench: the ring alone at the top of its range, on the netlist that signoff gives (the extracted ring)"""

import os
import pathlib
import sys

import osc
import simrun

VRING = 1.3            # top of the regulated supply's range, where band 0 is fastest
BAND = 0
TSTOP = 20e-9
START = 5e-9           # the converters' inputs settle within a few periods of the start
STEP = 2e-12           # under a hundredth of the fastest period that the corners give (about 0.28 ns)
SWING = 0.9            # p1 must swing over this share of vring, so the ring oscillates rail to rail

PROBES = ["v(p1)"]


def circuit(netlist_text, buf_netlist):
    """Ring on a held vring, band 0, injection gate at vss; each node drives its slitx_buf converter."""
    bits = " ".join("hi" if (BAND >> bit) & 1 else "0" for bit in (2, 1, 0))
    lines = []
    # The analog configuration of the ring lists the ring alone, so the converters come from their schematic
    if ".subckt slitx_buf " not in netlist_text.lower():
        kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), simrun.KIT_CELLS)
        lines += [f".include {kit}", f".include {buf_netlist}"]
    lines += [
        "vvdd vdd 0 {vdd}",
        "vlogic hi 0 {vdd}",
        f"vvring vring 0 {VRING}",
        f"xring vring 0 0 {bits} p1 p2 p3 slitx_ring",
        "xbuf vdd 0 p1 p2 p3 0 0 hi out divclk slitx_buf",
        f".ic v(p1)=0 v(p2)={VRING} v(p3)=0",
    ]
    return "\n".join(lines)


def fmax_mhz(wave):
    """Frequency of p1 over the last whole cycles after START, in MHz.

    The converters' outputs are not read: started cold, their coupling nodes take longer than this
    run to settle at some corners, while the load they put on the ring's nodes is already in place.
    """
    t, p1 = wave["time"], wave["v(p1)"]
    window = p1[t >= START]
    if window.size < 2 or window.max() - window.min() < SWING * VRING:
        raise simrun.SimError(f"p1 swings less than {SWING} of vring = {VRING} V after {START:.3g} s")
    ring = osc.cycle_frequency(t, p1, osc.swing_middle(t, p1, START), "fall", START)
    if ring is None:
        raise simrun.SimError(f"fewer than {osc.CYCLES} whole cycles on p1 after {START:.3g} s")
    return ring / 1e6


def main():
    netlist = simrun.netlist()
    buf = simrun.ROOT / "build" / "xschem" / "slitx_buf.spice"
    text = pathlib.Path(netlist).read_text()
    if ".subckt slitx_buf " not in text.lower() and not buf.is_file():
        raise simrun.SimError(f"{buf} is missing: run make first")
    wave = simrun.run("ring", circuit(text, buf), f"tran {STEP:.3g} {TSTOP:.3g} 0 {STEP:.3g}", PROBES,
                      options="trtol=1")
    print(f"fmax_mhz = {fmax_mhz(wave):.2f}")
    print(f"cpu_min = {simrun.cpu_minutes():.3g}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        sys.exit(1)
