import math
import os
import shutil

import pytest

import blocks

NETWORK = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "spice", "network.spice")
PACKAGE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "spice", "package.spice")


def test_spice_values():
    print("SPICE numbers")
    assert blocks.spice_value("18.4n") == pytest.approx(18.4e-9)
    assert blocks.spice_value("10meg") == pytest.approx(10e6)
    assert blocks.spice_value("10M") == pytest.approx(10e-3)
    assert blocks.spice_value("2.42p") == pytest.approx(2.42e-12)
    assert blocks.spice_value("1e-3") == pytest.approx(1e-3)
    with pytest.raises(blocks.BlockError):
        blocks.spice_value("n18")


def test_coil_loss_from_its_own_expression():
    print("coil loss of Q 15 at 915 MHz")
    loss = blocks.arithmetic("2*3.14159265*915e6*l/15", {"l": 18.4e-9})
    assert loss == pytest.approx(2 * math.pi * 915e6 * 18.4e-9 / 15, rel=1e-7)
    assert loss == pytest.approx(7.052, abs=0.001)
    with pytest.raises(blocks.BlockError):
        blocks.arithmetic("__import__('os')", {"l": 1.0})
    with pytest.raises(blocks.BlockError):
        blocks.arithmetic("2*q", {"l": 1.0})


def test_network_of_the_project():
    print("reading spice/network.spice")
    elements = {(element["name"], element["half"]): element for element in blocks.read_network(NETWORK)}
    assert len(elements) == 10
    assert elements[("series", "p")]["l"] == pytest.approx(17.4e-9)
    assert elements[("series", "n")]["r"] == pytest.approx(6.669, abs=0.001)
    assert elements[("balun_shunt", "-")]["l"] == pytest.approx(12.5e-9)
    assert elements[("match", "-")]["l"] == pytest.approx(5.77e-9)
    assert elements[("c_block", "p")]["instance"] == "XCDP"
    assert elements[("c_balun_cross", "-")]["kind"] == "mim"


@pytest.mark.parametrize("old, new, message", [
    ("XLBB BAL_N VSS coil l=12.5n", "XLBB BAL_N RFOUT coil l=12.5n", "not in the model"),
    ("XLBB BAL_N VSS coil l=12.5n", "XLBB BAL_N MID coil l=12.5n", "kit MIM"),
    ("XCM MID VSS sky130_fd_pr__cap_mim_m3_1 W=28.15 L=28.15 MF=1 m=1", "", "lacks"),
    ("XLM MID RFOUT coil l=5.77n", "XLM MID RFOUT coil", "coil with l="),
    (".param rser = {2*3.14159265*915e6*l/15}", "", "sets no rser"),
])
def test_network_that_the_model_does_not_solve_fails(tmp_path, old, new, message):
    print(f"network with {new or 'no line'} in place of {old}")
    text = open(NETWORK).read()
    assert old in text
    (tmp_path / "network.spice").write_text(text.replace(old, new))
    with pytest.raises(blocks.BlockError, match=message):
        blocks.read_network(str(tmp_path / "network.spice"))


def test_missing_network_fails(tmp_path):
    with pytest.raises(blocks.BlockError, match="missing"):
        blocks.read_network(str(tmp_path / "none.spice"))


def test_bond_wire_of_the_project():
    print("reading the bond wire of spice/package.spice")
    inductance, resistance = blocks.read_bond_wire(PACKAGE)
    assert inductance == pytest.approx(1e-9)
    assert resistance == pytest.approx(0.1)


def test_bond_wire_joins_the_series_coils_only():
    print("network with a 2 nH, 0.3 ohm wire ahead of each series coil")
    plain = {(element["name"], element["half"]): element for element in blocks.read_network(NETWORK)}
    wired = {(element["name"], element["half"]): element
             for element in blocks.with_bond_wire(blocks.read_network(NETWORK), 2e-9, 0.3)}
    for half in "pn":
        assert wired[("series", half)]["l"] == pytest.approx(plain[("series", half)]["l"] + 2e-9)
        assert wired[("series", half)]["r"] == pytest.approx(plain[("series", half)]["r"] + 0.3)
    for key in ("balun_through", "-"), ("balun_shunt", "-"), ("match", "-"):
        assert wired[key]["l"] == plain[key]["l"] and wired[key]["r"] == plain[key]["r"]
    with pytest.raises(blocks.BlockError, match="series coils"):
        blocks.with_bond_wire([element for element in blocks.read_network(NETWORK)
                               if element["half"] != "n"], 1e-9, 0.1)


@pytest.mark.parametrize("old, new, message", [
    ("L1 DIE WIRE 1n", "L1 DIE WIRE n1", "SPICE number"),
    ("L1 DIE WIRE 1n", "", "lacks"),
    ("R1 WIRE BOARD 0.1", "R1 WIRE BOARD 0.1\nR2 WIRE BOARD 0.1", "two elements"),
    ("R1 WIRE BOARD 0.1", "R1 DIE BOARD 0.1", "in series"),
    ("R1 WIRE BOARD 0.1", "C1 WIRE BOARD 1p", "does not know"),
    ("L1 DIE WIRE 1n", "L1 DIE WIRE -1n", "H,"),
    (".subckt bond_wire DIE BOARD", ".subckt bond_wire_short DIE BOARD", "no subcircuit"),
])
def test_bond_wire_that_the_model_does_not_take_fails(tmp_path, old, new, message):
    print(f"bond wire with {new or 'no line'} in place of {old}")
    text = open(PACKAGE).read()
    assert old in text
    (tmp_path / "package.spice").write_text(text.replace(old, new))
    with pytest.raises(blocks.BlockError, match=message):
        blocks.read_bond_wire(str(tmp_path / "package.spice"))
    with pytest.raises(blocks.BlockError, match="missing"):
        blocks.read_bond_wire(str(tmp_path / "none.spice"))


def matrix(scale=1.0):
    """Capacitance matrix of two identical halves, symmetric, with totals on the diagonal."""
    couplings = {}
    for side in "PN":
        nets = blocks.half_nets(side)
        for k in range(1, 16):
            couplings[(nets[0], nets[k])] = 97e-15 * scale
            couplings[(nets[k], "VSS")] = 100e-15
        for b in range(6):
            couplings[(nets[16 + b], nets[22])] = 12e-15 * 2 ** b
            couplings[(nets[16 + b], "VSS")] = 10e-15
        couplings[(nets[0], nets[22])] = 115e-15
        couplings[(nets[0], "VSS")] = 150e-15
        couplings[(nets[22], "VSS")] = 40e-15
        couplings[(nets[1], nets[2])] = 50e-15
        couplings[(nets[16], nets[15])] = 0.3e-15
    couplings[("TOP_P", "TOP_N")] = 16e-15
    # every pair of a half is printed by the deck, most of them near zero
    for side in "PN":
        nets = blocks.half_nets(side)
        for first in nets:
            for second in nets:
                if first != second and (second, first) not in couplings:
                    couplings.setdefault((first, second), 0.0)
    result = {}
    for (first, second), value in couplings.items():
        for a, b in ((first, second), (second, first)):
            result.setdefault(a, {})[b] = value
    for net in list(result):
        result[net][net] = sum(value for other, value in result[net].items() if other != net)
    return result


def test_array_parameters_from_a_known_matrix():
    print("array of known capacitances")
    rows = {(name, half, index): value for name, half, index, value in blocks.array_parameters(matrix())}
    assert rows[("c_segment", "p", 3)] == pytest.approx(97e-15)
    assert rows[("c_bit", "n", 5)] == pytest.approx(384e-15)
    assert rows[("c_bridge", "p", 0)] == pytest.approx(115e-15)
    assert rows[("c_top_cross", "-", 0)] == pytest.approx(16e-15)
    assert rows[("c_top", "p", 0)] == pytest.approx(150e-15)
    assert rows[("c_sub", "n", 0)] == pytest.approx(40e-15)
    # the 50 fF coupling is kept, the 0.3 fF one goes to ground with the plates that it joins
    assert rows[("c_coupling", "p", 102)] == pytest.approx(50e-15)
    assert ("c_coupling", "p", 1516) not in rows
    assert rows[("c_segment_plate", "p", 1)] == pytest.approx(100e-15)
    assert rows[("c_segment_plate", "p", 15)] == pytest.approx(100.3e-15)
    assert rows[("c_bit_plate", "n", 0)] == pytest.approx(10.3e-15)


def test_array_without_a_net_fails():
    broken = matrix()
    del broken["BPL_N3"]
    with pytest.raises(blocks.BlockError, match="BPL_N3"):
        blocks.array_parameters(broken)


def test_slice_resistances_and_a_slice_that_fights_its_rail():
    print("slices at their rails")
    values = {}
    for name in blocks.SLICES:
        for state, conductance in (("up", 1 / 120.0), ("down", 1 / 60.0)):
            values[f"dc:{state}:{name}"] = 1e-9
            values[f"g:{state}:{name}"] = conductance
            values[f"c:{state}:{name}"] = 30e-15 if state == "up" else 34e-15
    rows = {(name, index): value for name, _, index, value in blocks.slice_parameters(values)}
    assert rows[("r_up_segment", 0)] == pytest.approx(120.0)
    assert rows[("r_down_bit", 4)] == pytest.approx(60.0)
    assert rows[("c_driver_bit", 2)] == pytest.approx(32e-15)
    values["dc:down:slice_lsb3"] = 2e-3
    with pytest.raises(blocks.BlockError, match="slice_lsb3"):
        blocks.slice_parameters(values)


def test_figures_missing_or_not_finite_fail():
    print("figure lines")
    assert blocks.parse_figures("figure a 1.5\nfigure b 2e-3\n", ["a", "b"], "x") == {"a": 1.5, "b": 2e-3}
    with pytest.raises(blocks.BlockError, match="printed no b"):
        blocks.parse_figures("figure a 1.5\n", ["a", "b"], "x")
    with pytest.raises(blocks.BlockError, match="nan"):
        blocks.parse_figures("figure a nan\n", ["a"], "x")
    with pytest.raises(blocks.BlockError, match="printed a as"):
        blocks.parse_figures("figure a 1.5V\n", ["a"], "x")


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_failed_deck_fails(tmp_path):
    print("a deck that ngspice rejects")
    with pytest.raises(blocks.BlockError):
        blocks.run_deck(str(tmp_path), "broken", ["* broken", "R1 a", ".end"], ["x"])


def test_wiring_of_each_half_and_index():
    print("segment 3 of N at 12 ohm, LSB 5 of P at 7 ohm")
    values = {f"wiring:{net}": 10.0 for net in blocks.wiring_nets()}
    values["wiring:BPM_N3"] = 12.0
    values["wiring:BPL_P5"] = 7.0
    rows = {(name, half, index): value for name, half, index, value in blocks.wiring_parameters(values)}
    assert len(rows) == 42
    assert rows[("r_wiring_segment", "n", 3)] == 12.0
    assert rows[("r_wiring_segment", "p", 3)] == 10.0
    assert rows[("r_wiring_bit", "p", 5)] == 7.0
    assert rows[("r_wiring_bit", "n", 5)] == 10.0


@pytest.mark.parametrize("value", [0.0, -3.0, 1e6])
def test_wiring_that_reads_wrong_fails(value):
    values = {f"wiring:{net}": 10.0 for net in blocks.wiring_nets()}
    values["wiring:BPM_P7"] = value
    with pytest.raises(blocks.BlockError):
        blocks.wiring_parameters(values)


def test_wiring_deck_without_its_netlist_fails(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "netlist.spice"
    header.write_text("* header\n")
    netlist.write_text("* netlist\n")
    with pytest.raises(blocks.BlockError, match="missing"):
        blocks.wiring_deck(str(header), str(netlist), str(tmp_path))


def test_load_deck_opens_the_feed_at_sort(tmp_path):
    print("feed of the load deck in transmit and at sort")
    header, netlist = tmp_path / "header.spice", tmp_path / "netlist.spice"
    header.write_text("* header\n")
    netlist.write_text("* netlist\n")
    root = os.path.join(os.path.dirname(NETWORK), "..")
    lines, figures = blocks.load_deck(str(header), str(netlist), root, blocks.read_network(NETWORK), 1.8)
    assert f".include {os.path.join(root, 'spice', 'top_feed.spice')}" in lines
    assert "XFEED feed_p feed_n test vdd 0 top_feed" in lines
    assert "VTEST test 0 0" in lines
    assert not any("network_bias" in line for line in lines)

    # TEST high and RST low from the sort case's operating point on
    sort = lines.index("alter vtest dc=1.8")
    assert lines.index("alter vrst dc=0") < sort < lines.index("op", sort)
    assert all(not line.startswith("ac ") or f"{blocks.SORT_FREQUENCY}" in line for line in lines[sort:])
    for half in blocks.HALVES:
        assert f"sort:feed:{half}" in figures and f"g:feed:{half}" in figures


def load_values():
    """Figures of the load deck, the N half unlike the P half."""
    values = {}
    for half, scale in (("p", 1.0), ("n", 2.0)):
        for probe, conductance, capacitance in (("taps", 9e-6, 7.5e-15), ("pin", 3e-6, 143e-15),
                                                ("feed", 18e-6, 1e-15), ("switch", 37e-6, 0.6e-15)):
            values[f"g:{probe}:{half}"] = conductance * scale
            values[f"c:{probe}:{half}"] = capacitance * scale
        values[f"sort:taps:{half}"] = 118e-15 * scale
        values[f"sort:pin:{half}"] = 144e-15 * scale
        values[f"sort:feed:{half}"] = 4e-15 * scale
    for element in blocks.read_network(NETWORK):
        if element["kind"] == "mim":
            values[f"mim:{element['instance']}"] = 2e-12
    return values


def test_load_parameters_take_the_feed_at_sort():
    print("feed of 4 fF on P and 8 fF on N at sort")
    rows = blocks.load_parameters(load_values(), blocks.read_network(NETWORK))
    rows = {(name, half): value for name, half, _, value in rows}
    assert rows[("c_feed_sort", "p")] == pytest.approx(4e-15)
    assert rows[("c_feed_sort", "n")] == pytest.approx(8e-15)
    assert rows[("c_pin_sort", "n")] == pytest.approx(288e-15)
    assert rows[("g_feed", "p")] == pytest.approx(18e-6)
    assert rows[("c_feed", "n")] == pytest.approx(2e-15)


@pytest.mark.parametrize("value", [0.0, -4e-15])
def test_feed_without_capacitance_at_sort_fails(value):
    values = load_values()
    values["sort:feed:n"] = value
    with pytest.raises(blocks.BlockError, match="feed load of half n at sort"):
        blocks.load_parameters(values, blocks.read_network(NETWORK))
