import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "doc", "plots"))
import carry  # noqa: E402
import transfer  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "transfer")
IDEAL_SEGMENTS = [64.0] * 15
IDEAL_BITS = [2.0 ** k for k in range(6)]


def test_ideal_weights_give_a_straight_line():
    print("ideal weights")
    values = transfer.levels(IDEAL_SEGMENTS, IDEAL_BITS)
    assert values == pytest.approx(np.arange(1024))
    dnl, inl = transfer.endpoint_dnl_inl(values)
    assert len(dnl) == 1023 and len(inl) == 1024
    assert np.max(np.abs(dnl)) < 1e-12
    assert np.max(np.abs(inl)) < 1e-12


def test_code_order_follows_segments_then_bits():
    # Every weight distinct, so a swapped segment, bit or code split shows.
    segments = [64.0 + 0.01 * k for k in range(15)]
    bits = [2.0 ** k * (1 + 0.001 * k) for k in range(6)]
    values = transfer.levels(segments, bits)
    assert values[1] == pytest.approx(bits[0])
    assert values[32] == pytest.approx(bits[5])
    assert values[63] == pytest.approx(sum(bits))
    assert values[64] == pytest.approx(segments[0])
    assert values[128 + 5] == pytest.approx(segments[0] + segments[1] + bits[0] + bits[2])
    assert values[1023] == pytest.approx(sum(segments) + sum(bits))


def test_heavy_segment_steps_up_at_its_carry():
    segments = list(IDEAL_SEGMENTS)
    segments[2] += 0.5
    dnl, inl = transfer.endpoint_dnl_inl(transfer.levels(segments, IDEAL_BITS))
    lsb = (1023 + 0.5) / 1023
    # dnl[c - 1] is the step from code c - 1 to c
    assert dnl[191] == pytest.approx((64.5 - 63) / lsb - 1, rel=1e-9)
    assert dnl[191] == pytest.approx(0.5, abs=0.01)
    assert dnl[190] == pytest.approx(1 / lsb - 1, abs=1e-9)
    assert inl[192] == pytest.approx(192.5 / lsb - 192, rel=1e-9)
    assert inl[191] < 0 < inl[192]


def test_heavy_bit_is_seen_at_its_own_codes():
    bits = list(IDEAL_BITS)
    bits[5] += 1.0
    dnl, _ = transfer.endpoint_dnl_inl(transfer.levels(IDEAL_SEGMENTS, bits))
    assert dnl[31] == pytest.approx(1.0, abs=0.02)
    assert dnl[0] == pytest.approx(0.0, abs=0.02)
    assert dnl[63] == pytest.approx(-1.0, abs=0.02)


def test_carries_agree_with_the_carry_dnl():
    rng = np.random.default_rng(3)
    segments = list(64.0 * (1 + 0.002 * rng.standard_normal(15)))
    bits = list(np.array(IDEAL_BITS) * (1 + 0.004 * rng.standard_normal(6)))
    dnl, _ = transfer.endpoint_dnl_inl(transfer.levels(segments, bits))
    expected = carry.carry_dnl(segments, bits)
    assert [dnl[64 * k - 1] for k in range(1, 16)] == pytest.approx(expected, abs=1e-9)


def test_scale_and_offset_do_not_matter():
    segments = list(IDEAL_SEGMENTS)
    segments[7] -= 0.3
    dnl, inl = transfer.endpoint_dnl_inl(transfer.levels(segments, IDEAL_BITS))
    scaled_dnl, scaled_inl = transfer.endpoint_dnl_inl(2e-5 * transfer.levels(segments, IDEAL_BITS) + 0.9)
    assert scaled_dnl == pytest.approx(dnl, abs=1e-9)
    assert scaled_inl == pytest.approx(inl, abs=1e-9)
    assert dnl[511] == pytest.approx(-0.3, abs=0.01)


def test_reads_the_case_file():
    weights = transfer.read_weights(os.path.join(CASES, "weights_heavy_seg3.csv"))
    print("read", sorted(weights))
    segments, bits = weights["p"]
    assert segments[2] == pytest.approx(64.5e-3)
    assert segments[1] == pytest.approx(64e-3)
    assert bits == pytest.approx([2.0 ** k * 1e-3 for k in range(6)])
    assert weights["n"][0][2] == pytest.approx(64e-3)
    dnl, _ = transfer.endpoint_dnl_inl(transfer.levels(*weights["p"]))
    assert dnl[191] == pytest.approx(0.5, abs=0.01)


def write_case(tmp_path, lines):
    path = tmp_path / "weights.csv"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def case_lines():
    with open(os.path.join(CASES, "weights_heavy_seg3.csv")) as handle:
        return handle.read().splitlines()


def test_missing_file_fails(tmp_path):
    with pytest.raises(transfer.TransferError, match="missing"):
        transfer.read_weights(str(tmp_path / "none.csv"))


def test_missing_weight_fails(tmp_path):
    lines = [line for line in case_lines() if line != "p,lsb4,1.600000000e-02"]
    with pytest.raises(transfer.TransferError, match="lacks the weights p:lsb4"):
        transfer.read_weights(write_case(tmp_path, lines))


def test_garbled_value_fails(tmp_path):
    lines = [line.replace("6.400000000e-02", "6.4e-02x", 1) if line.startswith("n,seg9,") else line
             for line in case_lines()]
    with pytest.raises(transfer.TransferError, match="not a number"):
        transfer.read_weights(write_case(tmp_path, lines))


def test_duplicate_header_and_short_rows_fail(tmp_path):
    lines = case_lines()
    with pytest.raises(transfer.TransferError, match="has 2 fields"):
        transfer.read_weights(write_case(tmp_path, lines[:3] + ["p,lsb0"] + lines[4:]))
    with pytest.raises(transfer.TransferError, match="appears twice"):
        transfer.read_weights(write_case(tmp_path, lines + [lines[5]]))
    with pytest.raises(transfer.TransferError, match="does not start with side,weight,volts"):
        transfer.read_weights(write_case(tmp_path, ["side,name,volts"] + lines[1:]))
    with pytest.raises(transfer.TransferError, match="is nan"):
        transfer.read_weights(write_case(tmp_path, lines[:1] + ["p,lsb0,nan"] + lines[2:]))


def test_flat_transfer_fails():
    with pytest.raises(transfer.TransferError, match="does not rise"):
        transfer.endpoint_dnl_inl(transfer.levels([0.0] * 15, [0.0] * 6))
    with pytest.raises(transfer.TransferError, match="need 1024"):
        transfer.endpoint_dnl_inl(np.arange(1000.0))
