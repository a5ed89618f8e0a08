import numpy as np
import pytest

from writepath.prbs import PERIOD, BitStreamError, compare, prbs7


def bits_of(text):
    return np.array([int(c) for c in text.replace(" ", "")], dtype=np.uint8)


# generator

def test_first_bits_from_all_ones_seed():
    expected = bits_of("1111111 0000001 0000011 0000101 0001111 0010001 0110011 1010100")
    assert np.array_equal(prbs7(expected.size, seed=0x7F), expected)


def test_first_bits_from_seed_one():
    assert np.array_equal(prbs7(14, seed=0x01), bits_of("0000001 0000011"))


def test_recurrence_holds():
    bits = prbs7(400, seed=0x35)
    assert np.array_equal(bits[7:], bits[:-7] ^ bits[1:-6])


def test_period_is_127():
    bits = prbs7(3 * PERIOD, seed=0x5A)
    assert PERIOD == 127
    assert np.array_equal(bits[:2 * PERIOD], bits[PERIOD:])
    shorter = [p for p in range(1, PERIOD) if np.array_equal(bits[:PERIOD], bits[p:p + PERIOD])]
    assert shorter == []
    assert bits[:PERIOD].sum() == 64


def test_every_nonzero_state_once_a_period():
    bits = prbs7(PERIOD + 6, seed=0x7F)
    states = {int("".join(map(str, bits[n:n + 7])), 2) for n in range(PERIOD)}
    assert states == set(range(1, 128))


@pytest.mark.parametrize("seed", [0, 128, -1, 1.5, True, None, "7f"])
def test_bad_seed_raises(seed):
    with pytest.raises(BitStreamError):
        prbs7(10, seed=seed)


# comparison

def test_known_delay_and_flips():
    sent = prbs7(300)
    received = np.concatenate([np.ones(9, dtype=np.uint8), sent])
    for position in (9 + 4, 9 + 130, 9 + 299):
        received[position] ^= 1
    assert compare(sent, received, max_delay=40) == (3, 300, 9)


def test_capture_from_inside_the_sent_stream():
    sent = prbs7(576, seed=0x21)
    received = sent[200:520].copy()
    received[[17, 18, 250]] ^= 1
    result = compare(sent, received, max_delay=0, min_delay=-(sent.size - received.size))
    assert result.errors == 3
    assert result.bits == 320
    assert result.delay % PERIOD == -200 % PERIOD


def test_no_delay_no_errors():
    sent = prbs7(200, seed=0x11)
    assert compare(sent, sent.copy(), max_delay=20) == (0, 200, 0)


def test_short_received_stream_counts_only_shared_bits():
    sent = prbs7(300)
    received = np.concatenate([np.zeros(5, dtype=np.uint8), sent[:200]])
    received[5 + 150] ^= 1
    assert compare(sent, received, max_delay=30) == (1, 200, 5)


def test_bits_before_the_delay_are_not_counted():
    sent = prbs7(200)
    received = np.concatenate([1 - prbs7(12, seed=0x2B), sent])
    assert compare(sent, received, max_delay=20) == (0, 200, 12)


def test_stuck_stream_reports_its_errors():
    sent = prbs7(254)
    result = compare(sent, np.zeros(280, dtype=np.uint8), max_delay=20)
    assert result.errors > 0.4 * result.bits


def test_lists_and_floats_accepted():
    sent = prbs7(150)
    assert compare(list(sent), sent.astype(float), max_delay=3) == (0, 150, 0)


@pytest.mark.parametrize("sent, received, match", [
    ([], prbs7(200), "sent: empty"),
    (prbs7(200), [], "received: empty"),
    (None, prbs7(200), "sent: missing"),
    (prbs7(200), np.where(prbs7(200) == 1, 2, 0), "not 0 or 1"),
    (prbs7(200), np.where(prbs7(200) == 1, np.nan, 0.0), "not 0 or 1"),
    (prbs7(200), np.where(prbs7(200) == 1, -1, 0), "not 0 or 1"),
    (prbs7(200), ["1", "0", "x"] * 70, "not a bit stream"),
    (prbs7(200), prbs7(200).reshape(20, 10), "one dimension"),
    (prbs7(200), prbs7(140), "fewer than 127"),
])
def test_bad_streams_raise(sent, received, match):
    with pytest.raises(BitStreamError, match=match):
        compare(sent, received, max_delay=20)


def test_stated_minimum_is_held():
    sent = prbs7(300)
    received = np.concatenate([np.zeros(10, dtype=np.uint8), sent[:250]])
    assert compare(sent, received, max_delay=10, min_compared=250).bits == 250
    with pytest.raises(BitStreamError, match="fewer than 251"):
        compare(sent, received, max_delay=10, min_compared=251)


def test_empty_delay_range_raises():
    with pytest.raises(BitStreamError, match="empty"):
        compare(prbs7(200), prbs7(200), max_delay=-1)
