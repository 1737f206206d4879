import pytest

from enatrim import rtl

CASE = rtl.ROOT / "tests" / "cases" / "rtl_parameters.sv"


def test_sized_decimal_parameters_are_read():
    assert rtl.parameter("RESET_WORDS", CASE) == 32768
    assert rtl.parameter("RESET_CPH", CASE) == 16


@pytest.mark.parametrize("name", ["MASK", "TWICE", "NOSUCH"])
def test_hex_repeated_or_missing_parameters_raise(name):
    with pytest.raises(RuntimeError):
        rtl.parameter(name, CASE)


def test_logic_reset_count_is_read_from_the_top():
    assert 0 < rtl.parameter("RESET_WORDS") < 1 << 16
