import pytest

from enatrim import offset_probe

LSB = 1.5


class FakeLane:
    """Slicers clocked at the preamble crossing: they see +s and -s in turn."""

    def __init__(self, offsets, residue=lambda cph: 30.0, saturates=True):
        self.offsets_mv = list(offsets)
        self.residue = residue
        self.saturates = saturates

    def step(self, bits, controls):
        level = self.residue(controls["cph"])
        up = dn = 0
        for sample in (level, -level, level, -level):
            for slicer in range(4):
                threshold = self.offsets_mv[slicer] - controls["tr"][slicer] * LSB
                if not self.saturates and slicer == 0:
                    threshold = max(-20.0, min(20.0, threshold))
                if sample > threshold:
                    up |= 1 << slicer
                else:
                    dn |= 1 << slicer
        return dict(word=0, up=up, dn=dn, lateup=0, latedn=0)


def controls(trims, cph=0):
    return offset_probe.cal_controls(0, cph, trims, 2)


def test_residual_at_zero_trim_is_the_offset():
    lane = FakeLane([20.0, -20.0, 5.0, 0.0])
    residuals = offset_probe.residual_offsets(lane, controls([0, 0, 0, 0]), offset_probe.preamble(0))
    assert residuals == pytest.approx([20.0, -20.0, 5.0, 0.0], abs=0.5)
    assert lane.offsets_mv == [20.0, -20.0, 5.0, 0.0]


def test_positive_trim_lowers_the_residual():
    lane = FakeLane([20.0, 20.0, -10.0, 40.0])
    residuals = offset_probe.residual_offsets(lane, controls([10, -10, 0, 27]), offset_probe.preamble(0))
    assert residuals == pytest.approx([5.0, 35.0, -10.0, -0.5], abs=0.5)


def test_residual_does_not_depend_on_the_residue():
    small = FakeLane([12.0, 0, 0, 0], residue=lambda cph: 5.0)
    large = FakeLane([12.0, 0, 0, 0], residue=lambda cph: 60.0)
    source = offset_probe.preamble(1)
    assert offset_probe.residual_offsets(small, controls([0] * 4), source)[0] == pytest.approx(12.0, abs=0.5)
    assert offset_probe.residual_offsets(large, controls([0] * 4), source)[0] == pytest.approx(12.0, abs=0.5)


def test_slicer_that_never_saturates_fails():
    lane = FakeLane([0.0] * 4, residue=lambda cph: 50.0, saturates=False)
    with pytest.raises(ValueError):
        offset_probe.residual_offsets(lane, controls([0] * 4), offset_probe.preamble(0))


def crossing(cph):
    return abs(cph - 10) * 20.0


@pytest.mark.parametrize("offsets", [[40.0, 0, 0, 0], [0, 0, 0, 40.0]])
def test_passing_codes_follow_the_worst_slicer(offsets):
    lane = FakeLane(offsets, residue=crossing)
    assert offset_probe.passing_codes(lane, 0, 2, offset_probe.preamble(0)) == [8, 9, 10, 11, 12]


def test_passing_codes_without_offset():
    lane = FakeLane([0.0] * 4, residue=crossing)
    assert offset_probe.passing_codes(lane, 0, 2, offset_probe.preamble(0)) == list(range(6, 15))


def test_vote_directions():
    lane = FakeLane([0.0] * 4, residue=lambda cph: 30.0)
    votes = offset_probe.vote(lane, controls([63, -63, 0, 63]), offset_probe.preamble(0))
    assert votes == ["up", "dn", None, "up"]


def test_garbled_flags_fail():
    class Garbled:
        offsets_mv = [0.0] * 4

        def __init__(self, result):
            self.result = result

        def step(self, bits, controls):
            return self.result

    for result in (dict(word=0, up=1), dict(word=0, up=16, dn=0, lateup=0, latedn=0), None):
        with pytest.raises(ValueError):
            offset_probe.vote(Garbled(result), controls([0] * 4), offset_probe.preamble(0))


def test_preamble_alignments():
    assert next(offset_probe.preamble(0)) == [1, 1, 0, 0, 1, 1, 0, 0]
    assert next(offset_probe.preamble(1)) == [0, 1, 1, 0, 0, 1, 1, 0]
    with pytest.raises(ValueError):
        next(offset_probe.preamble(2))


def test_wrong_trim_count_fails():
    with pytest.raises(ValueError):
        offset_probe.cal_controls(0, 0, [0, 0, 0], 2)
