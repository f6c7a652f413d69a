"""Envelope INL on the model with the weights read at the test pin."""
import argparse
import csv
import math
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "benches", "model"))
import inl  # noqa: E402
import runner  # noqa: E402
import wavefile  # noqa: E402

SIDES = ("p", "n")
TYPICAL = os.path.join(ROOT, "model", "scpa_typical.txt")


def read_weights(path):
    """Weights in volts by side and name, all 21 of both sides."""
    if not os.path.isfile(path):
        raise wavefile.WaveError(f"weights file {path} is missing")
    weights = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        if next(reader, None) != ["side", "weight", "volts"]:
            raise wavefile.WaveError(f"{path} does not start with side,weight,volts")
        for number, fields in enumerate(reader, start=2):
            if len(fields) != 3:
                raise wavefile.WaveError(f"{path} line {number} has {len(fields)} fields")
            try:
                value = float(fields[2])
            except ValueError:
                raise wavefile.WaveError(f"{path} line {number}: not a number: {fields[2]!r}") from None
            if not math.isfinite(value) or value <= 0:
                raise wavefile.WaveError(f"{path} line {number}: weight {fields[1]} of side {fields[0]} is {value}")
            if (fields[0], fields[1]) in weights:
                raise wavefile.WaveError(f"{path} line {number}: weight {fields[1]} of side {fields[0]} appears twice")
            weights[(fields[0], fields[1])] = value
    missing = [f"{side}:{name}" for side in SIDES for name in names() if (side, name) not in weights]
    if missing:
        raise wavefile.WaveError(f"{path} lacks the weights {', '.join(missing[:6])}")
    return weights


SWITCH_NAMES = ["msb"] + [f"lsb{bit}" for bit in range(6)]


def read_switches(path):
    """Pull-up and pull-down of every slice, as the deck printed them, as lines of model parameters."""
    if not os.path.isfile(path):
        raise wavefile.WaveError(f"log {path} is missing")
    values = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) == 3 and fields[0].startswith("switch_") and fields[1] == "=":
                try:
                    values[fields[0]] = float(fields[2])
                except ValueError:
                    raise wavefile.WaveError(f"{path}: {fields[0]} is not a number: {fields[2]!r}") from None
    rows = []
    for name in SWITCH_NAMES:
        for state in ("up", "down"):
            key = f"switch_{state}_{name}_ohm"
            if key not in values:
                raise wavefile.WaveError(f"{path} has no {key}")
            # A probe that found no current, or one of a few amps, is a failed measurement.
            if not 1.0 < values[key] < 1e5:
                raise wavefile.WaveError(f"{key} is {values[key]} ohm in {path}")
            if name == "msb":
                rows.append(f"r_{state}_segment - 0 {values[key]:.6e}\n")
            else:
                rows.append(f"r_{state}_bit - {name[3:]} {values[key]:.6e}\n")
    return rows


def names():
    return [f"seg{k}" for k in range(1, inl.SEGMENTS + 1)] + [f"lsb{b}" for b in range(inl.BITS)]


def side_weights(weights, side):
    """Segment and bit weights of one side, in order."""
    segments = [weights[(side, f"seg{k}")] for k in range(1, inl.SEGMENTS + 1)]
    bits = [weights[(side, f"lsb{b}")] for b in range(inl.BITS)]
    return segments, bits


def array_inl(weights, side):
    """Worst INL of the test-pin steps of one side, the array alone."""
    return inl.worst(inl.endpoint_inl(inl.static_envelope(*side_weights(weights, side))))


def transmit_inl(folder, base, weights, side, vdd, switches=()):
    """Worst INL of the model's envelope with one side's weights in both halves.

    The model turns volts into capacitances through its static test-pin relation with the fixed parasitics
    of the base file. INL in LSB does not depend on a common scale, so the typical parasitics serve at
    every corner. The switches, whose pull-up against pull-down sets the bow of the envelope, come from the
    run itself.
    """
    if not os.path.isfile(base):
        raise wavefile.WaveError(f"model parameter file {base} is missing")
    parameters = os.path.join(folder, f"inl_parameters_{side}.txt")
    segments, bits = side_weights(weights, side)
    with open(base) as source, open(parameters, "w") as handle:
        handle.write(source.read())
        handle.write(f"vdd - 0 {vdd:.6g}\n")
        handle.writelines(switches)
        handle.writelines(f"weight_segment - {k} {value:.9e}\n" for k, value in enumerate(segments, start=1))
        handle.writelines(f"weight_bit - {b} {value:.9e}\n" for b, value in enumerate(bits))
    table = runner.run(folder, parameters, "all", os.path.join(folder, f"envelope_{side}.csv"), name=f"inl_{side}")
    return inl.worst(inl.endpoint_inl([table[code]["amplitude"] for code in range(1024)]))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", default="weights.csv")
    parser.add_argument("--base", default=TYPICAL, help="model parameters that the weights do not set")
    parser.add_argument("--log", default="run.log", help="log of the deck, with the switch probes")
    args = parser.parse_args(argv)
    try:
        folder = wavefile.run_dir()
        vdd = wavefile.env_float("SIGNOFF_VDD")
        path = os.path.join(folder, args.file)
        print(f"reading {path}")
        weights = read_weights(path)
        switches = read_switches(os.path.join(folder, args.log))
        print(f"read {len(switches)} switch resistances from {args.log}")
        envelope, array = {}, {}
        for side in SIDES:
            print(f"running the model with the weights of side {side}")
            envelope[side] = transmit_inl(folder, args.base, weights, side, vdd, switches)
            array[side] = array_inl(weights, side)
    except (wavefile.WaveError, runner.ModelError, ValueError, OSError) as error:
        wavefile.fail(str(error))

    for side in SIDES:
        print(f"inl_{side}_lsb = {envelope[side]:.4f}")
        print(f"array_inl_{side}_lsb = {array[side]:.4f}")
    print(f"array_inl_lsb = {max(abs(value) for value in array.values()):.4f}")
    print(f"inl_lsb = {max(abs(value) for value in envelope.values()):.4f}")


if __name__ == "__main__":
    main()
