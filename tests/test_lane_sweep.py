import json
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).absolute().parent.parent / "benches"))

import lane_sweep  # noqa: E402


def results(eye):
    return {
        "errors": 0, "bits": 127, "eye_mv": eye, "clock_delay_ps": 650.0,
        "thresholds_mv": {"evenp": -27.31, "evenm": 27.02, "oddp": -27.5, "oddm": 27.24},
        "phase_scan": [{"shift_ps": -50.0, "eye_mv": 510.2, "main_mv": 299.0, "h1_mv": -17.8},
                       {"shift_ps": 0.0, "eye_mv": eye, "main_mv": 300.1, "h1_mv": -21.7}],
    }


def write(rundir, name, content):
    folder = rundir / name
    folder.mkdir(parents=True)
    (folder / "results.json").write_text(content if isinstance(content, str) else json.dumps(content))


def test_table_lists_runs_and_scans(tmp_path):
    write(tmp_path, "long_final", results(525.4))
    text = lane_sweep.table(tmp_path)
    row = next(line for line in text.splitlines() if line.startswith("long_final"))
    assert row.split() == ["long_final", "long", "3", "-3", "650", "127", "0", "525.4",
                           "-27.31", "27.02", "-27.50", "27.24"]
    assert "Scan of long_final" in text
    assert any(line.split() == ["600", "510.2", "299.0", "-17.8"] for line in text.splitlines())


def test_table_marks_runs_not_made(tmp_path):
    write(tmp_path, "long_final", results(525.4))
    text = lane_sweep.table(tmp_path)
    row = next(line for line in text.splitlines() if line.startswith("short_final"))
    assert "not run" in row
    assert "Scan of short_final" not in text


@pytest.mark.parametrize("content", [
    {key: value for key, value in results(500.0).items() if key != "phase_scan"},
    "{ not json",
], ids=["missing figure", "garbled"])
def test_table_refuses_broken_results(tmp_path, content):
    write(tmp_path, "long_final", content)
    with pytest.raises(ValueError):
        lane_sweep.table(tmp_path)
