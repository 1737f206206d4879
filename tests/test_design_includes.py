import pytest

from enatrim import spice


def leaves():
    return sorted(path.stem for path in (spice.ROOT / "xschem").glob("*.sch"))


def test_every_cell_given_adds_only_the_levels(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* typical\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} a b\n.ends\n" for cell in [*leaves(), "dfe_core"]))
    level = tmp_path / "level.sp"
    level.write_text(".subckt top a\n.ends\n")
    lines = spice.design_includes(header, [netlist], [level])
    assert lines == [f".include {header}", f".include {netlist}", f".include {level}"]


def test_a_drawn_core_alone_takes_the_other_leaves_from_their_schematics(tmp_path):
    if not (spice.ROOT / "build" / "netlist" / "slicer.spice").is_file():
        pytest.fail("no leaf netlists: run make netlists")
    header = tmp_path / "header.spice"
    header.write_text("* typical\n")
    core = tmp_path / "dfe_core.spice"
    core.write_text(".SUBCKT dfe_core a b\n.ends\n")
    lines = spice.design_includes(header, [core])
    added = [line.split()[-1] for line in lines[2:]]
    assert added == [str(spice.ROOT / "build" / "netlist" / f"{cell}.spice") for cell in leaves()]


def test_a_missing_netlist_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* typical\n")
    with pytest.raises(RuntimeError, match="missing"):
        spice.design_includes(header, [tmp_path / "absent.spice"])
