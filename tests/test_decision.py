import numpy as np
import pytest

from enatrim.decision import Step, Unresolved, read_trail, resolve_delay, threshold, thresholds, worst

HALF = 0.6
HIGH = 1.2
LOW = 0.01


def steps_around(limit, levels, slicer=0, code=0):
    """Steps of an ideal slicer that decides 1 above limit."""
    return [Step(slicer, code, level, HIGH if level > limit else LOW, LOW if level > limit else HIGH)
            for level in levels]


# read_trail

def test_read_trail_fields():
    log = "noise\ntrail 1 -8 0.0125 1.2 0.01\n  trail 0 0 -0.003 0.02 1.19\n"
    assert read_trail(log) == [Step(1, -8, 0.0125, 1.2, 0.01), Step(0, 0, -0.003, 0.02, 1.19)]


@pytest.mark.parametrize("log", [
    "",
    "search_done = 1\n",
    "trail 0 0 0.01 1.2\n",
    "trail 0 0 0.01 1.2 0.01 7\n",
    "trail 0 0 x 1.2 0.01\n",
    "trail 0 0 nan 1.2 0.01\n",
    "trail 0.5 0 0.01 1.2 0.01\n",
    "trail 0 0 0.01 1.2 0.01\ntrail 0 0 0.02 1.2\n",
], ids=["empty", "no trail", "short", "long", "text", "nan", "fractional slicer", "one garbled"])
def test_read_trail_garbled(log):
    with pytest.raises(ValueError):
        read_trail(log)


# threshold

def test_threshold_known_answer():
    levels = [0.0, 0.016, 0.008, 0.012, 0.010, 0.011, 0.0105]
    found = threshold(steps_around(0.0107, levels), HALF, 0.5e-3, 2e-3)
    assert found == pytest.approx(0.01075, abs=1e-6)


def test_threshold_negative_known_answer():
    levels = [0.0, -0.016, -0.024, -0.020, -0.022, -0.021]
    found = threshold(steps_around(-0.0213, levels), HALF, 1.5e-3, 2e-3)
    assert found == pytest.approx(-0.0215, abs=1e-6)


def test_threshold_undecided_near_counts_by_the_larger_output():
    steps = steps_around(0.0, [0.004, -0.004, 0.002, -0.002])
    steps.append(Step(0, 0, 0.0005, 0.3, 0.05))
    steps.append(Step(0, 0, -0.0005, 0.04, 0.2))
    assert threshold(steps, HALF, 1.5e-3, 2e-3) == pytest.approx(0.0, abs=1e-9)


def test_threshold_passes_crossing_within_the_resolution_give_their_middle():
    steps = steps_around(0.01, [0.0, 0.02, 0.0104, 0.0096])
    steps += [Step(0, 0, 0.0098, HIGH, LOW), Step(0, 0, 0.0101, LOW, HIGH)]
    assert threshold(steps, HALF, 1e-3, 2e-3) == pytest.approx(0.00995, abs=1e-9)


def test_threshold_passes_crossing_by_more_than_the_resolution_fail():
    steps = steps_around(0.01, [0.0, 0.02, 0.0104, 0.0096])
    steps += [Step(0, 0, 0.0090, HIGH, LOW), Step(0, 0, 0.0101, LOW, HIGH)]
    with pytest.raises(ValueError, match="not monotonic"):
        threshold(steps, HALF, 1e-3, 2e-3)


def test_threshold_swapped_outputs_are_not_monotonic():
    steps = [Step(0, 0, level, on, op) for _, _, level, op, on in steps_around(0.01, [0.0, 0.02, 0.009, 0.011])]
    with pytest.raises(ValueError):
        threshold(steps, HALF, 5e-3, 2e-3)


@pytest.mark.parametrize("steps", [
    [],
    steps_around(0.05, [0.0, 0.01, 0.02]),
    steps_around(-0.05, [0.0, 0.01, 0.02]),
    steps_around(0.01, [0.0, 0.02]),
    steps_around(0.01, [0.0, 0.02, 0.0105, 0.0095]) + [Step(0, 0, 0.015, 1.2, 1.2)],
    steps_around(0.01, [0.0, 0.02, 0.0105, 0.0095]) + [Step(0, 0, 0.015, 0.1, 0.2)],
    steps_around(0.01, [0.0, 0.02, 0.0105, 0.0095]) + [Step(0, 0, 0.012, 0.01, 1.2)],
], ids=["none", "all zeros", "all ones", "too wide", "both fired", "undecided far", "not monotonic"])
def test_threshold_fails(steps):
    with pytest.raises(ValueError):
        threshold(steps, HALF, 1e-3, 2e-3)


def test_thresholds_by_slicer_and_code():
    steps = steps_around(0.004, [0.0, 0.008, 0.004 - 2e-4, 0.004 + 2e-4], slicer=0, code=0)
    steps += steps_around(-0.03, [-0.02, -0.04, -0.03 - 2e-4, -0.03 + 2e-4], slicer=1, code=8)
    found = thresholds(steps, HALF, 0.5e-3, 2e-3)
    assert sorted(found) == [(0, 0), (1, 8)]
    assert found[(0, 0)] == pytest.approx(0.004, abs=1e-9)
    assert found[(1, 8)] == pytest.approx(-0.03, abs=1e-9)


# resolve_delay

TIME = np.arange(0.0, 4e-9, 2e-12)


def ramp(start, rise=40e-12, high=HIGH, fall=None):
    wave = np.clip((TIME - start) / rise, 0.0, 1.0) * high
    if fall is not None:
        wave = np.where(TIME > fall, np.clip(1.0 - (TIME - fall) / rise, 0.0, 1.0) * high, wave)
    return wave


CLOCK = ramp(1.0e-9, fall=1.8e-9) + ramp(2.6e-9, fall=3.4e-9)
QUIET = np.full(TIME.size, LOW)


def test_resolve_delay_known_answer_positive():
    delay = resolve_delay(TIME, CLOCK, ramp(1.32e-9, fall=1.9e-9), QUIET, HALF, 0.5e-9, 1, 1e-9)
    assert delay == pytest.approx(320e-12, abs=1e-12)


def test_resolve_delay_known_answer_negative():
    delay = resolve_delay(TIME, CLOCK, QUIET, ramp(1.18e-9, fall=1.9e-9), HALF, 0.5e-9, 0, 1e-9)
    assert delay == pytest.approx(180e-12, abs=1e-12)


def test_resolve_delay_takes_the_first_edge_after_start():
    delay = resolve_delay(TIME, CLOCK, ramp(2.9e-9, fall=3.5e-9), QUIET, HALF, 2.0e-9, 1, 1e-9)
    assert delay == pytest.approx(300e-12, abs=1e-12)


@pytest.mark.parametrize("positive, negative, start, expected, window", [
    (QUIET, ramp(1.3e-9, fall=1.9e-9), 0.5e-9, 1, 1e-9),
    (ramp(1.3e-9, fall=1.9e-9), ramp(1.35e-9, fall=1.9e-9), 0.5e-9, 1, 1e-9),
    (QUIET, QUIET, 0.5e-9, 1, 1e-9),
    (ramp(1.3e-9, fall=1.9e-9), QUIET, 0.5e-9, 1, 0.2e-9),
    (ramp(1.3e-9, fall=1.9e-9), QUIET, 3.0e-9, 1, 1e-9),
    (ramp(2.9e-9), QUIET, 2.0e-9, 1, 2e-9),
    (ramp(1.3e-9, fall=1.9e-9), QUIET, 0.5e-9, 2, 1e-9),
], ids=["wrong output", "both outputs", "unresolved", "late", "no edge", "record ends", "bad expected"])
def test_resolve_delay_fails(positive, negative, start, expected, window):
    with pytest.raises(ValueError):
        resolve_delay(TIME, CLOCK, positive, negative, HALF, start, expected, window)


@pytest.mark.parametrize("positive, negative, expected, window", [
    (QUIET, ramp(1.3e-9, fall=1.9e-9), 1, 1e-9),
    (ramp(1.3e-9, fall=1.9e-9), QUIET, 0, 1e-9),
    (QUIET, QUIET, 0, 1e-9),
    (ramp(1.3e-9, fall=1.9e-9), QUIET, 1, 0.2e-9),
], ids=["wrong output, expected 1", "wrong output, expected 0", "no output", "late"])
def test_resolve_delay_unresolved(positive, negative, expected, window):
    with pytest.raises(Unresolved):
        resolve_delay(TIME, CLOCK, positive, negative, HALF, 0.5e-9, expected, window)


@pytest.mark.parametrize("positive, negative, start, expected, window", [
    (ramp(1.3e-9, fall=1.9e-9), ramp(1.35e-9, fall=1.9e-9), 0.5e-9, 1, 1e-9),
    (ramp(1.3e-9, fall=1.9e-9), QUIET, 3.0e-9, 1, 1e-9),
    (ramp(2.9e-9), QUIET, 2.0e-9, 1, 2e-9),
    (ramp(1.3e-9, fall=1.9e-9), QUIET, 0.5e-9, 2, 1e-9),
], ids=["both outputs", "no edge", "record ends", "bad expected"])
def test_resolve_delay_errors_are_not_unresolved(positive, negative, start, expected, window):
    with pytest.raises(ValueError) as caught:
        resolve_delay(TIME, CLOCK, positive, negative, HALF, start, expected, window)
    assert not isinstance(caught.value, Unresolved)


def test_resolve_delay_garbled_record():
    with pytest.raises(ValueError):
        resolve_delay(TIME[:-1], CLOCK, QUIET, QUIET, HALF, 0.5e-9, 1, 1e-9)


# worst

def test_worst_in_both_orders():
    assert worst([390e-12, 412e-12, 388e-12]) == pytest.approx(412e-12)
    assert worst([412e-12, 390e-12, 388e-12]) == pytest.approx(412e-12)
    assert worst([388e-12, 390e-12, 412e-12]) == pytest.approx(412e-12)


@pytest.mark.parametrize("values", [[], [1e-10, float("nan")], [1e-10, -1e-12], [[1e-10]]],
                         ids=["empty", "nan", "negative", "nested"])
def test_worst_fails(values):
    with pytest.raises(ValueError):
        worst(values)
