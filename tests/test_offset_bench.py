import json
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).absolute().parent.parent / "benches"))

import offset  # noqa: E402
from phase import BenchError  # noqa: E402


def entry(word, state, trims):
    return {"word": word, "state": state, "cal": int(state == "offset"), "tr": list(trims)}


def training(path, search):
    trace = [entry(0, "reset", [0, 0, 0, 0]), entry(10, "offset", [0, 0, 0, 0])]
    for index, code in enumerate(range(4)):
        trace += [entry(20 + 32 * index, "offset", [63] * 4), entry(36 + 32 * index, "offset", [-63] * 4)]
    trace += [entry(200 + 14 * index, "offset", trims) for index, trims in enumerate(search)]
    trace.append(entry(4000, "lock", search[-1]))
    path.write_text(json.dumps({"trace": trace, "offset_start": 10}))
    return path


def test_search_ends_of_each_slicer(tmp_path):
    search = [[0, 0, 0, 0], [8, -1, 8, -1], [9, -2, 9, -2], [-3, 5, -3, 5], [3, 1, 3, 1]]
    path = training(tmp_path / "training.json", search)
    assert offset.search_ends(path) == {"p": (-3, 9), "m": (-2, 5)}


def test_search_ends_skip_the_scan_and_the_lock(tmp_path):
    search = [[0, 0, 0, 0], [2, -4, 2, -4]]
    path = training(tmp_path / "training.json", search)
    assert offset.search_ends(path) == {"p": (0, 2), "m": (-4, 0)}


def test_search_ends_refuse_missing_or_garbled_traces(tmp_path):
    with pytest.raises(BenchError):
        offset.search_ends(tmp_path / "none.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{ not json")
    with pytest.raises(BenchError):
        offset.search_ends(garbled)
    unscanned = tmp_path / "unscanned.json"
    unscanned.write_text(json.dumps({"trace": [entry(10, "offset", [0, 0, 0, 0])], "offset_start": 10}))
    with pytest.raises(BenchError):
        offset.search_ends(unscanned)


def test_nominal_header_drops_the_mismatch_library_and_seed():
    header = ("* fast\n.lib /kit/cornerMOSlv.lib mos_ff_mismatch\n.lib /kit/cornerMOShv.lib mos_ff\n"
              ".option seed=3\n.param vdd=1.26\n")
    nominal = offset.nominal_header(header)
    assert nominal == header.replace("mos_ff_mismatch", "mos_ff").replace("seed=3", "seed=1")
    assert offset.nominal_header(nominal) == nominal


def test_nominal_header_of_the_sign_off_command():
    header = ("* fast sample 1\n.lib /kit/cornerMOSlv.lib mos_ff_mismatch\n.lib /kit/cornerMOShv.lib mos_ff_mismatch\n"
              ".lib /kit/cornerRES.lib res_bcs_mismatch\n.lib /kit/cornerCAP.lib cap_bcs_mismatch \n"
              ".lib /kit/cornerHBT.lib hbt_bcs_mismatch\n.lib /kit/cornerDIO.lib dio_ff\n"
              ".include /kit/sg13g2_bondpad.lib\n.option seed=1\n")
    nominal = offset.nominal_header(header)
    assert "_mismatch" not in nominal
    assert "res_bcs\n" in nominal and "cap_bcs\n" in nominal and "mos_ff\n.lib /kit/cornerMOShv" in nominal
    assert nominal.count("\n") == header.count("\n") and "bondpad" in nominal and "seed=1" in nominal


def test_expected_inside_and_past_the_grid():
    transfer = {0: 0.0, 8: -0.028, 16: -0.054, -8: 0.030}
    assert offset.expected(transfer, 0.005, 4) == pytest.approx(0.005 - 0.014)
    assert offset.expected(transfer, 0.005, 24) == pytest.approx(0.005 - 0.081)
    assert offset.expected(transfer, 0.005, -16) == pytest.approx(0.005 + 0.060)


def test_expected_mirrors_a_sign_without_codes():
    transfer = {0: 0.0, 16: -0.032}
    assert offset.expected(transfer, -0.002, -8) == pytest.approx(-0.002 + 0.016)
    assert offset.expected({0: 0.0}, 0.0, 10) == pytest.approx(-10 * offset.NOMINAL_STEP)


def test_code_tasks_pair_the_slicers_and_skip_measured_codes():
    transfers = {"p": {0: 0.0, 8: -0.024}, "m": {0: 0.0, -8: 0.024}}
    offsets = {"p": 0.010, "m": -0.004}
    wanted = [({"p": 3, "m": -1}, 0.5e-3, None), ({"p": 0, "m": -3}, 0.8e-3, 4), ({"p": 12, "m": -1}, 0.8e-3, 4)]
    tasks = offset.code_tasks(wanted, offsets, transfers)
    assert [{slicer: entry[0] for slicer, entry in task.items()} for task in tasks] == [
        {"p": 3, "m": -1}, {"p": 12, "m": -3}]
    assert tasks[0]["p"][2] == 0.5e-3 and tasks[1]["m"][2] == 0.8e-3

    # inside the grid the bracket is narrow, past it wide
    low, high = tasks[0]["p"][1]
    assert 0.5 * (low + high) == pytest.approx(0.010 - 0.009)
    assert high - low == pytest.approx(2 * offset.INSIDE_HALF)
    low, high = tasks[0]["m"][1]
    assert 0.5 * (low + high) == pytest.approx(-0.004 + 0.003)
    low, high = tasks[1]["p"][1]
    assert 0.5 * (low + high) == pytest.approx(0.010 - 0.036)
    assert high - low == pytest.approx(2 * offset.TRANSFER_HALF)


@pytest.mark.parametrize("order", [(12, 2), (2, 12)])
def test_code_tasks_pair_the_overlapping_brackets(order):
    transfers = {"p": {0: 0.0, 16: -0.032}, "m": {0: 0.0, -16: 0.032}}
    offsets = {"p": 0.010, "m": -0.004}
    wanted = [({"p": order[0], "m": -6}, 0.5e-3, None), ({"p": order[1], "m": -6}, 0.8e-3, None)]
    tasks = offset.code_tasks(wanted, offsets, transfers)
    codes = [{slicer: entry[0] for slicer, entry in task.items()} for task in tasks]
    assert {"p": 2, "m": -6} in codes and {"p": 12} in codes and len(codes) == 2


def test_code_tasks_empty_when_every_code_is_measured():
    transfers = {"p": {0: 0.0, 8: -0.024}, "m": {0: 0.0, 8: -0.024}}
    wanted = [({"p": 8, "m": 0}, 0.5e-3, None)]
    assert offset.code_tasks(wanted, {"p": 0.0, "m": 0.0}, transfers) == []


def test_code_tasks_leave_out_ends_between_close_codes():
    transfers = {"p": {0: 0.0, 8: -0.024, 13: -0.039, 16: -0.048}, "m": {0: 0.0, -8: 0.024}}
    offsets = {"p": 0.020, "m": 0.0}
    wanted = [({"p": 9, "m": -1}, 0.5e-3, None), ({"p": 15, "m": -5}, 1.5e-3, 4),
              ({"p": 14, "m": -2}, 1.5e-3, 2)]
    tasks = offset.code_tasks(wanted, offsets, transfers)
    codes = sorted((slicer, entry[0]) for task in tasks for slicer, entry in task.items())
    assert codes == [("m", -5), ("m", -2), ("m", -1), ("p", 9), ("p", 14)]


def test_last_tasks_measure_a_final_code_between_neighbours():
    transfers = {"p": {0: 0.0, 8: -0.008, 10: -0.010, 11: -0.011}, "m": {0: 0.0, -8: 0.008, -10: 0.010}}
    tasks = offset.last_tasks({"p": 10, "m": -9}, {"p": 0.010, "m": -0.009}, transfers)
    assert [{slicer: entry[0] for slicer, entry in task.items()} for task in tasks] == [{"m": -9}]
    assert tasks[0]["m"][2] == offset.RESOLUTION


def test_last_tasks_measure_a_final_code_far_from_measured_ones():
    transfers = {"p": {0: 0.0, 8: -0.008}, "m": {0: 0.0, -8: 0.008, -10: 0.010}}
    tasks = offset.last_tasks({"p": 5, "m": -9}, {"p": 0.010, "m": -0.009}, transfers)
    assert sorted((slicer, entry[0]) for task in tasks for slicer, entry in task.items()) == [("m", -9), ("p", 5)]


def test_last_tasks_are_empty_when_the_final_codes_are_measured():
    transfers = {"p": {0: 0.0, 5: -0.005}, "m": {0: 0.0, -9: 0.009}}
    assert offset.last_tasks({"p": 5, "m": -9}, {"p": 0.010, "m": -0.009}, transfers) == []


def test_close_needs_measured_codes_on_both_sides():
    transfer = {0: 0.0, 8: -0.024, 12: -0.036}
    assert offset.close(transfer, 10, 4)
    assert not offset.close(transfer, 10, 3)
    assert not offset.close(transfer, 4, 4)
    assert not offset.close(transfer, 14, 40)
    assert not offset.close(transfer, 10, None)


def trail_text(lines, done=True):
    text = "".join(f"trail {slicer} {code} {level:g} {op:g} {on:g}\n" for slicer, code, level, op, on in lines)
    return text + ("search_done = 1\n" if done else "")


def test_measured_reads_each_slicer_and_code():
    text = trail_text([(0, 0, 0.010, 1.2, 0.0), (0, 0, 0.0096, 0.0, 1.2), (1, 8, -0.020, 1.2, 0.0),
                       (1, 8, -0.0206, 0.0, 1.2)])
    found = offset.measured(text, 0.6, 0.8e-3)
    assert found["p"][0] == pytest.approx(0.0098)
    assert found["m"][8] == pytest.approx(-0.0203)


def test_measured_takes_a_bracket_of_exactly_the_resolution():
    text = trail_text([(1, -5, 0.0115249, 0.04, 1.12), (1, -5, 0.0130249, 1.10, 0.04)])
    assert offset.measured(text, 0.6, 1.5e-3)["m"][-5] == pytest.approx(0.0122749)
    with pytest.raises(ValueError):
        offset.measured(text, 0.6, 0.75e-3)


def test_measured_refuses_an_unfinished_or_garbled_trail():
    lines = [(0, 0, 0.010, 1.2, 0.0), (0, 0, 0.0096, 0.0, 1.2)]
    with pytest.raises(BenchError):
        offset.measured(trail_text(lines, done=False), 0.6, 0.8e-3)
    with pytest.raises(ValueError):
        offset.measured(trail_text(lines) + "trail 0 0 x 1.2 0\n", 0.6, 0.8e-3)
    with pytest.raises(BenchError):
        offset.measured(trail_text([(2, 0, 0.010, 1.2, 0.0), (2, 0, 0.0096, 0.0, 1.2)]), 0.6, 0.8e-3)


def test_process_seconds_of_this_process(tmp_path):
    import os
    import resource

    total = sum(value * value for value in range(2_000_000))
    usage = resource.getrusage(resource.RUSAGE_SELF)
    found = offset.process_seconds(os.getpid())
    assert total > 0 and usage.ru_utime + usage.ru_stime > 0.1
    assert found == pytest.approx(usage.ru_utime + usage.ru_stime, abs=0.05)


def test_process_seconds_of_no_process():
    assert offset.process_seconds(2 ** 31) is None
