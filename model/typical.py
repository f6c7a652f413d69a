#!/usr/bin/env python3
"""Typical parameter file of the SCPA model from a run of the model bench at tt."""
import argparse
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of the model bench at tt, holding model_parameters.txt")
    parser.add_argument("--output", default=os.path.join(HERE, "scpa_typical.txt"))
    args = parser.parse_args(argv)

    # check the run
    source = os.path.join(args.run, "model_parameters.txt")
    if not os.path.isfile(source):
        sys.exit(f"error: {source} is missing")
    with open(source) as handle:
        lines = [line for line in handle if line.strip()]
    values = {tuple(line.split()[:3]): line.split()[3] for line in lines if len(line.split()) == 4}
    if len(values) != len(lines):
        sys.exit(f"error: {source} holds a line that is not 'name half index value'")
    if float(values.get(("vdd", "-", "0"), "nan")) != 1.8:
        sys.exit(f"error: {source} is not from the typical corner (vdd is not 1.8 V)")

    # write it with its origin
    with open(args.output, "w") as handle:
        handle.write("# Typical parameters of the SCPA model (model/scpa_model.sv), one 'name half index value' a line.\n")
        handle.write("# Written by model/typical.py from the model bench at tt (make model-typical, after\n")
        handle.write("# signoff sim signoff/scpa.toml model --corner tt): the extracted array with its couplings,\n")
        handle.write("# the slice, testsw and top_pin schematics and the network's MIMs at tt.\n")
        handle.writelines(lines)
    print(f"wrote {len(lines)} parameters to {args.output}")


if __name__ == "__main__":
    main()
