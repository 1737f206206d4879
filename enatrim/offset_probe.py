"""Calibration-clock probes of a lane model, taken outside the logic."""

SLICERS = 4
TRIM_END = 63
CPH_CODES = 64
VOTE_READS = 8
VOTE_MAJORITY = 5
BISECTION_SPAN_MV = 400.0
BISECTION_STEPS = 12


def preamble(alignment):
    """The 1100 preamble, 8 bits a word, endless; alignment 1 delays it by one bit."""
    if alignment not in (0, 1):
        raise ValueError(f"preamble alignment must be 0 or 1, not {alignment!r}")
    pattern = (1, 1, 0, 0)
    position = (4 - alignment) % 4
    while True:
        bits = []
        for _ in range(8):
            bits.append(pattern[position])
            position = (position + 1) % 4
        yield bits


def cal_controls(qsel, cph, trims, boost, late=64):
    if len(trims) != SLICERS:
        raise ValueError(f"need {SLICERS} trim codes, not {len(trims)}")
    return dict(cal=1, qsel=int(qsel), cph=int(cph), late=int(late), track=0, boost=int(boost),
                th=[0] * SLICERS, tr=[int(code) for code in trims])


def flags(result):
    """The four flag words of one model step, checked."""
    try:
        values = [result[name] for name in ("up", "dn", "lateup", "latedn")]
    except (KeyError, TypeError) as error:
        raise ValueError(f"model step gave no flags: {result!r}") from error
    for value in values:
        if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < 1 << SLICERS:
            raise ValueError(f"flag word out of range: {result!r}")
    return values


def vote(model, controls, source, reads=VOTE_READS, settle=2):
    """One vote a slicer: 'up' or 'dn' when one side fired alone in a majority of reads, else None."""
    for _ in range(settle):
        model.step(next(source), controls)
    up_only = [0] * SLICERS
    dn_only = [0] * SLICERS
    for _ in range(reads):
        up, dn, _, _ = flags(model.step(next(source), controls))
        for slicer in range(SLICERS):
            fired_up = up >> slicer & 1
            fired_dn = dn >> slicer & 1
            up_only[slicer] += fired_up and not fired_dn
            dn_only[slicer] += fired_dn and not fired_up
    majority = reads // 2 + 1
    return ["up" if up_only[slicer] >= majority else "dn" if dn_only[slicer] >= majority else None
            for slicer in range(SLICERS)]


def passing(model, qsel, cph, boost, source):
    """Slicers that vote up at trim +63 and dn at trim -63 at this cph code."""
    high = vote(model, cal_controls(qsel, cph, [TRIM_END] * SLICERS, boost), source)
    low = vote(model, cal_controls(qsel, cph, [-TRIM_END] * SLICERS, boost), source)
    return [high[slicer] == "up" and low[slicer] == "dn" for slicer in range(SLICERS)]


def passing_codes(model, qsel, boost, source, codes=range(CPH_CODES)):
    """The cph codes at which every slicer passes."""
    return [code for code in codes if all(passing(model, qsel, code, boost, source))]


def residual_offsets(model, controls, source):
    """Input-referred offset left at the given controls, per slicer, in mV.

    Each slicer's offset is shifted until it just saturates up and just saturates down, and the
    residual is minus the middle of the two shifts, since the preamble's +s and -s lie
    symmetrically about a slicer with no offset.
    """
    base = list(model.offsets_mv)
    if len(base) != SLICERS:
        raise ValueError(f"model has {len(base)} offsets, not {SLICERS}")

    def edge(target):
        low = [-BISECTION_SPAN_MV] * SLICERS
        high = [BISECTION_SPAN_MV] * SLICERS
        for _ in range(BISECTION_STEPS):
            middle = [(low[slicer] + high[slicer]) / 2 for slicer in range(SLICERS)]
            model.offsets_mv = [base[slicer] + middle[slicer] for slicer in range(SLICERS)]
            votes = vote(model, controls, source)
            for slicer in range(SLICERS):
                # a higher threshold shift moves every slicer from up towards dn
                below = votes[slicer] == "up" if target == "up" else votes[slicer] != "dn"
                if below:
                    low[slicer] = middle[slicer]
                else:
                    high[slicer] = middle[slicer]
        return [(low[slicer] + high[slicer]) / 2 for slicer in range(SLICERS)]

    try:
        up_edge = edge("up")
        dn_edge = edge("dn")
    finally:
        model.offsets_mv = base
    for slicer in range(SLICERS):
        if abs(up_edge[slicer]) >= BISECTION_SPAN_MV - 1 or abs(dn_edge[slicer]) >= BISECTION_SPAN_MV - 1:
            raise ValueError(f"slicer {slicer} does not saturate within {BISECTION_SPAN_MV} mV")
    return [-(up_edge[slicer] + dn_edge[slicer]) / 2 for slicer in range(SLICERS)]
