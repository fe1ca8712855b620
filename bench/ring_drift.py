"""Ring period drift after start-up"""

import os
import pathlib
import re
import sys

import numpy as np

import measure
import osc
import simrun

VCTRL = 0.95
START, STOP, WINDOW = 30e-9, 300e-9, 30e-9
STEPS_PER_CYCLE = 100

# Band 1 at every corner, and a slow band with only its lowest bit off at slow
BANDS = {"tt": (1,), "slow": (1, 6), "fast": (1,)}

# Regulator and converter input nodes, preset from a seed run that reads them over its last cycles
REGULATOR_NODES = ("xldo.pgate", "xldo.lag", "vring")
CONVERTER_INPUTS = {"p1": "xbuf.a1", "p2": "xbuf.a2", "p3": "xbuf.a3"}
SEED_STOP, SEED_WINDOW = 200e-9, 20e-9

PROBES = ["v(p1)", "v(vring)"] + [f"v(xring.plate1_{bit})" for bit in range(3)]
SEED_PROBES = ([f"v({node})" for node in REGULATOR_NODES] + [f"v({node})" for node in CONVERTER_INPUTS]
               + [f"v({node})" for node in CONVERTER_INPUTS.values()])


class DriftError(RuntimeError):
    pass


# Measurements

def window_periods(edges, start=START, stop=STOP, window=WINDOW):
    """Mean period in each whole window from start to stop, from the edges inside it."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise DriftError("edge times must be a list of finite numbers")
    if np.any(np.diff(edges) <= 0):
        raise DriftError("edge times must rise")
    count = int(round((stop - start) / window))
    if count < 2:
        raise DriftError(f"{start:g} to {stop:g} s holds fewer than two windows of {window:g} s")
    periods = []
    for index in range(count):
        low = start + index * window
        inside = edges[(edges >= low) & (edges < low + window)]
        if inside.size < 3:
            raise DriftError(f"only {inside.size} edges between {low:g} and {low + window:g} s")

        # Reject a missing edge, which would read as a longer period
        gaps = np.diff(np.concatenate(([low], inside, [low + window])))
        typical = np.median(np.diff(inside))
        if np.any(gaps > 1.5 * typical):
            raise DriftError(f"edges missing between {low:g} and {low + window:g} s")
        periods.append((inside[-1] - inside[0]) / (inside.size - 1))
    return np.array(periods)


def drift(edges, start=START, stop=STOP, window=WINDOW):
    """First and last window periods, the signed change between them and the spread of all windows (%)."""
    periods = window_periods(edges, start, stop, window)
    first, last = float(periods[0]), float(periods[-1])
    return {
        "first": first,
        "last": last,
        "change_pct": (last - first) / first * 100,
        "spread_pct": float((periods.max() - periods.min()) / periods.mean() * 100),
    }


def cycle_mean(t, v, edges, window=SEED_WINDOW):
    """Mean of v over the last whole cycles, between edges, that span at least window."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if t.shape != v.shape or t.size < 2 or not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise DriftError("waveform must be two finite arrays of one length")
    if edges.ndim != 1 or edges.size == 0:
        raise DriftError("no edges to average between")
    earlier = edges[edges <= edges[-1] - window]
    if earlier.size == 0:
        raise DriftError(f"the edges do not span {window:g} s")
    low, high = earlier[-1], edges[-1]
    inner = (t > low) & (t < high)
    times = np.concatenate(([low], t[inner], [high]))
    values = np.concatenate(([np.interp(low, t, v)], v[inner], [np.interp(high, t, v)]))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / (high - low))


def start_levels(text):
    """Ring node voltages that the circuit's .ic line holds at the operating point."""
    levels = {node: float(value) for node, value in re.findall(r"v\((p[123])\)=([-0-9.eE+]+)", text)}
    if sorted(levels) != ["p1", "p2", "p3"]:
        raise DriftError(f"the circuit's .ic line sets {sorted(levels)}, not p1, p2 and p3")
    return levels


def preset(wave, levels):
    """Regulator nodes at their settled means, and each converter input at the settled charge
    of its coupling capacitor above the voltage at which its ring node starts."""
    edges = measure.crossings(wave["time"], wave["v(p1)"], float(wave["v(vring)"][-1]) / 2, "fall")
    mean = {name: cycle_mean(wave["time"], wave[f"v({name})"], edges)
            for name in list(REGULATOR_NODES) + list(CONVERTER_INPUTS) + list(CONVERTER_INPUTS.values())}
    state = {node: mean[node] for node in REGULATOR_NODES}
    for ring_node, input_node in CONVERTER_INPUTS.items():
        state[input_node] = mean[input_node] - mean[ring_node] + levels[ring_node]
    return state


# Runs

def circuit(band, state=None):
    """The osc bench circuit, with vring and the preset nodes held at the operating point."""
    text = osc.circuit(band, VCTRL).strip()
    if state is None:
        return text
    start = f"v(vring)={VCTRL:.4f}"
    if text.count(start) != 1:
        raise DriftError(f"the osc bench circuit has no single {start} to replace")
    return text.replace(start, " ".join(f"v({node})={value:.6f}" for node, value in state.items()))


def simulate(header, netlist, folder, band, stop, probes, state=None):
    folder.mkdir(parents=True, exist_ok=True)
    step = 1.0 / (osc.guess_mhz(band, VCTRL) * 1e6) / STEPS_PER_CYCLE
    text = "\n".join([
        f"* ring drift band {band} vctrl {VCTRL}",
        f".include {header}",
        f".include {netlist}",
        circuit(band, state),
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
        "wrdata out.dat " + " ".join(probes),
        ".endc",
        ".end",
        "",
    ])
    (folder / "drift.sp").write_text(text)
    (folder / "out.dat").unlink(missing_ok=True)
    code, log = simrun.ngspice("drift.sp", folder)
    (folder / "drift.log").write_text(log)
    simrun.check_log(f"band {band}", folder, code, log)
    return simrun.read_wrdata(folder / "out.dat", probes)


def main():
    header, netlist = simrun.header(), simrun.netlist()
    corner = simrun.corner()
    if corner not in BANDS:
        raise DriftError(f"no bands chosen for corner {corner}")
    base = pathlib.Path(os.environ.get("SIGNOFF_DIR") or simrun.workdir("ring_drift"))

    for band in BANDS[corner]:
        # Seed the regulator and the converters' coupling capacitors
        # Both settle over 30 to 200 ns from a cold start and move the period by about 0.03 %,
        # so only the ring starts from the operating point in the measured run.
        print(f"ring drift: band {band} at {VCTRL} V, {corner}, seed run of {SEED_STOP * 1e9:.0f} ns in {base}",
              flush=True)
        seed = simulate(header, netlist, base / f"b{band}_seed", band, SEED_STOP, SEED_PROBES)
        state = preset(seed, start_levels(circuit(band)))
        print("ring drift: preset " + ", ".join(f"{node} {value:.4f} V" for node, value in state.items()),
              flush=True)

        # Run the ring from the operating point
        print(f"ring drift: band {band}, measured run of {STOP * 1e9:.0f} ns", flush=True)
        wave = simulate(header, netlist, base / f"b{band}", band, STOP + 2e-9, PROBES, state)
        t = wave["time"]
        span = (t >= START) & (t <= STOP)
        level = float(wave["v(vring)"][span].mean()) / 2
        result = drift(measure.crossings(t, wave["v(p1)"], level, "fall"))
        vring = wave["v(vring)"]
        early = vring[(t >= START) & (t < START + WINDOW)].mean()
        late = vring[(t >= STOP - WINDOW) & (t <= STOP)].mean()

        print(f"period_first_b{band}_ps = {result['first'] * 1e12:.4f}")
        print(f"period_last_b{band}_ps = {result['last'] * 1e12:.4f}")
        print(f"period_change_b{band}_pct = {result['change_pct']:.5f}")
        print(f"period_spread_b{band}_pct = {result['spread_pct']:.5f}")
        print(f"vring_change_b{band}_mv = {(late - early) * 1e3:.4f}")

        # Report where the off plates of node 1 swing
        for bit in range(3):
            if not (band >> bit) & 1:
                plate = wave[f"v(xring.plate1_{bit})"][span]
                print(f"plate1_{bit}_min_b{band}_v = {plate.min():.4f}")
                print(f"plate1_{bit}_max_b{band}_v = {plate.max():.4f}")

    print(f"cpu_min = {simrun.cpu_minutes():.3g}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"ring drift failed: {error}", file=sys.stderr)
        sys.exit(1)
