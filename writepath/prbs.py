"""PRBS7 pattern (x^7 + x^6 + 1) and comparison of a received bit stream with the one sent.

The first seven bits of a pattern are its seed, most significant bit first, and
every later bit obeys b[n] = b[n-7] xor b[n-6].
"""
from typing import NamedTuple

import numpy as np

PERIOD = 127


class BitStreamError(ValueError):
    pass


class Comparison(NamedTuple):
    errors: int
    bits: int
    delay: int


def prbs7(count, seed=0x7F):
    """The first `count` bits of PRBS7 from a nonzero 7-bit seed, as a uint8 array of 0 and 1."""
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) or not 0 < seed < 128:
        raise BitStreamError(f"PRBS7 seed must be a nonzero 7-bit state, got {seed!r}")
    if count < 0:
        raise BitStreamError(f"negative bit count {count}")

    state = int(seed)
    bits = np.empty(count, dtype=np.uint8)
    for n in range(count):
        bits[n] = (state >> 6) & 1
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | feedback) & 0x7F
    return bits


def as_bits(values, name="bits"):
    """A 1-D uint8 array of 0 and 1, or BitStreamError for anything else."""
    if values is None:
        raise BitStreamError(f"{name}: missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise BitStreamError(f"{name}: not a bit stream ({error})") from None
    if array.ndim != 1:
        raise BitStreamError(f"{name}: expected one dimension, got shape {array.shape}")
    if array.size == 0:
        raise BitStreamError(f"{name}: empty")
    bad = ~np.isin(array, (0.0, 1.0))
    if bad.any():
        first = int(np.argmax(bad))
        raise BitStreamError(f"{name}: value {array[first]!r} at index {first} is not 0 or 1")
    return array.astype(np.uint8)


def compare(sent, received, max_delay, min_delay=0, min_compared=PERIOD):
    """Align `received` on `sent` and count the bits that differ.

    At a delay d, received[n] carries sent[n - d]. A positive delay means that the
    received stream leads with d bits that were never sent, and a negative one that
    it was captured from partway through the sent stream. The streams must share
    at least `min_compared` bits at every delay from `min_delay` to `max_delay`,
    so that no alignment rests on a short overlap. The delay with the lowest error
    fraction wins, then the one sharing the most bits, then the shortest. For a
    periodic pattern such as PRBS7, delays a period apart can tie, and the errors
    and bits are then the same for either.
    """
    sent = as_bits(sent, "sent")
    received = as_bits(received, "received")
    if min_delay > max_delay:
        raise BitStreamError(f"delay range {min_delay} to {max_delay} is empty")

    shared = [min(received.size, sent.size + d) - max(0, d) for d in (min_delay, max_delay)]
    if min(shared) < min_compared:
        raise BitStreamError(
            f"{received.size} bits received and {sent.size} sent share only {max(min(shared), 0)} "
            f"at a delay between {min_delay} and {max_delay}, fewer than {min_compared}"
        )

    best = None
    for delay in range(min_delay, max_delay + 1):
        first = max(0, delay)
        stop = min(received.size, sent.size + delay)
        errors = int(np.count_nonzero(received[first:stop] != sent[first - delay:stop - delay]))
        key = (errors / (stop - first), first - stop, abs(delay))
        if best is None or key < best[0]:
            best = (key, Comparison(errors, stop - first, delay))
    return best[1]
