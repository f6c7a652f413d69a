"""Major-carry DNL from the weights of one half."""

SEGMENTS = 15
BITS = 6


def lsb_size(segments, bits):
    """Endpoint LSB: full scale over 1023 codes."""
    if len(segments) != SEGMENTS or len(bits) != BITS:
        raise ValueError(f"need {SEGMENTS} segment and {BITS} bit weights, got {len(segments)} and {len(bits)}")
    full_scale = sum(segments) + sum(bits)
    if full_scale <= 0:
        raise ValueError(f"full scale is not positive ({full_scale:.4g})")
    return full_scale / (64 * SEGMENTS + 2 ** BITS - 1)


def carry_dnl(segments, bits):
    """DNL of each major carry, from code 64k - 1 to 64k, k = 1 to 15.

    Segment k is the k-th segment that the thermometer code turns on.
    """
    lsb = lsb_size(segments, bits)
    below = sum(bits)
    return [(segment - below) / lsb - 1 for segment in segments]


def worst(values):
    """The value of largest magnitude, with its sign."""
    if not values:
        raise ValueError("no values")
    return max(values, key=abs)
