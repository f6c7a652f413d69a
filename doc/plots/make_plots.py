"""Datasheet plots from the waveforms of the last signoff run."""
import argparse
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
import wavefile  # noqa: E402

NOTE = "tt, extracted array, other blocks schematic"


def plot(path, column, scale, xlabel, ylabel, title, out, name, marker=None):
    table = wavefile.read(path, ["time", column])
    figure, axis = plt.subplots(figsize=(6.4, 3.0), dpi=100)
    axis.plot(table["time"] * scale, table[column], linewidth=0.8)
    if marker is not None:
        axis.axvline(marker, color="grey", linestyle=":")
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title, fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, name))
    print(f"wrote {name}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=os.path.join(ROOT, "build", "signoff", "scpa", "spec"))
    parser.add_argument("--out", default=os.path.dirname(os.path.abspath(__file__)))
    args = parser.parse_args()
    try:
        plot(os.path.join(args.run, "tx", "tt", "tx.dat"), "v(rfout)", 1e9, "time (ns)", "RFOUT (V), 50 ohm",
             "Code 1023 from 5 ns, 512 from 50 ns (" + NOTE + ")", args.out, "transmit.png", marker=50)
        plot(os.path.join(args.run, "linearity", "tt_sample_1", "testout.dat"), "v(testout)", 1e3, "time (ms)",
             "TESTOUT (V), 52 pF", "Test sequence at 50 kHz, P then N side (" + NOTE + ", sample 1)",
             args.out, "test_sequence.png")
    except wavefile.WaveError as error:
        wavefile.fail(str(error))


if __name__ == "__main__":
    main()
