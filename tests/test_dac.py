import pytest

from enatrim import dac


def linear(step, full=31, offset=1.5, polarity=1):
    return [(code, offset + polarity * step * code) for code in range(-full, full + 1)]


def log_of(points):
    return "\n".join(["Circuit: test", *(f"point {code} {value}" for code, value in points), "undecided = 0"])


def test_linear_threshold_transfer():
    figures = dac.summarise(linear(2.0), 1)
    assert figures["lsb_mv"] == pytest.approx(2.0)
    assert figures["largest_step_mv"] == pytest.approx(2.0)
    assert figures["smallest_step_mv"] == pytest.approx(2.0)
    assert figures["range_mv"] == pytest.approx(62.0)
    assert figures["offset_mv"] == pytest.approx(1.5)
    assert figures["monotonic"] == 1.0


def test_trim_polarity_counts_a_falling_threshold_as_positive():
    figures = dac.summarise(linear(1.2, full=63, polarity=-1), -1)
    assert figures["lsb_mv"] == pytest.approx(1.2)
    assert figures["range_mv"] == pytest.approx(75.6)
    assert dac.summarise(linear(1.2, full=63, polarity=-1), 1)["monotonic"] == 0.0


def test_reversal_is_found_in_either_half():
    for bad in (16, -16):
        points = dict(linear(1.0))
        points[bad] -= 3.0 if bad > 0 else -3.0
        figures = dac.summarise(sorted(points.items()), 1)
        assert figures["monotonic"] == 0.0
        assert figures["smallest_step_mv"] == pytest.approx(-2.0)
        assert figures["largest_step_mv"] == pytest.approx(4.0)


def test_step_at_zero_and_unequal_ends():
    points = dict(linear(1.0))
    for code in range(1, 32):
        points[code] += 5.0
    points[-31] -= 20.0
    figures = dac.summarise(sorted(points.items()), 1)
    assert figures["step_above_zero_mv"] == pytest.approx(6.0)
    assert figures["step_below_zero_mv"] == pytest.approx(1.0)
    assert figures["range_mv"] == pytest.approx(36.0)
    points[-31] += 40.0
    points[31] -= 10.0
    assert dac.summarise(sorted(points.items()), 1)["range_mv"] == pytest.approx(11.0)


def test_short_set_steps_are_per_lsb():
    short = [0, 1, -1, 4, -4, 16, -16, 31, -31]
    points = [(code, 2.0 * code) for code in short]
    figures = dac.summarise(points, 1)
    assert figures["largest_step_mv"] == pytest.approx(2.0)
    assert figures["smallest_step_mv"] == pytest.approx(2.0)


def test_parse_points_round_trip_and_order():
    points = linear(0.5, full=3)
    codes = [0, 1, -1, 2, -2, 3, -3]
    parsed = dac.parse_points(log_of(points), codes)
    assert [code for code, _ in parsed] == codes
    assert dict(parsed)[3] == pytest.approx(3.0)


def test_missing_code_fails():
    points = linear(0.5, full=3)[1:]
    with pytest.raises(ValueError, match="no threshold"):
        dac.parse_points(log_of(points), range(-3, 4))


def test_garbled_and_repeated_lines_fail():
    with pytest.raises(ValueError):
        dac.parse_points("point 1 abc\npoint 0 1.0\npoint -1 0.0", [0, 1, -1])
    with pytest.raises(ValueError, match="twice"):
        dac.parse_points("point 0 1.0\npoint 0 1.0\npoint 1 2\npoint -1 0", [0, 1, -1])
    with pytest.raises(ValueError):
        dac.parse_points("point 0 nan\npoint 1 2\npoint -1 0", [0, 1, -1])


def test_incomplete_transfer_fails():
    with pytest.raises(ValueError):
        dac.summarise([(1, 1.0), (2, 2.0), (3, 3.0)], 1)
    with pytest.raises(ValueError):
        dac.summarise([(-1, -1.0), (0, 0.0), (1, 1.0), (2, 2.0)], 1)
    with pytest.raises(ValueError):
        dac.summarise(linear(1.0), 0)
