"""Real-number model against the transistors at five codes."""
import argparse
import cmath
import math
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
import array_rf  # noqa: E402
import blocks  # noqa: E402
import inl  # noqa: E402
import runner  # noqa: E402
import spectrum  # noqa: E402
import wavefile  # noqa: E402

CODES = (1023, 512, 256, 128, 64)
REFERENCE = 1023
PERIOD = 1 / blocks.FREQUENCY
# Each code holds 15 carrier periods, 9 to settle and 6 to measure, and the codes rise from 64 to 1023
# so that the LSB lines only rise (a fall pulls SUB down, see the array_rf bench).
HOLD = 15
SETTLE = 9
ORDER = (64, 128, 256, 512, 1023)
# The die and the package, network and load of the transmit testbenches. The model's pad must match the
# die's and its load the board's.
DIE = os.path.join(ROOT, "spice", "scpa_die.spice")
PINS = os.path.join(ROOT, "benches", "pins.spice")
PACKAGE = os.path.join(ROOT, "spice", "package.spice")
PAD = 0.2e-12
LOAD = 50.0


def windows():
    """Measuring window of each code, in seconds; steps fall a quarter period after a whole period."""
    return {code: ((index * HOLD + SETTLE) * PERIOD, (index + 1) * HOLD * PERIOD) for index, code in enumerate(ORDER)}


def step_time(code):
    index = ORDER.index(code)
    return (index * HOLD + 0.25) * PERIOD


def enables(code):
    """Enable lines that are high at a code: (msb lines, lsb lines)."""
    return list(range(code >> 6)), [bit for bit in range(6) if code >> bit & 1]


def transistor_deck(header, netlist):
    """The die on its package, network and load in one burst through the codes."""
    lines = ["* SCPA model bench: the transistors at codes 64 to 1023"] + blocks.header_lines(header, netlist)
    lines += [f".include {DIE}", f".include {PINS}"]

    # supplies at the board end of the bond wires; carrier and bias on the die
    lines += ["VDD vdd_board 0 {vdd}", "VDDIO vddio_board 0 {vddio}", "VBIAS bias_supply vss {vdd}",
              "IBIAS bias_supply ibias 10u",
              f"VCKP ckp_source vss sin(0 0.4 {blocks.FREQUENCY:.6g} 0 0 0)",
              f"VCKN ckn_source vss sin(0 0.4 {blocks.FREQUENCY:.6g} 0 0 180)",
              "RCKP ckp_source ckin_p 25", "RCKN ckn_source ckin_n 25"]

    # each enable line rises once, at the first code that holds it
    edge = 100e-12
    first_on = {}
    for code in ORDER:
        msbs, lsbs = enables(code)
        for line in [f"msb{index}" for index in msbs] + [f"lsb{index}" for index in lsbs]:
            first_on.setdefault(line, code)
    for line in [f"msb{index}" for index in range(15)] + [f"lsb{index}" for index in range(6)]:
        if line not in first_on:
            raise blocks.BlockError(f"{line} is never enabled, so code 1023 is not reached")
        code = first_on[line]
        if code == ORDER[0]:
            lines.append(f"V{line.upper()} {line}_drive vss {{vdd}}")
        else:
            start = step_time(code)
            lines.append(f"V{line.upper()} {line}_drive vss pwl(0 0 {start:.6e} 0 {start + edge:.6e} {{vdd}})")
        lines.append(f"R{line.upper()} {line}_drive {line} 1k")

    # die in transmit: TEST low with the feed on, RST high, both select lines low
    lines += ["RTEST vss test 1k", "RRST vdd rst 1k", "RSELP vss sel_p 1k", "RSELN vss sel_n 1k",
              "XDIE vdd vss vddio ckin_p ckin_n",
              "+ " + " ".join(f"msb{index}" for index in range(15)),
              "+ " + " ".join(f"lsb{index}" for index in range(6)),
              "+ test rst sel_p sel_n ibias testout top_p top_n scpa_die",
              "CTESTOUT testout vss 52p",
              "XPINS vdd vss vddio top_p top_n vdd_board vddio_board rfout pins",
              ".save v(rfout) i(vdd)",
              # A step of at most 10 ps agrees with a 5 ps step within a tenth of the row's margin.
              ".control",
              "set num_threads=1",
              f"tran 5p {(HOLD * len(ORDER) + 0.5) * PERIOD:.6e} 0 10p",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata model_tx.dat v(rfout) i(vdd)",
              'echo "figure tran_done 1"',
              ".endc", ".end"]
    return lines


def transistor_phasors(path):
    table = wavefile.read(path, ["time", "v(rfout)"])
    phasors = {}
    for code, (start, stop) in windows().items():
        phasors[code] = array_rf.phasor(table["time"], table["v(rfout)"], start, stop, blocks.FREQUENCY)
        if abs(phasors[code]) <= 0:
            raise wavefile.WaveError(f"no output at code {code}")
    return phasors


def transistor_supply(path, vdd):
    """DC power from VDD in each code's window, in mW."""
    table = wavefile.read(path, ["time", "i(vdd)"])
    supply = {}
    for code, (start, stop) in windows().items():
        # Current into the source's positive node is negative while it delivers power.
        supply[code] = -vdd * spectrum.average(table["time"], table["i(vdd)"], start, stop, blocks.FREQUENCY) * 1e3
        if supply[code] <= 0:
            raise wavefile.WaveError(f"VDD delivers no power at code {code} ({supply[code]:.4g} mW)")
    return supply


def compare(model, transistors):
    """Power and phase of both at each code, phase against code 1023, and the worst power error."""
    rows = {}
    for code in CODES:
        power = spectrum.dbm(abs(transistors[code]), LOAD)
        phase = array_rf.wrap(math.degrees(cmath.phase(transistors[code]) - cmath.phase(transistors[REFERENCE])))
        model_phase = array_rf.wrap(model[code]["phase_deg"] - model[REFERENCE]["phase_deg"])
        rows[code] = {"model_dbm": model[code]["power_dbm"], "tx_dbm": power,
                      "model_deg": model_phase, "tx_deg": phase}
    worst = max(abs(row["model_dbm"] - row["tx_dbm"]) for row in rows.values())
    return rows, worst


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise blocks.BlockError(f"{', '.join(missing)} not set; run this through signoff")
    folder = os.environ["SIGNOFF_DIR"]
    if not os.path.isdir(folder):
        raise blocks.BlockError(f"run folder {folder} does not exist")
    return folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"])


def block_parameters(folder, header, netlist, vdd):
    """Model parameters of this corner from the blocks."""
    # The bond wire of each top plate is in series with its DC block and coil, so the model takes it in the coil.
    network = blocks.read_network(os.path.join(ROOT, "spice", "network.spice"))
    network = blocks.with_bond_wire(network, *blocks.read_bond_wire(PACKAGE))

    lines, figures = blocks.array_deck(header, netlist, blocks.array_ports(netlist))
    matrix = blocks.capacitance_matrix(blocks.run_deck(folder, "model_array", lines, figures))
    rows = blocks.array_parameters(matrix)

    lines, figures = blocks.slice_deck(header, netlist)
    rows += blocks.slice_parameters(blocks.run_deck(folder, "model_slices", lines, figures))

    lines, figures = blocks.wiring_deck(header, netlist, ROOT)
    rows += blocks.wiring_parameters(blocks.run_deck(folder, "model_wiring", lines, figures))

    lines, figures = blocks.load_deck(header, netlist, ROOT, network, vdd)
    rows += blocks.load_parameters(blocks.run_deck(folder, "model_loads", lines, figures), network)

    rows += [("vdd", "-", 0, vdd), ("frequency", "-", 0, blocks.FREQUENCY), ("c_pad", "-", 0, PAD),
             ("r_load", "-", 0, LOAD)]
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model-only", action="store_true", help="leave out the transistor run")
    args = parser.parse_args(argv)
    try:
        folder, header, netlist, vdd = environment()

        # parameters from the blocks
        rows = block_parameters(folder, header, netlist, vdd)
        parameters = os.path.join(folder, "model_parameters.txt")
        blocks.write_parameters(parameters, rows)
        print(f"wrote {len(rows)} parameters to {parameters}")
        values = {(name, half, index): value for name, half, index, value in rows}
        print(f"segment_p1_ff = {values[('c_segment', 'p', 1)] * 1e15:.3f}")
        print(f"bridge_p_ff = {values[('c_bridge', 'p', 0)] * 1e15:.3f}")
        print(f"sub_parasitic_p_ff = {values[('c_sub', 'p', 0)] * 1e15:.3f}")
        print(f"top_parasitic_p_ff = {values[('c_top', 'p', 0)] * 1e15:.3f}")
        print(f"pin_p_ff = {values[('c_pin', 'p', 0)] * 1e15:.3f}")
        print(f"feed_sort_p_ff = {values[('c_feed_sort', 'p', 0)] * 1e15:.3f}")
        print(f"switch_up_msb_ohm = {values[('r_up_segment', '-', 0)]:.2f}")
        print(f"switch_down_msb_ohm = {values[('r_down_segment', '-', 0)]:.2f}")

        # switch and wiring of every segment and bit, the wiring at this corner from spice/array_wiring.spice
        switch = 0.5 * (values[("r_up_segment", "-", 0)] + values[("r_down_segment", "-", 0)])
        print(f"switch_segment_ohm = {switch:.2f}")
        for half in blocks.HALVES:
            for k in range(1, blocks.SEGMENTS + 1):
                print(f"wiring_segment_{half}{k}_ohm = {values[('r_wiring_segment', half, k)]:.3f}")
        for b in range(blocks.BITS):
            switch = 0.5 * (values[("r_up_bit", "-", b)] + values[("r_down_bit", "-", b)])
            print(f"switch_bit{b}_ohm = {switch:.2f}")
            for half in blocks.HALVES:
                print(f"wiring_bit_{half}{b}_ohm = {values[('r_wiring_bit', half, b)]:.3f}")

        # the model over every code
        curve = runner.run(folder, parameters, "all", os.path.join(folder, "model_curve.csv"),
                           weights=os.path.join(folder, "model_weights.csv"))
        print(f"wrote the model curve of {len(curve)} codes to {os.path.join(folder, 'model_curve.csv')}")
        envelope_inl = inl.worst(inl.endpoint_inl([curve[code]["amplitude"] for code in range(1024)]))
        print(f"model_inl_lsb = {envelope_inl:.4f}")
        if args.model_only:
            for code in CODES:
                print(f"model_power_{code}_dbm = {curve[code]['power_dbm']:.4f}")
            return

        # the transistors
        lines = transistor_deck(header, netlist)
        blocks.run_deck(folder, "model_tx", lines, ["tran_done"])
        phasors = transistor_phasors(os.path.join(folder, "model_tx.dat"))
        supply = transistor_supply(os.path.join(folder, "model_tx.dat"), vdd)
        rows, worst = compare(curve, phasors)
    except (blocks.BlockError, runner.ModelError, wavefile.WaveError, ValueError, OSError,
            subprocess.SubprocessError) as error:
        wavefile.fail(str(error))

    # points for the plots
    with open(os.path.join(folder, "model_points.csv"), "w") as handle:
        handle.write("code,model_dbm,tx_dbm,model_deg,tx_deg,tx_pdc_mw,tx_efficiency_pct\n")
        for code in CODES:
            row = rows[code]
            efficiency = 100 * 10 ** (row["tx_dbm"] / 10) / supply[code]
            handle.write(f"{code},{row['model_dbm']:.6f},{row['tx_dbm']:.6f},{row['model_deg']:.4f},{row['tx_deg']:.4f},"
                         f"{supply[code]:.4f},{efficiency:.4f}\n")

    # report
    for code in CODES:
        print(f"model_power_{code}_dbm = {rows[code]['model_dbm']:.4f}")
        print(f"tx_power_{code}_dbm = {rows[code]['tx_dbm']:.4f}")
        print(f"tx_pdc_{code}_mw = {supply[code]:.4f}")
        print(f"tx_efficiency_{code}_pct = {100 * 10 ** (rows[code]['tx_dbm'] / 10) / supply[code]:.4f}")
    for code in CODES:
        if code != REFERENCE:
            print(f"model_phase_{code}_deg = {rows[code]['model_deg']:.3f}")
            print(f"tx_phase_{code}_deg = {rows[code]['tx_deg']:.3f}")
    print(f"err_db = {worst:.4f}")


if __name__ == "__main__":
    main()
