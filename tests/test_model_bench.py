import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).absolute().parent.parent / "benches"))

import model  # noqa: E402


def test_worse_words_takes_the_larger_channel_in_either_order():
    assert model.worse_words({"short": {"words": 4001}, "long": {"words": 1712}}) == 4001
    assert model.worse_words({"short": {"words": 1712}, "long": {"words": 4001}}) == 4001


def test_worse_words_refuses_a_missing_channel_or_a_garbled_figure():
    with pytest.raises(model.BenchError):
        model.worse_words({"long": {"words": 1712}})
    with pytest.raises(model.BenchError):
        model.worse_words({"short": {"words": None}, "long": {"words": 1712}})
    with pytest.raises(model.BenchError):
        model.worse_words({"short": {"words": -3}, "long": {"words": 1712}})
