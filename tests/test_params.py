"""Model parameter set checks"""

import copy
import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import params  # noqa: E402


def example():
    vctrl = [0.6, 0.95, 1.3]
    return {
        "corner": "tt", "vdd": 1.8, "temp": 27, "vmid_v": 0.95,
        "band": {"vctrl_v": vctrl,
                 "freq_mhz": [[100.0 / (1 + 0.45 * band) * (1 + 10 * (v - 0.6)) for v in vctrl] for band in range(8)],
                 "ring_ma": [[0.5] * 3 for _ in range(8)]},
        "injection": {"width_ps": 113.0, "ring_mhz": [500.0, 1000.0], "theta_ps": [-100.0, 0.0, 100.0],
                      "correction_ps": [[0.0, 20.0, 0.0], [0.0, 15.0, 0.0]],
                      "met_ps": [[0.0, 0.0, 0.0], [0.0, 0.0, 0.0]]},
        "pump": {"icp": [5, 10], "up_ua": [7.5, 15.0], "dn_ua": [7.5, 15.0], "offset_ps": [-26.0, 3.3],
                 "dnx_charge_fc": 28.6, "en_fall_fc": 0.37, "en_rise_fc": -0.03, "dnx_rise_fc": 0.68,
                 "dnx_fall_fc": -0.34, "hold_na": -0.68},
        "filter": {"r1_kohm": {str(n): 57.5 / n for n in range(5, 11)}, "c1_pf": 100.0, "c2_pf": 0.66},
        "ldo": {"ugb_mhz": 70.0},
        "pfd": {"lead_threshold_ps": -0.6, "on_time_ps": 360.0},
        "paths": {"ref_to_pulse_ps": [337.0 + 22.0 * code for code in range(8)], "ref_to_refd_ps": 890.0,
                  "p1fall_to_div_ps": 400.0, "p1fall_to_out_ps": 350.0},
        "preset": {"vctrl_v": [0.25, 0.75, 0.95, 1.15, 1.3], "current_ua": [113.0, 87.3, 0.0, -67.6, -114.0]},
    }


def test_example_passes_and_round_trips(tmp_path):
    path = tmp_path / "params.json"
    params.save(example(), path)
    loaded = params.load(path)
    print(f"round trip: {len(json.dumps(loaded))} characters")
    assert loaded["filter"]["r1_kohm"]["10"] == pytest.approx(5.75)


@pytest.mark.parametrize("key", ["corner", "band.freq_mhz", "injection.correction_ps", "injection.met_ps",
                                 "paths.p1fall_to_div_ps", "filter.r1_kohm", "pump.dnx_charge_fc", "pump.hold_na",
                                 "pump.en_fall_fc", "paths.p1fall_to_out_ps", "preset.vctrl_v", "preset.current_ua"])
def test_missing_key_fails(key):
    bad = example()
    *path, last = key.split(".")
    node = bad
    for part in path:
        node = node[part]
    del node[last]
    with pytest.raises(params.ParamsError, match="missing"):
        params.check(bad)


@pytest.mark.parametrize("change", [
    lambda p: p["band"]["freq_mhz"].pop(),
    lambda p: p["band"]["ring_ma"][3].append(0.5),
    lambda p: p["injection"]["correction_ps"][0].pop(),
    lambda p: p["injection"]["met_ps"].pop(),
    lambda p: p["injection"]["met_ps"][1].append(0.0),
    lambda p: p["pump"].update(up_ua=[15.0]),
    lambda p: p["paths"].update(ref_to_pulse_ps=[337.0] * 7),
    lambda p: p["filter"]["r1_kohm"].pop("7"),
    lambda p: p["band"].update(vctrl_v=[0.95, 0.6, 1.3]),
    lambda p: p.update(vdd="1.8"),
    lambda p: p.update(vdd=float("nan")),
    lambda p: p["ldo"].update(ugb_mhz=True),
    lambda p: p["pump"].update(dnx_charge_fc=0.0),
    lambda p: p["pump"].update(dnx_charge_fc=-28.6),
    lambda p: p["pump"].update(dnx_rise_fc="0.68"),
    lambda p: p["preset"]["current_ua"].pop(),
    lambda p: p["preset"]["vctrl_v"].append(1.5),
    lambda p: p["preset"].update(vctrl_v=[0.25, 0.95, 0.75, 1.15, 1.3]),
    lambda p: p["preset"].update(current_ua=[113.0, 87.3, "0", -67.6, -114.0]),
    lambda p: p["paths"].update(p1fall_to_out_ps=0.0),
    lambda p: p["paths"].update(p1fall_to_out_ps=-350.0),
])
def test_garbled_shape_fails(change):
    bad = copy.deepcopy(example())
    change(bad)
    with pytest.raises(params.ParamsError):
        params.check(bad)


def test_single_row_and_pump_code_pass():
    subset = copy.deepcopy(example())
    subset["injection"].update(ring_mhz=[1000.0], correction_ps=[[0.0, 15.0, 0.0]], met_ps=[[0.0, 0.0, 0.0]])
    subset["pump"].update(icp=[10], up_ua=[15.0], dn_ua=[15.0], offset_ps=[3.3])
    params.check(subset)
    subset["pump"].update(icp=[], up_ua=[], dn_ua=[], offset_ps=[])
    with pytest.raises(params.ParamsError, match="at least 1"):
        params.check(subset)


def test_band_points_still_need_two_values():
    bad = copy.deepcopy(example())
    bad["band"].update(vctrl_v=[0.95], freq_mhz=[[100.0]] * 8, ring_ma=[[0.5]] * 8)
    with pytest.raises(params.ParamsError, match="at least 2"):
        params.check(bad)


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(params.ParamsError, match="missing"):
        params.load(tmp_path / "none.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"corner": "tt", ')
    with pytest.raises(params.ParamsError, match="not JSON"):
        params.load(garbled)
