import collections
import re

import pytest

from enatrim import parallel, spice

EXTRACTED = """* core, extracted by Magic
.subckt core a b c vdd vss
X0 vss b a vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.17525p ps=1.41u w=1u l=1u pre_layout=0
X1 c a vdd vdd sg13_lv_pmos ad=0.1155p pd=1.07u as=0.1155p ps=1.07u w=0.3u l=0.13u pre_layout=0
X2 vss b a vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.17525p ps=1.41u w=1u l=1u pre_layout=0
X3 a b vss vss sg13_lv_nmos ad=0.17525p pd=1.41u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X4 vss b a vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.17525p ps=1.41u w=1u l=1u pre_layout=0 m=2
X5 vss b a vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.1p ps=1.41u w=1u l=1u pre_layout=0
X6 vss b c vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.17525p ps=1.41u w=1u l=1u pre_layout=0
X7 b vss cap_cmim l=26u w=26u
X8 b vss cap_cmim l=26u w=26u
X9 vss b a vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.17525p
+ ps=1.41u w=1u l=1u pre_layout=0
X10 a c vss rppd l=0.9u w=1u
X11 a c vss rppd l=0.9u w=1u
Cw0 a b 1.5e-16
Cw1 b a 2.5e-16
Cw2 a c 3f
Cw3 a c 4f m=2
Rfloat0 c 0 1e15
.ends core
.subckt other a b vdd vss
X0 vss b a vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.17525p ps=1.41u w=1u l=1u pre_layout=0
.ends other
"""


def devices(text, name="core"):
    return {item.name: item for block in parallel.read(text) if block.name == name for item in block.devices()}


def totals(text):
    """Sum of m for each subcircuit, model, node list and geometry."""
    found = collections.Counter()
    for block in parallel.read(text):
        for item in block.devices():
            if item.kind == "x":
                rest = tuple(sorted((key, value) for key, value in item.parameters if key != "m"))
                found[(block.name, item.model, item.nodes, rest)] += item.multiplier()
    return found


def capacitance(text):
    found = collections.Counter()
    for block in parallel.read(text):
        for item in block.devices():
            if item.kind == "c":
                found[(block.name, tuple(sorted(item.nodes)))] += item.value * item.multiplier()
    return found


def nodes(text):
    return {(block.name, node) for block in parallel.read(text) for item in block.devices() for node in item.nodes}


def test_parallel_units_become_one_device_with_their_summed_m():
    merged = devices(parallel.merge(EXTRACTED))
    assert merged["X0"].multiplier() == 5
    assert not {"X2", "X4", "X9"} & set(merged)
    assert merged["X7"].multiplier() == 2 and "X8" not in merged


def test_sums_and_nodes_are_unchanged():
    merged = parallel.merge(EXTRACTED)
    assert totals(merged) == totals(EXTRACTED)
    assert capacitance(merged) == pytest.approx(capacitance(EXTRACTED))
    assert nodes(merged) == nodes(EXTRACTED)
    assert parallel.counts(merged)["mos_m"] == parallel.counts(EXTRACTED)["mos_m"] == 10


def test_one_node_or_one_parameter_apart_does_not_merge():
    merged = devices(parallel.merge(EXTRACTED))
    # drain and source swapped, one source area, one drain node
    for name in ("X3", "X5", "X6"):
        assert merged[name].multiplier() == 1
    assert merged["X1"].multiplier() == 1


def test_subcircuits_are_merged_apart():
    other = devices(parallel.merge(EXTRACTED), "other")
    assert list(other) == ["X0"] and other["X0"].multiplier() == 1


def test_parallel_capacitors_add_in_either_node_order():
    merged = devices(parallel.merge(EXTRACTED))
    assert merged["Cw0"].value == pytest.approx(4.0e-16)
    assert "Cw1" not in merged
    assert merged["Cw2"].value == pytest.approx(3e-15)
    assert merged["Cw3"].line == "Cw3 a c 4f m=2"


def test_resistors_and_unlisted_models_stay_as_drawn():
    merged = devices(parallel.merge(EXTRACTED))
    assert {"X10", "X11", "Rfloat0"} <= set(merged)


def test_merge_keeps_order_and_is_stable():
    once = parallel.merge(EXTRACTED)
    names = [name for name in re.findall(r"(?m)^(\w+) ", once)]
    assert names.index("X0") < names.index("X1") < names.index("X3") < names.index("X7")
    assert parallel.merge(once) == once


def test_netlist_without_parallel_devices_is_written_back_as_it_was():
    text = ("** sch_path: leaf.sch\n.subckt leaf a b vdd vss\n*.PININFO a:I b:O\n"
            "XM1 b a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1\nXM2 b a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1\n"
            ".ends\nxtop in out vdd 0 leaf\n.subckt next a b vdd vss\nXM1 b a vss vss sg13_lv_nmos w=1u l=0.13u\n"
            ".ends\n.end\n")
    assert parallel.merge(text) == text


def test_top_level_stretches_keep_their_places():
    text = ("X1 a b a b sg13_lv_nmos w=1u\n.subckt s a b\nX1 a b a b sg13_lv_nmos w=1u\n.ends\n"
            "X2 a b a b sg13_lv_nmos w=1u\n.end\n")
    assert parallel.merge(text) == text


def test_unequal_m_add_in_both_orders():
    first = ".subckt s a b\nX1 a b a b sg13_lv_nmos w=1u l=1u m=3\nX2 a b a b sg13_lv_nmos w=1u l=1u\n.ends\n"
    second = ".subckt s a b\nX2 a b a b sg13_lv_nmos w=1u l=1u\nX1 a b a b sg13_lv_nmos w=1u l=1u m=3\n.ends\n"
    assert devices(parallel.merge(first), "s")["X1"].multiplier() == 4
    assert devices(parallel.merge(second), "s")["X2"].multiplier() == 4


@pytest.mark.parametrize("text, value", [("0.34p", 0.34e-12), ("80.24999f", 80.24999e-15), ("1meg", 1e6),
                                         ("2m", 2e-3), ("1e15", 1e15), ("3u", 3e-6), ("4.7nF", 4.7e-9)])
def test_values_read_with_their_scale(text, value):
    assert parallel.value_of(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["{w*2}", "abc", ""])
def test_expressions_are_no_numbers(text):
    assert parallel.value_of(text) is None


GARBLED = {
    "unknown element": ".subckt s a b\nL1 a b 1n\n.ends\n",
    "truncated": ".subckt s a b\nX1 a b a b sg13_lv_nmos w=1u l=1u\n",
    "stray ends": "X1 a b a b sg13_lv_nmos w=1u\n.ends\n",
    "wrong ends": ".subckt s a b\n.ends t\n",
    "nested": ".subckt s a b\n.subckt t a\n.ends\n.ends\n",
    "first continuation": "+ w=1u\n",
    "cut parameter": ".subckt s a b\nX1 a b a b sg13_lv_nmos w=1u l=\n.ends\n",
    "word after parameters": ".subckt s a b\nX1 a b a b sg13_lv_nmos w=1u junk\n.ends\n",
    "no subcircuit name": ".subckt s a b\nX1 w=1u\n.ends\n",
    "twice given": ".subckt s a b\nX1 a b a b sg13_lv_nmos w=1u w=2u\n.ends\n",
    "capacitor without value": ".subckt s a b\nC1 a b\n.ends\n",
    "unbalanced brace": ".subckt s a b\nX1 a b a b sg13_lv_nmos w={1u l=1u\n.ends\n",
    "inline comment": ".subckt s a b\nX1 a b a b sg13_lv_nmos w=1u $ unit\n.ends\n",
    "unknown card": ".subckt s a b\n.if (a)\n.ends\n",
    "text": "this is no netlist\n",
}


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_input_fails(name):
    with pytest.raises(parallel.NetlistError):
        parallel.merge(GARBLED[name])


def test_m_that_is_no_number_fails():
    text = ".subckt s a b\nX1 a b a b sg13_lv_nmos w=1u m={n}\nX2 a b a b sg13_lv_nmos w=1u\n.ends\n"
    with pytest.raises(parallel.NetlistError, match="m="):
        parallel.merge(text)


def test_nominal_bench_gets_a_merged_copy(tmp_path):
    source = tmp_path / "cells.spice"
    source.write_text(EXTRACTED)
    header = tmp_path / "header.spice"
    header.write_text(spice.header("typical"))
    used = parallel.for_bench(source, header, tmp_path / "run")
    assert used.parent == tmp_path / "run" and used.read_text() == parallel.merge(EXTRACTED)
    assert source.read_text() == EXTRACTED


def test_merged_copy_has_an_absolute_path(tmp_path, monkeypatch):
    (tmp_path / "cells.spice").write_text(EXTRACTED)
    (tmp_path / "header.spice").write_text(spice.header("typical"))
    monkeypatch.chdir(tmp_path)
    used = parallel.for_bench("cells.spice", "header.spice", "run")
    assert used.is_absolute() and used == tmp_path / "run" / "cells.merged.spice"


def test_mismatch_bench_keeps_the_extraction(tmp_path):
    source = tmp_path / "cells.spice"
    source.write_text(EXTRACTED)
    header = tmp_path / "header.spice"
    header.write_text(spice.header("typical", seed=3))
    assert parallel.for_bench(source, header, tmp_path / "run") == source
    assert not (tmp_path / "run").exists()


def test_missing_netlist_or_header_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(spice.header("typical"))
    with pytest.raises(OSError):
        parallel.for_bench(tmp_path / "none.spice", header, tmp_path / "run")
    with pytest.raises(OSError):
        parallel.for_bench(header, tmp_path / "none.spice", tmp_path / "run")


UNITS = """.subckt units d g s b
X1 d g s b {model} ad=0.34p pd=2.68u as=0.17525p ps=1.41u w=1u l=1u pre_layout=0
X2 d g s b {model} ad=0.34p pd=2.68u as=0.17525p ps=1.41u w=1u l=1u pre_layout=0 m=2
X3 d g s b {model} ad=0.34p pd=2.68u as=0.17525p ps=1.41u w=1u l=1u pre_layout=0
XC1 d s cap_cmim l=26u w=26u
XC2 d s cap_cmim l=26u w=26u
.ends units
"""


@pytest.mark.parametrize("model, gate, bulk", [("sg13_lv_nmos", 0.7, 0), ("sg13_lv_pmos", 0.5, 1.2),
                                               ("sg13_hv_nmos", 1.0, 0), ("sg13_hv_pmos", 0.2, 1.2)])
def test_kit_devices_take_m_as_parallel_units(tmp_path, model, gate, bulk):
    drawn = UNITS.format(model=model)
    merged = parallel.merge(drawn).replace(".subckt units", ".subckt merged").replace(".ends units", ".ends merged")
    assert parallel.counts(merged)["mos"] == 1
    deck = "\n".join([
        "parallel units against m",
        spice.header("typical").strip(),
        drawn.strip(),
        merged.strip(),
        "vdrawn d1 0 dc 0.6 ac 1",
        "vmerged d2 0 dc 0.6 ac 1",
        f"vg g 0 {gate}",
        f"vb b 0 {bulk}",
        "xdrawn d1 g b b units",
        "xmerged d2 g b b merged",
        ".control",
        "op",
        "print i(vdrawn) i(vmerged)",
        "ac lin 1 1e9 1e9",
        "print mag(i(vdrawn)) mag(i(vmerged))",
        ".endc",
        ".end",
    ]) + "\n"
    log = spice.run(deck, tmp_path)
    op = dict(re.findall(r"^i\((\w+)\) = (\S+)", log, re.MULTILINE))
    ac = dict(re.findall(r"^mag\(i\((\w+)\)\) = (\S+)", log, re.MULTILINE))
    assert set(op) == set(ac) == {"vdrawn", "vmerged"}
    assert abs(float(op["vdrawn"])) > 1e-6 and float(ac["vdrawn"]) > 1e-3
    assert float(op["vmerged"]) == pytest.approx(float(op["vdrawn"]), rel=1e-9)
    assert float(ac["vmerged"]) == pytest.approx(float(ac["vdrawn"]), rel=1e-9)
