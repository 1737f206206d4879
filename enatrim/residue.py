"""Preamble residue at the calibration clock, and the preamble read on the data clocks."""

import numpy as np

from enatrim import measure


def rising_edges(time, clock, start=None, stop=None, level=None):
    """Rising clock edges in [start, stop), at level or else at the middle of the clock's swing."""
    if clock is None:
        raise ValueError("no clock record")
    clock = np.asarray(clock, dtype=float)
    if level is None:
        if clock.size == 0 or not np.all(np.isfinite(clock)):
            raise ValueError("clock record is empty or not finite")
        low, high = float(np.min(clock)), float(np.max(clock))
        if not high > low:
            raise ValueError("clock never changes")
        level = 0.5 * (low + high)
    edges = measure.crossings(time, clock, level, "rise")
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges < stop]
    return edges


def residue(time, voltage, clock, start=None, stop=None, level=None):
    """Mean magnitude (V) of the differential voltage at the rising clock edges.

    The preamble changes sign every 2 UI, so successive edges of the calibration clock see +s
    and -s. An even count of edges is required so that a small offset of the voltage cancels.
    """
    if voltage is None:
        raise ValueError("no voltage record")
    edges = rising_edges(time, clock, start, stop, level)
    if edges.size < 2:
        raise ValueError(f"{edges.size} clock edges in the window, at least 2 are needed")
    if edges.size % 2:
        raise ValueError(f"odd count of clock edges ({edges.size}) in the window")
    values = measure.sample(time, voltage, edges)
    return float(np.mean(np.abs(values)))


def run_samples(time, voltage, even_clock, odd_clock, start=None, stop=None, level=None):
    """Mean magnitudes (V) of the first and of the second bit of the preamble's runs.

    The data clocks alternate, and the 1100 pattern gives signs ++-- at their edges. A sample
    with the sign of the one before it is the second bit of a run (h0 + h1 without further
    cursors), and a sample that changes sign is the first (h0 - h1).
    """
    if voltage is None:
        raise ValueError("no voltage record")
    even = rising_edges(time, even_clock, start, stop, level)
    odd = rising_edges(time, odd_clock, start, stop, level)
    at = np.concatenate((even, odd))
    owner = np.concatenate((np.zeros(even.size, dtype=int), np.ones(odd.size, dtype=int)))
    order = np.argsort(at)
    at, owner = at[order], owner[order]
    if at.size < 5:
        raise ValueError(f"{at.size} data-clock edges in the window, at least 5 are needed")
    if np.any(owner[1:] == owner[:-1]) or np.any(np.diff(at) <= 0):
        raise ValueError("even and odd clock edges do not alternate")

    values = measure.sample(time, voltage, at)
    signs = np.sign(values)
    if np.any(signs == 0):
        raise ValueError("a data-clock sample is exactly zero")
    same = signs[1:] == signs[:-1]
    if np.any(same[1:] == same[:-1]):
        raise ValueError("data-clock samples do not follow the 1100 preamble")
    later = np.abs(values[1:])
    return float(np.mean(later[~same])), float(np.mean(later[same]))
