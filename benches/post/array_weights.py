"""Weights of the drawn array read at its top plates, and the major-carry DNL."""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import carry  # noqa: E402
import wavefile  # noqa: E402

SIDES = ("p", "n")
WEIGHTS = [f"seg{k}" for k in range(1, carry.SEGMENTS + 1)] + [f"lsb{k}" for k in range(carry.BITS)]
# Read each level this long before the next edge, after the top plate has settled.
GUARD = 10e-9


def sample_times(start, step):
    """(weight, before the rise, before the fall, after the fall) for every weight of one side.

    Each weight rises at the start of its step and falls half a step later.
    """
    times = []
    for index, weight in enumerate(WEIGHTS):
        rise = start + index * step
        times.append((weight, rise - GUARD, rise + step / 2 - GUARD, rise + step - GUARD))
    return times


def read_weights(time, top, start, step):
    """Mean of the rising and the falling step of each weight, which cancels a steady droop."""
    weights = {}
    for weight, before, high, after in sample_times(start, step):
        low_before = wavefile.sample(time, top, before)
        level = wavefile.sample(time, top, high)
        low_after = wavefile.sample(time, top, after)
        weights[weight] = ((level - low_before) + (level - low_after)) / 2
    return weights


def side_dnl(weights):
    segments = [weights[f"seg{k}"] for k in range(1, carry.SEGMENTS + 1)]
    bits = [weights[f"lsb{k}"] for k in range(carry.BITS)]
    return carry.carry_dnl(segments, bits)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", default="array.dat")
    parser.add_argument("--start-p", type=float, required=True, help="first rise on the P side, s")
    parser.add_argument("--start-n", type=float, required=True, help="first rise on the N side, s")
    parser.add_argument("--step", type=float, required=True, help="time from one weight's rise to the next, s")
    args = parser.parse_args(argv)
    try:
        path = os.path.join(wavefile.run_dir(), args.file)
        print(f"reading {path}")
        table = wavefile.read(path, ["time", "v(top_p)", "v(top_n)"])
        starts = {"p": args.start_p, "n": args.start_n}
        weights = {side: read_weights(table["time"], table[f"v(top_{side})"], starts[side], args.step)
                   for side in SIDES}
        dnl = {side: side_dnl(weights[side]) for side in SIDES}
    except (wavefile.WaveError, ValueError) as error:
        wavefile.fail(str(error))

    for side in SIDES:
        print(f"dnl_{side}_lsb = {carry.worst(dnl[side]):.4f}")
    print(f"seg_step_mv = {weights['p']['seg1'] * 1e3:.4f}")
    print(f"lsb0_step_uv = {weights['p']['lsb0'] * 1e6:.3f}")
    print(f"dnl_lsb = {abs(carry.worst(dnl['p'] + dnl['n'])):.4f}")


if __name__ == "__main__":
    main()
