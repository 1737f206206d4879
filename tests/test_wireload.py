import pytest

from enatrim import wireload


def test_coupling_counts_on_both_nets():
    loads, total = wireload.wire_loads("* x\nCw0 a vss 1e-15\nCw1 a b 2e-15\nC5 a b 9e-15\n")
    assert loads["a"] == pytest.approx(3e-15)
    assert loads["b"] == pytest.approx(2e-15)
    assert loads["vss"] == pytest.approx(1e-15)
    assert total == pytest.approx(3e-15)


def test_the_table_follows_the_estimates_and_names_a_missing_net():
    loads = {net: 1e-15 for net in wireload.ESTIMATES}
    rows = wireload.table(loads, {})
    assert [row[0] for row in rows] == list(wireload.ESTIMATES)
    del loads["opp"]
    with pytest.raises(ValueError, match="opp"):
        wireload.table(loads, {})


@pytest.mark.parametrize("text", ["", "Cw0 a vss\n", "Cw0 a vss 1x\n", "Cw0 a vss -1e-15\n"])
def test_garbled_or_empty_netlists_fail(text):
    with pytest.raises(ValueError):
        wireload.wire_loads(text)
