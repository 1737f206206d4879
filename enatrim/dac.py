"""Steps, range and monotonicity of a DAC's threshold transfer."""

import math
import re

# direction in which a positive signed code moves the p slicer's threshold
POLARITY = {"trim": -1, "threshold": 1}

POINT = re.compile(r"^point\s+(\S+)\s+(\S+)\s*$")


def parse_points(log, codes):
    """The (code, threshold in mV) pairs that the transfer deck echoed, in the order of codes."""
    found = {}
    for line in log.splitlines():
        match = POINT.match(line.strip())
        if not match:
            continue
        try:
            code, value = float(match.group(1)), float(match.group(2))
        except ValueError as error:
            raise ValueError(f"unreadable point line: {line!r}") from error
        if code != round(code) or not math.isfinite(value):
            raise ValueError(f"unreadable point line: {line!r}")
        if int(code) in found:
            raise ValueError(f"code {int(code)} printed twice")
        found[int(code)] = value
    missing = [code for code in codes if code not in found]
    if missing:
        raise ValueError(f"no threshold for codes {missing}")
    extra = sorted(set(found) - set(codes))
    if extra:
        raise ValueError(f"thresholds for codes not asked for: {extra}")
    return [(code, found[code]) for code in codes]


def summarise(points, polarity):
    """Figures of a signed transfer, taken in the direction that polarity gives a positive code.

    Steps are per LSB between neighbouring measured codes. With every code present they are the
    code-to-code steps; with a short set they are mean steps over each gap.
    """
    if polarity not in (1, -1):
        raise ValueError("polarity must be 1 or -1")
    table = {}
    for code, value in points:
        if not math.isfinite(value):
            raise ValueError(f"threshold of code {code} is not finite")
        if code in table:
            raise ValueError(f"code {code} given twice")
        table[code] = value
    codes = sorted(table)
    if len(codes) < 3 or 0 not in table or codes[0] >= 0 or codes[-1] <= 0:
        raise ValueError("a transfer needs code 0 and codes of both signs")
    if -codes[0] != codes[-1]:
        raise ValueError("the codes must span a symmetric range")
    zero = table[0]
    moved = {code: polarity * (table[code] - zero) for code in codes}
    steps = [(moved[b] - moved[a]) / (b - a) for a, b in zip(codes, codes[1:])]
    full = codes[-1]
    return {
        "lsb_mv": (moved[full] - moved[-full]) / (2 * full),
        "largest_step_mv": max(steps),
        "smallest_step_mv": min(steps),
        "monotonic": float(min(steps) > 0),
        "range_mv": min(moved[full], -moved[-full]),
        "positive_end_mv": moved[full],
        "negative_end_mv": moved[-full],
        "offset_mv": zero,
        "step_above_zero_mv": steps[codes.index(0)],
        "step_below_zero_mv": steps[codes.index(0) - 1],
    }
