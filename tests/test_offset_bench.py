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
