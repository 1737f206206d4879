import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).absolute().parent.parent / "benches"))

import clock_load  # noqa: E402


def result(late, cal=((300.0, 310.0), (1100.0, 1110.0)), path=800.0):
    return {"cal_ps": [list(values) for values in cal], "late_codes": list(range(len(late))),
            "late_ps": list(late), "path_ps": path}


def test_compare_takes_the_largest_difference_and_its_sign():
    full = result([100.0, 150.0, 200.0])
    gates = result([100.2, 150.5, 199.9], cal=((300.0, 310.3), (1100.0, 1110.0)), path=800.1)
    errors = clock_load.compare(full, gates)
    assert errors["late_error_ps"] == pytest.approx(0.5)
    assert errors["late_mean_error_ps"] == pytest.approx(0.2)
    assert errors["cal_error_ps"] == pytest.approx(0.3)
    assert errors["path_error_ps"] == pytest.approx(0.1)
    swapped = clock_load.compare(gates, full)
    assert swapped["late_error_ps"] == pytest.approx(0.5)
    assert swapped["late_mean_error_ps"] == pytest.approx(-0.2)


def test_compare_refuses_decks_of_different_codes():
    with pytest.raises(ValueError):
        clock_load.compare(result([100.0, 150.0]), result([100.0, 150.0, 200.0]))


def test_figures_refuse_a_missing_record(tmp_path):
    with pytest.raises(ValueError):
        clock_load.figures(tmp_path)
