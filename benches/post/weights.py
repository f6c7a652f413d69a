"""Weights read at the test pin, and the major-carry DNL."""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import carry  # noqa: E402
import wavefile  # noqa: E402

SIDES = ("p", "n")
WEIGHTS = [f"seg{k}" for k in range(1, 16)] + [f"lsb{k}" for k in range(6)] + ["null"]
PHASES = 3
# Read each level this long before the phase ends, after the buffer has settled.
GUARD = 0.1e-6


def sample_times(start, phase):
    """(side, weight, time of V0, time of V1) for every step of the sequence."""
    times = []
    for side_index, side in enumerate(SIDES):
        for weight_index, weight in enumerate(WEIGHTS):
            step = start + (side_index * len(WEIGHTS) + weight_index) * PHASES * phase
            times.append((side, weight, step + 2 * phase - GUARD, step + 3 * phase - GUARD))
    return times


def read_weights(time, out, start, phase):
    raw = {}
    for side, weight, at_zero, at_weight in sample_times(start, phase):
        raw[(side, weight)] = wavefile.sample(time, out, at_weight) - wavefile.sample(time, out, at_zero)
    # Remove the droop that every phase shares (leakage into the top plate), read on the null step.
    return {key: value - raw[(key[0], "null")] for key, value in raw.items() if key[1] != "null"}, raw


def half_dnl(weights, side):
    segments = [weights[(side, f"seg{k}")] for k in range(1, 16)]
    bits = [weights[(side, f"lsb{k}")] for k in range(6)]
    return carry.carry_dnl(segments, bits)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", default="testout.dat")
    parser.add_argument("--start", type=float, required=True, help="time of the first reset phase, s")
    parser.add_argument("--phase", type=float, required=True, help="length of one phase, s")
    args = parser.parse_args(argv)
    try:
        folder = wavefile.run_dir()
        path = os.path.join(folder, args.file)
        print(f"reading {path}")
        table = wavefile.read(path, ["time", "v(testout)"])
        weights, raw = read_weights(table["time"], table["v(testout)"], args.start, args.phase)
        dnl = {side: half_dnl(weights, side) for side in SIDES}
    except (wavefile.WaveError, ValueError) as error:
        wavefile.fail(str(error))

    # keep the weights for the model
    with open(os.path.join(folder, "weights.csv"), "w") as handle:
        handle.write("side,weight,volts\n")
        for (side, weight), value in sorted(weights.items()):
            handle.write(f"{side},{weight},{value:.9e}\n")
    print(f"wrote {len(weights)} weights")

    for side in SIDES:
        print(f"dnl_{side}_lsb = {carry.worst(dnl[side]):.4f}")
        print(f"null_{side}_uv = {raw[(side, 'null')] * 1e6:.3f}")
    print(f"seg_step_mv = {weights[('p', 'seg1')] * 1e3:.4f}")
    print(f"lsb0_step_uv = {weights[('p', 'lsb0')] * 1e6:.3f}")
    print(f"dnl_lsb = {abs(carry.worst(dnl['p'] + dnl['n'])):.4f}")


if __name__ == "__main__":
    main()
