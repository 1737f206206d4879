import numpy as np
import pytest

from enatrim import prbs


def runs(bits, value):
    longest = length = 0
    for bit in bits + bits:
        length = length + 1 if bit == value else 0
        longest = max(longest, min(length, len(bits)))
    return longest


def decode(times, positive, negative, count, delay):
    centres = delay + (np.arange(count) + 0.5) * prbs.UNIT_INTERVAL
    difference = np.interp(centres, times, positive) - np.interp(centres, times, negative)
    return [int(value > 0) for value in difference]


def crossing(times, volts, level):
    rising = np.nonzero((volts[:-1] < level) & (volts[1:] >= level))[0][0]
    fraction = (level - volts[rising]) / (volts[rising + 1] - volts[rising])
    return times[rising] + fraction * (times[rising + 1] - times[rising])


def parse_pwl(text):
    assert text.startswith("pwl(") and text.endswith(")")
    rows = text[4:-1].splitlines()
    assert all(row.startswith("+ ") for row in rows[1:])
    numbers = [float(word) for row in rows for word in row.lstrip("+").split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def test_period_and_balance():
    bits = prbs.prbs7(3 * prbs.PERIOD)
    period = bits[:prbs.PERIOD]
    assert bits[prbs.PERIOD:2 * prbs.PERIOD] == period
    assert bits[2 * prbs.PERIOD:] == period
    for shift in range(1, prbs.PERIOD):
        assert bits[shift:shift + prbs.PERIOD] != period
    assert sum(period) == 64
    assert period.count(0) == 63
    assert runs(period, 1) == 7
    assert runs(period, 0) == 6


def test_first_bits_from_all_ones():
    # x[n] = x[n-6] xor x[n-7] with x[-7..-1] = 1: x[0..5] = 0, x[6] = x[0] ^ x[-1] = 1,
    # x[7..11] = 0, x[12] = x[6] ^ x[5] = 1, x[13] = x[7] ^ x[6] = 1
    assert prbs.prbs7(14, seed=0x7F) == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1]


def test_seeds_give_shifts_of_one_sequence():
    reference = prbs.prbs7(2 * prbs.PERIOD)
    shifts = set()
    for seed in range(1, 0x80):
        period = prbs.prbs7(prbs.PERIOD, seed=seed)
        matches = [shift for shift in range(prbs.PERIOD)
                   if reference[shift:shift + prbs.PERIOD] == period]
        assert len(matches) == 1
        shifts.add(matches[0])
    assert len(shifts) == prbs.PERIOD


def test_preamble():
    assert prbs.preamble(10) == [1, 1, 0, 0, 1, 1, 0, 0, 1, 1]


def test_levels_and_polarity():
    bits = prbs.prbs7(40, seed=0x35)
    delay = 2e-9
    times, positive, negative = prbs.waveform(bits, delay=delay, common=0.6)
    assert np.allclose(positive + negative, 1.2)
    assert np.isclose(np.max(positive - negative), 1.0)
    assert np.isclose(np.min(positive - negative), -1.0)
    assert decode(times, positive, negative, len(bits), delay) == bits
    assert decode(times, negative, positive, len(bits), delay) != bits


def test_rest_before_first_bit():
    times, positive, negative = prbs.waveform([1, 0, 1], delay=1e-9, common=0.6, rest=True)
    assert times[0] == 0.0
    assert positive[0] == negative[0] == 0.6
    assert np.interp(1e-9, times, positive - negative) == pytest.approx(0.5)
    assert np.interp(1.4e-9, times, positive - negative) == pytest.approx(1.0)

    times, positive, negative = prbs.waveform([0, 1], delay=prbs.EDGE / 2, rest=True)
    assert times[0] == 0.0
    assert np.all(np.diff(times) > 0)

    times, positive, negative = prbs.waveform([1, 0, 1], delay=1e-9, common=0.6)
    assert positive[0] - negative[0] == pytest.approx(1.0)

    sources = prbs.transmitter([0, 1, 1]).splitlines()
    assert sources[1].split()[:4] == ["+", "0.000000e+00", "0.6", f"{1e-9 - prbs.EDGE / 2:.6e}"]


def test_edge_time_and_placement():
    bits = [0, 0, 1, 1, 0, 1]
    delay = 1e-9
    times, positive, negative = prbs.waveform(bits, delay=delay, common=0.0)
    difference = positive - negative
    low, high = difference.min(), difference.max()
    twenty = crossing(times, difference, low + 0.2 * (high - low))
    eighty = crossing(times, difference, low + 0.8 * (high - low))
    middle = crossing(times, difference, 0.0)
    assert eighty - twenty == pytest.approx(40e-12, abs=0.5e-12)
    assert middle == pytest.approx(delay + 2 * prbs.UNIT_INTERVAL, abs=0.5e-12)
    assert times[-1] == pytest.approx(delay + len(bits) * prbs.UNIT_INTERVAL)


def test_pwl_text_and_file(tmp_path):
    bits = prbs.preamble(8) + prbs.prbs7(20)
    times, positive, negative = prbs.waveform(bits, delay=0.5e-9)
    parsed_times, parsed_volts = parse_pwl(prbs.pwl_text(times, positive))
    assert np.allclose(parsed_times, times, rtol=1e-6, atol=1e-15)
    assert np.allclose(parsed_volts, positive, atol=1e-6)
    assert np.all(np.diff(parsed_times) > 0)

    path = prbs.write_pwl(tmp_path / "txn.pwl", times, negative)
    table = np.loadtxt(path)
    assert table.shape == (len(times), 2)
    assert np.allclose(table[:, 1], negative, atol=1e-6)

    sources = prbs.transmitter(bits, delay=0.5e-9).splitlines()
    assert sources[0].startswith("vtxp txsp 0 pwl(")
    assert any(line.startswith("vtxn txsn 0 pwl(") for line in sources)


@pytest.mark.parametrize("seed", [0, 0x80, -1, True, 1.5, "0x7f"])
def test_bad_seed_raises(seed):
    with pytest.raises(ValueError):
        prbs.prbs7(10, seed=seed)


@pytest.mark.parametrize("bits", [[], [0, 1, 2], [1, None], "0110"])
def test_bad_bits_raise(bits):
    with pytest.raises(ValueError):
        prbs.waveform(bits)


def test_bad_timing_raises():
    with pytest.raises(ValueError):
        prbs.waveform([1, 0], delay=-1e-9)
    with pytest.raises(ValueError):
        prbs.waveform([1, 0], delay=10e-12, rest=True)
    with pytest.raises(ValueError):
        prbs.waveform([1, 0], edge=0.0)
    with pytest.raises(ValueError):
        prbs.prbs7(-1)
