#!/usr/bin/env python3
"""Bottom-plate wiring resistance of cap_array"""
import argparse
import os
import re
import sys

# one thread for the solves, because the machine's cores are shared with the simulations
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
from couplings import BITS, SEGMENTS, bottom_plates  # noqa: E402

# Sheet and cut resistances come from the kit's typical corner file, and the etch bias of each metal from
# its resistor models, both under $PDK_ROOT/sky130A/libs.tech/ngspice.
KIT_VALUES = os.path.join("libs.tech", "ngspice", "r+c", "res_typical__cap_typical.spice")
KIT_MODELS = os.path.join("libs.tech", "ngspice", "sky130_fd_pr__model__r+c.model.spice")
METALS = {"m1": {"gds": (68, 20), "sheet": "rm1", "bias": "m1_dw", "model": "sky130_fd_pr__res_generic_m1"},
          "m2": {"gds": (69, 20), "sheet": "rm2", "bias": "m2_dw", "model": "sky130_fd_pr__res_generic_m2"},
          "m3": {"gds": (70, 20), "sheet": "rm3", "bias": "m3_dw", "model": "sky130_fd_pr__res_generic_m3"}}
VIAS = {"via1": {"gds": (68, 44), "below": "m1", "above": "m2", "cut": "rcvia", "model": "mrcvia"},
        "via2": {"gds": (69, 44), "below": "m2", "above": "m3", "cut": "rcvia2", "model": "mrcvia2"}}
CAPM = (89, 44)
LABELS = {"m1": ((68, 5), (68, 16)), "m2": ((69, 5), (69, 16)), "m3": ((70, 5), (70, 16))}
KINDS = ("m1", "m2", "m3", "via1", "via2")


class WiringError(Exception):
    pass


def read_kit(pdk_root):
    """Sheet resistance of each metal, cut resistance of each via (ohm) and etch bias of each metal (um)."""
    values = {}
    for relative in (KIT_VALUES, KIT_MODELS):
        path = os.path.join(pdk_root, "sky130A", relative)
        if not os.path.isfile(path):
            raise WiringError(f"kit file {path} is missing")
        with open(path) as handle:
            for line in handle:
                # a bias is given in um, as "-0.039u"
                for name, number, _ in re.findall(r"([a-z_0-9]+)\s*=\s*([-+]?[0-9.]+(?:e[-+]?\d+)?)(u?)(?![\w.])",
                                                  line, re.IGNORECASE):
                    values.setdefault(name.lower(), float(number))
    kit = {}
    for name, layer in METALS.items():
        for key, field in (("sheet", layer["sheet"]), ("bias", layer["bias"])):
            if field not in values:
                raise WiringError(f"the kit's files give no {field}")
            kit[(name, key)] = values[field]
    for name, via in VIAS.items():
        if via["cut"] not in values:
            raise WiringError(f"the kit's files give no {via['cut']}")
        kit[(name, "cut")] = values[via["cut"]]
    for key, value in kit.items():
        if key[1] != "bias" and not value > 0:
            raise WiringError(f"kit value {key} is {value}")
    return kit


# Network

class Network:
    """Resistors between nodes; nodes joined by a short are one node."""

    def __init__(self):
        self.parent = []
        self.branches = []

    def node(self):
        self.parent.append(len(self.parent))
        return len(self.parent) - 1

    def find(self, node):
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)

    def resistor(self, first, second, ohms, kind):
        if not ohms > 0:
            raise WiringError(f"a {kind} resistor of {ohms} ohm")
        self.branches.append((first, second, ohms, kind))


def solve(network, port, loads):
    """Effective series resistance of loads behind the network, seen from port.

    loads maps a node to its capacitance. Returns R_eff = c^T G^-1 c / C^2 with the port grounded, the
    resistance from the port to each load node, and R_eff split by the kind of resistor.
    """
    if not loads:
        raise WiringError("no load on the network")
    if sum(loads.values()) <= 0 or min(loads.values()) < 0:
        raise WiringError("the loads are not positive")
    root = network.find(port)
    branches = [(network.find(a), network.find(b), ohms, kind) for a, b, ohms, kind in network.branches]
    branches = [branch for branch in branches if branch[0] != branch[1]]

    # keep what the port reaches
    neighbours = {}
    for a, b, _, _ in branches:
        neighbours.setdefault(a, []).append(b)
        neighbours.setdefault(b, []).append(a)
    reached = {root}
    stack = [root]
    while stack:
        for other in neighbours.get(stack.pop(), []):
            if other not in reached:
                reached.add(other)
                stack.append(other)
    load_nodes = {}
    for node, capacitance in loads.items():
        top = network.find(node)
        if top not in reached:
            raise WiringError(f"load node {node} has no path to the port")
        load_nodes[top] = load_nodes.get(top, 0.0) + capacitance

    # conductance matrix with the port grounded
    index = {node: position for position, node in enumerate(sorted(reached - {root}))}
    size = len(index)
    conductance = numpy.zeros((size, size))
    for a, b, ohms, _ in branches:
        if a not in reached:
            continue
        g = 1.0 / ohms
        for here, there in ((a, b), (b, a)):
            if here in index:
                conductance[index[here], index[here]] += g
                if there in index:
                    conductance[index[here], index[there]] -= g
    total = sum(load_nodes.values())
    share = numpy.zeros(size)
    targets = [node for node in load_nodes if node != root]
    for node in targets:
        share[index[node]] = load_nodes[node] / total
    if size == 0:
        return 0.0, {node: 0.0 for node in loads}, {kind: 0.0 for kind in KINDS}

    # one solve for the shared charge, one for each load node
    columns = numpy.zeros((size, 1 + len(targets)))
    columns[:, 0] = share
    for position, node in enumerate(targets):
        columns[index[node], 1 + position] = 1.0
    solution = numpy.linalg.solve(conductance, columns)
    voltage = solution[:, 0]
    effective = float(share @ voltage)
    to_load = {node: 0.0 for node in loads}
    for node in loads:
        top = network.find(node)
        if top != root:
            to_load[node] = float(solution[index[top], 1 + targets.index(top)])

    # R_eff as the power in each resistor at one ampere of shared charge
    parts = {kind: 0.0 for kind in KINDS}
    for a, b, ohms, kind in branches:
        if a not in reached:
            continue
        drop = (voltage[index[a]] if a in index else 0.0) - (voltage[index[b]] if b in index else 0.0)
        parts[kind] = parts.get(kind, 0.0) + drop * drop / ohms
    return effective, to_load, parts


# Mesh of drawn rectangles

def inside(box, point):
    return box[0] <= point[0] <= box[2] and box[1] <= point[1] <= box[3]


class Mesh:
    """Cells of one layer of one net on the grid of every edge that it holds.

    A cell that belongs to a terminal (a via landing, a unit plate, the port) counts no length of its own,
    so a straight wire between two terminals is exactly sheet times length over width.
    """

    def __init__(self, network, rectangles, sheet, kind, edges=()):
        if not rectangles:
            raise WiringError(f"no {kind} shapes")
        self.network = network
        self.sheet = sheet
        self.kind = kind
        xs = {value for box in list(rectangles) + list(edges) for value in (box[0], box[2])}
        ys = {value for box in list(rectangles) + list(edges) for value in (box[1], box[3])}
        self.xs = numpy.array(sorted(xs))
        self.ys = numpy.array(sorted(ys))
        self.cells = {}
        for box in rectangles:
            if not (box[2] > box[0] and box[3] > box[1]):
                raise WiringError(f"{kind} rectangle {box} has no area")
            for i in range(numpy.searchsorted(self.xs, box[0]), numpy.searchsorted(self.xs, box[2])):
                for j in range(numpy.searchsorted(self.ys, box[1]), numpy.searchsorted(self.ys, box[3])):
                    if (i, j) not in self.cells:
                        self.cells[(i, j)] = network.node()
        self.terminal_cells = set()

    def terminal(self, box):
        """Join the cells under box into one node and return it."""
        found = [cell for cell in self.cells if inside(box, self.centre(cell))]
        if not found:
            raise WiringError(f"{self.kind} has no shape under {box}")
        node = self.cells[found[0]]
        for cell in found[1:]:
            self.network.join(self.cells[cell], node)
        self.terminal_cells.update(found)
        return node

    def centre(self, cell):
        i, j = cell
        return (0.5 * (self.xs[i] + self.xs[i + 1]), 0.5 * (self.ys[j] + self.ys[j + 1]))

    def stamp(self):
        for (i, j), node in self.cells.items():
            for step, across in (((1, 0), 0), ((0, 1), 1)):
                other = (i + step[0], j + step[1])
                if other not in self.cells:
                    continue
                grid, side = (self.xs, self.ys) if across == 0 else (self.ys, self.xs)
                here, there = (i, other[0]) if across == 0 else (j, other[1])
                width = side[j + 1] - side[j] if across == 0 else side[i + 1] - side[i]
                length = 0.0
                for cell, position in (((i, j), here), (other, there)):
                    if cell not in self.terminal_cells:
                        length += 0.5 * (grid[position + 1] - grid[position])
                if length > 0:
                    self.network.resistor(node, self.cells[other], self.sheet * length / width, self.kind)
                else:
                    self.network.join(node, self.cells[other])


def net_network(shapes, kit):
    """Network of one net from its shapes.

    shapes holds a rectangle list (um) for each metal and via, "units" with the capm box of each unit on
    the net, and "port" as (metal, box). Returns the network, the port node and the load of each unit.
    """
    network = Network()
    edges = {name: [] for name in METALS}
    for name, via in VIAS.items():
        edges[via["below"]] += shapes.get(name, [])
        edges[via["above"]] += shapes.get(name, [])
    edges["m3"] += shapes.get("units", [])
    port_layer, port_box = shapes["port"]
    if port_layer not in METALS:
        raise WiringError(f"port on {port_layer}, not on a metal")
    edges[port_layer].append(port_box)
    meshes = {name: Mesh(network, shapes[name], kit[(name, "sheet")], name, edges[name])
              for name in METALS if shapes.get(name)}
    if port_layer not in meshes:
        raise WiringError(f"no {port_layer} for the port")

    # vias, each cut on its own
    for name, via in VIAS.items():
        for box in shapes.get(name, []):
            if via["below"] not in meshes or via["above"] not in meshes:
                raise WiringError(f"{name} at {box} lands on no metal")
            below = meshes[via["below"]].terminal(box)
            above = meshes[via["above"]].terminal(box)
            network.resistor(below, above, kit[(name, "cut")], name)

    # Unit plates and port. The whole met3 plate of a unit is one node: its spread resistance is a few
    # milliohm, and its cells would set the size of the solve.
    loads = {}
    if "m3" not in meshes:
        raise WiringError("no bottom plate on met3")
    for box in shapes.get("units", []):
        centre = (0.5 * (box[0] + box[2]), 0.5 * (box[1] + box[3]))
        plates = [plate for plate in shapes["m3"] if inside(plate, centre)]
        if not plates:
            raise WiringError(f"unit at {box} has no met3 plate")
        loads[meshes["m3"].terminal(plates[0])] = (box[2] - box[0]) * (box[3] - box[1])
    port = meshes[port_layer].terminal(port_box)
    for mesh in meshes.values():
        mesh.stamp()
    return network, port, loads


# Drawing

def read_drawing(path):
    """Shapes of every bottom-plate net of the drawing, in um."""
    if not os.path.isfile(path):
        raise WiringError(f"drawing {path} is missing, run make layout first")
    try:
        import klayout.db as db
    except ImportError:
        raise WiringError("the klayout Python module is missing, run this with $PYTHON_EXE") from None
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise WiringError(f"cannot read {path}: {error}") from None
    top = layout.top_cell()
    if top is None or top.name != "cap_array":
        raise WiringError(f"{path} has no top cell cap_array")

    # connectivity of the bottom-plate layers, named by the port labels
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    regions = {name: l2n.make_layer(layout.layer(*spec["gds"]), name)
               for name, spec in list(METALS.items()) + list(VIAS.items())}
    texts = {name: l2n.make_text_layer(layout.layer(*LABELS[name][0]), f"{name}_label") for name in LABELS}
    for name in regions:
        l2n.connect(regions[name])
    for name, via in VIAS.items():
        l2n.connect(regions[via["below"]], regions[name])
        l2n.connect(regions[name], regions[via["above"]])
    for name, text in texts.items():
        l2n.connect(regions[name], text)
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(top.name)

    # port boxes from the pin shapes under each label
    ports = {}
    for name, (label, pin) in LABELS.items():
        pins = [shape.box for shape in top.shapes(layout.layer(*pin)).each() if shape.is_box()]
        for shape in top.shapes(layout.layer(*label)).each():
            if not shape.is_text():
                continue
            where = db.Point(shape.text.x, shape.text.y)
            boxes = [box for box in pins if box.contains(where)]
            if len(boxes) != 1:
                raise WiringError(f"label {shape.text.string} sits on {len(boxes)} pin boxes")
            ports[shape.text.string] = (name, boxes[0])

    units = [shape.box for shape in top.shapes(layout.layer(*CAPM)).each() if shape.is_box()]
    dbu = layout.dbu

    def microns(box):
        return (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)

    nets = {}
    for name in bottom_plates():
        if name not in ports:
            raise WiringError(f"{path} has no port {name}")
        net = circuit.net_by_name(name)
        if net is None:
            raise WiringError(f"{path} has no net {name}; shorted to another port?")
        shapes = {"port": (ports[name][0], microns(ports[name][1]))}
        for layer, region in regions.items():
            shapes[layer] = []
            for polygon in l2n.shapes_of_net(net, region, True).merged().each():
                for piece in polygon.decompose_trapezoids():
                    box = piece.bbox()
                    if piece.area() != box.area():
                        raise WiringError(f"{name} has a shape on {layer} that is not Manhattan")
                    shapes[layer].append(microns(box))
        plate = l2n.shapes_of_net(net, regions["m3"], True)
        shapes["units"] = [microns(box) for box in units if plate.interacting(db.Region(box)).count() > 0]
        if not shapes["units"]:
            raise WiringError(f"{name} reaches no unit capacitor")
        nets[name] = shapes
    return nets


# Results

def analyse(nets, kit):
    """R_eff, the farthest unit, the split by layer and the via count of every net."""
    results = {}
    for name, shapes in nets.items():
        network, port, loads = net_network(shapes, kit)
        effective, to_load, parts = solve(network, port, loads)
        results[name] = {"units": len(loads), "effective": effective, "farthest": max(to_load.values()),
                         "parts": parts, "vias": {via: len(shapes.get(via, [])) for via in VIAS},
                         "width": main_widths(shapes)}
    return results


def main_widths(shapes):
    """Width of the longest run on each metal, for the equivalent resistor of that metal."""
    widths = {}
    for name in METALS:
        boxes = shapes.get(name, [])
        if boxes:
            longest = max(boxes, key=lambda box: max(box[2] - box[0], box[3] - box[1]))
            widths[name] = round(min(longest[2] - longest[0], longest[3] - longest[1]), 3)
    return widths


def netlist(results, kit, drawing):
    """array_wiring: for every net a chain of the kit's metal and via resistors from slice to array.

    Each metal gets one resistor of its drawn width whose length gives the share of R_eff that it carries,
    and each via layer one resistor of equivalent parallel cuts. The kit's models then add their etch bias,
    temperature coefficient and res corner.
    """
    nets = bottom_plates()
    lines = ["* Bottom-plate wiring of cap_array",
             f"* Generated by layout/wiring.py from {drawing}, do not edit.",
             "* Each net is its effective series resistance at the units, R_eff = c' inv(G) c / C^2 from the drawn",
             "* geometry, split over the kit's metal and via resistor models, which carry the temperature",
             "* coefficient and res corner of each layer. A metal takes the width of its longest run.",
             "",
             ".subckt array_wiring"]
    lines += ["+ " + " ".join(nets[start:start + 11]) for start in range(0, len(nets), 11)]
    array_side = [f"{net}_ARRAY" for net in nets]
    lines += ["+ " + " ".join(array_side[start:start + 11]) for start in range(0, len(nets), 11)]
    for net in nets:
        result = results[net]
        lines += ["", f"* {net}: {result['units']} units, R_eff {result['effective']:.3f} ohm drawn, "
                      f"{result['farthest']:.3f} ohm to the farthest unit, "
                      f"{result['vias']['via1']} via1 and {result['vias']['via2']} via2 cuts"]
        elements = []
        for kind in KINDS:
            ohms = result["parts"].get(kind, 0.0)
            if ohms < 1e-4:
                continue
            if kind in METALS:
                width = result["width"][kind]
                length = ohms * width / kit[(kind, "sheet")]
                elements.append((kind, f"{METALS[kind]['model']} w={width:.3f} l={length:.4f}"))
            else:
                elements.append((kind, f"{VIAS[kind]['model']} m={kit[(kind, 'cut')] / ohms:.4f}"))
        if not elements:
            raise WiringError(f"{net} has no wiring resistance")
        nodes = [net] + [f"{net}_{position}" for position in range(1, len(elements))] + [f"{net}_ARRAY"]
        for position, (kind, element) in enumerate(elements):
            lines.append(f"R{net}_{kind.upper()} {nodes[position]} {nodes[position + 1]} {element}")
    lines += ["", ".ends array_wiring"]
    return "\n".join(lines) + "\n"


def model_value(results, kit, net):
    """R_eff of a net at typical through the kit's models, whose etch bias narrows every metal."""
    result = results[net]
    total = 0.0
    for kind, ohms in result["parts"].items():
        if kind in METALS:
            width = result["width"][kind]
            total += ohms * width / (width + kit[(kind, "bias")])
        else:
            total += ohms
    return total


def report(results, kit):
    lines = [f"{'net':8s} {'units':>5s} {'R_eff':>8s} {'kit':>8s} {'farthest':>9s} "
             + " ".join(f"{kind:>6s}" for kind in KINDS) + f" {'via1':>5s} {'via2':>5s}"]
    for net, result in results.items():
        lines.append(f"{net:8s} {result['units']:5d} {result['effective']:8.3f} {model_value(results, kit, net):8.3f} "
                     f"{result['farthest']:9.3f} " + " ".join(f"{result['parts'].get(kind, 0.0):6.3f}" for kind in KINDS)
                     + f" {result['vias']['via1']:5d} {result['vias']['via2']:5d}")
    for side in "PN":
        segments = [results[f"BPM_{side}{k}"]["effective"] for k in range(1, SEGMENTS + 1)]
        lines.append(f"segments {side}: R_eff {min(segments):.3f} to {max(segments):.3f} ohm, "
                     f"spread {max(segments) - min(segments):.3f} ohm")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default=os.path.join("build", "gds", "cap_array.gds"),
                        help="drawing, relative to the project's root")
    parser.add_argument("--output", default=os.path.join(ROOT, "spice", "array_wiring.spice"))
    args = parser.parse_args()
    try:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise WiringError("PDK_ROOT is not set")
        kit = read_kit(pdk_root)
        print("read the kit's sheet and cut resistances: "
              + ", ".join(f"{name} {kit[(name, 'sheet')]:g}" for name in METALS) + " ohm/sq, "
              + ", ".join(f"{name} {kit[(name, 'cut')]:g}" for name in VIAS) + " ohm a cut")
        drawing = args.gds if os.path.isabs(args.gds) else os.path.join(ROOT, args.gds)
        nets = read_drawing(drawing)
        print(f"read {len(nets)} bottom-plate nets from {args.gds}")
        results = analyse(nets, kit)
        text = netlist(results, kit, args.gds)
    except WiringError as error:
        sys.exit(f"wiring: {error}")
    print(report(results, kit))
    with open(args.output, "w") as handle:
        handle.write(text)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
