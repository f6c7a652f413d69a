"""Model parameters from block simulations."""
import ast
import collections
import math
import operator
import os
import re
import subprocess

FREQUENCY = 915e6
# Sort-time loads are read well below the corner of the 200 kohm taps and their capacitance (about 8 MHz).
SORT_FREQUENCY = 100e3
SEGMENTS = 15
BITS = 6
HALVES = ("p", "n")
# Couplings in the array below this are put to ground in the model.
COUPLING_FLOOR = 0.5e-15
SLICES = ["slice_msb"] + [f"slice_lsb{bit}" for bit in range(BITS)]
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# Elements of the off-core network by the nodes that they join, and the model parameter of each
NETWORK = {
    ("DCB_P", "TOP_P"): ("mim", "c_block", "p"),
    ("DCB_N", "TOP_N"): ("mim", "c_block", "n"),
    ("BAL_P", "DCB_P"): ("coil", "series", "p"),
    ("BAL_N", "DCB_N"): ("coil", "series", "n"),
    ("BAL_P", "MID"): ("coil", "balun_through", "-"),
    ("BAL_N", "VSS"): ("coil", "balun_shunt", "-"),
    ("BAL_N", "MID"): ("mim", "c_balun_cross", "-"),
    ("BAL_P", "VSS"): ("mim", "c_balun_shunt", "-"),
    ("MID", "VSS"): ("mim", "c_match", "-"),
    ("MID", "RFOUT"): ("coil", "match", "-"),
}


class BlockError(Exception):
    pass


def spice_value(text):
    """A SPICE number with its scale suffix."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-zA-Z]*", text.strip(),
                         re.IGNORECASE)
    if not match:
        raise BlockError(f"not a SPICE number: {text!r}")
    scale = SUFFIX[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def arithmetic(text, names):
    """Value of a plain arithmetic expression over numbers and the given names."""
    operators = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
                 ast.Pow: operator.pow}

    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id in names:
            return names[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in operators:
            return operators[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -value(node.operand)
        raise BlockError(f"expression {text!r} holds more than arithmetic")

    try:
        return value(ast.parse(text, mode="eval").body)
    except SyntaxError:
        raise BlockError(f"expression {text!r} does not parse") from None


def subcircuits(text):
    """Body lines of every subcircuit, continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    bodies = {}
    name = None
    for line in joined:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            name = fields[1]
            bodies[name] = [line]
        elif fields[0].lower() == ".ends":
            name = None
        elif name:
            bodies[name].append(line)
    return bodies


def read_network(path):
    """Coils and MIMs of the network subcircuit, checked against the topology that the model solves."""
    if not os.path.isfile(path):
        raise BlockError(f"network netlist {path} is missing")
    with open(path) as handle:
        bodies = subcircuits(handle.read())
    for name in ("coil", "network"):
        if name not in bodies:
            raise BlockError(f"{path} has no subcircuit {name}")

    # series loss of a coil, from its own parameter line
    loss = None
    for line in bodies["coil"]:
        match = re.match(r"\.param\s+rser\s*=\s*\{(.*)\}\s*$", line.strip(), re.IGNORECASE)
        if match:
            loss = match.group(1)
    if loss is None:
        raise BlockError(f"coil in {path} sets no rser")

    # every element of the network, by its nodes
    found = {}
    for line in bodies["network"][1:]:
        fields = line.split()
        if fields[0].startswith("."):
            continue
        if len(fields) < 4 or not fields[0].upper().startswith("X"):
            raise BlockError(f"network element the model does not know: {line.strip()}")
        key = tuple(sorted(field.upper() for field in fields[1:3]))
        if key not in NETWORK:
            raise BlockError(f"network element {fields[0]} between {fields[1]} and {fields[2]} is not in the model")
        if key in found:
            raise BlockError(f"two network elements between {key[0]} and {key[1]}")
        kind, name, half = NETWORK[key]
        options = dict(field.lower().split("=", 1) for field in fields[4:] if "=" in field)
        if kind == "coil":
            if fields[3] != "coil" or "l" not in options:
                raise BlockError(f"{fields[0]} should be a coil with l=: {line.strip()}")
            inductance = spice_value(options["l"])
            found[key] = {"kind": kind, "name": name, "half": half, "instance": fields[0],
                          "l": inductance, "r": arithmetic(loss, {"l": inductance})}
        else:
            if "cap_mim" not in fields[3]:
                raise BlockError(f"{fields[0]} should be a kit MIM: {line.strip()}")
            found[key] = {"kind": kind, "name": name, "half": half, "instance": fields[0], "line": fields}
    missing = [f"{a}-{b}" for a, b in NETWORK if (a, b) not in found]
    if missing:
        raise BlockError(f"network in {path} lacks the elements {', '.join(missing)}")
    return list(found.values())


def read_bond_wire(path):
    """Inductance and resistance of one bond wire of the package, an L and an R in series."""
    if not os.path.isfile(path):
        raise BlockError(f"package netlist {path} is missing")
    with open(path) as handle:
        bodies = subcircuits(handle.read())
    if "bond_wire" not in bodies:
        raise BlockError(f"{path} has no subcircuit bond_wire")
    ports = [field.upper() for field in bodies["bond_wire"][0].split()[2:]]
    if len(ports) != 2:
        raise BlockError(f"bond_wire in {path} should have two ports: {' '.join(ports)}")

    # one L and one R, joined at a node of their own
    elements = {}
    for line in bodies["bond_wire"][1:]:
        fields = line.split()
        if fields[0].startswith("."):
            continue
        kind = fields[0][0].upper()
        if kind not in "LR" or len(fields) != 4:
            raise BlockError(f"bond wire element the model does not know: {line.strip()}")
        if kind in elements:
            raise BlockError(f"bond wire in {path} has two elements of kind {kind}")
        elements[kind] = ([field.upper() for field in fields[1:3]], spice_value(fields[3]))
    if set(elements) != {"L", "R"}:
        raise BlockError(f"bond wire in {path} lacks an L or an R")
    inner = set(elements["L"][0]) & set(elements["R"][0])
    outer = sorted(set(elements["L"][0]) ^ set(elements["R"][0]))
    if len(inner) != 1 or inner & set(ports) or outer != sorted(ports):
        raise BlockError(f"bond wire in {path} is not an L and an R in series between its ports")
    inductance, resistance = elements["L"][1], elements["R"][1]
    if inductance <= 0 or resistance < 0:
        raise BlockError(f"bond wire in {path}: {inductance:.3g} H, {resistance:.3g} ohm")
    return inductance, resistance


def with_bond_wire(network, inductance, resistance):
    """The network with a top plate's bond wire added to the series coil of each half."""
    series = [element for element in network if element["name"] == "series"]
    if len(series) != len(HALVES):
        raise BlockError(f"network has {len(series)} series coils, not one for each half")
    result = []
    for element in network:
        if element["name"] == "series":
            element = dict(element, l=element["l"] + inductance, r=element["r"] + resistance)
        result.append(element)
    return result


def header_lines(header, netlist):
    for path in (header, netlist):
        if not path or not os.path.isfile(path):
            raise BlockError(f"simulation file {path!r} is missing")
    return [f".include {header}", f".include {netlist}"]


def run_deck(folder, name, lines, figures):
    """Write and run one deck, and return the 'figure NAME VALUE' lines that it must print."""
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"running {deck}")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise BlockError(f"ngspice failed on {name}.sp (exit {result.returncode}):\n{log[-2000:]}")
    errors = [line for line in log.splitlines() if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE)]
    if errors:
        raise BlockError(f"ngspice reported on {name}.sp: {errors[0].strip()}")
    return parse_figures(log, figures, f"{name}.sp")


def parse_figures(log, figures, source):
    values = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "figure":
            try:
                values[fields[1]] = float(fields[2])
            except ValueError:
                raise BlockError(f"{source} printed {fields[1]} as {fields[2]!r}") from None
    missing = [name for name in figures if name not in values]
    if missing:
        raise BlockError(f"{source} printed no {', '.join(missing[:5])}")
    bad = [name for name in figures if not math.isfinite(values[name])]
    if bad:
        raise BlockError(f"{source} printed {bad[0]} = {values[bad[0]]}")
    return values


def array_ports(netlist):
    """Ports of cap_array in the netlist."""
    with open(netlist) as handle:
        bodies = subcircuits(handle.read())
    if "cap_array" not in bodies:
        raise BlockError(f"{netlist} holds no cap_array")
    ports = bodies["cap_array"][0].split()[2:]
    if "VSS" not in ports:
        raise BlockError("cap_array has no VSS port")
    return ports


def array_deck(header, netlist, ports):
    """AC at the carrier: each net of the array in turn at 1 V, every other net held at 0 V."""
    nets = [port for port in ports if port != "VSS"]
    lines = ["* Capacitances of the array, one net driven at a time"] + header_lines(header, netlist)
    for net in nets:
        lines.append(f"V{net} n_{net.lower()} 0 dc 0 ac 0")
    lines.append("XARRAY " + " ".join("0" if port == "VSS" else f"n_{port.lower()}" for port in ports) + " cap_array")
    lines.append(".control")
    figures = []
    for driven in nets:
        lines += [f"alter @v{driven.lower()}[acmag]=1", f"ac lin 1 {FREQUENCY} {FREQUENCY}"]
        for net in nets:
            # The driven source delivers the current that its net draws, the others take it back.
            sign = "-" if net == driven else ""
            lines.append(f"let c = imag({sign}i(v{net.lower()}))/(2*pi*{FREQUENCY})")
            lines.append(f'echo "figure cap:{driven}:{net} $&c"')
            figures.append(f"cap:{driven}:{net}")
        lines += [f"alter @v{driven.lower()}[acmag]=0", "destroy all"]
    lines += [".endc", ".end"]
    return lines, figures


def capacitance_matrix(values):
    matrix = collections.defaultdict(dict)
    for name, value in values.items():
        kind, driven, net = name.split(":")
        if kind == "cap":
            matrix[driven][net] = value
    return matrix


def half_nets(side):
    """Nets of one half in the model's numbering: TOP, segments 1 to 15, bits 0 to 5, SUB."""
    return ([f"TOP_{side}"] + [f"BPM_{side}{k}" for k in range(1, SEGMENTS + 1)]
            + [f"BPL_{side}{b}" for b in range(BITS)] + [f"SUB_{side}"])


def array_parameters(matrix, smallest=COUPLING_FLOOR):
    """Model capacitances of both halves from the matrix.

    Couplings between nets of one half from smallest up are kept, and every other capacitance of a net
    (to VSS, the substrate, the other half, or a coupling below smallest) is put to ground.
    """
    def coupling(first, second):
        try:
            return 0.5 * (matrix[first][second] + matrix[second][first])
        except KeyError:
            raise BlockError(f"no capacitance between {first} and {second}") from None

    def total(net):
        try:
            return matrix[net][net]
        except KeyError:
            raise BlockError(f"no total capacitance of {net}") from None

    rows = []
    cross = coupling("TOP_P", "TOP_N")
    rows.append(("c_top_cross", "-", 0, cross))
    for half in HALVES:
        nets = half_nets(half.upper())
        top, sub = 0, len(nets) - 1
        named = {(top, k) for k in range(1, SEGMENTS + 1)}
        named |= {(SEGMENTS + 1 + b, sub) for b in range(BITS)}
        named.add((top, sub))
        kept = {}
        for first in range(len(nets)):
            for second in range(first + 1, len(nets)):
                value = coupling(nets[first], nets[second])
                if (first, second) in named or value >= smallest:
                    kept[(first, second)] = value

        # to ground: what is left of each net's total
        ground = []
        for index, net in enumerate(nets):
            ground.append(total(net) - sum(value for pair, value in kept.items() if index in pair))
        if ground[top] - cross <= 0:
            raise BlockError(f"top plate of half {half} has no capacitance to ground left")
        rows.append(("c_top", half, 0, ground[top] - cross))
        rows.append(("c_sub", half, 0, ground[sub]))
        rows.append(("c_bridge", half, 0, kept[(top, sub)]))
        for k in range(1, SEGMENTS + 1):
            rows.append(("c_segment", half, k, kept[(top, k)]))
            rows.append(("c_segment_plate", half, k, ground[k]))
        for b in range(BITS):
            rows.append(("c_bit", half, b, kept[(SEGMENTS + 1 + b, sub)]))
            rows.append(("c_bit_plate", half, b, ground[SEGMENTS + 1 + b]))
        for (first, second), value in sorted(kept.items()):
            if (first, second) not in named:
                rows.append(("c_coupling", half, 100 * first + second, value))
    for name, half, index, value in rows:
        if value <= 0:
            raise BlockError(f"{name} of half {half} index {index} is not positive ({value:.4g} F)")
    return rows


def slice_deck(header, netlist):
    """Each slice enabled, its output held at the rail that it drives, admittance at the carrier."""
    lines = ["* Switches of the slices at either rail"] + header_lines(header, netlist)
    lines += ["VDD vdd 0 {vdd}"]
    figures = []
    for name in SLICES:
        lines += [f"VUP_{name} up_{name} 0 dc {{vdd}} ac 1", f"XUP_{name} vdd vdd up_{name} vdd 0 {name}",
                  f"VDOWN_{name} down_{name} 0 dc 0 ac 1", f"XDOWN_{name} 0 vdd down_{name} vdd 0 {name}"]
    lines += [".control", "op"]
    for name in SLICES:
        for state in ("up", "down"):
            lines.append(f"let i_{state}_{name} = i(v{state}_{name})")
            lines.append(f'echo "figure dc:{state}:{name} $&i_{state}_{name}"')
            figures.append(f"dc:{state}:{name}")
    lines.append(f"ac lin 1 {FREQUENCY} {FREQUENCY}")
    for name in SLICES:
        for state in ("up", "down"):
            lines.append(f"let y = -i(v{state}_{name})")
            lines.append("let g = real(y)")
            lines.append(f'echo "figure g:{state}:{name} $&g"')
            lines.append(f"let c = imag(y)/(2*pi*{FREQUENCY})")
            lines.append(f'echo "figure c:{state}:{name} $&c"')
            figures += [f"g:{state}:{name}", f"c:{state}:{name}"]
    lines += [".endc", ".end"]
    return lines, figures


def slice_parameters(values):
    """Pull-up and pull-down resistance and output capacitance of each slice."""
    rows = []
    for name in SLICES:
        for state in ("up", "down"):
            # The output sits at its rail, so a current here means the slice drives the other way. The bound
            # leaves room for the leakage of the off device at 125 C.
            if abs(values[f"dc:{state}:{name}"]) > 20e-6:
                raise BlockError(f"{name} draws {values[f'dc:{state}:{name}']:.3g} A at its {state} rail")
            if values[f"g:{state}:{name}"] <= 0:
                raise BlockError(f"{name} shows no conductance to its {state} rail")
        conductance_up, conductance_down = values[f"g:up:{name}"], values[f"g:down:{name}"]
        capacitance = 0.5 * (values[f"c:up:{name}"] + values[f"c:down:{name}"])
        if name == "slice_msb":
            rows += [("r_up_segment", "-", 0, 1 / conductance_up), ("r_down_segment", "-", 0, 1 / conductance_down),
                     ("c_driver_segment", "-", 0, capacitance)]
        else:
            bit = int(name[len("slice_lsb"):])
            rows += [("r_up_bit", "-", bit, 1 / conductance_up), ("r_down_bit", "-", bit, 1 / conductance_down),
                     ("c_driver_bit", "-", bit, capacitance)]
    return rows


def wiring_nets():
    """Bottom-plate nets in the port order of array_wiring."""
    nets = []
    for side in ("P", "N"):
        nets += [f"BPM_{side}{k}" for k in range(1, SEGMENTS + 1)] + [f"BPL_{side}{b}" for b in range(BITS)]
    return nets


def wiring_deck(header, netlist, root):
    """Series resistance of each bottom-plate net of the array's wiring, 1 V across it at the corner."""
    path = os.path.join(root, "spice", "array_wiring.spice")
    if not os.path.isfile(path):
        raise BlockError(f"wiring netlist {path} is missing")
    nets = wiring_nets()
    lines = ["* Bottom-plate wiring of the array"] + header_lines(header, netlist) + [f".include {path}"]
    for net in nets:
        lines += [f"VS_{net} s_{net.lower()} 0 1", f"VA_{net} a_{net.lower()} 0 0"]
    lines.append("XWIRING " + " ".join(f"s_{net.lower()}" for net in nets) + " "
                 + " ".join(f"a_{net.lower()}" for net in nets) + " array_wiring")
    lines += [".control", "op"]
    figures = []
    for net in nets:
        lines += [f"let r = 1/i(va_{net.lower()})", f'echo "figure wiring:{net} $&r"']
        figures.append(f"wiring:{net}")
    lines += [".endc", ".end"]
    return lines, figures


def wiring_parameters(values):
    """Wiring resistance of each segment and bit, each half, in series with its switch."""
    rows = []
    for net in wiring_nets():
        resistance = values[f"wiring:{net}"]
        if not 0 < resistance < 1e4:
            raise BlockError(f"wiring of {net} reads {resistance:.4g} ohm")
        half, index = net[4].lower(), int(net[5:])
        rows.append(("r_wiring_segment" if net.startswith("BPM") else "r_wiring_bit", half, index, resistance))
    return rows


def load_deck(header, netlist, root, network, vdd):
    """Loads on TOP and SUB outside the array, in transmit and at sort, and the network's MIMs."""
    lines = ["* Loads of the top plates and sub-array nodes, and the network's MIMs"] + header_lines(header, netlist)
    lines += [f".include {os.path.join(root, 'spice', name)}" for name in ("top_pin.spice", "top_feed.spice",
                                                                            "network.spice")]
    lines += ["VDD vdd 0 {vdd}", "VDDIO vddio 0 {vddio}", "VTEST test 0 0",
              "VRST rst 0 {vdd}", "VSELP sel_p 0 0", "VSELN sel_n 0 0", "CBUF bufin 0 5f"]
    for half in HALVES:
        lines += [f"ITOP_{half} 0 top_{half} dc 0 ac 0", f"ISUB_{half} 0 sub_{half} dc 0 ac 0",
                  f"VTAPS_{half} top_{half} sw_top_{half} 0", f"VSWITCH_{half} sub_{half} sw_sub_{half} 0",
                  f"VPIN_{half} top_{half} pin_{half} 0", f"XPIN_{half} pin_{half} vddio 0 top_pin",
                  f"VFEED_{half} top_{half} feed_{half} 0"]
    # A hold of 100 Mohm sets the top plates at mid-rail at sort, where the reset leaves them, because the
    # feed is open and the taps are off there. It is 500 times the feed, and no probe carries its current.
    lines += ["XSW sw_top_p sw_top_n sw_sub_p sw_sub_n bufin rst sel_p sel_n vdd 0 testsw",
              "XFEED feed_p feed_n test vdd 0 top_feed",
              "VHOLD hold 0 {vdd/2}", "RHOLD_p top_p hold 100meg", "RHOLD_n top_n hold 100meg"]

    # each MIM of the network alone
    mims = [element for element in network if element["kind"] == "mim"]
    for element in mims:
        fields = element["line"]
        node = f"mim_{element['instance'].lower()}"
        lines.append(f"VM{element['instance']} {node} 0 dc 0 ac 0")
        lines.append(" ".join([element["instance"], node, "0"] + fields[3:]))

    figures = []
    lines += [".control", "op"]
    for half in HALVES:
        lines += [f"let bias = v(top_{half})", f'echo "figure top_bias:{half} $&bias"',
                  f"let bias = v(sub_{half})", f'echo "figure sub_bias:{half} $&bias"']
        figures += [f"top_bias:{half}", f"sub_bias:{half}"]

    # transmit: reset taps on, feed on
    for half in HALVES:
        for node, probes in (("top", ("taps", "pin", "feed")), ("sub", ("switch",))):
            lines += [f"alter @i{node}_{half}[acmag]=1", f"ac lin 1 {FREQUENCY} {FREQUENCY}"]
            for probe in probes:
                lines += [f"let y = i(v{probe}_{half})/v({node}_{half})",
                          "let g = real(y)",
                          f'echo "figure g:{probe}:{half} $&g"',
                          f"let c = imag(y)/(2*pi*{FREQUENCY})",
                          f'echo "figure c:{probe}:{half} $&c"']
                figures += [f"g:{probe}:{half}", f"c:{probe}:{half}"]
            lines += [f"alter @i{node}_{half}[acmag]=0", "destroy all"]

    # MIMs of the network
    for element in mims:
        source = f"vm{element['instance'].lower()}"
        lines += [f"alter @{source}[acmag]=1", f"ac lin 1 {FREQUENCY} {FREQUENCY}",
                  f"let c = imag(-i({source}))/(2*pi*{FREQUENCY})",
                  f'echo "figure mim:{element["instance"]} $&c"',
                  f"alter @{source}[acmag]=0", "destroy all"]
        figures.append(f"mim:{element['instance']}")

    # sort: reset released, feed open, top plate held at mid-rail
    lines += ["alter vrst dc=0", f"alter vtest dc={vdd:.6g}", "op"]
    for half in HALVES:
        lines += [f"alter @itop_{half}[acmag]=1", f"ac lin 1 {SORT_FREQUENCY} {SORT_FREQUENCY}"]
        for probe in ("taps", "pin", "feed"):
            lines += [f"let c = imag(i(v{probe}_{half})/v(top_{half}))/(2*pi*{SORT_FREQUENCY})",
                      f'echo "figure sort:{probe}:{half} $&c"']
            figures.append(f"sort:{probe}:{half}")
        lines += [f"alter @itop_{half}[acmag]=0", "destroy all"]
    lines += [".endc", ".end"]
    return lines, figures


def load_parameters(values, network):
    rows = []
    for half in HALVES:
        for probe, name in (("taps", "taps"), ("pin", "pin"), ("feed", "feed"), ("switch", "sub_switch")):
            conductance, capacitance = values[f"g:{probe}:{half}"], values[f"c:{probe}:{half}"]
            if conductance < 0 or capacitance <= 0:
                raise BlockError(f"{probe} load of half {half}: {conductance:.3g} S, {capacitance:.3g} F")
            rows += [(f"g_{name}", half, 0, conductance), (f"c_{name}", half, 0, capacitance)]
        for probe in ("taps", "pin", "feed"):
            capacitance = values[f"sort:{probe}:{half}"]
            if capacitance <= 0:
                raise BlockError(f"{probe} load of half {half} at sort: {capacitance:.3g} F")
            rows.append((f"c_{probe}_sort", half, 0, capacitance))
    for element in network:
        if element["kind"] == "mim":
            rows.append((element["name"], element["half"], 0, values[f"mim:{element['instance']}"]))
        else:
            rows.append((f"l_{element['name']}", element["half"], 0, element["l"]))
            rows.append((f"r_{element['name']}", element["half"], 0, element["r"]))
    return rows


def write_parameters(path, rows):
    with open(path, "w") as handle:
        for name, half, index, value in rows:
            handle.write(f"{name} {half} {index} {value:.9e}\n")
