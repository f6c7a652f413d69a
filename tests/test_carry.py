import pytest

import carry

IDEAL_SEGMENTS = [64.0] * 15
IDEAL_BITS = [2.0 ** k for k in range(6)]


def test_ideal_array_has_no_carry_error():
    print("ideal weights")
    assert carry.lsb_size(IDEAL_SEGMENTS, IDEAL_BITS) == pytest.approx(1.0)
    assert all(abs(value) < 1e-12 for value in carry.carry_dnl(IDEAL_SEGMENTS, IDEAL_BITS))


def test_heavy_segment_gives_positive_dnl():
    segments = list(IDEAL_SEGMENTS)
    segments[4] += 0.75
    dnl = carry.carry_dnl(segments, IDEAL_BITS)
    lsb = (64 * 15 + 0.75 + 63) / 1023
    assert dnl[4] == pytest.approx((64.75 - 63) / lsb - 1, rel=1e-9)
    assert dnl[4] == pytest.approx(0.75, abs=0.01)
    assert dnl[3] == pytest.approx(-0.0007, abs=0.001)


def test_heavy_sub_array_gives_negative_dnl():
    # An LSB group 1 % heavy, as a bridge 1 % large would make it.
    bits = [value * 1.01 for value in IDEAL_BITS]
    dnl = carry.carry_dnl(IDEAL_SEGMENTS, bits)
    assert all(value == pytest.approx(-0.63, abs=0.01) for value in dnl)


def test_scale_does_not_matter():
    segments = [value * 2 for value in IDEAL_SEGMENTS]
    segments[0] += 2
    bits = [value * 2 for value in IDEAL_BITS]
    assert carry.carry_dnl(segments, bits)[0] == pytest.approx(1.0, abs=0.01)


def test_worst_keeps_sign_in_both_orders():
    assert carry.worst([0.1, -0.4, 0.3]) == -0.4
    assert carry.worst([0.3, -0.4, 0.1]) == -0.4
    assert carry.worst([-0.2, 0.5]) == 0.5
    assert carry.worst([0.5, -0.2]) == 0.5


def test_wrong_count_fails():
    with pytest.raises(ValueError, match="need 15"):
        carry.carry_dnl(IDEAL_SEGMENTS[:14], IDEAL_BITS)
    with pytest.raises(ValueError):
        carry.worst([])


def test_zero_full_scale_fails():
    with pytest.raises(ValueError, match="not positive"):
        carry.carry_dnl([0.0] * 15, [0.0] * 6)
