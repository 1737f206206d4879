"""Lane measurements on ngspice waveforms and bit streams."""

import pathlib

import numpy as np


def _record(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise ValueError("a record needs at least two time points")
    if signal.shape != time.shape:
        raise ValueError(f"signal has {signal.size} points, time has {time.size}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ValueError("record holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase")
    return time, signal


def _bits(values, what, undecided=False):
    values = np.asarray(values)
    if values.ndim != 1 or values.size == 0:
        raise ValueError(f"{what} must be a non-empty list of bits")
    allowed = (values == 0) | (values == 1)
    if undecided:
        allowed |= values == -1
    if not np.all(allowed):
        raise ValueError(f"{what} holds a value other than {'-1, ' if undecided else ''}0 or 1")
    return values.astype(int)


def read_wrdata(path, names):
    """Read the named vectors and "time" from an ngspice wrdata file.

    The file must be written with wr_singlescale and wr_vecnames set.
    """
    if isinstance(names, str):
        raise ValueError("names must be a list of vector names")
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    lines = [line.split() for line in lines if line.strip()]
    if not lines:
        raise ValueError(f"{path} is empty")

    # header
    header = lines[0]
    if header[0] != "time":
        raise ValueError(f"{path} has no header line starting with time")
    if len(set(header)) != len(header):
        raise ValueError(f"{path} repeats a column name (written without wr_singlescale?)")
    missing = [name for name in names if name not in header]
    if missing:
        raise ValueError(f"{path} has no column {', '.join(missing)}")

    # rows
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise ValueError(f"{path} line {number} has {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise ValueError(f"{path} line {number} is not numeric") from error
    if len(rows) < 2:
        raise ValueError(f"{path} holds fewer than two rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path} holds a non-finite value")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError(f"{path} has a time that does not increase")

    columns = {"time": table[:, 0]}
    for name in names:
        columns[name] = table[:, header.index(name)]
    return columns


def crossings(time, signal, level, direction):
    """Times at which signal crosses level in the given direction ("rise" or "fall")."""
    time, signal = _record(time, signal)
    if not np.isfinite(level):
        raise ValueError("level is not finite")
    above = signal >= level
    if direction == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif direction == "fall":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise ValueError(f"direction must be rise or fall, not {direction!r}")
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample(time, signal, at):
    """Signal at the given times, linearly interpolated."""
    time, signal = _record(time, signal)
    at = np.asarray(at, dtype=float)
    if at.size == 0:
        raise ValueError("no sampling times given")
    if not np.all(np.isfinite(at)):
        raise ValueError("a sampling time is not finite")
    if np.any(at < time[0]) or np.any(at > time[-1]):
        raise ValueError(f"a sampling time lies outside the record {time[0]:g}..{time[-1]:g} s")
    return np.interp(at, time, signal)


def words_at_edges(time, wclk, bits, level, delay):
    """Words read delay after every rising wclk edge.

    bits[0] is word0, the earliest bit, and becomes bit 0 of the integer.
    """
    if len(bits) != 8:
        raise ValueError(f"a word needs 8 bit signals, got {len(bits)}")
    if delay < 0:
        raise ValueError("the read delay must not be negative")
    edges = crossings(time, wclk, level, "rise")
    if edges.size == 0:
        raise ValueError("wclk has no rising edge in the record")

    reads = edges + delay
    words = np.zeros(edges.size, dtype=int)
    for position, signal in enumerate(bits):
        high = sample(time, signal, reads) > level
        words += high.astype(int) << position
    return [int(word) for word in words]


def align(sent, received, settle, compare):
    """Offset of received in sent, with its errors and the count of bits compared.

    received[k] lines up with sent[offset + k]. The first settle received bits
    are not compared. A received -1 is an undecided bit and an error against
    either sent bit.
    """
    sent = _bits(sent, "sent")
    received = _bits(received, "received", undecided=True)
    if settle < 0 or compare < 1:
        raise ValueError("settle must be 0 or more and compare 1 or more")
    bits = min(compare, received.size - settle)
    if bits < 1:
        raise ValueError(f"received holds {received.size} bits, no more than the {settle} settling bits")

    # every offset compares the same window, so a short overlap never wins
    window = received[settle:settle + bits]
    last = sent.size - settle - bits
    if last < 0:
        raise ValueError("sent is too short for the compared window")
    errors = [int(np.sum(sent[offset + settle:offset + settle + bits] != window))
              for offset in range(last + 1)]
    offset = int(np.argmin(errors))
    return offset, errors[offset], bits


def eye_mv(samples, sent, thresholds, selected):
    """Vertical eye in mV, the worst slicer's, with every slicer's eye.

    Per slicer: samples (V) at its clock edges, the bits it should decide,
    its input-referred threshold (V) and a mask of its selected decisions.
    """
    count = len(samples)
    if count == 0:
        raise ValueError("no slicer given")
    if not len(sent) == len(thresholds) == len(selected) == count:
        raise ValueError("samples, sent, thresholds and selected differ in slicer count")

    per_slicer = []
    for slicer in range(count):
        voltage = np.asarray(samples[slicer], dtype=float)
        bits = _bits(sent[slicer], f"sent of slicer {slicer}")
        mask = _bits(selected[slicer], f"selected of slicer {slicer}").astype(bool)
        threshold = float(thresholds[slicer])
        if voltage.ndim != 1 or not voltage.size == bits.size == mask.size:
            raise ValueError(f"slicer {slicer} has samples, sent and selected of unequal length")
        if not np.all(np.isfinite(voltage)):
            raise ValueError(f"slicer {slicer} has a non-finite sample")

        ones = voltage[mask & (bits == 1)]
        zeros = voltage[mask & (bits == 0)]
        if ones.size == 0 or zeros.size == 0:
            raise ValueError(f"slicer {slicer} has no selected {'one' if ones.size == 0 else 'zero'}")
        margin = min(np.min(ones - threshold), np.min(threshold - zeros))
        per_slicer.append(2 * margin * 1e3)

    return min(per_slicer), per_slicer


def latency_ui(first_bit_pad_times, presenting_edges, ui):
    """Largest delay in UI from a word's first bit at the pad to the edge presenting it."""
    pad = np.asarray(first_bit_pad_times, dtype=float)
    edge = np.asarray(presenting_edges, dtype=float)
    if pad.ndim != 1 or pad.size == 0 or edge.shape != pad.shape:
        raise ValueError("pad times and edges must be equal, non-empty lists")
    if not (np.all(np.isfinite(pad)) and np.all(np.isfinite(edge))) or not ui > 0:
        raise ValueError("times must be finite and ui positive")
    if np.any(edge <= pad):
        raise ValueError("an edge does not come after its word's first bit")
    return float(np.max((edge - pad) / ui))


def energy_pj(time, supply_current, vdd, bias_current, bias_voltage, bit_rate, start, stop):
    """Average supply and bias power over [start, stop] per bit, in pJ/bit.

    Currents are positive into the chip. Voltages and the bias current may be
    constants or waveforms on time.
    """
    time, supply_current = _record(time, supply_current)
    try:
        power = (supply_current * np.broadcast_to(np.asarray(vdd, dtype=float), time.shape)
                 + np.broadcast_to(np.asarray(bias_current, dtype=float), time.shape)
                 * np.broadcast_to(np.asarray(bias_voltage, dtype=float), time.shape))
    except ValueError as error:
        raise ValueError("vdd and bias must be constants or waveforms on time") from error
    if not np.all(np.isfinite(power)):
        raise ValueError("power holds a non-finite value")
    if not bit_rate > 0:
        raise ValueError("bit rate must be positive")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:g}..{stop:g} s is empty or outside the record")

    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    average = np.trapezoid(np.interp(grid, time, power), grid) / (stop - start)
    if average <= 0:
        raise ValueError("average power is not positive (supply current sign?)")
    return average / bit_rate * 1e12
