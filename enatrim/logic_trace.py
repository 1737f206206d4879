"""Figures taken from a logic run on the lane model: bit errors and the offset settle time."""

TRIM_END = 63


def bit_errors(sent, received, shifts=32):
    """Received bits that differ from those sent, at the delay (0 to shifts - 1 bits) with the fewest.

    Returns the error count and the number of bits compared.
    """
    sent = list(sent)
    received = list(received)
    for bit in sent + received:
        if isinstance(bit, bool) or bit not in (0, 1):
            raise ValueError(f"bits must be 0 or 1, not {bit!r}")
    if shifts < 1:
        raise ValueError(f"need at least one shift, not {shifts}")
    compared = min(len(sent), len(received)) - shifts
    if compared < shifts:
        raise ValueError(f"too few bits to compare: {len(sent)} sent, {len(received)} received")
    errors = min(sum(received[shift + k] != sent[k] for k in range(compared)) for shift in range(shifts))
    return errors, compared


def settle_words(trace, start, end):
    """Word clocks from start to the last trim change before end.

    trace holds one entry at every control change, each with its word clock (word), cal and the
    four trims (tr). Trims forced to both ends together belong to the cph scan and do not count.
    """
    if end <= start:
        raise ValueError(f"offset step ends at {end}, before its start at {start}")
    last = start
    previous = None
    for entry in trace:
        try:
            word, cal, trims = entry["word"], entry["cal"], list(entry["tr"])
        except (KeyError, TypeError) as error:
            raise ValueError(f"garbled trace entry {entry!r}") from error
        if not start <= word < end or not cal:
            continue
        if trims != previous and not all(abs(code) == TRIM_END for code in trims):
            last = word
        previous = trims
    return last - start


def settle_within(trace, start, end, residuals, limit_mv=10.0):
    """Word clocks from start until every slicer's offset is within limit_mv and stays there up to end.

    residuals maps the four trims of a trace entry to the input-referred offsets (mV) they leave.
    Returns None when some slicer is outside the limit at end.
    """
    if end <= start:
        raise ValueError(f"window ends at {end}, before its start at {start}")
    settled = None
    for entry in trace:
        try:
            word, trims = entry["word"], list(entry["tr"])
        except (KeyError, TypeError) as error:
            raise ValueError(f"garbled trace entry {entry!r}") from error
        if word >= end:
            break
        offsets = list(residuals(trims))
        if len(offsets) != len(trims):
            raise ValueError(f"{len(offsets)} offsets for {len(trims)} trims")
        if not all(abs(value) <= limit_mv for value in offsets):
            settled = None
        elif settled is None:
            settled = max(word, start)
    return None if settled is None else settled - start
