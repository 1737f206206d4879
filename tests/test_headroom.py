import numpy as np
import pytest

from enatrim import headroom


def write_sweep(path, columns, order=1):
    names = ["v-sweep"] + list(columns)
    rows = np.column_stack([2 * columns["input"]] + [columns[name] for name in columns])[::order]
    lines = [" ".join(names)] + [" ".join(f"{value:.8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def sweep():
    x = np.round(np.arange(-0.6, 0.6001, 0.01), 6)
    return {
        "input": x,
        "output": 0.6 * x,
        "pair_p": 0.2 - 0.3 * x,
        "pair_n": 0.2 + 0.3 * x,
        "tail_p": 0.08 + 0.2 * (x - 0.2) ** 2,
        "tail_n": 0.15 - 0.1 * x,
    }


def test_known_margins(sweep):
    found = headroom.figures(sweep)
    assert found["pair_p_mv"] == pytest.approx(50.0, abs=0.01)
    assert found["pair_n_mv"] == pytest.approx(350.0, abs=0.01)
    assert found["tail_n_mv"] == pytest.approx(100.0, abs=0.01)
    assert found["output_mv"] == pytest.approx(300.0, abs=0.01)


def test_worst_looks_at_both_signs_and_inside_the_range(sweep):
    found = headroom.figures(sweep)
    assert found["pair_n_worst_mv"] == pytest.approx(50.0, abs=0.01)
    assert found["tail_p_mv"] == pytest.approx(98.0, abs=0.01)
    assert found["tail_p_worst_mv"] == pytest.approx(80.0, abs=0.01)


def test_worst_ignores_inputs_beyond_the_level(sweep):
    # pair_p falls to 20 mV at +0.6 V, outside the range
    assert headroom.figures(sweep)["pair_p_worst_mv"] == pytest.approx(50.0, abs=0.01)
    assert headroom.figures(sweep, level=0.6)["pair_p_worst_mv"] == pytest.approx(20.0, abs=0.01)


def test_headroom_is_the_lowest_device_in_either_order(sweep):
    assert headroom.figures(sweep)["headroom_mv"] == pytest.approx(50.0, abs=0.01)
    sweep["tail_n"] = sweep["tail_n"] - 0.12
    assert headroom.figures(sweep)["headroom_mv"] == pytest.approx(-20.0, abs=0.01)


def test_reads_a_written_sweep_in_either_direction(tmp_path, sweep):
    for order in (1, -1):
        path = write_sweep(tmp_path / f"sweep{order}.txt", sweep, order)
        found = headroom.figures(headroom.read_sweep(path))
        assert found["pair_p_mv"] == pytest.approx(50.0, abs=0.01)
        assert found["output_mv"] == pytest.approx(300.0, abs=0.01)


def test_missing_column_fails(tmp_path, sweep):
    del sweep["tail_n"]
    with pytest.raises(ValueError, match="tail_n"):
        headroom.read_sweep(write_sweep(tmp_path / "sweep.txt", sweep))


@pytest.mark.parametrize("garbage", ["nan", "1.2.3e-4"])
def test_garbled_value_fails(tmp_path, sweep, garbage):
    path = write_sweep(tmp_path / "sweep.txt", sweep)
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace(lines[5].split()[3], garbage, 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        headroom.read_sweep(path)


def test_short_row_and_empty_file_fail(tmp_path, sweep):
    path = write_sweep(tmp_path / "sweep.txt", sweep)
    path.write_text(path.read_text().rsplit(" ", 1)[0] + "\n")
    with pytest.raises(ValueError):
        headroom.read_sweep(path)
    path.write_text("")
    with pytest.raises(ValueError):
        headroom.read_sweep(path)


def test_sweep_that_stops_short_fails(sweep):
    inside = np.abs(sweep["input"]) < 0.45
    short = {name: values[inside] for name, values in sweep.items()}
    with pytest.raises(ValueError, match="not through"):
        headroom.figures(short)
