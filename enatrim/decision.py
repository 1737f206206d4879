"""Slicer thresholds and decision delays of one DFE phase, from ngspice output."""

import collections
import math

import numpy as np

from enatrim import measure

Step = collections.namedtuple("Step", "slicer code level op on")


class Unresolved(ValueError):
    """The expected output did not rise within the decision window."""


def read_trail(log):
    """Bisection steps that a deck printed as "trail SLICER CODE LEVEL OPMAX ONMAX"."""
    steps = []
    for line in log.splitlines():
        fields = line.split()
        if not fields or fields[0] != "trail":
            continue
        if len(fields) != 6:
            raise ValueError(f"garbled trail line: {line.strip()!r}")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError as error:
            raise ValueError(f"garbled trail line: {line.strip()!r}") from error
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"non-finite value in trail line: {line.strip()!r}")
        slicer, code = values[0], values[1]
        if slicer != int(slicer) or code != int(code):
            raise ValueError(f"slicer and code must be integers: {line.strip()!r}")
        steps.append(Step(int(slicer), int(code), *values[2:]))
    if not steps:
        raise ValueError("the deck printed no bisection step")
    return steps


def threshold(steps, half, resolution, open_span):
    """Input level at which the slicer's decision changes.

    A step where neither output reached half the supply counts by the output that rose
    further, and only within open_span of the result, because a slicer near its own
    threshold may still be undecided when its clock falls.
    """
    if not steps:
        raise ValueError("no steps for this slicer and code")
    if not (half > 0 and resolution > 0 and open_span >= 0):
        raise ValueError("half, resolution and open_span must be positive")
    ones, zeros, undecided = [], [], []
    for step in steps:
        fired_p, fired_n = step.op > half, step.on > half
        if fired_p and fired_n:
            raise ValueError(f"both outputs fired at {step.level * 1e3:.2f} mV")
        if not (fired_p or fired_n):
            undecided.append(step.level)
        (ones if step.op > step.on else zeros).append(step.level)
    if not ones or not zeros:
        raise ValueError("the slicer never decided both ways, threshold outside the searched range")

    # two passes may cross by less than the resolution where the slicer keeps a trace of
    # its last decision; that is the threshold's own spread, a wider crossing is an error
    low, high = max(zeros), min(ones)
    if low - high > resolution:
        raise ValueError(f"decisions are not monotonic ({low * 1e3:.2f} mV decided 0, "
                         f"{high * 1e3:.2f} mV decided 1)")
    if high - low > resolution:
        raise ValueError(f"bisection stopped {(high - low) * 1e3:.2f} mV wide")
    middle = 0.5 * (low + high)
    far = [level for level in undecided if abs(level - middle) > open_span]
    if far:
        raise ValueError(f"undecided at {far[0] * 1e3:.2f} mV, far from the threshold")
    return middle


def thresholds(steps, half, resolution, open_span):
    """Threshold of every (slicer, code) in the steps."""
    groups = collections.defaultdict(list)
    for step in steps:
        groups[(step.slicer, step.code)].append(step)
    return {key: threshold(group, half, resolution, open_span) for key, group in groups.items()}


def resolve_delay(time, clock, positive, negative, half, start, expected, window):
    """Delay from the clock's first rising edge after start to the expected output's rise.

    expected is 1 for positive (yp) and 0 for negative (yn). Unresolved is raised when the
    expected output does not rise within window of the clock edge, also when the other output
    rose instead. Both outputs rising, or a record without the edge and window, is an error.
    """
    if expected not in (0, 1):
        raise ValueError("expected must be 0 or 1")
    edges = measure.crossings(time, clock, half, "rise")
    edges = edges[edges > start]
    if edges.size == 0:
        raise ValueError(f"no rising clock edge after {start:.4g} s")
    edge = edges[0]
    if edge + window > time[-1]:
        raise ValueError("the record ends inside the decision window")
    right, wrong = (positive, negative) if expected else (negative, positive)
    rises = measure.crossings(time, right, half, "rise")
    rises = rises[(rises > edge) & (rises <= edge + window)]
    inside = (time > edge) & (time <= edge + window)
    wrong_rose = np.max(np.asarray(wrong)[inside]) > half
    if rises.size == 0:
        cause = "the wrong output rose" if wrong_rose else "no output rose"
        raise Unresolved(f"unresolved: {cause} within {window * 1e12:.0f} ps of {edge:.4g} s")
    if wrong_rose:
        raise ValueError(f"both outputs rose after the edge at {edge:.4g} s")
    return float(rises[0] - edge)


def worst(values):
    """Largest of a non-empty list of finite, non-negative delays."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError("no values to take the worst of")
    if not np.all(np.isfinite(values)) or np.any(values < 0):
        raise ValueError("a value is negative or not finite")
    return float(np.max(values))
