#!/usr/bin/env python3
"""Typed parameter sets for the model tests and the logic bench"""

import json
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
from model import params as model_params  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent

# Figures typed in: osc, cp, lpf, ldo, pfd, inj, buf, div and bias benches (schematic). preset holds
# the preset drive's current sourced at 0.25 V (uA), its resistance 0.2 V below and above vmid (kOhm)
# and its current sunk at 1.3 V (uA), from make preset-drive. out is the path from p1's fall to out's
# rise (ps) in the model bench's block measurements, with the extracted ring.
CORNERS = {
    "tt": {
        "vdd": 1.8, "temp": 27, "vmid": 0.950,
        "bands": [1482, 1014, 762, 613, 510, 438, 383, 341],
        "band0_top": 2832, "band7_bottom": 32.0,
        "up10": 14.96, "dn10": 14.98, "offset10": 3.3, "offset5": -26.0,
        "r1": [11.51, 9.58, 8.22, 7.19, 6.39, 5.75], "c1": 100.6, "c2": 0.66,
        "ugb": 71.5, "threshold": -0.63, "on_time": 360.0,
        "width": 113.0, "code0": 337.3, "lsb": 22.38, "k": 0.29,
        "converter": 293.0, "tcq": 115.1,
        "dnx": 28.60, "en_fall": 0.373, "en_rise": -0.029, "dnx_rise": 1.107, "dnx_fall": -0.315,
        "hold": -0.683,
        "preset": [113.0, 2.29, 2.96, 114.0], "out": 421.5,
    },
    "slow": {
        "vdd": 1.71, "temp": 105, "vmid": 0.904,
        "bands": [1165, 775, 573, 456, 377, 322, 281, 249],
        "band0_top": 2204, "band7_bottom": 30.9,
        "up10": 12.12, "dn10": 12.13, "offset10": -0.6, "offset5": -26.0,
        "r1": [13.60, 11.31, 9.71, 8.49, 7.56, 6.79], "c1": 109.7, "c2": 0.75,
        "ugb": 45.0, "threshold": -1.13, "on_time": 506.0,
        "width": 134.0, "code0": 457.1, "lsb": 21.36, "k": 0.26,
        "converter": 375.0, "tcq": 146.3,
        "dnx": 23.02, "en_fall": 0.008, "en_rise": -0.015, "dnx_rise": 0.932, "dnx_fall": -0.446,
        "hold": -0.279,
        "preset": [89.8, 3.17, 3.45, 94.2], "out": 528.4,
    },
    "fast": {
        "vdd": 1.89, "temp": -40, "vmid": 0.997,
        "bands": [1991, 1408, 1078, 877, 735, 635, 558, 498],
        "band0_top": 3738, "band7_bottom": 44.2,
        "up10": 18.66, "dn10": 18.69, "offset10": 3.5, "offset5": -24.4,
        "r1": [9.62, 8.01, 6.87, 6.01, 5.34, 4.81], "c1": 89.7, "c2": 0.58,
        "ugb": 117.1, "threshold": -0.38, "on_time": 265.0,
        "width": 101.0, "code0": 256.9, "lsb": 22.42, "k": 0.30,
        "converter": 230.0, "tcq": 91.5,
        "dnx": 35.69, "en_fall": 0.552, "en_rise": -0.049, "dnx_rise": 1.356, "dnx_fall": -0.122,
        "hold": -0.617,
        "preset": [142.0, 1.64, 2.49, 132.5], "out": 331.8,
    },
}

VCTRL = [round(0.6 + 0.05 * i, 2) for i in range(15)]
RING_MHZ = [500.0, 750.0, 1000.0]
THETA = sorted(set([-1000.0, -900.0, -800.0, -700.0, -600.0, -500.0, -450.0, -400.0, -350.0, -300.0,
                    -250.0] + [float(t) for t in range(-200, 61, 10)] + [100.0, 150.0, 200.0,
                    250.0, 300.0, 350.0, 400.0, 450.0, 500.0, 600.0, 700.0, 800.0, 900.0, 1000.0]))

# Shape choices for what no bench has measured
ONSET_PS = 10.0
LOCK_RANGE_1GHZ_PS = 30.0
DNX_DETUNE_PS = 9.0


def ring_shape(corner):
    """Fit f ~ (v - vt)^alpha / v through vmid and the two window-end figures."""
    vmid = corner["vmid"]
    top = corner["band0_top"] / corner["bands"][0]
    bottom = corner["band7_bottom"] / corner["bands"][7]
    best = None
    for step in range(1, 580):
        vt = step / 1000.0
        alpha = math.log(top * 1.3 / vmid) / math.log((1.3 - vt) / (vmid - vt))
        error = abs(((0.6 - vt) / (vmid - vt)) ** alpha * vmid / 0.6 - bottom)
        if best is None or error < best[0]:
            best = (error, vt, alpha)
    _, vt, alpha = best
    return lambda v: ((v - vt) / (vmid - vt)) ** alpha * vmid / v


def correction_row(period, width, k):
    """One-sided c(theta): advance before the onset, dead zone while p1 is low, delay on its rise."""
    c_max = LOCK_RANGE_1GHZ_PS * math.sqrt(period / 1000.0)
    half = period / 2.0
    points = [(-half, -k * width / 2.0), (-half + width, c_max / 2.0),
              (ONSET_PS - c_max / k - 50.0, c_max), (ONSET_PS - c_max / k, c_max),
              (ONSET_PS, 0.0), (half - width, 0.0), (half, -k * width / 2.0)]
    row = []
    for theta in THETA:
        t = min(max(theta, -half), half)
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            if x0 <= t <= x1:
                row.append(round(y0 + (y1 - y0) * (t - x0) / (x1 - x0), 2))
                break
    return row


def make(name, corner):
    shape = ring_shape(corner)
    vmid = corner["vmid"]
    freq = [[round(f * shape(v), 1) for v in VCTRL] for f in corner["bands"]]
    current = [[round(0.52 * shape(v) * v / vmid, 3) for v in VCTRL] for _ in corner["bands"]]
    to_pulse = [round(corner["code0"] + corner["lsb"] * code, 1) for code in range(8)]
    to_div = corner["converter"] + corner["tcq"]
    source, below, above, sink = corner["preset"]
    preset_v = [0.25, round(vmid - 0.2, 3), vmid, round(vmid + 0.2, 3), 1.3]
    preset_ua = [source, round(0.2 / below * 1e3, 1), 0.0, round(-0.2 / above * 1e3, 1), -sink]

    # Place the trim's sign change near code 3.5 with the ring detuned by the extra down pulse;
    # the injected edge then falls theta + c(theta) before the pulse
    theta_lock = ONSET_PS - DNX_DETUNE_PS / corner["k"]
    refd = (corner["code0"] + 3.5 * corner["lsb"] - theta_lock - DNX_DETUNE_PS + to_div
            - corner["threshold"])
    params = {
        "about": (
            f"Typed {name} parameter set, generated by tests/cases/make_typed_params.py. Band "
            "frequencies at vmid, the window-end frequencies, pump currents and charge offsets, the "
            "dnx charge, the edge charges and current of the held pump, R1, "
            "C1, C2, the LDO bandwidth at 0.2 mA, the PFD threshold and on-time, the pulse width, "
            "the code-0 delay and mean trim LSB, the converter delay and divider clock-to-output "
            "come from the schematic benches osc, cp, lpf, ldo, pfd, inj, buf and div at this "
            "corner. Not measured and filled in here: the band curves between vmid and the window "
            "ends (f ~ (v - vt)^alpha / v through those three points), the pump at icp 5 (half of "
            "icp 10; the offset at icp 5 is the tt scratch figure at slow), the ring current, "
            "c(theta) (one-sided, onset at +10 ps, slope k from the ring README's scratch runs, "
            "30 ps locking range at 1 GHz), the met fall's own advance (taken equal to c(theta)) and ref_to_refd_ps, set so that the trim's sign change "
            "lies near code 3.5. The preset drive joins the currents of make preset-drive at 0.25 V, 0.2 V either "
            "side of vmid and 1.3 V by straight lines, and p1fall_to_out_ps is the model bench's figure with the "
            "extracted ring."
        ),
        "corner": name,
        "vdd": corner["vdd"],
        "temp": corner["temp"],
        "vmid_v": vmid,
        "band": {"vctrl_v": VCTRL, "freq_mhz": freq, "ring_ma": current},
        "injection": {
            "width_ps": corner["width"],
            "ring_mhz": RING_MHZ,
            "theta_ps": THETA,
            "correction_ps": [correction_row(1e6 / f, corner["width"], corner["k"]) for f in RING_MHZ],
            "met_ps": [correction_row(1e6 / f, corner["width"], corner["k"]) for f in RING_MHZ],
        },
        "pump": {
            "icp": [5, 10],
            "up_ua": [round(corner["up10"] / 2, 3), corner["up10"]],
            "dn_ua": [round(corner["dn10"] / 2, 3), corner["dn10"]],
            "offset_ps": [corner["offset5"], corner["offset10"]],
            "dnx_charge_fc": corner["dnx"],
            "en_fall_fc": corner["en_fall"],
            "en_rise_fc": corner["en_rise"],
            "dnx_rise_fc": corner["dnx_rise"],
            "dnx_fall_fc": corner["dnx_fall"],
            "hold_na": corner["hold"],
        },
        "filter": {
            "r1_kohm": {str(n): r for n, r in zip(range(5, 11), corner["r1"])},
            "c1_pf": corner["c1"],
            "c2_pf": corner["c2"],
        },
        "ldo": {"ugb_mhz": corner["ugb"]},
        "pfd": {"lead_threshold_ps": corner["threshold"], "on_time_ps": corner["on_time"]},
        "paths": {
            "ref_to_pulse_ps": to_pulse,
            "ref_to_refd_ps": round(refd, 1),
            "p1fall_to_div_ps": round(to_div, 1),
            "p1fall_to_out_ps": corner["out"],
        },
        "preset": {"vctrl_v": preset_v, "current_ua": preset_ua},
    }
    return model_params.check(params)


def main():
    for name, corner in CORNERS.items():
        path = HERE / f"params_{name}_typed.json"
        model_params.save(make(name, corner), path)
        print(f"wrote {path.name}")


if __name__ == "__main__":
    main()
