#!/usr/bin/env python3
"""Bottom-plate wiring of cap_array"""
import argparse
import os
import sys

from trim import ROOT, BITS, SEGMENTS, TrimError, coupling, read_extraction

OTHERS = ("TOP_P", "TOP_N", "SUB_P", "SUB_N")


def bottom_plates():
    nets = []
    for side in "PN":
        nets += [f"BPM_{side}{k}" for k in range(1, SEGMENTS + 1)]
        nets += [f"BPL_{side}{k}" for k in range(BITS)]
    return nets


def weight(net):
    """Units on a bottom plate: 8 for a segment, 2^k for LSB k."""
    if net.startswith("BPM_"):
        return 8
    return 2 ** int(net[5:])


def table(couplings):
    """Wiring of each bottom plate: to VSS and the substrate, to TOP and SUB, to the other plates, in all."""
    nets = bottom_plates()
    present = set().union(*couplings) if couplings else set()
    missing = [net for net in nets if net not in present]
    if missing:
        raise TrimError(f"no wiring on {', '.join(missing)}")
    rows = {}
    for net in nets:
        row = {"ground": coupling(couplings, net, "VSS") + coupling(couplings, net, "untied_substrate")}
        for other in OTHERS:
            row[other] = coupling(couplings, net, other)
        row["plates"] = sum(coupling(couplings, net, other) for other in nets if other != net)
        row["total"] = sum(value for pair, value in couplings.items() if net in pair and len(pair) == 2)
        row["per_unit"] = row["total"] / weight(net)
        rows[net] = row
    return rows


def worst_pairs(couplings, count):
    """The largest couplings between two bottom plates, largest first."""
    nets = set(bottom_plates())
    pairs = [(value, tuple(sorted(pair))) for pair, value in couplings.items() if len(pair) == 2 and pair <= nets]
    return sorted(pairs, reverse=True)[:count]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--extraction", default=os.path.join(ROOT, "build", "extracted", "cap_array.spice"))
    parser.add_argument("--pairs", type=int, default=10)
    args = parser.parse_args()
    try:
        couplings, _ = read_extraction(args.extraction)
        rows = table(couplings)
        pairs = worst_pairs(couplings, args.pairs)
    except TrimError as error:
        sys.exit(f"couplings: {error}")

    # print the largest plate pairs
    print(f"largest couplings between bottom plates, of {args.extraction}")
    for value, (first, second) in pairs:
        print(f"  {first:8s} {second:8s} {value:7.2f} fF")

    # print the wiring of every plate
    print(f"{'net':8s} {'VSS+sub':>8s} {'TOP_P':>6s} {'TOP_N':>6s} {'SUB_P':>6s} {'SUB_N':>6s} {'plates':>7s} "
          f"{'total':>7s} {'a unit':>7s}")
    for net, row in rows.items():
        print(f"{net:8s} {row['ground']:8.2f} {row['TOP_P']:6.2f} {row['TOP_N']:6.2f} {row['SUB_P']:6.2f} "
              f"{row['SUB_N']:6.2f} {row['plates']:7.2f} {row['total']:7.2f} {row['per_unit']:7.2f}")


if __name__ == "__main__":
    main()
