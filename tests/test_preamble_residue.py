import numpy as np
import pytest

from enatrim.residue import residue, rising_edges, run_samples

UI = 800e-12
PERIOD = 2 * UI
VDD = 1.2


def clock_wave(time, first_rise, edge=30e-12):
    """625 MHz clock, 50 % duty, rising through VDD / 2 at first_rise + k * PERIOD."""
    phase = np.mod(time - first_rise + edge / 2, PERIOD)
    rising = np.clip(phase / edge, 0.0, 1.0)
    falling = np.clip((phase - PERIOD / 2) / edge, 0.0, 1.0)
    return VDD * (rising - falling)


def preamble_sine(time, amplitude, offset=0.0):
    """The 1100 preamble seen as a 312.5 MHz sine, zero and rising at time zero."""
    return offset + amplitude * np.sin(2 * np.pi * time / (4 * UI))


@pytest.fixture
def time():
    return np.arange(0.0, 40e-9, 1e-12)


# residue at the calibration clock

def test_sine_at_30_degrees(time):
    # rising edges 30 degrees after the sine's crossing, falling edges 120 degrees after
    clock = clock_wave(time, first_rise=UI / 3)
    voltage = preamble_sine(time, 0.1)
    assert residue(time, voltage, clock, start=5e-9, stop=21e-9) == pytest.approx(0.05, abs=1e-4)


def test_sine_at_the_crossing_and_at_the_peak(time):
    voltage = preamble_sine(time, 0.1)
    assert residue(time, voltage, clock_wave(time, 0.0), start=5e-9, stop=21e-9) == pytest.approx(0.0, abs=1e-4)
    assert residue(time, voltage, clock_wave(time, UI), start=5e-9, stop=21e-9) == pytest.approx(0.1, abs=1e-4)


def test_offset_cancels_over_both_signs(time):
    # samples +0.06 and -0.04 V, so their mean is 10 mV and their mean magnitude 50 mV
    clock = clock_wave(time, first_rise=UI / 3)
    voltage = preamble_sine(time, 0.1, offset=0.01)
    assert residue(time, voltage, clock, start=5e-9, stop=21e-9) == pytest.approx(0.05, abs=1e-4)


def test_window_selects_edges(time):
    voltage = np.where(time < 20e-9, preamble_sine(time, 0.3), preamble_sine(time, 0.1))
    clock = clock_wave(time, first_rise=UI / 3)
    assert residue(time, voltage, clock, start=20e-9, stop=20e-9 + 4 * PERIOD) == pytest.approx(0.05, abs=1e-4)
    assert residue(time, voltage, clock, start=4 * PERIOD, stop=8 * PERIOD) == pytest.approx(0.15, abs=1e-4)


def test_edges_at_given_level(time):
    clock = clock_wave(time, first_rise=5e-9)
    edges = rising_edges(time, clock, start=4.5e-9, stop=5e-9 + 2.5 * PERIOD, level=VDD / 2)
    assert edges == pytest.approx([5e-9, 5e-9 + PERIOD, 5e-9 + 2 * PERIOD], abs=1e-13)


def test_odd_edge_count_raises(time):
    clock = clock_wave(time, first_rise=UI / 3)
    with pytest.raises(ValueError, match="odd"):
        residue(time, preamble_sine(time, 0.1), clock, start=5e-9, stop=5e-9 + 3 * PERIOD)


def test_too_few_edges_raises(time):
    clock = clock_wave(time, first_rise=UI / 3)
    with pytest.raises(ValueError, match="at least 2"):
        residue(time, preamble_sine(time, 0.1), clock, start=5e-9, stop=5e-9 + 0.5 * PERIOD)


def test_still_clock_raises(time):
    with pytest.raises(ValueError, match="never changes"):
        residue(time, preamble_sine(time, 0.1), np.full(time.size, VDD))


@pytest.mark.parametrize("garble", ["short", "nan", "backwards", "none", "no_clock"])
def test_garbled_input_raises(time, garble):
    voltage = preamble_sine(time, 0.1)
    clock = clock_wave(time, first_rise=UI / 3)
    if garble == "short":
        voltage = voltage[:-10]
    elif garble == "nan":
        voltage[len(voltage) // 2] = np.nan
    elif garble == "backwards":
        time = time[::-1].copy()
    elif garble == "none":
        voltage = None
    else:
        clock = None
    with pytest.raises(ValueError):
        residue(time, voltage, clock, start=5e-9, stop=21e-9)


# preamble on the data clocks

def preamble_at_centres(time, first, second, start=0.0):
    """Piecewise-linear preamble through first and second at the bit centres of each run."""
    centres = start + (np.arange(-4, 60) + 0.5) * UI
    pattern = np.array([first, second, -first, -second])
    levels = pattern[np.arange(-4, 60) % 4]
    return np.interp(time, centres, levels)


@pytest.mark.parametrize("even_bit", [0, 1])
def test_runs_on_either_alignment(time, even_bit):
    # the even clock on the first or the second bit of a run must give the same split
    voltage = preamble_at_centres(time, 0.10, 0.26)
    even = clock_wave(time, first_rise=(even_bit + 0.5) * UI)
    odd = clock_wave(time, first_rise=(even_bit + 1.5) * UI)
    first, second = run_samples(time, voltage, even, odd, start=4e-9, stop=30e-9)
    assert first == pytest.approx(0.10, abs=1e-6)
    assert second == pytest.approx(0.26, abs=1e-6)


def test_runs_with_falling_second_bit(time):
    # a second bit smaller than the first (negative h1) keeps its place
    voltage = preamble_at_centres(time, 0.30, 0.20)
    even = clock_wave(time, first_rise=0.5 * UI)
    odd = clock_wave(time, first_rise=1.5 * UI)
    first, second = run_samples(time, voltage, even, odd, start=4e-9, stop=30e-9)
    assert (first, second) == pytest.approx((0.30, 0.20), abs=1e-6)


def test_runs_reject_other_patterns(time):
    # 1010 changes sign at every sample
    voltage = 0.2 * np.sin(2 * np.pi * time / (2 * UI))
    even = clock_wave(time, first_rise=0.25 * UI)
    odd = clock_wave(time, first_rise=1.25 * UI)
    with pytest.raises(ValueError, match="1100"):
        run_samples(time, voltage, even, odd, start=4e-9, stop=30e-9)


def test_runs_reject_clocks_in_phase(time):
    voltage = preamble_at_centres(time, 0.10, 0.26)
    even = clock_wave(time, first_rise=0.5 * UI)
    with pytest.raises(ValueError, match="alternate"):
        run_samples(time, voltage, even, even, start=4e-9, stop=30e-9)


def test_runs_need_edges(time):
    voltage = preamble_at_centres(time, 0.10, 0.26)
    even = clock_wave(time, first_rise=0.5 * UI)
    odd = clock_wave(time, first_rise=1.5 * UI)
    with pytest.raises(ValueError, match="at least 5"):
        run_samples(time, voltage, even, odd, start=4e-9, stop=4e-9 + PERIOD)
