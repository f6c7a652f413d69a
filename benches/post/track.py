"""Power step of the whole circuit against the ideal 20 log10(1023/64)."""
import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spectrum  # noqa: E402
import wavefile  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", default="whole.dat")
    parser.add_argument("--f0", type=float, default=915e6)
    parser.add_argument("--load", type=float, default=50.0)
    parser.add_argument("--high", type=spectrum.window, required=True, help="START:STOP at code 1023")
    parser.add_argument("--low", type=spectrum.window, required=True, help="START:STOP at code 64")
    args = parser.parse_args(argv)
    ideal_db = 20 * math.log10(1023 / 64)
    try:
        path = os.path.join(wavefile.run_dir(), args.file)
        print(f"reading {path}")
        table = wavefile.read(path, ["time", "v(rfout)"])
        high = spectrum.harmonic(table["time"], table["v(rfout)"], *args.high, args.f0, 1)
        low = spectrum.harmonic(table["time"], table["v(rfout)"], *args.low, args.f0, 1)
        high_dbm = spectrum.dbm(high, args.load)
        low_dbm = spectrum.dbm(low, args.load)
    except wavefile.WaveError as error:
        wavefile.fail(str(error))
    print(f"pout_1023_dbm = {high_dbm:.4f}")
    print(f"pout_64_dbm = {low_dbm:.4f}")
    print(f"step_db = {high_dbm - low_dbm:.4f}")
    print(f"track_err_db = {abs(high_dbm - low_dbm - ideal_db):.4f}")


if __name__ == "__main__":
    main()
