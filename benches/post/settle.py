"""Settling of the test pin after each step."""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wavefile  # noqa: E402

# Settling is judged on the output less the buffer input, so that droop of the top plate is not counted.
DELAY = 10e-6
BUFFER_INPUT = "v(xdie.xcore.bufin)"


def event(text):
    try:
        name, edge, final = text.split(":")
        return name, float(edge), float(final)
    except ValueError:
        raise argparse.ArgumentTypeError(f"event {text!r} is not NAME:EDGE:FINAL") from None


def settling_error(time, out, inp, edge, final):
    if final < edge + DELAY:
        raise wavefile.WaveError(f"final sample at {final:.6g} s comes before the 10 us mark of {edge:.6g} s")
    early = wavefile.sample(time, out, edge + DELAY) - wavefile.sample(time, inp, edge + DELAY)
    late = wavefile.sample(time, out, final) - wavefile.sample(time, inp, final)
    return abs(early - late)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", default="settle.dat")
    parser.add_argument("--event", type=event, action="append", required=True)
    args = parser.parse_args(argv)
    errors = {}
    try:
        path = os.path.join(wavefile.run_dir(), args.file)
        print(f"reading {path}")
        table = wavefile.read(path, ["time", "v(testout)", BUFFER_INPUT])
        for name, edge, final in args.event:
            errors[name] = settling_error(table["time"], table["v(testout)"], table[BUFFER_INPUT], edge, final)
            print(f"settle_{name}_uv = {errors[name] * 1e6:.3f}")
    except wavefile.WaveError as error:
        wavefile.fail(str(error))
    print(f"settle_uv = {max(errors.values()) * 1e6:.3f}")


if __name__ == "__main__":
    main()
