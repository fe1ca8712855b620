"""Waveform measurements for the Slitx benches"""

import numpy as np


class MeasureError(ValueError):
    pass


def _array(values, name):
    if values is None:
        raise MeasureError(f"missing {name}")
    try:
        return np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric: {error}") from None


def _samples(t, v, name="v"):
    t = _array(t, "time")
    v = _array(v, name)
    if t.ndim != 1 or v.ndim != 1:
        raise MeasureError(f"time and {name} must be one-dimensional")
    if t.size != v.size:
        raise MeasureError(f"time has {t.size} samples but {name} has {v.size}")
    if t.size < 2:
        raise MeasureError(f"need at least two samples, got {t.size}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError(f"time or {name} contains NaN or infinity")
    # Allow repeated time points, which a text dump gives when it rounds two close steps alike
    if np.any(np.diff(t) < 0):
        raise MeasureError("time decreases")
    if t[-1] <= t[0]:
        raise MeasureError("time does not advance")
    return t, v


def _edges(edges, name):
    edges = _array(edges, name)
    if edges.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional")
    if not np.all(np.isfinite(edges)):
        raise MeasureError(f"{name} contains NaN or infinity")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{name} are not strictly increasing")
    return edges


def _positive(value, name):
    value = _array(value, name)
    if value.ndim != 0 or not np.isfinite(value) or value <= 0:
        raise MeasureError(f"{name} must be a positive number, got {value}")
    return float(value)


def crossings(t, v, level, edge="rise", required=True):
    """Times where v crosses level on the given edge, interpolated linearly.

    A wave that never makes the edge raises, or gives no times when required is False.
    """
    t, v = _samples(t, v)
    level = _array(level, "level")
    if level.ndim != 0 or not np.isfinite(level):
        raise MeasureError(f"level must be a finite number, got {level}")
    level = float(level)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', got {edge!r}")

    # Treat a sample exactly on the level as above it, so it counts once
    above = v >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]

    if index.size == 0:
        if not required:
            return np.empty(0)
        raise MeasureError(f"v never crosses {level:g} on a {edge} edge")

    # Interpolate between the two samples around each crossing
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def periods(t, v, level, start=0.0, edge="rise"):
    """Periods of the whole cycles that begin at or after start."""
    times = crossings(t, v, level, edge)
    times = times[times >= start]
    if times.size < 2:
        raise MeasureError(f"fewer than one whole cycle after {start:g} s")
    return np.diff(times)


def frequency(t, v, level, start=0.0, edge="rise"):
    """Mean frequency over the whole cycles that begin at or after start."""
    cycle = periods(t, v, level, start, edge)
    return cycle.size / cycle.sum()


def pair_edges(ref_edges, div_edges):
    """Pair each reference cycle with its divider edge.

    A reference cycle reaches halfway to the neighbouring reference edges on
    either side. Returns the reference edge times and the offsets div - ref of
    the cycles that hold a divider edge. If a cycle holds two divider edges
    (a cycle slip) the one nearer the reference edge is kept.
    """
    ref = _edges(ref_edges, "reference edges")
    div = _edges(div_edges, "divider edges")
    if ref.size < 2:
        raise MeasureError(f"need at least two reference edges, got {ref.size}")
    if div.size < 1:
        raise MeasureError("no divider edges")

    # Bound each cycle at the midpoints between reference edges
    middle = 0.5 * (ref[:-1] + ref[1:])
    first = ref[0] - 0.5 * (ref[1] - ref[0])
    last = ref[-1] + 0.5 * (ref[-1] - ref[-2])
    div = div[(div >= first) & (div < last)]
    if div.size == 0:
        raise MeasureError("no divider edge falls inside the reference record")
    cycle = np.searchsorted(middle, div, side="right")

    # Keep the divider edge nearest its reference edge in every cycle
    offset = div - ref[cycle]
    order = np.lexsort((np.abs(offset), cycle))
    cycle, offset = cycle[order], offset[order]
    keep = np.ones(cycle.size, dtype=bool)
    keep[1:] = cycle[1:] != cycle[:-1]
    return ref[cycle[keep]], offset[keep]


def offsets(ref_edges, div_edges):
    """Divider-to-reference offset of every reference cycle, positive when div is late."""
    return pair_edges(ref_edges, div_edges)[1]


def peak_to_peak(values, last):
    """Peak-to-peak spread of the last K values."""
    values = _array(values, "values")
    if values.ndim != 1:
        raise MeasureError("values must be one-dimensional")
    if not np.all(np.isfinite(values)):
        raise MeasureError("values contain NaN or infinity")
    if last is None or int(last) != last or last < 2:
        raise MeasureError(f"last must be a whole number of at least 2, got {last}")
    last = int(last)
    if values.size < last:
        raise MeasureError(f"need {last} values, got {values.size}")
    window = values[-last:]
    return float(window.max() - window.min())


def lock_time(times, values, tolerance, window):
    """Earliest time from which every run of `window` values spans at most `tolerance`.

    Raises if even the last run of the record is wider than the tolerance.
    """
    times = _edges(times, "times")
    values = _array(values, "values")
    if values.shape != times.shape:
        raise MeasureError("times and values differ in length")
    if not np.all(np.isfinite(values)):
        raise MeasureError("values contain NaN or infinity")
    tolerance = _positive(tolerance, "tolerance")
    if window is None or int(window) != window or window < 2:
        raise MeasureError(f"window must be a whole number of at least 2, got {window}")
    window = int(window)
    if values.size < window:
        raise MeasureError(f"need {window} values, got {values.size}")

    # Spread of every run of consecutive values
    runs = np.lib.stride_tricks.sliding_window_view(values, window)
    spread = runs.max(axis=1) - runs.min(axis=1)
    wide = np.nonzero(spread > tolerance)[0]
    if wide.size == 0:
        return float(times[0])
    if wide[-1] == spread.size - 1:
        raise MeasureError(f"not locked: the last {window} values span {spread[-1]:.3g}")
    return float(times[wide[-1] + 1])


def spur_dbc(t, v, fref, f0, samples_per_cycle=256):
    """Largest reference spur of v, in dB relative to the carrier.

    The record is resampled uniformly over the largest whole number M of
    reference periods that ends at its last sample. With f0 a whole multiple
    of fref the window then also holds whole carrier periods, so the carrier
    and both sidebands fall exactly on bins (resolution fref / M) and no
    window function is needed. Resampling at samples_per_cycle points a
    carrier cycle keeps the aliases of the edge harmonics far from those bins.
    """
    t, v = _samples(t, v)
    fref = _positive(fref, "fref")
    f0 = _positive(f0, "f0")
    ratio = f0 / fref
    n = int(round(ratio))
    if n < 2 or abs(ratio - n) > 1e-6 * n:
        raise MeasureError(f"f0 / fref = {ratio:.6g} is not a whole number of at least 2")

    # Take whole reference periods from the end of the record
    count = int(np.floor((t[-1] - t[0]) * fref * (1 + 1e-12)))
    if count < 2:
        raise MeasureError("record is shorter than two reference periods")
    start = t[-1] - count / fref
    inside = t >= start
    steps = np.diff(t[np.maximum(np.argmax(inside) - 1, 0):])
    if steps.max() > 0.25 / f0:
        raise MeasureError(f"time step of {steps.max():.3g} s is too coarse for a carrier at {f0:.4g} Hz")

    # Resample and transform
    points = count * n * int(samples_per_cycle)
    grid = start + np.arange(points) * (count / fref) / points
    spectrum = np.abs(np.fft.rfft(np.interp(grid, t, v)))

    carrier = spectrum[n * count]
    if carrier <= 0:
        raise MeasureError("no carrier at f0")
    lower = spectrum[(n - 1) * count]
    upper = spectrum[(n + 1) * count]
    return float(20 * np.log10(max(lower, upper) / carrier))


def average_power(t, i, vsupply, t0, t1):
    """Mean power in mW drawn from a supply between t0 and t1.

    i is the current drawn from the supply, positive into the circuit. Choose
    t0 and t1 a whole number of reference periods apart. A negative mean
    raises, because it means the sign convention of i is reversed.
    """
    t, i = _samples(t, i, "current")
    vsupply = _positive(vsupply, "vsupply")
    if t0 is None or t1 is None or not (np.isfinite(t0) and np.isfinite(t1)):
        raise MeasureError("t0 and t1 must be finite")
    if not t0 < t1:
        raise MeasureError(f"t0 = {t0:g} s is not before t1 = {t1:g} s")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError(f"interval {t0:g} to {t1:g} s is outside the record")

    # Integrate over the interval with its end points interpolated
    inner = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inner], [t1]))
    ii = np.concatenate(([np.interp(t0, t, i)], i[inner], [np.interp(t1, t, i)]))
    mean = np.sum(0.5 * (ii[1:] + ii[:-1]) * np.diff(tt)) / (t1 - t0)
    if mean < 0:
        raise MeasureError(f"mean supply current {mean:.3g} A is negative")
    return float(mean * vsupply * 1e3)


def drift_per_cycle(ring_edges, n):
    """Sawtooth step of the ring phase in every reference cycle, in seconds.

    When locked, any N consecutive ring periods span one reference period and
    hold exactly one injected period. The drift is N T - Tref, with T the
    median of those N periods, so the injected outlier drops out. Positive
    means the free-running ring is slow and injection pulls its edge earlier.
    """
    edges = _edges(ring_edges, "ring edges")
    if n is None or int(n) != n or n < 3:
        raise MeasureError(f"n must be a whole number of at least 3, got {n}")
    n = int(n)
    cycle = np.diff(edges)
    count = cycle.size // n
    if count < 1:
        raise MeasureError(f"need at least {n} ring periods, got {cycle.size}")

    # Split into runs of N periods and compare
    runs = cycle[: count * n].reshape(count, n)
    return n * np.median(runs, axis=1) - runs.sum(axis=1)


def final_value(first, second, third):
    """Final value of a quantity settling exponentially, from three equally spaced samples.

    Aitken's extrapolation: x = (x1 x3 - x2^2) / (x1 + x3 - 2 x2). Samples that do not
    approach a limit monotonically (an oscillating or growing sequence) raise.
    """
    x1, x2, x3 = (_array(value, name) for value, name in ((first, "first"), (second, "second"), (third, "third")))
    for value in (x1, x2, x3):
        if value.ndim != 0 or not np.isfinite(value):
            raise MeasureError("samples must be finite numbers")
    step1, step2 = float(x2 - x1), float(x3 - x2)
    if step2 == 0:
        return float(x3)
    if step1 == 0 or step1 * step2 < 0 or abs(step2) >= abs(step1):
        raise MeasureError(f"samples {float(x1):.4g}, {float(x2):.4g}, {float(x3):.4g} do not settle towards a limit")
    return float(x3 + step2 * step2 / (step1 - step2))
