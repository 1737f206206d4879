import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).absolute().parent.parent / "benches"))

import model  # noqa: E402
from enatrim import link  # noqa: E402
from test_link import PEAK, parameters, triangles  # noqa: E402


def test_eye_at_a_code_costs_twice_its_threshold_error():
    known = parameters()
    assert link.code_eye_mv(known, "short", 0, 10, PEAK) == pytest.approx(2 * (200 - 20))
    assert link.code_eye_mv(known, "short", 0, 12, PEAK) == pytest.approx(2 * (200 - 20) - 2 * 10)
    assert link.code_eye_mv(known, "short", 0, 0, PEAK) == pytest.approx(2 * (200 - 20) - 2 * 50)
    assert link.code_eye_mv(known, "short", 0, -10, PEAK) == pytest.approx(2 * (200 - 20) - 4 * 50)


def test_training_loss_against_the_best_code():
    known = parameters()
    right = link.training_loss(known, "short", 0, 10)
    wrong = link.training_loss(known, "short", 0, 0)
    assert right["best_code"] == 10
    assert right["loss_pct"] == pytest.approx(0.0, abs=0.5)
    assert wrong["eye_mv"] < right["eye_mv"]
    assert wrong["loss_pct"] == pytest.approx(100 * 100 / 360, abs=3)


def test_training_loss_refuses_codes_off_the_dac_and_sets_without_it():
    known = parameters()
    with pytest.raises(ValueError):
        link.training_loss(known, "short", 0, 32)
    with pytest.raises(ValueError):
        link.training_loss(known, "short", 4, 0)
    known["parts"] = [part for part in link.PARTS if part != "threshold_dac"]
    known["threshold_dac"] = None
    with pytest.raises(link.ParameterError):
        link.code_eye_mv(known, "short", 0, 0, PEAK)


def test_worst_loss_in_both_orders():
    assert model.worst_loss_pct({"short": {"loss_pct": 3.0}, "long": {"loss_pct": 12.0}}) == 12.0
    assert model.worst_loss_pct({"short": {"loss_pct": 12.0}, "long": {"loss_pct": 3.0}}) == 12.0
    with pytest.raises(RuntimeError):
        model.worst_loss_pct({"long": {"loss_pct": 3.0}})


def test_trained_eyes_need_both_trainings():
    known = parameters(long=triangles({0: 150.0, 1: -30.0, 2: 8.0}))
    eyes = model.trained_eyes(known, {"short": {"boost": 0, "h1": 10}, "long": {"boost": 0, "h1": -6}})
    assert eyes["short"]["loss_pct"] == pytest.approx(0.0, abs=0.5)
    assert eyes["long"]["eye_mv"] == pytest.approx(2 * (150 - 8), abs=0.5)
    with pytest.raises(RuntimeError):
        model.trained_eyes(known, {"short": {"boost": 0, "h1": 10}, "long": {"trims": [0, 0, 0, 0]}})
    with pytest.raises(RuntimeError):
        model.trained_eyes(known, {"short": {"boost": 0, "h1": 10}})


def test_decision_time_is_held_above_the_largest_overdrive():
    slicer = link.Slicer(parameters())
    top = 500 - 50 * math.log(300.0)
    assert slicer.delay_ps(300.0) == pytest.approx(top)
    assert slicer.delay_ps(2000.0) == pytest.approx(top)
    assert slicer.delay_ps(-2000.0) == pytest.approx(top)
    assert slicer.delay_ps(100.0) > top


def test_known_pulses_of_the_logic_case():
    import logic_cases

    known = logic_cases.known_pulses(parameters())
    for boost, main in enumerate(logic_cases.KNOWN_MAIN_MV):
        pulse = link.Pulse(known, "long", boost)
        h, index = pulse.cursors(logic_cases.KNOWN_PEAK_PS)
        assert h[index] == pytest.approx(main)
        for tap, height in logic_cases.KNOWN_TAPS_MV.items():
            assert h[index + tap] == pytest.approx(height)
    assert known["pulse"]["short"] == parameters()["pulse"]["short"]


def test_worse_words_takes_the_larger_channel_in_either_order():
    assert model.worse_words({"short": {"words": 4001}, "long": {"words": 1712}}) == 4001
    assert model.worse_words({"short": {"words": 1712}, "long": {"words": 4001}}) == 4001


def test_worse_words_refuses_a_missing_channel_or_a_garbled_figure():
    with pytest.raises(model.BenchError):
        model.worse_words({"long": {"words": 1712}})
    with pytest.raises(model.BenchError):
        model.worse_words({"short": {"words": None}, "long": {"words": 1712}})
    with pytest.raises(model.BenchError):
        model.worse_words({"short": {"words": -3}, "long": {"words": 1712}})
