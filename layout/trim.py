#!/usr/bin/env python3
"""Bridge trim of cap_array"""
import argparse
import collections
import math
import os
import re
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
FREQUENCY = 915e6
SEGMENTS = 15
BITS = 6
UNIT = "w=2.24 l=2.24"
# Capacitance that a finger gains for each um of length, for the step to a new length: Magic's metal4
# over metal3 area value over the pad's height, and the pad's edge, which faces the bridge row (about
# 0.12 fF/um in extraction).
FINGER_FF_PER_UM2 = 0.08403
EDGE_FF_PER_UM = 0.12
# A finger runs from the TOP track toward the SUB track, which it must clear by 0.3 um.
LONGEST = 2.64
SUFFIX = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6}


class TrimError(Exception):
    pass


def value_ff(text):
    """A capacitance in farads, or with an ngspice suffix, in fF."""
    try:
        if text[-1].lower() in SUFFIX:
            return float(text[:-1]) * SUFFIX[text[-1].lower()]
        return float(text) * 1e15
    except (ValueError, IndexError):
        raise TrimError(f"not a capacitance: {text!r}") from None


def read_extraction(path):
    """Wiring capacitance between each pair of nets, fF, and the MIM units on each pair (top plate first)."""
    if not os.path.isfile(path):
        raise TrimError(f"extraction {path} is missing, run signoff extract first")
    couplings = collections.defaultdict(float)
    units = collections.Counter()
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields or fields[0].startswith("*"):
                continue
            if fields[0][0] in "Cc" and len(fields) >= 4:
                couplings[frozenset(fields[1:3])] += value_ff(fields[3])
            elif fields[0][0] in "Xx" and "cap_mim_m3_1" in line:
                if "l=2.24" not in line or "w=2.24" not in line:
                    raise TrimError(f"a MIM device that is no unit: {line.strip()}")
                units[tuple(fields[1:3])] += 1
    if not units:
        raise TrimError(f"{path} holds no MIM unit")
    return couplings, units


def coupling(couplings, first, second):
    return couplings.get(frozenset((first, second)), 0.0)


def bridge_target(segment, lsb, parasitic, direct=0.0, cross=0.0):
    """Bridge that makes a segment equal 64 LSB steps at the top plate in transmit.

    The sub-array reaches the top plate as lsb (Cb - cross) / (lsb + Cp + Cb) plus its direct coupling to
    TOP, and 64/63 of that must equal a segment. Cross is the coupling from the other half's SUB, which
    swings the other way in transmit. With no direct or cross coupling this is Cb = 9u + Cp/7 for ideal
    units.
    """
    share = 63 * segment / 64 - direct
    if not 0 < share < lsb:
        raise TrimError(f"no bridge can balance a segment of {segment:.2f} fF against LSBs of {lsb:.2f} fF")
    return (share * (lsb + parasitic) + lsb * cross) / (lsb - share)


def half(couplings, units, side, unit_ff, switch_ff):
    """Segment, LSB total, bridge and Cp of one half, fF, from the extraction and the measured unit."""
    top, sub = f"TOP_{side}", f"SUB_{side}"
    expected = {(top, f"BPM_{side}{k}"): 8 for k in range(1, SEGMENTS + 1)}
    expected.update({(sub, f"BPL_{side}{k}"): 2 ** k for k in range(BITS)})
    expected[(sub, top)] = 9
    for pair, count in expected.items():
        if units.get(pair, 0) != count:
            raise TrimError(f"{pair[0]} to {pair[1]}: {units.get(pair, 0)} MIM units, {count} expected")

    lsb = 63 * unit_ff + sum(coupling(couplings, sub, f"BPL_{side}{k}") for k in range(BITS))
    bridge = 9 * unit_ff + coupling(couplings, sub, top)
    wiring = sum(value for pair, value in couplings.items() if sub in pair)
    parasitic = 72 * unit_ff + wiring - lsb - bridge + switch_ff
    share = bridge / (lsb + parasitic + bridge)

    # Segments couple to SUB a little, which reaches TOP through the bridge. The LSB plates couple to TOP
    # a little directly.
    msb = SEGMENTS * 8 * unit_ff + sum(coupling(couplings, top, f"BPM_{side}{k}")
                                       + share * coupling(couplings, sub, f"BPM_{side}{k}")
                                       for k in range(1, SEGMENTS + 1))
    direct = sum(coupling(couplings, top, f"BPL_{side}{k}") for k in range(BITS))
    other = "N" if side == "P" else "P"
    return {"segment": msb / SEGMENTS, "lsb": lsb, "bridge": bridge, "cp": parasitic, "direct": direct,
            "cross": coupling(couplings, f"SUB_{other}", top), "sub_top": coupling(couplings, sub, top)}


def spice_number(text):
    return float(text.replace("D", "e").replace("d", "e"))


def measure(testsw, pdk_root):
    """One unit's capacitance and the SUB load of the reset switch in transmit (RST high), at 915 MHz, tt."""
    if not os.path.isfile(testsw):
        raise TrimError(f"{testsw} is missing, run make netlists first")
    deck = f"""SUB load of the reset switch and one MIM unit at 915 MHz
.lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {os.path.abspath(testsw)}

* transmit: RST high, taps to the network's DC level
VDD vdd 0 1.8
VRST rst 0 1.8
VSEL sel 0 0
XSW 0 0 sub_p sub_n bufin rst sel sel vdd 0 testsw
* an AC current into SUB_P, whose DC level the switch itself sets
ISUB 0 sub_p dc 0 ac 1

* one unit, top plate driven
VUNIT unit 0 dc 0 ac 1
XUNIT unit 0 sky130_fd_pr__cap_mim_m3_1 {UNIT}

.control
set num_threads=1
op
ac lin 1 {FREQUENCY} {FREQUENCY}
let omega = 2 * pi * {FREQUENCY}
let switch_ff = 1e15 * imag(1 / v(sub_p)) / omega
let switch_us = 1e6 * real(1 / v(sub_p))
let unit_ff = -1e15 * imag(i(vunit)) / omega
print switch_ff switch_us unit_ff
.endc
.end
"""
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "load.sp")
        with open(path, "w") as handle:
            handle.write(deck)
        result = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=folder)
    text = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        raise TrimError("ngspice failed on the switch load:\n" + text[-2000:])
    figures = {}
    for name in ("switch_ff", "switch_us", "unit_ff"):
        match = re.search(rf"^{name}\s*=\s*(\S+)", text, re.MULTILINE)
        if not match:
            raise TrimError(f"ngspice printed no {name}:\n" + text[-2000:])
        figures[name] = spice_number(match.group(1))
    if not 5 < figures["unit_ff"] < 30:
        raise TrimError(f"a unit of {figures['unit_ff']:.3f} fF is not a 2.24 um MIM unit")
    return figures


def read_floorplan(path):
    """Halves by column and units by row from the generated floorplan."""
    with open(path) as handle:
        text = handle.read()
    halves = re.search(r"set halves \{([^}]*)\}", text)
    rows = re.findall(r"^\s*\{([^{}]*)\}\s*$", text, re.MULTILINE)
    if not halves or not rows:
        raise TrimError(f"{path} holds no floorplan")
    return halves.group(1).split(), [row.split() for row in rows]


def finger_count(halves, rows, side):
    """Bridge units on the bridge row next to the side's own SUB bus carry a trim finger each."""
    row = rows[3] if side == "P" else rows[len(rows) - 4]
    return sum(1 for column, name in enumerate(row) if name == "b" and halves[column] == side.lower())


def read_pad_height(path):
    """Height of the SUB pads under the trim fingers, um."""
    with open(path) as handle:
        match = re.search(r"^set pad_height\s+(\S+)", handle.read(), re.MULTILINE)
    if not match:
        raise TrimError(f"{path} sets no pad_height")
    return float(match.group(1))


def read_lengths(path):
    lengths = {}
    if os.path.isfile(path):
        with open(path) as handle:
            for side, value in re.findall(r"set trim_length\((\w)\)\s+(\S+)", handle.read()):
                lengths[side] = float(value)
    return lengths


def write_lengths(path, lengths, notes):
    with open(path, "w") as handle:
        handle.write("# Generated by layout/trim.py, do not edit\n")
        for note in notes:
            handle.write(f"# {note}\n")
        for side in ("P", "N"):
            handle.write(f"set trim_length({side}) {lengths[side]:.3f}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--extraction", default=os.path.join(ROOT, "build", "extracted", "cap_array.spice"))
    parser.add_argument("--testsw", default=os.path.join(ROOT, "build", "xschem", "testsw.spice"))
    parser.add_argument("--floorplan", default=os.path.join(HERE, "floorplan.tcl"))
    parser.add_argument("--layout", default=os.path.join(HERE, "cap_array.tcl"))
    parser.add_argument("--output", default=os.path.join(HERE, "trim.tcl"))
    args = parser.parse_args(argv)
    try:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise TrimError("PDK_ROOT is not set")
        print(f"reading {args.extraction}")
        couplings, units = read_extraction(args.extraction)
        print(f"measuring the switch load in {args.testsw} at {FREQUENCY / 1e6:.0f} MHz")
        load = measure(args.testsw, pdk_root)
        halves, rows = read_floorplan(args.floorplan)
        pad_height = read_pad_height(args.layout)
        old = read_lengths(args.output)
        lengths = {}
        notes = [f"tt, {FREQUENCY / 1e6:.0f} MHz: unit {load['unit_ff']:.3f} fF, "
                 f"reset switch {load['switch_ff']:.3f} fF and {load['switch_us']:.3f} uS on SUB_P"]
        print(notes[0])
        for side in ("P", "N"):
            figures = half(couplings, units, side, load["unit_ff"], load["switch_ff"])
            # The other half's SUB swings the other way in transmit and the same way at sort, so its
            # coupling moves the two carries apart. It is printed, and left out of the target so that
            # neither carry takes all of it.
            target = bridge_target(figures["segment"], figures["lsb"], figures["cp"], figures["direct"])
            change = target - figures["bridge"]
            fingers = finger_count(halves, rows, side)
            if fingers == 0:
                raise TrimError(f"the {side} half has no trim finger")
            length = old.get(side, 0.0) + change / (fingers * (pad_height * FINGER_FF_PER_UM2 + EDGE_FF_PER_UM))
            if not 0 <= length <= LONGEST:
                raise TrimError(f"the {side} trim needs fingers of {length:.2f} um, outside 0 to {LONGEST} um")
            lengths[side] = length
            line = (f"{side}: Cp {figures['cp']:.2f} fF, SUB-TOP wiring {figures['sub_top']:.2f} fF, "
                    f"other SUB to TOP {figures['cross']:.2f} fF, "
                    f"bridge {figures['bridge']:.2f} fF against {target:.2f} fF, "
                    f"{fingers} fingers of {length:.3f} um")
            print(line)
            notes.append(line)
    except TrimError as error:
        sys.exit(f"trim: {error}")
    write_lengths(args.output, lengths, notes)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
