import math

import pytest

import inl

LINE = [0.01 * code for code in range(1024)]


def bowed(peak):
    """Envelope that lies peak LSB above the endpoint line at code 511.5, a parabola."""
    return [0.01 * code + 0.01 * peak * code * (1023 - code) / 511.5 ** 2 for code in range(1024)]


def test_straight_line_has_no_inl():
    print("straight envelope")
    assert max(abs(value) for value in inl.endpoint_inl(LINE)) < 1e-9


def test_bow_reads_its_height_in_lsb():
    print("bowed envelope, 1.5 LSB")
    values = inl.endpoint_inl(bowed(1.5))
    assert inl.worst(values) == pytest.approx(1.5, abs=1e-3)
    assert values.index(inl.worst(values)) in (511, 512)


def test_sag_reads_negative():
    print("sagging envelope, 2.5 LSB")
    assert inl.worst(inl.endpoint_inl(bowed(-2.5))) == pytest.approx(-2.5, abs=1e-3)


def test_scale_and_offset_do_not_matter():
    print("same bow at twice the scale and with an offset at code 0")
    doubled = [2 * value + 0.3 for value in bowed(1.5)]
    assert inl.worst(inl.endpoint_inl(doubled)) == pytest.approx(1.5, abs=1e-3)


def test_heavy_segment_in_the_static_envelope():
    print("segment 4 heavy by 2 LSB")
    segments = [64.0] * 15
    segments[3] += 2.0
    bits = [2.0 ** b for b in range(6)]
    envelope = inl.static_envelope(segments, bits)
    assert envelope[1023] == pytest.approx(1025.0)
    assert envelope[256] == pytest.approx(258.0)
    lsb = 1025.0 / 1023
    # highest just after segment 4 turns on, at code 256
    assert inl.worst(inl.endpoint_inl(envelope)) == pytest.approx((258.0 - 256 * lsb) / lsb, abs=1e-9)
    assert inl.worst(inl.endpoint_inl(envelope)) == pytest.approx(1.5, abs=0.01)
    segments[3] -= 4.0
    assert inl.worst(inl.endpoint_inl(inl.static_envelope(segments, bits))) == pytest.approx(-1.5, abs=0.01)


def test_worst_keeps_the_larger_magnitude_in_both_orders():
    print("worst of unequal values")
    assert inl.worst([0.5, -1.2, 1.0]) == -1.2
    assert inl.worst([1.0, -1.2, 0.5]) == -1.2
    assert inl.worst([-0.4, 0.9]) == 0.9
    assert inl.worst([0.9, -0.4]) == 0.9


def test_garbled_envelopes_fail():
    print("garbled envelopes")
    with pytest.raises(ValueError, match="three codes"):
        inl.endpoint_inl([0.0, 1.0])
    with pytest.raises(ValueError, match="not finite"):
        inl.endpoint_inl(LINE[:511] + [math.nan] + LINE[512:])
    with pytest.raises(ValueError, match="does not rise"):
        inl.endpoint_inl([1.0] * 1024)
    with pytest.raises(ValueError, match="does not rise"):
        inl.endpoint_inl(LINE[::-1])
    with pytest.raises(ValueError, match="need 15"):
        inl.static_envelope([64.0] * 14, [1.0] * 6)
