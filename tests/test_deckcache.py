import pathlib

import pytest

from enatrim import deckcache

CELLS = """* cells
.subckt inv a y vdd vss
m1 y a vss vss sg13_lv_nmos w=1u l=0.13u
m2 y a vdd vdd sg13_lv_pmos w=2u
+ l=0.13u
.ends inv
.subckt buf a y vdd vss
x1 a m vdd vss inv
x2 m y vdd vss inv m=2
.ends buf
.subckt spare a y vdd vss
r1 a y 1k
.ends spare
"""


def deck(folder, top="buf"):
    return (f"bench\n.include {folder}/header.spice\n.include {folder}/cells.spice\n"
            f"vdd vdd 0 1.2\nxdut in out vdd 0 {top}\n.control\ntran 1p 1n\n.endc\n.end\n")


@pytest.fixture
def folder(tmp_path):
    (tmp_path / "header.spice").write_text("* typical\n.temp 27\n.param vdd=1.2\n")
    (tmp_path / "cells.spice").write_text(CELLS)
    return tmp_path


def test_instance_names_skip_parameters():
    assert deckcache.instance_of("x2 m y vdd vss inv m=2") == "inv"
    assert deckcache.instance_of("X1 a b Sub params: w=1") == "sub"
    assert deckcache.instance_of("m1 d g s b nfet") is None


def test_continuations_are_joined():
    lines = deckcache.joined("m1 a b\n+ c d\n* note\n\nr1 a 0 1k\n")
    assert lines == ["m1 a b c d", "r1 a 0 1k"]


def test_children_are_reached_and_unused_cells_are_not(folder):
    definitions, rest = {}, []
    deckcache.read_sources(deckcache.joined(deck(folder)), folder, definitions, rest, set())
    assert deckcache.reached(["buf"], definitions) == ["buf", "inv"]


def test_key_follows_used_subcircuits_only(folder):
    before = deckcache.key(deck(folder), folder)
    (folder / "cells.spice").write_text(CELLS.replace("r1 a y 1k", "r1 a y 2k"))
    assert deckcache.key(deck(folder), folder) == before
    (folder / "cells.spice").write_text(CELLS.replace("w=2u", "w=3u"))
    assert deckcache.key(deck(folder), folder) != before


def test_key_follows_header_and_deck(folder):
    before = deckcache.key(deck(folder), folder)
    assert deckcache.key(deck(folder).replace("tran 1p 1n", "tran 1p 2n"), folder) != before
    (folder / "header.spice").write_text("* typical\n.temp 105\n.param vdd=1.2\n")
    assert deckcache.key(deck(folder), folder) != before


def test_key_ignores_the_folder_of_the_includes(folder, tmp_path_factory):
    other = tmp_path_factory.mktemp("other")
    for name in ("header.spice", "cells.spice"):
        (other / name).write_text((folder / name).read_text())
    assert deckcache.key(deck(folder), folder) == deckcache.key(deck(other), other)


def test_missing_include_and_open_subcircuit_raise(folder):
    with pytest.raises(RuntimeError):
        deckcache.key(deck(folder).replace("cells.spice", "nocells.spice"), folder)
    (folder / "cells.spice").write_text(".subckt inv a y\nr1 a y 1k\n")
    with pytest.raises(RuntimeError):
        deckcache.key(deck(folder, "inv"), folder)


def test_second_run_is_restored_without_ngspice(folder, monkeypatch):
    monkeypatch.setattr(deckcache, "FOLDER", folder / "cache")
    runs = []

    def fake_run(text, rundir, minutes, paused):
        runs.append(rundir)
        (pathlib.Path(rundir) / "ngspice.log").write_text("value = 1\n")
        (pathlib.Path(rundir) / "wave.txt").write_text("0 1\n")
        return "value = 1\n"

    monkeypatch.setattr(deckcache.spice, "run", fake_run)
    assert deckcache.run(deck(folder), folder / "first") == "value = 1\n"
    assert deckcache.run(deck(folder), folder / "second") == "value = 1\n"
    assert runs == [folder / "first"]
    assert (folder / "second" / "wave.txt").read_text() == "0 1\n"


def test_failed_run_leaves_no_entry(folder, monkeypatch):
    monkeypatch.setattr(deckcache, "FOLDER", folder / "cache")

    def failing_run(text, rundir, minutes, paused):
        raise RuntimeError("ngspice failed")

    monkeypatch.setattr(deckcache.spice, "run", failing_run)
    with pytest.raises(RuntimeError):
        deckcache.run(deck(folder), folder / "first")
    assert not [path for path in (folder / "cache").iterdir() if path.is_dir()]
