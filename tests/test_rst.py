from enatrim import rst


def test_columns_take_the_widest_cell_and_rules_frame_the_header():
    table = rst.simple_table(("a", "bb"), [("ccc", "d")])
    assert table.splitlines() == ["===  ==", "a    bb", "===  ==", "ccc  d", "===  =="]
