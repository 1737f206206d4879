"""Bench transmitter stimulus: PRBS7, the 1100 preamble and PWL sources."""

import pathlib

import numpy as np

UNIT_INTERVAL = 800e-12
EDGE = 40e-12 / 0.6
SWING = 0.5
COMMON = 0.6
PERIOD = 127


def prbs7(count, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1) from a nonzero 7-bit LFSR state.

    Every step emits the new bit x[n] = x[n-6] xor x[n-7] and shifts it into the state,
    whose bit 0 is the newest bit.
    """
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)):
        raise ValueError(f"seed must be an integer, not {seed!r}")
    if not 0 < seed < 0x80:
        raise ValueError(f"seed must be a nonzero 7-bit state, not {seed:#x}")
    if count < 0:
        raise ValueError(f"bit count must not be negative, not {count}")
    state = int(seed)
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def preamble(count):
    """The 1100 calibration pattern, count bits long."""
    if count < 0:
        raise ValueError(f"bit count must not be negative, not {count}")
    return [(1, 1, 0, 0)[index % 4] for index in range(count)]


def checked(bits):
    bits = list(bits)
    if not bits:
        raise ValueError("empty bit list")
    for bit in bits:
        if isinstance(bit, bool) or bit not in (0, 1):
            raise ValueError(f"bits must be 0 or 1, not {bit!r}")
    return bits


def waveform(bits, delay=0.0, common=COMMON, swing=SWING, unit=UNIT_INTERVAL, edge=EDGE,
             rest=False):
    """Open-circuit voltages of both sides as PWL corner points.

    Bit k is centred on delay + (k + 0.5) * unit and a bit 1 drives the positive side high.
    Each edge is linear and centred on the bit boundary, and the last bit is held to the end
    of its interval. Before the first bit both sides rest at the common mode if rest is set,
    otherwise they hold the first bit's level from time zero.
    """
    bits = checked(bits)
    if not 0 < edge < unit:
        raise ValueError("edge time must lie between zero and one unit interval")
    if delay < (edge / 2 if rest else 0.0):
        raise ValueError(f"start delay too short: {delay}")

    levels = [swing if bit else -swing for bit in bits]
    if rest:
        times = [0.0, delay - edge / 2, delay + edge / 2]
        differential = [0.0, 0.0, levels[0]]
    else:
        times = [0.0]
        differential = [levels[0]]
    for index in range(1, len(bits)):
        if levels[index] != levels[index - 1]:
            boundary = delay + index * unit
            times += [boundary - edge / 2, boundary + edge / 2]
            differential += [levels[index - 1], levels[index]]
    times.append(delay + len(bits) * unit)
    differential.append(levels[-1])

    if times[1] == 0.0:
        times, differential = times[1:], differential[1:]
    times = np.array(times)
    differential = np.array(differential)
    return times, common + differential, common - differential


def pwl_text(times, volts, per_line=4):
    """Inline ngspice PWL with continuation lines."""
    pairs = [f"{time:.6e} {volt:.6g}" for time, volt in zip(times, volts)]
    rows = ["  ".join(pairs[index:index + per_line]) for index in range(0, len(pairs), per_line)]
    return "pwl(\n+ " + "\n+ ".join(rows) + " )"


def write_pwl(path, times, volts):
    """Two-column PWL file (time, voltage), as read by the XSPICE filesource model."""
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    text = "".join(f"{time:.6e} {volt:.6g}\n" for time, volt in zip(times, volts))
    path.write_text(text)
    return path


def transmitter(bits, positive="txsp", negative="txsn", reference="0", delay=1e-9, **options):
    """Bench transmitter sources for both sides; each needs its own 50 ohm series resistor.

    The sources rest at zero differential until the first bit, because the operating point
    would otherwise charge the 100 nF board coupling capacitors to the first bit's level and
    the received pattern would sit off centre for the whole run.
    """
    times, high, low = waveform(bits, delay=delay, rest=True, **options)
    return "\n".join([
        f"vtxp {positive} {reference} {pwl_text(times, high)}",
        f"vtxn {negative} {reference} {pwl_text(times, low)}",
    ])
