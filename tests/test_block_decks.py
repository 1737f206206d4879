import pathlib

import pytest

from enatrim import link, spice

PD = """** a small pd
.subckt pd op on ck cal track sel clr up dn lateup latedn vp vn
XP1 ckb ck vp vp sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XN1 ckb ck vn vn sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XP2 po1 ck vp vp sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XN2 lu2 ck
+ lu3 vn sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XN3 no1 ckb vn vn sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XN4 ua op vn vn sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XP5 pk op vp vp sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
.ends
"""


def test_pd_clock_load_keeps_the_clock_gates_only(tmp_path):
    path = tmp_path / "pd.spice"
    path.write_text(PD)
    body = link.pd_clock_load([path])
    assert body[0] == ".subckt pd_clock_load clk_late vdd vss" and body[-1] == ".ends"
    devices = {line.split()[0]: line.split()[1:5] for line in body[1:-1]}
    assert sorted(devices) == ["XN1", "XN2", "XN3", "XP1", "XP2"]
    assert devices["XP1"] == ["ckb", "clk_late", "vdd", "vdd"]
    assert devices["XN2"] == ["vss", "clk_late", "vss", "vss"]
    assert devices["XN3"] == ["vss", "ckb", "vss", "vss"]
    assert devices["XP2"] == ["vdd", "clk_late", "vdd", "vdd"]


def test_pd_clock_load_takes_the_first_pd_found(tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(".subckt inv a y vdd vss\nXP y a vdd vdd sg13_lv_pmos w=1u l=0.13u\n.ends\n")
    path = tmp_path / "pd.spice"
    path.write_text(PD)
    assert len(link.pd_clock_load([other, path])) == 7


def test_pd_clock_load_refuses_a_pd_it_cannot_read(tmp_path):
    path = tmp_path / "pd.spice"
    path.write_text(PD.replace("XN4 ua op vn vn sg13_lv_nmos", "R4 ua op"))
    with pytest.raises(RuntimeError, match="not a transistor"):
        link.pd_clock_load([path])
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(RuntimeError, match="no subcircuit pd"):
        link.pd_clock_load([empty])


def test_clock_deck_loads_clk_late_with_either_load(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* typical\n")
    setup = {"header": header, "netlists": sorted((spice.ROOT / "build" / "netlist").glob("*.spice"))}
    if not setup["netlists"]:
        pytest.skip("no netlists built")
    gates = link.clock_deck(setup)
    full = link.clock_deck(setup, pd_load="pd")
    assert gates.count(" pd_clock_load\n") == 4 and ".subckt pd_clock_load" in gates
    assert full.count(" vdd 0 pd\n") == 4 and "pd_clock_load" not in full


def test_nodesets_from_saved_node_voltages(tmp_path):
    path = tmp_path / "nodes.ic"
    path.write_text("* Intermediate Transient Solution\n* Circuit: x\n"
                    ".ic v(vdd) = 1.2\n.ic v(xslicer_0.tail) = -0.0125\n.ic v(out) = 3.5e-07\n")
    assert link.nodesets(path) == [".nodeset v(vdd)=1.2", ".nodeset v(xslicer_0.tail)=-0.0125",
                                   ".nodeset v(out)=3.5e-07"]


@pytest.mark.parametrize("text", ["* only a title\n", ".ic v(a) = nan\n", ".ic v(a) 1.2\n", "garbage\n"])
def test_garbled_node_voltages_raise(tmp_path, text):
    path = tmp_path / "nodes.ic"
    path.write_text(text)
    with pytest.raises(RuntimeError):
        link.nodesets(path)


def test_missing_node_voltages_raise(tmp_path):
    with pytest.raises(RuntimeError, match="no saved operating point"):
        link.nodesets(tmp_path / "nodes.ic")


DIVIDER = """divider
v1 top 0 1.2
r1 top mid 1k
r2 mid 0 3k
.control
tran 1n 10n
print v(mid)[0]
.endc
.end
"""


def test_guided_deck_sets_every_node_from_its_own_operating_point(tmp_path):
    text, seconds = link.GuidedDeck(DIVIDER)(tmp_path)
    assert seconds >= 0
    guesses = [line for line in text.splitlines() if line.startswith(".nodeset")]
    assert ".nodeset v(mid)=0.9" in guesses and ".nodeset v(top)=1.2" in guesses
    assert text.index(".nodeset") < text.index(".control")
    log, _ = spice.execute(text, tmp_path)
    assert "9.000000e-01" in log


def test_run_decks_adds_the_preparation_cost(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "execute", lambda deck, folder: (f"log of {deck}", 2.0))
    logs, _, cpu = link.run_decks([("plain", "a", tmp_path / "a"),
                                   ("prepared", lambda folder: ("b", 3.0), tmp_path / "b")], 1)
    assert logs == {"plain": "log of a", "prepared": "log of b"}
    assert cpu == {"plain": 2.0, "prepared": 5.0}
