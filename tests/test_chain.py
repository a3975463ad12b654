import pytest

from girnel import chain
from girnel.measure import MeasureError


def _word(count, mask):
    return [(count >> k) & 1 for k in range(11, -1, -1)] + [mask]


def test_two_pixels_in_the_order_they_leave_the_chain():
    bits = _word(1, 0) + _word(2048, 1)
    assert chain.words(bits, 2) == [(1, 0), (2048, 1)]


def test_count_is_read_msb_first():
    # 6 = 0b110 read MSB first; a reversed reader would give 0b011 << 9 = 1536
    assert chain.words(_word(6, 0), 1) == [(6, 0)]
    assert chain.words(_word(4095, 0), 1) == [(4095, 0)]


def test_wrong_length_or_garbled_bits_fail():
    with pytest.raises(MeasureError):
        chain.words(_word(3, 0)[:-1], 1)
    with pytest.raises(MeasureError):
        chain.words(_word(3, 0) + [0], 1)
    with pytest.raises(MeasureError):
        chain.words([2] + _word(3, 0)[1:], 1)
    with pytest.raises(MeasureError):
        chain.words([], 0)


def test_sampling_takes_the_value_before_each_time():
    changes = [(0.0, 0), (1.0, 1), (2.0, 0), (3.0, 1)]
    assert chain.sampled_bits(changes, [0.5, 1.5, 2.5, 3.5]) == [0, 1, 0, 1]
    # an edge just after a sampling time is not seen yet
    assert chain.sampled_bits(changes, [0.99, 2.99]) == [0, 0]


def test_sampling_fails_on_missing_or_unsettled_input():
    with pytest.raises(MeasureError):
        chain.sampled_bits([], [1.0])
    with pytest.raises(MeasureError):
        chain.sampled_bits([(0.5, 1)], [1.0])
    with pytest.raises(MeasureError):
        chain.sampled_bits([(0.0, 0), (1.0, 1)], [1.0])
    with pytest.raises(MeasureError):
        chain.sampled_bits([(0.0, 0), (2.0, 1), (1.0, 0)], [3.0])
