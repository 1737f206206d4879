import copy
import json
import pathlib

import numpy as np
import pytest

from enatrim import agreement, link, prbs

UI = link.UI_PS
PEAK = 2000.0
STEP = 20.0
TYPICAL = pathlib.Path(__file__).parent / "cases" / "link_typical.json"


def with_pulse(heights, constant=0.0):
    """The typical set with the long channel's pulse replaced by triangles a UI to either side."""
    parameters = copy.deepcopy(json.loads(TYPICAL.read_text()))
    grid = np.arange(0.0, 12000.0, STEP)
    pulse = np.zeros_like(grid)
    for index, height in heights.items():
        pulse += height * np.clip(1 - np.abs(grid - PEAK - index * UI) / UI, 0, None)
    parameters["pulse"]["long"] = {"start_ps": 0.0, "step_ps": STEP, "mv": [pulse.tolist()] * link.BOOSTS,
                                   "constant_mv": [constant] * link.BOOSTS, "residual_mv": [0.0] * link.BOOSTS}
    return link.check(parameters)


def lane_lists(bits, first, count, shift_ps=0.0):
    """Instants, expected bits and masks of a p and an m slicer that decide every bit from first on."""
    index = np.arange(first, first + count)
    instants = (PEAK + index * UI + shift_ps).tolist()
    expected = [bits[position] for position in index]
    previous = [bits[position - 1] for position in index]
    return [instants, instants], [expected, expected], [previous, [1 - bit for bit in previous]]


# pattern inputs

def test_inputs_follow_the_cursors():
    parameters = with_pulse({0: 200.0, 1: 50.0}, constant=3.0)
    bits = [1, 0, 0, 1, 1]
    values = link.pattern_inputs_mv(parameters, "long", 3, bits, [PEAK + index * UI for index in range(5)])
    assert np.allclose(values, [203.0, -147.0, -247.0, 153.0, 253.0])


def test_inputs_rest_at_zero_before_the_first_bit():
    parameters = with_pulse({0: 200.0, 1: 50.0})
    values = link.pattern_inputs_mv(parameters, "long", 3, [0, 1], [PEAK - UI, PEAK])
    assert np.allclose(values, [0.0, -200.0])


@pytest.mark.parametrize("bits, times", [([0, 2, 1], [PEAK]), ([], [PEAK]), ([1, 0], []),
                                          ([1, 0], [PEAK, float("nan")])])
def test_inputs_refuse_garbled_input(bits, times):
    with pytest.raises(ValueError):
        link.pattern_inputs_mv(with_pulse({0: 200.0}), "long", 3, bits, times)


# model eye

def test_model_eye_known_answer():
    parameters = with_pulse({0: 200.0, 1: 50.0})
    bits = prbs.prbs7(200)
    instants, expected, selected = lane_lists(bits, 80, 100)
    eye, per_slicer = agreement.model_eye_mv(parameters, "long", 3, bits, instants, expected,
                                             [0.060, -0.050], selected)
    assert per_slicer == pytest.approx([380.0, 400.0], abs=1e-6)
    assert eye == pytest.approx(380.0, abs=1e-6)


def test_model_eye_closes_one_ui_off():
    parameters = with_pulse({0: 200.0, 1: 50.0})
    bits = prbs.prbs7(200)
    instants, expected, selected = lane_lists(bits, 80, 100, shift_ps=UI)
    eye, _ = agreement.model_eye_mv(parameters, "long", 3, bits, instants, expected, [0.050, -0.050], selected)
    assert eye < 0


def test_model_eye_refuses_mismatched_lists():
    parameters = with_pulse({0: 200.0, 1: 50.0})
    bits = prbs.prbs7(200)
    instants, expected, selected = lane_lists(bits, 80, 100)
    with pytest.raises(ValueError):
        agreement.model_eye_mv(parameters, "long", 3, bits, instants[:1], expected, [0.0, 0.0], selected)
    with pytest.raises(ValueError):
        agreement.model_eye_mv(parameters, "long", 3, bits, [instants[0][:-1], instants[1]], expected,
                               [0.0, 0.0], selected)


# error against the lane

def test_error_known_answers():
    assert agreement.error_pct(90.0, 100.0) == pytest.approx(10.0)
    assert agreement.error_pct(110.0, 100.0) == pytest.approx(10.0)
    assert agreement.error_pct(300.0, 150.0) == pytest.approx(100.0)


def test_error_takes_the_lane_as_reference():
    assert agreement.error_pct(100.0, 90.0) == pytest.approx(100 / 9)
    assert agreement.error_pct(90.0, 100.0) != pytest.approx(agreement.error_pct(100.0, 90.0))


@pytest.mark.parametrize("model, lane", [(100.0, 0.0), (100.0, -20.0), (float("nan"), 100.0),
                                         (100.0, float("inf")), ("wide", 100.0), (None, 100.0)])
def test_error_refuses_garbled_or_closed(model, lane):
    with pytest.raises(ValueError):
        agreement.error_pct(model, lane)
