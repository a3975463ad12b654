"""The column's readout chain: bits sampled at DOUT back into each pixel's count and mask bit."""
from girnel.measure import MeasureError

COUNT_BITS = 12
WORD = COUNT_BITS + 1   # count MSB first, then the mask bit


def words(bits, pixels):
    """(count, mask) a pixel from the bits read at DOUT before each shift, first bit first, for a
    chain of `pixels` pixels. The pixel nearest DOUT comes out first, so the list runs from the
    last pixel of the chain to the first. Any other number of bits, or a bit that is not 0 or 1,
    fails."""
    if pixels < 1:
        raise MeasureError("chain: a chain has at least one pixel")
    if len(bits) != WORD * pixels:
        raise MeasureError(f"chain: {len(bits)} bits read, {WORD * pixels} expected for {pixels} pixels")
    if any(b not in (0, 1) for b in bits):
        raise MeasureError("chain: a bit is neither 0 nor 1")
    found = []
    for p in range(pixels):
        word = bits[p * WORD:(p + 1) * WORD]
        count = 0
        for b in word[:COUNT_BITS]:
            count = (count << 1) | b
        found.append((count, word[COUNT_BITS]))
    return found


def sampled_bits(changes, times):
    """The value of a one-bit signal, given as (time, bit) changes from time 0 on, at each of
    `times`. A time before the first change, or a change exactly at a sampling time, fails: the
    bit must have settled before it is read."""
    if not changes or changes[0][0] > 0:
        raise MeasureError("chain: the signal has no value from time 0")
    if any(b < a for (a, _), (b, _) in zip(changes, changes[1:])):
        raise MeasureError("chain: the changes run backwards in time")
    out = []
    k = 0
    for t in times:
        while k + 1 < len(changes) and changes[k + 1][0] < t:
            k += 1
        if k + 1 < len(changes) and changes[k + 1][0] == t:
            raise MeasureError(f"chain: the signal changes at the sampling time {t:g} s")
        out.append(changes[k][1])
    return out
