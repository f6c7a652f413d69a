"""Static transfer of the array from the weights read at the test pin."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "benches", "post"))
import envelope_inl  # noqa: E402
import inl  # noqa: E402
import wavefile  # noqa: E402

SIDES = envelope_inl.SIDES
CODES = 64 * inl.SEGMENTS + 2 ** inl.BITS


class TransferError(Exception):
    pass


def read_weights(path):
    """{side: (segments, bits)} from a weights.csv of the linearity bench."""
    try:
        weights = envelope_inl.read_weights(path)
    except wavefile.WaveError as error:
        raise TransferError(str(error)) from None
    return {side: envelope_inl.side_weights(weights, side) for side in SIDES}


def levels(segments, bits):
    """Level at every code 0 to 1023, code = 64 m + l with m segments on and LSB code l."""
    return np.array(inl.static_envelope(segments, bits))


def endpoint_dnl_inl(values):
    """DNL of codes 1 to 1023 and INL of codes 0 to 1023, in LSB of the endpoint line."""
    if len(values) != CODES:
        raise TransferError(f"need {CODES} levels, got {len(values)}")
    try:
        integral = np.array(inl.endpoint_inl(list(values)))
    except ValueError as error:
        raise TransferError(str(error)) from None
    return np.diff(integral), integral
