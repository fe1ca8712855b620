"""Held pump error over the trim"""

import math

# The trim's pump-held step (Architecture, sequence table: injection on, trim)
TRIM_HOLD_US = 3.2


class HoldError(ValueError):
    pass


def _figure(pump, name):
    value = pump.get(name) if isinstance(pump, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise HoldError(f"pump.{name} must be a finite number, got {value!r}")
    return float(value)


def hold_error_mv(params, hold_us=TRIM_HOLD_US):
    """Worst error on vctrl (mV, signed) while the pump is held through the trim.

    The charges that the edges of dnx put on vctrl beside the transfer across C1, and the charge of
    en's falling edge, are all on C1 and C2 when the hold starts, and the hold current adds to them
    until it ends. en's rising edge comes after the trim's last sample and is left out.
    """
    if not isinstance(params, dict) or not isinstance(params.get("pump"), dict) or not isinstance(params.get("filter"), dict):
        raise HoldError("the parameter set has no pump or filter figures")
    pump = params["pump"]
    edges_fc = _figure(pump, "dnx_rise_fc") + _figure(pump, "dnx_fall_fc") + _figure(pump, "en_fall_fc")
    current_na = _figure(pump, "hold_na")
    capacitance_pf = _figure(params["filter"], "c1_pf") + _figure(params["filter"], "c2_pf")
    if capacitance_pf <= 0 or not hold_us > 0:
        raise HoldError(f"C1 + C2 of {capacitance_pf} pF or a hold of {hold_us} us cannot give an error")

    # Error at the start and at the end of the hold; it moves linearly between them
    start_fc = edges_fc
    end_fc = edges_fc + current_na * hold_us
    worst_fc = start_fc if abs(start_fc) >= abs(end_fc) else end_fc
    return worst_fc / capacitance_pf
