"""Static transfer of the array from the weights read at the test pin."""
import csv
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "benches", "post"))
import carry  # noqa: E402

SIDES = ("p", "n")
SEGMENT_NAMES = [f"seg{k}" for k in range(1, carry.SEGMENTS + 1)]
BIT_NAMES = [f"lsb{k}" for k in range(carry.BITS)]
CODES = 64 * carry.SEGMENTS + 2 ** carry.BITS


class TransferError(Exception):
    pass


def read_weights(path):
    """{side: (segments, bits)} from a weights.csv of the linearity bench."""
    if not os.path.isfile(path):
        raise TransferError(f"weights file {path} is missing")
    found = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["side", "weight", "volts"]:
            raise TransferError(f"{path}: header is {header}, expected side,weight,volts")
        for number, row in enumerate(reader, start=2):
            try:
                side, name, text = row
                value = float(text)
            except ValueError:
                raise TransferError(f"{path} line {number}: not side,weight,volts: {row}") from None
            if not math.isfinite(value) or (side, name) in found:
                raise TransferError(f"{path} line {number}: {side} {name} is not finite or appears twice")
            found[(side, name)] = value
    weights = {}
    for side in SIDES:
        missing = [name for name in SEGMENT_NAMES + BIT_NAMES if (side, name) not in found]
        if missing:
            raise TransferError(f"{path}: side {side} has no {', '.join(missing)}")
        weights[side] = ([found[(side, name)] for name in SEGMENT_NAMES],
                         [found[(side, name)] for name in BIT_NAMES])
    return weights


def levels(segments, bits):
    """Level at every code 0 to 1023, code = 64 m + l with m segments on and LSB code l."""
    carry.lsb_size(segments, bits)
    segment_sums = np.concatenate(([0.0], np.cumsum(segments)))
    bit_sums = np.array([sum(bits[k] for k in range(carry.BITS) if low >> k & 1) for low in range(64)])
    codes = np.arange(CODES)
    return segment_sums[codes // 64] + bit_sums[codes % 64]


def endpoint_dnl_inl(values):
    """DNL of codes 1 to 1023 and INL of codes 0 to 1023, in LSB of the endpoint line."""
    values = np.asarray(values, dtype=float)
    if values.shape != (CODES,):
        raise TransferError(f"need {CODES} levels, got {values.shape}")
    lsb = (values[-1] - values[0]) / (CODES - 1)
    if not lsb > 0:
        raise TransferError(f"full scale is not positive ({values[-1] - values[0]:.4g})")
    dnl = np.diff(values) / lsb - 1
    inl = (values - values[0]) / lsb - np.arange(CODES)
    return dnl, inl
