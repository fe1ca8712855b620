"""Model parameter set of one corner

The block measurements of the model bench write one parameter set for each corner, and the
real-number model, the logic bench and the loop's settling run read it. Times are in ps, currents
in uA, frequencies in MHz and voltages in V.

Signs:
- skew is div minus refd at the PFD, so a positive skew means div is late;
- offset_ps is the pump's net charge per reference cycle at zero skew divided by Icp, positive when
  it charges vctrl, so the loop settles at a skew of -offset_ps;
- lead is 1 while the skew lies above lead_threshold_ps;
- theta_ps is the injection pulse's rising edge minus the free-running falling edge of p1 that it
  meets, both at half swing;
- correction_ps is how far one pulse moves every later ring edge earlier (positive advances);
- met_ps is how far it moves the fall that it meets, the one the divider retimes in lock, on the
  same axis and with the same sign;
- dnx_charge_fc is the charge that one 20 ns dnx pulse moves from vctrl onto C1's lower plate;
- the edge charges (fC) and hold_na go into vctrl and C1's lower plate together while the pump is
  held, positive when they charge vctrl;
- preset.current_ua is the current that the vmid buffer drives through the preset switch into
  vctrl held at each of preset.vctrl_v, positive when it charges vctrl;
- c2_pf is all the capacitance on vctrl outside the R1 C1 branch, the regulators' inputs included;
- p1fall_to_out_ps runs from p1's fall to the rise of out that it starts.

The loop bench measures only the 1.0 GHz row of c(theta) and the pump at its own code, so
injection.ring_mhz and pump.icp may hold a single point, which the model holds flat.
"""

import json
import math
import pathlib

BANDS = 8
CODES = 8
N_RANGE = range(5, 11)


class ParamsError(ValueError):
    pass


# Keys, each with the shape its value must have
SCHEMA = {
    "corner": "text",
    "vdd": "number",
    "temp": "number",
    "vmid_v": "number",
    "band.vctrl_v": "rising list",
    "band.freq_mhz": "band grid",
    "band.ring_ma": "band grid",
    "injection.width_ps": "number",
    "injection.ring_mhz": "rising points",
    "injection.theta_ps": "rising list",
    "injection.correction_ps": "injection grid",
    "injection.met_ps": "injection grid",
    "pump.icp": "rising points",
    "pump.up_ua": "icp list",
    "pump.dn_ua": "icp list",
    "pump.offset_ps": "icp list",
    "pump.dnx_charge_fc": "positive number",
    "pump.en_fall_fc": "number",
    "pump.en_rise_fc": "number",
    "pump.dnx_rise_fc": "number",
    "pump.dnx_fall_fc": "number",
    "pump.hold_na": "number",
    "filter.r1_kohm": "n list",
    "filter.c1_pf": "number",
    "filter.c2_pf": "number",
    "ldo.ugb_mhz": "number",
    "pfd.lead_threshold_ps": "number",
    "pfd.on_time_ps": "number",
    "paths.ref_to_pulse_ps": "code list",
    "paths.ref_to_refd_ps": "number",
    "paths.p1fall_to_div_ps": "number",
    "paths.p1fall_to_out_ps": "positive number",
    "preset.vctrl_v": "rising list",
    "preset.current_ua": "preset list",
}


def _get(params, key):
    value = params
    for part in key.split("."):
        if not isinstance(value, dict) or part not in value:
            raise ParamsError(f"missing {key}")
        value = value[part]
    return value


def _number(value, key):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParamsError(f"{key} must be a finite number, got {value!r}")
    return float(value)


def _numbers(value, key, length=None):
    if not isinstance(value, list):
        raise ParamsError(f"{key} must be a list, got {type(value).__name__}")
    if length is not None and len(value) != length:
        raise ParamsError(f"{key} holds {len(value)} values, expected {length}")
    return [_number(item, key) for item in value]


def _grid(value, key, rows, columns):
    if not isinstance(value, list) or len(value) != rows:
        raise ParamsError(f"{key} must hold {rows} rows")
    return [_numbers(row, key, columns) for row in value]


def check(params):
    """Raise ParamsError unless every key is present with the right shape; return params."""
    if not isinstance(params, dict):
        raise ParamsError("parameters must be a mapping")
    sizes = {}
    for key, shape in SCHEMA.items():
        value = _get(params, key)
        if shape == "text":
            if not isinstance(value, str) or not value:
                raise ParamsError(f"{key} must be a name")
        elif shape == "number":
            _number(value, key)
        elif shape == "positive number":
            if _number(value, key) <= 0:
                raise ParamsError(f"{key} must be positive, got {value!r}")
        elif shape in ("rising list", "rising points"):
            values = _numbers(value, key)
            least = 2 if shape == "rising list" else 1
            if len(values) < least or any(b <= a for a, b in zip(values, values[1:])):
                raise ParamsError(f"{key} must rise through at least {least} values")
            sizes[key] = len(values)
        elif shape == "band grid":
            _grid(value, key, BANDS, sizes["band.vctrl_v"])
        elif shape == "injection grid":
            _grid(value, key, sizes["injection.ring_mhz"], sizes["injection.theta_ps"])
        elif shape == "preset list":
            _numbers(value, key, sizes["preset.vctrl_v"])
        elif shape == "icp list":
            _numbers(value, key, sizes["pump.icp"])
        elif shape == "code list":
            _numbers(value, key, CODES)
        elif shape == "n list":
            if not isinstance(value, dict) or sorted(value) != sorted(str(n) for n in N_RANGE):
                raise ParamsError(f"{key} must give a value for each N from 5 to 10")
            for n in N_RANGE:
                _number(value[str(n)], key)
    return params


def load(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ParamsError(f"{path} is missing")
    try:
        params = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ParamsError(f"{path} is not JSON: {error}") from None
    return check(params)


def save(params, path):
    check(params)
    pathlib.Path(path).write_text(json.dumps(params, indent=1, sort_keys=True) + "\n")
