import pytest

from enatrim import logic_trace, prbs


def delayed(bits, delay):
    return [0] * delay + bits[:len(bits) - delay]


def test_bit_errors_counts_each_wrong_bit_once():
    sent = prbs.prbs7(400)
    received = delayed(sent, 5)
    for position in (40, 41, 200):
        received[position] ^= 1
    assert logic_trace.bit_errors(sent, received) == (3, 400 - 32)


def test_bit_errors_without_delay_or_error():
    sent = prbs.prbs7(300)
    assert logic_trace.bit_errors(sent, list(sent)) == (0, 300 - 32)


def test_bit_errors_of_an_inverted_stream():
    sent = prbs.prbs7(254)
    errors, compared = logic_trace.bit_errors(sent, [1 - bit for bit in sent])
    assert errors > compared // 3


@pytest.mark.parametrize("received", [[0, 1, 2] * 100, [0, 1] * 10])
def test_bit_errors_garbled_or_short_input_fails(received):
    with pytest.raises(ValueError):
        logic_trace.bit_errors(prbs.prbs7(300), received)


def entry(word, trims, cal=1):
    return dict(word=word, cal=cal, tr=list(trims))


def test_settle_words_ignores_the_scan_and_later_steps():
    trace = [
        entry(100, [63] * 4),
        entry(116, [-63] * 4),
        entry(1100, [0] * 4),
        entry(1300, [8, 0, 0, 0]),
        entry(1900, [9, 1, -2, 0]),
        entry(4100, [10, 1, -2, 0], cal=0),
    ]
    assert logic_trace.settle_words(trace, 60, 4060) == 1840


def test_settle_words_takes_the_last_change_in_either_order():
    early = [entry(500, [0] * 4), entry(900, [3, 0, 0, 0]), entry(950, [3, 0, 0, 1])]
    late = [entry(500, [0] * 4), entry(900, [0, 0, 0, 1]), entry(950, [3, 0, 0, 1])]
    assert logic_trace.settle_words(early, 0, 4000) == 950
    assert logic_trace.settle_words(late, 0, 4000) == 950


def test_settle_words_garbled_trace_fails():
    with pytest.raises(ValueError):
        logic_trace.settle_words([dict(word=10, cal=1)], 0, 4000)
    with pytest.raises(ValueError):
        logic_trace.settle_words([], 4000, 0)


def offsets_at(trims):
    return [40.0 - 5.0 * code for code in trims]


def test_settle_within_takes_the_last_entry_into_the_limit():
    trace = [entry(0, [0] * 4), entry(100, [63] * 4), entry(116, [-63] * 4), entry(1100, [7, 7, 7, 7]),
             entry(1300, [7, 11, 7, 7]), entry(1500, [7, 9, 6, 7]), entry(4100, [0, 9, 6, 7], cal=0)]
    assert logic_trace.settle_within(trace, 60, 4060, offsets_at) == 1500 - 60
    assert logic_trace.settle_within(trace, 60, 1200, offsets_at) == 1100 - 60
    assert logic_trace.settle_within(trace, 60, 1400, offsets_at) is None


def test_settle_within_in_either_order_of_the_slicers():
    first = [entry(0, [0] * 4), entry(800, [8, 8, 8, 0]), entry(900, [8, 8, 8, 8])]
    last = [entry(0, [0] * 4), entry(800, [0, 8, 8, 8]), entry(900, [8, 8, 8, 8])]
    assert logic_trace.settle_within(first, 0, 4000, offsets_at) == 900
    assert logic_trace.settle_within(last, 0, 4000, offsets_at) == 900


def test_settle_within_never_settled_or_garbled():
    trace = [entry(0, [0] * 4), entry(900, [8, 0, 0, 3])]
    assert logic_trace.settle_within(trace, 0, 4000, offsets_at) is None
    assert logic_trace.settle_within([], 0, 4000, offsets_at) is None
    with pytest.raises(ValueError):
        logic_trace.settle_within([dict(word=10)], 0, 4000, offsets_at)
    with pytest.raises(ValueError):
        logic_trace.settle_within(trace, 4000, 0, offsets_at)
