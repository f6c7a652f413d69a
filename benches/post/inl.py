"""Envelope INL against the endpoint line."""
import math

from carry import worst  # noqa: F401

SEGMENTS = 15
BITS = 6


def endpoint_inl(amplitudes):
    """INL of every code, in LSB of the line from the first code to the last.

    amplitudes holds the envelope at codes 0, 1, ... in order.
    """
    count = len(amplitudes)
    if count < 3:
        raise ValueError(f"need the envelope at three codes or more, got {count}")
    if not all(math.isfinite(value) for value in amplitudes):
        raise ValueError("the envelope holds a value that is not finite")
    lsb = (amplitudes[-1] - amplitudes[0]) / (count - 1)
    if lsb <= 0:
        raise ValueError(f"the envelope does not rise from the first code to the last ({lsb:.4g} a code)")
    return [(value - amplitudes[0] - code * lsb) / lsb for code, value in enumerate(amplitudes)]


def static_envelope(segments, bits):
    """Test-pin step at every code, the sum of the weights that the code turns on.

    Segment k is the k-th that the thermometer code turns on.
    """
    if len(segments) != SEGMENTS or len(bits) != BITS:
        raise ValueError(f"need {SEGMENTS} segment and {BITS} bit weights, got {len(segments)} and {len(bits)}")
    envelope = []
    for code in range(2 ** BITS * (SEGMENTS + 1)):
        on = code >> BITS
        envelope.append(sum(segments[:on]) + sum(bit for index, bit in enumerate(bits) if code >> index & 1))
    return envelope
