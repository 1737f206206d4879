import itertools
import math
import subprocess

import numpy as np
import pytest

from enatrim.measure import (
    align, crossings, energy_pj, eye_mv, latency_ui, read_wrdata, sample, words_at_edges,
)

WRDATA = """\
 time            v(a)            v(b)
 0.00000000e+00  1.00000000e+00 -2.00000000e+00
 1.00000000e-09  3.00000000e+00 -4.00000000e+00
 2.00000000e-09  5.00000000e+00 -6.00000000e+00
"""


def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


def steps(time, changes, values, edge=50e-12):
    """Waveform starting at values[0] and ramping to values[k + 1] over edge at changes[k]."""
    points = [time[0]]
    levels = [values[0]]
    for change, before, after in zip(changes, values, values[1:]):
        points += [change, change + edge]
        levels += [before, after]
    points.append(time[-1])
    levels.append(values[-1])
    return np.interp(time, points, levels)


def prbs7(count, seed=0x7F):
    state = seed
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


# read_wrdata

def test_read_wrdata_columns(tmp_path):
    columns = read_wrdata(write(tmp_path, WRDATA), ["v(b)"])
    assert sorted(columns) == ["time", "v(b)"]
    assert np.allclose(columns["time"], [0, 1e-9, 2e-9])
    assert np.allclose(columns["v(b)"], [-2, -4, -6])


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(ValueError):
        read_wrdata(tmp_path / "absent.txt", ["v(a)"])


@pytest.mark.parametrize("text, names", [
    (WRDATA, ["v(c)"]),
    ("", ["v(a)"]),
    (WRDATA.replace(" time ", " t    "), ["v(a)"]),
    (WRDATA.replace("3.00000000e+00", "x"), ["v(a)"]),
    (WRDATA.replace("3.00000000e+00", "nan"), ["v(a)"]),
    (WRDATA.replace(" -6.00000000e+00", ""), ["v(a)"]),
    (WRDATA.replace("2.00000000e-09", "1.00000000e-09"), ["v(a)"]),
    (WRDATA.replace("v(b)", "time"), ["v(a)"]),
    ("\n".join(WRDATA.splitlines()[:2]), ["v(a)"]),
    (WRDATA, "v(a)"),
], ids=["missing column", "empty", "no header", "non-numeric", "nan", "ragged",
        "time not increasing", "two scales", "one row", "name as string"])
def test_read_wrdata_garbled(tmp_path, text, names):
    with pytest.raises(ValueError):
        read_wrdata(write(tmp_path, text), names)


def test_read_wrdata_ngspice_rc(tmp_path):
    resistance, capacitance = 1e3, 1e-12
    deck = f"""rc step for read_wrdata
vin in 0 pwl(0 0 1n 0 1.001n 1)
r1 in out {resistance}
c1 out 0 {capacitance}
.control
set wr_singlescale
set wr_vecnames
tran 1p 8n 0 5p
wrdata rc.txt v(in) v(out)
.endc
.end
"""
    (tmp_path / "rc.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr

    wave = read_wrdata(tmp_path / "rc.txt", ["v(in)", "v(out)"])
    step = crossings(wave["time"], wave["v(in)"], 0.5, "rise")
    settled = crossings(wave["time"], wave["v(out)"], 1 - math.exp(-1), "rise")
    assert len(step) == 1 and len(settled) == 1
    tau = resistance * capacitance
    assert settled[0] - step[0] == pytest.approx(tau, rel=0.02)


# crossings

def test_crossings_rise_and_fall():
    time = [0.0, 1.0, 2.0, 3.0]
    signal = [0.0, 1.0, 0.0, 1.0]
    assert np.allclose(crossings(time, signal, 0.25, "rise"), [0.25, 2.25])
    assert np.allclose(crossings(time, signal, 0.25, "fall"), [1.75])


def test_crossings_sample_on_level_counts_once():
    time = [0.0, 1.0, 2.0, 3.0]
    signal = [0.0, 0.5, 1.0, 0.5]
    assert np.allclose(crossings(time, signal, 0.5, "rise"), [1.0])
    assert crossings(time, signal, 0.5, "fall").size == 0


@pytest.mark.parametrize("time, signal, direction", [
    ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], "up"),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0], "rise"),
    ([0.0, 1.0, 2.0], [0.0, 1.0], "rise"),
    ([], [], "rise"),
], ids=["direction", "time not increasing", "unequal length", "empty"])
def test_crossings_garbled(time, signal, direction):
    with pytest.raises(ValueError):
        crossings(time, signal, 0.5, direction)


# sample

def test_sample_interpolates():
    time = [0.0, 1.0, 2.0]
    signal = [0.0, 2.0, -2.0]
    assert np.allclose(sample(time, signal, [0.25, 1.5, 1.75, 2.0]), [0.5, 0.0, -1.0, -2.0])


@pytest.mark.parametrize("at", [[-0.1], [0.5, 2.1], [], [float("nan")]],
                         ids=["before", "after", "empty", "nan"])
def test_sample_outside_record(at):
    with pytest.raises(ValueError):
        sample([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], at)


# words_at_edges

PERIOD = 6.4e-9
WORDS = [0x01, 0x80, 0xA5, 0x3C]


def word_register(time):
    """wclk and the eight bits of a register loading WORDS 0.3 ns after each rising edge."""
    rises = [PERIOD * (index + 0.25) for index in range(len(WORDS))]
    clock_changes = sorted(rises + [rise + PERIOD / 2 for rise in rises])
    wclk = steps(time, clock_changes, [0.0, 1.2] * len(WORDS) + [0.0])
    loads = [rise + 0.3e-9 for rise in rises]
    bits = [steps(time, loads, [0.0] + [1.2 * ((word >> position) & 1) for word in WORDS])
            for position in range(8)]
    return wclk, bits


def test_words_at_edges_read_after_load():
    time = np.linspace(0, len(WORDS) * PERIOD, 40001)
    wclk, bits = word_register(time)
    assert words_at_edges(time, wclk, bits, 0.6, 1e-9) == WORDS


def test_words_at_edges_read_before_load():
    time = np.linspace(0, len(WORDS) * PERIOD, 40001)
    wclk, bits = word_register(time)
    assert words_at_edges(time, wclk, bits, 0.6, 0.1e-9) == [0] + WORDS[:-1]


@pytest.mark.parametrize("case", ["seven bits", "no edge", "read past record", "negative delay"])
def test_words_at_edges_garbled(case):
    time = np.linspace(0, len(WORDS) * PERIOD, 40001)
    wclk, bits = word_register(time)
    delay = 1e-9
    if case == "seven bits":
        bits = bits[:7]
    elif case == "no edge":
        wclk = np.zeros_like(time)
    elif case == "read past record":
        delay = PERIOD
    else:
        delay = -1e-9
    with pytest.raises(ValueError):
        words_at_edges(time, wclk, bits, 0.6, delay)


# align

def test_align_finds_offset_and_counts_errors():
    sent = prbs7(400)
    received = sent[37:37 + 200]
    for position in (3, 10, 20, 50, 150):
        received[position] ^= 1
    offset, errors, bits = align(sent, received, 16, 127)
    # positions 3 and 10 lie in the settling bits, 150 beyond the compared window
    assert (offset, errors, bits) == (37, 2, 127)


def test_align_prefers_smallest_of_equal_offsets():
    sent = prbs7(400)
    offset, errors, bits = align(sent, sent[164:164 + 150], 16, 127)
    assert (offset, errors, bits) == (37, 0, 127)


def test_align_short_record_compares_fewer_bits():
    sent = prbs7(400)
    received = sent[5:5 + 100]
    received[99] ^= 1
    assert align(sent, received, 16, 127) == (5, 1, 84)


def test_align_counts_undecided_as_error():
    sent = prbs7(400)
    received = sent[37:37 + 200]
    one = next(position for position in range(20, 140) if received[position] == 1)
    zero = next(position for position in range(20, 140) if received[position] == 0)
    for position in (4, one, zero):
        received[position] = -1
    assert align(sent, received, 16, 127) == (37, 2, 127)


@pytest.mark.parametrize("sent, received, settle", [
    (prbs7(400), [], 16),
    ([], prbs7(100), 16),
    (prbs7(400), prbs7(16), 16),
    (prbs7(400), prbs7(99) + [2], 16),
    (prbs7(100), prbs7(150), 16),
    (prbs7(400), prbs7(99) + [-2], 16),
    ([-1] + prbs7(399), prbs7(100), 16),
], ids=["empty received", "empty sent", "only settling bits", "not a bit", "sent too short",
        "not undecided", "undecided sent"])
def test_align_garbled(sent, received, settle):
    with pytest.raises(ValueError):
        align(sent, received, settle, 127)


# eye_mv

FIRST = ([0.30, 0.25, -0.10, 0.05], [1, 1, 0, 0], 0.10)
SECOND = ([0.12, 0.40, -0.30, -0.20], [1, 1, 0, 0], 0.10)


def test_eye_zero_margin_worst():
    samples, sent, threshold = FIRST
    eye, per_slicer = eye_mv([samples], [sent], [threshold], [[True] * 4])
    assert eye == pytest.approx(100.0)
    assert per_slicer == pytest.approx([100.0])


def test_eye_one_margin_worst():
    samples, sent, threshold = SECOND
    eye, _ = eye_mv([samples], [sent], [threshold], [[True] * 4])
    assert eye == pytest.approx(40.0)


# every order of one slicer's samples, limited by a zero and by a one
ZERO_LIMITED = ([(-0.02, 0), (-0.20, 0), (0.40, 1), (0.18, 1)], 0.05, 140.0)
ONE_LIMITED = ([(-0.10, 0), (-0.30, 0), (0.50, 1), (0.08, 1)], 0.0, 160.0)


@pytest.mark.parametrize("case", [ZERO_LIMITED, ONE_LIMITED], ids=["zero limits", "one limits"])
@pytest.mark.parametrize("order", list(itertools.permutations(range(4))),
                         ids=lambda order: "".join(map(str, order)))
def test_eye_every_sample_order(case, order):
    points, threshold, expected = case
    samples = [points[index][0] for index in order]
    sent = [points[index][1] for index in order]
    eye, per_slicer = eye_mv([samples], [sent], [threshold], [[True] * 4])
    assert eye == pytest.approx(expected)
    assert per_slicer == pytest.approx([expected])


def test_eye_negative_threshold():
    eye, _ = eye_mv([[0.0, 0.20, -0.30, -0.16]], [[1, 1, 0, 0]], [-0.10], [[True] * 4])
    assert eye == pytest.approx(120.0)


def test_eye_closed_is_negative():
    eye, _ = eye_mv([[0.05, 0.30, -0.20]], [[1, 1, 0]], [0.10], [[True] * 3])
    assert eye == pytest.approx(-100.0)


def test_eye_ignores_unselected():
    samples, sent, threshold = FIRST
    eye, _ = eye_mv([samples + [-0.5, 0.5]], [sent + [1, 0]], [threshold],
                    [[True] * 4 + [False, False]])
    assert eye == pytest.approx(100.0)


@pytest.mark.parametrize("order, expected", [
    ((FIRST, SECOND), [100.0, 40.0]),
    ((SECOND, FIRST), [40.0, 100.0]),
])
def test_eye_worst_slicer_both_orders(order, expected):
    eye, per_slicer = eye_mv([case[0] for case in order], [case[1] for case in order],
                             [case[2] for case in order], [[True] * 4] * 2)
    assert eye == pytest.approx(40.0)
    assert per_slicer == pytest.approx(expected)


@pytest.mark.parametrize("samples, sent, thresholds, selected", [
    ([[0.3, -0.1]], [[1, 0]], [0.1], [[False, True]]),
    ([[0.3, -0.1]], [[1, 0]], [0.1], [[True, False]]),
    ([[0.3, -0.1, 0.2]], [[1, 0]], [0.1], [[True, True]]),
    ([[0.3, -0.1]], [[1, 0]], [0.1, 0.1], [[True, True]]),
    ([], [], [], []),
    ([[0.3, -0.1]], [[1, 3]], [0.1], [[True, True]]),
    ([0.3, -0.1], [1, 0], [0.1, 0.1], [True, True]),
], ids=["no selected one", "no selected zero", "unequal length", "slicer count",
        "no slicer", "not a bit", "flat lists"])
def test_eye_garbled(samples, sent, thresholds, selected):
    with pytest.raises(ValueError):
        eye_mv(samples, sent, thresholds, selected)


# latency_ui

@pytest.mark.parametrize("pads, edges", [
    ([1.0e-9, 7.4e-9], [11.4e-9, 16.2e-9]),
    ([7.4e-9, 1.0e-9], [16.2e-9, 11.4e-9]),
])
def test_latency_worst_word_both_orders(pads, edges):
    assert latency_ui(pads, edges, 0.8e-9) == pytest.approx(13.0)


@pytest.mark.parametrize("pads, edges, ui", [
    ([], [], 0.8e-9),
    ([1e-9, 2e-9], [10e-9], 0.8e-9),
    ([10e-9], [1e-9], 0.8e-9),
    ([1e-9], [10e-9], 0.0),
], ids=["empty", "unequal length", "edge before pad", "zero ui"])
def test_latency_garbled(pads, edges, ui):
    with pytest.raises(ValueError):
        latency_ui(pads, edges, ui)


# energy_pj

def test_energy_constant_supply():
    time = np.linspace(0, 100e-9, 101)
    current = np.full_like(time, 5e-3)
    assert energy_pj(time, current, 1.2, 0.0, 0.0, 1.25e9, 0.0, 100e-9) == pytest.approx(4.8)


def test_energy_counts_bias():
    time = np.linspace(0, 100e-9, 101)
    current = np.full_like(time, 5e-3)
    assert energy_pj(time, current, 1.2, 1e-3, 1.0, 1.25e9, 0.0, 100e-9) == pytest.approx(5.6)


def test_energy_window():
    time = np.array([0.0, 100e-9, 100.001e-9, 200e-9])
    current = np.array([2e-3, 2e-3, 8e-3, 8e-3])
    assert energy_pj(time, current, 1.2, 0.0, 0.0, 1.25e9, 150e-9, 200e-9) == pytest.approx(7.68)
    assert energy_pj(time, current, 1.2, 0.0, 0.0, 1.25e9, 50e-9, 150e-9) == pytest.approx(4.8, rel=1e-4)


@pytest.mark.parametrize("current, vdd, start, stop", [
    (-5e-3, 1.2, 0.0, 100e-9),
    (5e-3, 1.2, 0.0, 120e-9),
    (5e-3, 1.2, 60e-9, 40e-9),
    (5e-3, [1.2, 1.2], 0.0, 100e-9),
], ids=["current out of the chip", "window past record", "empty window", "vdd length"])
def test_energy_garbled(current, vdd, start, stop):
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(ValueError):
        energy_pj(time, np.full_like(time, current), vdd, 0.0, 0.0, 1.25e9, start, stop)
