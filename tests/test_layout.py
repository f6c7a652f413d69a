import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "layout"))
import couplings  # noqa: E402
import floorplan  # noqa: E402
import trim  # noqa: E402

UNIT = 11.4


def extraction(tmp_path, sub_top=2.0, sub_vss=21.0, extra=""):
    """One half of an array with ideal units, its SUB wiring given; the other half left out."""
    lines = [".subckt cap_array TOP_P SUB_P VSS"]
    count = 0
    for k in range(1, 16):
        for _ in range(8):
            lines.append(f"X{count} TOP_P BPM_P{k} sky130_fd_pr__cap_mim_m3_1 l=2.24 w=2.24")
            count += 1
    for k in range(6):
        for _ in range(2 ** k):
            lines.append(f"X{count} SUB_P BPL_P{k} sky130_fd_pr__cap_mim_m3_1 l=2.24 w=2.24")
            count += 1
    for _ in range(9):
        lines.append(f"X{count} SUB_P TOP_P sky130_fd_pr__cap_mim_m3_1 l=2.24 w=2.24")
        count += 1
    lines += [f"Cw0 SUB_P TOP_P {sub_top * 1e-15:.6e}", f"Cw1 SUB_P VSS {sub_vss}f", extra, ".ends"]
    path = tmp_path / "cap_array.spice"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_ideal_bridge_is_nine_units_and_a_seventh_of_cp():
    print("ideal units")
    assert trim.bridge_target(8 * UNIT, 63 * UNIT, 42.0) == pytest.approx(9 * UNIT + 6.0, rel=1e-12)
    assert trim.bridge_target(8 * UNIT, 63 * UNIT, 0.0) == pytest.approx(9 * UNIT, rel=1e-12)


def test_direct_coupling_asks_for_a_smaller_bridge():
    print("0.2 fF from the LSB plates straight to TOP")
    plain = trim.bridge_target(8 * UNIT, 63 * UNIT, 42.0)
    smaller = trim.bridge_target(8 * UNIT, 63 * UNIT, 42.0, direct=0.2)
    share = 63 * 8 * UNIT / 64 - 0.2
    assert smaller == pytest.approx(share * (63 * UNIT + 42.0) / (63 * UNIT - share), rel=1e-12)
    assert 0.2 < plain - smaller < 0.3


def test_other_sub_asks_for_a_larger_bridge():
    print("0.15 fF from the other half's SUB, which swings the other way in transmit")
    plain = trim.bridge_target(8 * UNIT, 63 * UNIT, 42.0)
    larger = trim.bridge_target(8 * UNIT, 63 * UNIT, 42.0, cross=0.15)
    share = 63 * 8 * UNIT / 64
    assert larger == pytest.approx((share * (63 * UNIT + 42.0) + 63 * UNIT * 0.15) / (63 * UNIT - share), rel=1e-12)
    assert 0.15 < larger - plain < 0.2


def test_half_reads_cp_and_bridge(tmp_path):
    print("Cp of 21 fF wiring and 1.5 fF of switch, 2 fF of SUB-TOP wiring")
    couplings, units = trim.read_extraction(extraction(tmp_path))
    figures = trim.half(couplings, units, "P", UNIT, 1.5)
    assert figures["cp"] == pytest.approx(22.5, rel=1e-9)
    assert figures["bridge"] == pytest.approx(9 * UNIT + 2.0, rel=1e-9)
    assert figures["lsb"] == pytest.approx(63 * UNIT, rel=1e-9)
    assert figures["segment"] == pytest.approx(8 * UNIT, rel=1e-9)
    target = trim.bridge_target(figures["segment"], figures["lsb"], figures["cp"])
    assert target - figures["bridge"] == pytest.approx(22.5 / 7 - 2.0, rel=1e-9)


def test_coupling_to_an_lsb_plate_counts_in_the_lsb_group(tmp_path):
    couplings, units = trim.read_extraction(extraction(tmp_path, extra="Cw2 SUB_P BPL_P3 0.8f"))
    figures = trim.half(couplings, units, "P", UNIT, 0.0)
    assert figures["lsb"] == pytest.approx(63 * UNIT + 0.8, rel=1e-9)
    assert figures["cp"] == pytest.approx(21.0, rel=1e-9)


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(trim.TrimError, match="missing"):
        trim.read_extraction(str(tmp_path / "none.spice"))


def test_garbled_capacitance_fails(tmp_path):
    with pytest.raises(trim.TrimError, match="not a capacitance"):
        trim.read_extraction(extraction(tmp_path, extra="Cw2 SUB_P VSS lots"))


def test_wrong_unit_count_fails(tmp_path):
    path = extraction(tmp_path)
    text = open(path).read().replace("X0 TOP_P BPM_P1", "X0 TOP_P BPM_P2")
    open(path, "w").write(text)
    couplings, units = trim.read_extraction(path)
    with pytest.raises(trim.TrimError, match="BPM_P1: 7 MIM units"):
        trim.half(couplings, units, "P", UNIT, 0.0)


def test_other_mim_size_fails(tmp_path):
    with pytest.raises(trim.TrimError, match="no unit"):
        trim.read_extraction(extraction(tmp_path, extra="X999 SUB_P VSS sky130_fd_pr__cap_mim_m3_1 l=4 w=4"))


def test_fingers_of_the_drawn_floorplan():
    halves, rows = trim.read_floorplan(os.path.join(trim.HERE, "floorplan.tcl"))
    assert len(rows) == 18 and len(halves) == 26
    assert trim.finger_count(halves, rows, "P") == 5
    assert trim.finger_count(halves, rows, "N") == 4


def test_floorplan_is_centred():
    print("segments and sub-arrays of the floorplan")
    report = floorplan.check(floorplan.build())
    for side in "pn":
        for k in range(1, 16):
            assert report[(side, f"m{k}")] == pytest.approx((0.0, 0.0), abs=1e-12)
        assert report[(side, "sub")] == pytest.approx((0.0, 0.0), abs=1e-12)


def test_floorplan_check_finds_a_swapped_pair():
    grid = floorplan.build()
    first = next(key for key, name in grid.items() if name == "m1")
    second = next(key for key, name in grid.items() if name == "m2" and floorplan.half(key[0]) == floorplan.half(first[0]))
    grid[first], grid[second] = grid[second], grid[first]
    report = floorplan.check(grid)
    assert report[("p" if floorplan.half(first[0]) == "p" else "n", "m1")] != pytest.approx((0.0, 0.0), abs=1e-6)


def plates_extraction(tmp_path, extra=(), leave_out=None):
    """Every bottom plate with 16 fF to VSS and 1 fF to the substrate, plus the given couplings."""
    lines = [".subckt cap_array VSS", "X0 TOP_P BPM_P1 sky130_fd_pr__cap_mim_m3_1 l=2.24 w=2.24"]
    for index, net in enumerate(couplings.bottom_plates()):
        if net != leave_out:
            lines += [f"Cg{index} {net} VSS 16f", f"Cs{index} {net} untied_substrate 1e-15"]
    lines += [f"Cx{index} {first} {second} {value}f" for index, (first, second, value) in enumerate(extra)]
    path = tmp_path / "cap_array.spice"
    path.write_text("\n".join(lines + [".ends"]) + "\n")
    return str(path)


def test_plate_table_counts_each_weight(tmp_path):
    print("17 fF on every plate, 2 fF between segments 1 and 2, 0.5 fF from LSB 3 to SUB_P")
    pairs = [("BPM_P1", "BPM_P2", 2.0), ("BPL_P3", "SUB_P", 0.5)]
    rows = couplings.table(couplings.read_extraction(plates_extraction(tmp_path, pairs))[0])
    assert rows["BPM_P1"]["ground"] == pytest.approx(17.0)
    assert rows["BPM_P1"]["plates"] == pytest.approx(2.0)
    assert rows["BPM_P1"]["per_unit"] == pytest.approx(19.0 / 8)
    assert rows["BPM_P3"]["per_unit"] == pytest.approx(17.0 / 8)
    assert rows["BPL_P0"]["per_unit"] == pytest.approx(17.0)
    assert rows["BPL_P3"]["SUB_P"] == pytest.approx(0.5)
    assert rows["BPL_P3"]["SUB_N"] == 0.0
    assert rows["BPL_P3"]["per_unit"] == pytest.approx(17.5 / 8)
    assert rows["BPL_N5"]["per_unit"] == pytest.approx(17.0 / 32)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_pairs_in_either_order(tmp_path, order):
    print("3 fF and 1 fF between plates, 9 fF to TOP left out")
    pairs = [("BPM_N4", "BPM_N5", 1.0), ("BPL_P2", "BPL_P4", 3.0), ("BPM_P7", "TOP_P", 9.0)][::order]
    found = couplings.worst_pairs(couplings.read_extraction(plates_extraction(tmp_path, pairs))[0], 2)
    assert [pair for _, pair in found] == [("BPL_P2", "BPL_P4"), ("BPM_N4", "BPM_N5")]
    assert found[0][0] == pytest.approx(3.0)


def test_plate_without_wiring_fails(tmp_path):
    with pytest.raises(trim.TrimError, match="no wiring on BPL_N0"):
        couplings.table(couplings.read_extraction(plates_extraction(tmp_path, leave_out="BPL_N0"))[0])
