import cmath
import math
import os

import numpy as np
import pytest

import runner

FREQUENCY = 915e6
VDD = 1.8

# A complete set of parameters, round values, with a few couplings
NAMED = {
    "vdd": VDD, "frequency": FREQUENCY, "c_top_cross": 16e-15, "c_pad": 0.2e-12,
    "r_up_segment": 120.0, "r_down_segment": 60.0, "c_driver_segment": 30e-15,
    "l_balun_through": 12.5e-9, "r_balun_through": 4.8, "l_balun_shunt": 12.5e-9, "r_balun_shunt": 4.8,
    "c_balun_cross": 2.42e-12, "c_balun_shunt": 2.42e-12, "c_match": 1.6e-12, "l_match": 5.77e-9,
    "r_match": 2.2, "r_load": 50.0,
}
PER_HALF = {
    "c_bridge": 115e-15, "c_sub": 45e-15, "c_top": 150e-15, "g_sub_switch": 40e-6, "c_sub_switch": 1e-15,
    "g_taps": 9e-6, "c_taps": 8e-15, "g_pin": 3e-6, "c_pin": 143e-15, "g_feed": 18e-6, "c_feed": 1e-15,
    "c_taps_sort": 118e-15, "c_pin_sort": 144e-15, "c_feed_sort": 5e-15, "c_block": 20e-12, "l_series": 18.4e-9,
    "r_series": 7.05,
}
BITS = [12e-15 * 2 ** b for b in range(6)]
COUPLINGS = {(1, 2): 50e-15, (16, 15): 20e-15, (21, 13): 15e-15, (0, 21): 0.2e-15}


def parameters(n_segment_1=97e-15):
    rows = [(name, "-", 0, value) for name, value in NAMED.items()]
    rows += [(name, "-", 0, value) for name, value in PER_HALF.items()]
    for k in range(1, 16):
        rows += [("c_segment", "p", k, 97e-15), ("c_segment", "n", k, n_segment_1 if k == 1 else 97e-15),
                 ("c_segment_plate", "-", k, 100e-15),
                 ("r_wiring_segment", "p", k, 5.0 + 0.5 * k), ("r_wiring_segment", "n", k, 12.0 - 0.3 * k)]
    for b in range(6):
        rows += [("c_bit", "-", b, BITS[b]), ("c_bit_plate", "-", b, 10e-15 * (b + 1)),
                 ("r_up_bit", "-", b, 1600.0 / 2 ** (b * 0.5)), ("r_down_bit", "-", b, 800.0 / 2 ** (b * 0.5)),
                 ("c_driver_bit", "-", b, 3e-15 * (b + 1)), ("r_wiring_bit", "p", b, 60.0 / (b + 1)),
                 ("r_wiring_bit", "n", b, 45.0 / (b + 1))]
    for (first, second), value in COUPLINGS.items():
        a, b = sorted((first, second))
        rows.append(("c_coupling", "-", 100 * a + b, value))
    return rows


def write(path, rows):
    with open(path, "w") as handle:
        handle.write("# test parameters\n")
        handle.writelines(f"{name} {half} {index} {value:.12e}\n" for name, half, index, value in rows)


def reference(rows, code):
    """Output phasor at RFOUT from a plain nodal solve over every node."""
    values = {}
    for name, half, index, value in rows:
        for h in ((0, 1) if half == "-" else ((0,) if half == "p" else (1,))):
            values[(name, h, index)] = value
    w = 2 * math.pi * FREQUENCY
    nodes = 2 * 23 + 6
    block = {0: 46, 1: 48}
    balun = {0: 47, 1: 49}
    mid, rfout = 50, 51
    y = np.zeros((nodes, nodes), dtype=complex)
    current = np.zeros(nodes, dtype=complex)

    def stamp(a, b, admittance):
        for node in (a, b):
            if node is not None:
                y[node, node] += admittance
        if a is not None and b is not None:
            y[a, b] -= admittance
            y[b, a] -= admittance

    def coil(l, r):
        return 1 / (r + 1j * w * l)

    source = 2 / math.pi * VDD
    for h, sign in ((0, 1), (1, -1)):
        top, sub = 23 * h, 23 * h + 22
        for k in range(1, 16):
            plate = 23 * h + k
            stamp(plate, top, 1j * w * values[("c_segment", h, k)])
            stamp(plate, None, 1j * w * (values[("c_segment_plate", h, k)] + values[("c_driver_segment", h, 0)]))
            on = k <= code >> 6
            r = (values[("r_up_segment", h, 0)] + values[("r_down_segment", h, 0)]) / 2 if on else values[("r_down_segment", h, 0)]
            r += values[("r_wiring_segment", h, k)]
            stamp(plate, None, 1 / r)
            current[plate] += sign * source / r if on else 0
        for b in range(6):
            plate = 23 * h + 16 + b
            stamp(plate, sub, 1j * w * values[("c_bit", h, b)])
            stamp(plate, None, 1j * w * (values[("c_bit_plate", h, b)] + values[("c_driver_bit", h, b)]))
            on = code >> b & 1
            r = (values[("r_up_bit", h, b)] + values[("r_down_bit", h, b)]) / 2 if on else values[("r_down_bit", h, b)]
            r += values[("r_wiring_bit", h, b)]
            stamp(plate, None, 1 / r)
            current[plate] += sign * source / r if on else 0
        for (first, second), value in COUPLINGS.items():
            stamp(23 * h + first, 23 * h + second, 1j * w * value)
        stamp(sub, top, 1j * w * values[("c_bridge", h, 0)])
        stamp(sub, None, values[("g_sub_switch", h, 0)] + 1j * w * (values[("c_sub", h, 0)] + values[("c_sub_switch", h, 0)]))
        loads = sum(values[(name, h, 0)] for name in ("c_top", "c_pad", "c_pin", "c_taps", "c_feed"))
        stamp(top, None, sum(values[(name, h, 0)] for name in ("g_pin", "g_taps", "g_feed")) + 1j * w * loads)
        stamp(top, block[h], 1j * w * values[("c_block", h, 0)])
        stamp(block[h], balun[h], coil(values[("l_series", h, 0)], values[("r_series", h, 0)]))
    stamp(0, 23, 1j * w * values[("c_top_cross", 0, 0)])
    stamp(balun[0], mid, coil(values[("l_balun_through", 0, 0)], values[("r_balun_through", 0, 0)]))
    stamp(balun[1], None, coil(values[("l_balun_shunt", 0, 0)], values[("r_balun_shunt", 0, 0)]))
    stamp(balun[1], mid, 1j * w * values[("c_balun_cross", 0, 0)])
    stamp(balun[0], None, 1j * w * values[("c_balun_shunt", 0, 0)])
    stamp(mid, None, 1j * w * values[("c_match", 0, 0)])
    stamp(mid, rfout, coil(values[("l_match", 0, 0)], values[("r_match", 0, 0)]))
    stamp(rfout, None, 1 / values[("r_load", 0, 0)])
    return np.linalg.solve(y, current)[rfout]


@pytest.fixture(scope="module")
def table(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    rows = parameters(n_segment_1=90e-15)
    write(folder / "parameters.txt", rows)
    codes = [0, 1, 63, 64, 127, 512, 1023]
    return rows, runner.run(str(folder), str(folder / "parameters.txt"), codes, str(folder / "table.csv"))


def test_model_matches_a_plain_nodal_solve(table):
    rows, result = table
    for code in (1, 63, 64, 127, 512, 1023):
        print(f"code {code}")
        expected = reference(rows, code)
        assert result[code]["amplitude"] == pytest.approx(abs(expected), rel=1e-6)
        assert result[code]["phase_deg"] == pytest.approx(math.degrees(cmath.phase(expected)), abs=1e-4)
        assert result[code]["power_dbm"] == pytest.approx(10 * math.log10(abs(expected) ** 2 / 100 / 1e-3), abs=1e-5)


def test_code_zero_gives_no_output(table):
    _, result = table
    assert result[0]["amplitude"] == 0.0
    assert result[0]["power_dbm"] == -math.inf


def read_weights(path):
    with open(path) as handle:
        lines = handle.read().splitlines()[1:]
    return {(side, name): float(value) for side, name, value in (line.split(",") for line in lines)}


def test_test_pin_weights_round_trip(tmp_path):
    print("weights from capacitances and back")
    rows = parameters()
    write(tmp_path / "first.txt", rows)
    runner.run(str(tmp_path), str(tmp_path / "first.txt"), [1023], str(tmp_path / "a.csv"), weights=str(tmp_path / "w.csv"))
    weights = read_weights(tmp_path / "w.csv")
    assert len(weights) == 42
    # a segment over the top-plate total, with SUB in series behind the bridge
    top = 15 * 97e-15 + 115e-15 + 150e-15 + 16e-15 + 0.2e-12 + 144e-15 + 118e-15 + 5e-15
    sub = sum(BITS) + 115e-15 + 45e-15 + 1e-15
    determinant = top * sub - 115e-15 ** 2
    assert weights[("p", "seg1")] == pytest.approx(VDD * 97e-15 * sub / determinant, rel=1e-6)
    assert weights[("p", "lsb0")] == pytest.approx(VDD * 12e-15 * 115e-15 / determinant, rel=1e-6)

    # the same weights, turned back into capacitances, give the same output
    back = [row for row in rows if row[0] not in ("c_segment", "c_bit")]
    back += [("weight_segment", side, int(name[3:]), value) for (side, name), value in weights.items() if name.startswith("seg")]
    back += [("weight_bit", side, int(name[3:]), value) for (side, name), value in weights.items() if name.startswith("lsb")]
    write(tmp_path / "back.txt", back)
    first = runner.read_table(str(tmp_path / "a.csv"))
    second = runner.run(str(tmp_path), str(tmp_path / "back.txt"), [1023], str(tmp_path / "b.csv"))
    assert second[1023]["amplitude"] == pytest.approx(first[1023]["amplitude"], rel=1e-6)


def test_feed_at_sort_loads_its_own_top_plate(tmp_path):
    print("feed of 300 fF at sort on the P top plate alone")
    rows = [row for row in parameters() if row[0] != "c_feed_sort"]
    rows += [("c_feed_sort", "p", 0, 300e-15), ("c_feed_sort", "n", 0, 0.0)]
    write(tmp_path / "feed.txt", rows)
    runner.run(str(tmp_path), str(tmp_path / "feed.txt"), [1023], str(tmp_path / "a.csv"), weights=str(tmp_path / "w.csv"))
    weights = read_weights(tmp_path / "w.csv")
    sub = sum(BITS) + 115e-15 + 45e-15 + 1e-15
    for side, feed in (("p", 300e-15), ("n", 0.0)):
        top = 15 * 97e-15 + 115e-15 + 150e-15 + 16e-15 + 0.2e-12 + 144e-15 + 118e-15 + feed
        determinant = top * sub - 115e-15 ** 2
        assert weights[(side, "seg1")] == pytest.approx(VDD * 97e-15 * sub / determinant, rel=1e-6)
        assert weights[(side, "lsb0")] == pytest.approx(VDD * 12e-15 * 115e-15 / determinant, rel=1e-6)


@pytest.mark.parametrize("line", ["c_bridge q 0 1e-13", "c_segment p 16 1e-13", "c_bit p 6 1e-14",
                                  "no_such_thing - 0 1", "vdd - x 1.8", "vdd - 0 1.8 more", "vdd - 0 volts",
                                  "c_coupling p 2201 1e-15", "r_wiring_segment p 0 5", "r_wiring_bit n 6 5"])
def test_garbled_parameter_fails(tmp_path, line):
    print(f"parameter line {line!r}")
    write(tmp_path / "bad.txt", parameters())
    with open(tmp_path / "bad.txt", "a") as handle:
        handle.write(line + "\n")
    with pytest.raises(runner.ModelError):
        runner.run(str(tmp_path), str(tmp_path / "bad.txt"), [1023], str(tmp_path / "t.csv"))


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(runner.ModelError):
        runner.run(str(tmp_path), str(tmp_path / "none.txt"), [1023], str(tmp_path / "t.csv"))


def test_broken_model_source_fails(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module scpa_model; real x = ; endmodule\n")
    monkeypatch.setattr(runner, "SOURCES", [str(broken), runner.SOURCES[1]])
    write(tmp_path / "p.txt", parameters())
    with pytest.raises(runner.ModelError, match="iverilog failed"):
        runner.run(str(tmp_path), str(tmp_path / "p.txt"), [1023], str(tmp_path / "t.csv"))


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "t.csv"
    path.write_text("code,amplitude,power_dbm,phase_deg\n0,0.0,-inf,0.0\n1,nonsense,1,2\n")
    with pytest.raises(runner.ModelError, match="not numbers"):
        runner.read_table(str(path))
    path.write_text("code,amp\n0,0\n")
    with pytest.raises(runner.ModelError, match="starts with"):
        runner.read_table(str(path))
    assert not os.path.exists(tmp_path / "none.csv")
    with pytest.raises(runner.ModelError, match="missing"):
        runner.read_table(str(tmp_path / "none.csv"))
