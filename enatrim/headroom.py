"""Headroom of the CTLE's pair and tails from a DC sweep of the differential input."""

import numpy as np

DEVICES = ("pair_p", "pair_n", "tail_p", "tail_n")
COLUMNS = ("input", "output") + DEVICES


def read_sweep(path, columns=COLUMNS):
    """The named columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: fewer than two rows of data")
    names = lines[0]
    missing = [name for name in columns if name not in names]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")
    rows = lines[1:]
    if any(len(row) != len(names) for row in rows):
        raise ValueError(f"{path}: a row has the wrong count of values")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: a value is not finite")
    return {name: table[:, names.index(name)] for name in columns}


def margin_at(differential, margin, level):
    """The margin at a differential input of exactly level (either sign)."""
    differential, margin = _ordered(differential, margin)
    if not differential[0] <= level <= differential[-1]:
        raise ValueError(f"the sweep runs from {differential[0]:.3f} to {differential[-1]:.3f} V, "
                         f"not through {level} V")
    return float(np.interp(level, differential, margin))


def worst_margin(differential, margin, level):
    """The lowest margin over inputs from -level to +level, ends included."""
    ends = min(margin_at(differential, margin, level), margin_at(differential, margin, -level))
    differential, margin = _ordered(differential, margin)
    inside = np.abs(differential) <= level
    return float(min(ends, np.min(margin[inside]))) if np.any(inside) else ends


def figures(sweep, level=0.5):
    """Each device's margin (mV) at +level and its worst from -level to +level, the worst of all,
    and the differential output at +level.

    A positive input drives the p-side device of the pair (gate on inp) and the n-side tail
    towards their limits, so the figures at +level tell the two sides apart.
    """
    found = {}
    for device in DEVICES:
        found[f"{device}_mv"] = 1e3 * margin_at(sweep["input"], sweep[device], level)
        found[f"{device}_worst_mv"] = 1e3 * worst_margin(sweep["input"], sweep[device], level)
    found["headroom_mv"] = min(found[f"{device}_worst_mv"] for device in DEVICES)
    differential, output = _ordered(sweep["input"], sweep["output"])
    found["output_mv"] = 1e3 * float(np.interp(level, differential, output))
    return found


def _ordered(differential, values):
    differential = np.asarray(differential, dtype=float)
    values = np.asarray(values, dtype=float)
    if differential.size != values.size or differential.size < 2:
        raise ValueError("the sweep and its values differ in length or hold fewer than two points")
    order = np.argsort(differential)
    differential, values = differential[order], values[order]
    if np.any(np.diff(differential) <= 0):
        raise ValueError("the input does not rise through the sweep")
    return differential, values
