import pathlib
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).absolute().parent.parent / "benches"))

import lane  # noqa: E402

DELAYS = {"even": 785e-12, "odd": 750e-12}
CLOCK_DELAY = 650e-12
RESISTANCE = 300.0
VDD = 1.2
STEP = 5e-12


def plan():
    return lane.search_plan(CLOCK_DELAY, DELAYS)


def pulses(time, starts, width):
    wave = np.zeros_like(time)
    for start in starts:
        wave[(time >= start) & (time < start + width)] = VDD
    return wave


class FakeSession:
    """Stands in for ngspice: slicers with fixed thresholds on the drive that the search sets."""

    def __init__(self, thresholds, folder, swap=False):
        self.thresholds = thresholds
        self.folder = pathlib.Path(folder)
        self.swap = swap
        self.corners = ([0.0, 1.0], [0.0, 0.0])
        self.stop = None
        self.edges = {phase: np.array(sorted(edge for edge, owner, *_ in plan() if owner == phase))
                      for phase in ("even", "odd")}

    def send(self, *commands):
        for command in commands:
            if command.startswith("alter @isearch[pwl]"):
                numbers = [float(word) for word in command.split("[ ")[1].split(" ]")[0].split()]
                self.corners = (numbers[0::2], numbers[1::2])
            elif command.startswith("stop when time >"):
                self.stop = float(command.split(">")[1])
            elif command.startswith("wrdata"):
                self.write(re.split(r"\s+", command.replace("\n+", " "))[1])

    def write(self, path):
        time = np.arange(0.0, self.stop + 3 * STEP, STEP)
        data = 2 * RESISTANCE * np.interp(time, *self.corners)
        columns = {"xlane.datap": 0.9 + data / 2, "xlane.datan": 0.9 - data / 2, "vdd": np.full_like(time, VDD)}
        for phase in ("even", "odd"):
            edges = self.edges[phase][self.edges[phase] < time[-1]]
            columns[f"xlane.x{phase}.clk_s"] = pulses(time, edges - 20e-12, lane.UI)
            at_edge = np.interp(edges, time, data)
            for polarity in "pm":
                slicer = phase + polarity
                ones = at_edge > self.thresholds[slicer]
                if self.swap:
                    ones = ~ones
                positive, negative = lane.PHASE_OUTPUTS[polarity]
                columns[f"xlane.x{phase}.{positive}"] = pulses(time, edges[ones] + 100e-12, 300e-12)
                columns[f"xlane.x{phase}.{negative}"] = pulses(time, edges[~ones] + 100e-12, 300e-12)
        names = list(columns)
        table = np.column_stack([time] + [columns[name] for name in names])
        np.savetxt(path, table, header=" ".join(["time"] + names), comments="")


THRESHOLDS = {"evenp": -0.0273, "evenm": 0.0261, "oddp": -0.0288, "oddm": 0.1432}


def test_search_plan_shares_range_ends_then_alternates_slicers():
    edges = plan()
    assert len(edges) == 4 * (1 + lane.SEARCH_STEPS)
    assert [phase for _, phase, _, _ in edges[:6]] == ["even", "odd"] * 3
    assert [slicers for _, _, slicers, _ in edges[:4]] == [("evenp", "evenm"), ("oddp", "oddm")] * 2
    assert [turn for *_, turn in edges[:4]] == [0, 0, 1, 1]
    assert [slicers for _, _, slicers, _ in edges[4:8]] == [("evenp",), ("oddp",), ("evenm",), ("oddm",)]
    assert [turn for *_, turn in edges[-4:]] == [lane.SEARCH_TURNS - 1] * 4
    assert np.all(np.diff([edge for edge, *_ in edges]) > lane.UI / 2)


@pytest.mark.parametrize("channel_delay", [0.0, 1.07e-9, 5.0e-9, 60e-9])
def test_search_lead_keeps_the_first_edge_off_the_pads(channel_delay):
    edges = plan()
    lead = lane.search_lead(edges, channel_delay)
    first_edge = lead + lane.TX_DELAY - lane.prbs.EDGE / 2 + channel_delay
    assert lead / lane.WORD_PERIOD == pytest.approx(round(lead / lane.WORD_PERIOD), abs=1e-9)
    assert lead >= 0.0
    assert first_edge >= edges[-1][0] + 2 * lane.UI
    assert lead == 0.0 or first_edge < edges[-1][0] + 2 * lane.UI + lane.WORD_PERIOD


def test_search_lead_shrinks_with_the_channel_delay():
    edges = plan()
    assert lane.search_lead(edges, 5.0e-9) == pytest.approx(lane.search_lead(edges, 0.0) - lane.WORD_PERIOD)


def test_search_plan_refuses_coincident_clocks():
    with pytest.raises(lane.BenchError):
        lane.search_plan(CLOCK_DELAY, {"even": 785e-12, "odd": 785e-12 - lane.UI})


def test_search_drive_holds_levels_then_returns_to_zero():
    edges = plan()
    levels = {(slicer, turn): 0.01 * (index + 1) for index, (_, _, slicers, turn) in enumerate(edges)
              for slicer in slicers}
    times, currents = lane.search_drive(edges, levels, RESISTANCE)
    at_edges = np.interp([edge for edge, *_ in edges], times, currents)
    assert at_edges == pytest.approx([levels[slicers[0], turn] / (2 * RESISTANCE) for _, _, slicers, turn in edges])
    assert np.interp(edges[-1][0] + lane.UI, times, currents) == 0.0


def test_search_drive_starts_from_zero_for_the_operating_point():
    edges = plan()
    levels = {(slicer, 0): -0.3 for slicer in lane.SLICERS}
    times, currents = lane.search_drive(edges, levels, RESISTANCE)
    assert (times[0], currents[0]) == (0.0, 0.0)
    assert np.interp(lane.CLOCK_EDGE, times, currents) == pytest.approx(-0.3 / (2 * RESISTANCE))


def test_search_drive_holds_last_level_set():
    edges = plan()
    levels = {(slicer, 0): -0.3 for slicer in lane.SLICERS}
    times, currents = lane.search_drive(edges, levels, RESISTANCE)
    assert currents[-1] == pytest.approx(-0.3 / (2 * RESISTANCE))


@pytest.mark.parametrize("turn, decision", [(0, 1), (1, 0), (0, None)])
def test_bracket_range_ends_must_decide(turn, decision):
    with pytest.raises(lane.BenchError):
        lane.bracket({}, {}, "evenp", turn, (-0.3, 0.3)[turn], 0.0, decision)


def test_bracket_refuses_zero_above_one():
    low, high = {}, {}
    lane.bracket(low, high, "evenp", 2, 0.0, 0.0, 1)
    with pytest.raises(lane.BenchError):
        lane.bracket(low, high, "evenp", 3, 0.1, 0.1, 0)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_bracket_keeps_closest_levels(order):
    decisions = [(-0.02, 0), (0.01, 1), (-0.05, 0), (0.04, 1)]
    low, high = {}, {}
    for index in order + (2, 3):
        level, decision = decisions[index]
        lane.bracket(low, high, "oddm", 5, level, level + 1e-3, decision)
    assert low["oddm"] == pytest.approx((-0.02, -0.019))
    assert high["oddm"] == pytest.approx((0.01, 0.011))


def test_search_finds_every_threshold(tmp_path):
    session = FakeSession(THRESHOLDS, tmp_path)
    found, pauses = lane.search_thresholds(session, plan(), RESISTANCE, 1e-6, tmp_path)
    assert pauses > 1
    for slicer, threshold in THRESHOLDS.items():
        assert found[slicer] == pytest.approx(threshold, abs=2 * lane.SEARCH_LIMIT / 2 ** lane.SEARCH_STEPS)


def test_search_refuses_swapped_outputs(tmp_path):
    with pytest.raises(lane.BenchError):
        lane.search_thresholds(FakeSession(THRESHOLDS, tmp_path, swap=True), plan(), RESISTANCE, 1e-6, tmp_path)


def test_search_refuses_threshold_outside_range(tmp_path):
    thresholds = dict(THRESHOLDS, oddp=0.35)
    with pytest.raises(lane.BenchError):
        lane.search_thresholds(FakeSession(thresholds, tmp_path), plan(), RESISTANCE, 1e-6, tmp_path)


class ShortSession(FakeSession):
    def write(self, path):
        self.stop -= 2e-9
        super().write(path)


def test_search_refuses_record_short_of_pause(tmp_path):
    with pytest.raises(lane.BenchError):
        lane.search_thresholds(ShortSession(THRESHOLDS, tmp_path), plan(), RESISTANCE, 1e-6, tmp_path)


# codes from training

class Arguments:
    channel = "long"
    compare = 48
    parameters = str(pathlib.Path(__file__).parent / "cases" / "link_typical.json")
    boost = h1_code = clock_delay_ps = None


def test_lane_fails_when_training_cannot_run(tmp_path, monkeypatch, capsys):
    import logic

    def broken(*arguments, **options):
        raise RuntimeError("training run failed")

    monkeypatch.setattr(logic, "train", broken)
    with pytest.raises(lane.BenchError, match="training"):
        lane.run({"rundir": tmp_path, "corner": "typical"}, Arguments())
    assert "errors" not in capsys.readouterr().out


@pytest.mark.parametrize("missing", ["boost", "trims"])
def test_lane_fails_on_a_training_without_codes(tmp_path, monkeypatch, missing):
    import logic

    finished = dict(boost=3, h1=-2, trims=[1, -1, 0, 2], no_code=0, lock_timeout=0, trace=[])
    del finished[missing]
    monkeypatch.setattr(logic, "train", lambda *arguments, **options: finished)
    with pytest.raises(lane.BenchError, match=missing):
        lane.run({"rundir": tmp_path, "corner": "typical"}, Arguments())


def test_lane_refuses_a_training_without_a_code(tmp_path, monkeypatch):
    import logic

    finished = dict(boost=2, h1=0, trims=[0, 0, 0, 0], no_code=1, lock_timeout=0, trace=[])
    monkeypatch.setattr(logic, "train", lambda *arguments, **options: finished)
    with pytest.raises(lane.BenchError, match="no codes"):
        lane.run({"rundir": tmp_path, "corner": "typical"}, Arguments())


def test_trim_codes_set_magnitude_and_sign():
    values = lane.control_values(3, -2, [5, -7, 0, 63])
    assert [values[f"tr_evenp{bit}"] for bit in range(6)] == [1, 0, 1, 0, 0, 0]
    assert values["tr_evenp_sign"] == 0
    assert [values[f"tr_evenm{bit}"] for bit in range(6)] == [1, 1, 1, 0, 0, 0]
    assert values["tr_evenm_sign"] == 1
    assert values["tr_oddp_sign"] == 0 and values["tr_oddm5"] == 1
    assert [values[f"th_oddm{bit}"] for bit in range(5)] == [0, 1, 0, 0, 0] and values["th_oddm_sign"] == 1
    with pytest.raises(ValueError):
        lane.control_values(3, -2, [0, 0, 0])


@pytest.mark.parametrize("option, value", [("boost", 3), ("h1_code", -2), ("clock_delay_ps", 650.0),
                                           ("parameters", "link_typical.json")])
def test_signoff_refuses_hand_codes(monkeypatch, tmp_path, option, value):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        monkeypatch.setenv(name, str(tmp_path))
    arguments = Arguments()
    arguments.standins = None
    setattr(arguments, option, value)
    with pytest.raises(lane.BenchError, match="hand sweeps"):
        lane.setup_from(arguments)


def test_guided_deck_takes_the_guesses_before_its_end():
    deck = "lane\nr1 a 0 1\nr2 a b 1\n.end\n"
    guided = lane.guided(deck, [".nodeset v(a)=0.5", ".nodeset v(b)=0.25"])
    assert guided == "lane\nr1 a 0 1\nr2 a b 1\n.nodeset v(a)=0.5\n.nodeset v(b)=0.25\n.end\n"


def test_guided_deck_refuses_no_guesses_or_no_end():
    with pytest.raises(lane.BenchError):
        lane.guided("lane\nr1 a 0 1\n.end\n", [])
    with pytest.raises(ValueError):
        lane.guided("lane\nr1 a 0 1\n", [".nodeset v(a)=0.5"])


def test_operating_point_guesses_solve_a_divider(tmp_path):
    deck = "divider\nv1 top 0 1.2\nr1 top mid 1k\nr2 mid 0 3k\n.end\n"
    guesses = lane.operating_point(deck, tmp_path)
    values = dict(line.removeprefix(".nodeset v(").split(")=") for line in guesses)
    assert float(values["mid"]) == pytest.approx(0.9, abs=1e-4)
    assert float(values["top"]) == pytest.approx(1.2, abs=1e-4)
