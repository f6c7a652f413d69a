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

NOTE = "schematic, signoff run signoff/scpa.toml, tt"


def transmit(run, out):
    table = wavefile.read(os.path.join(run, "tx", "tt", "tx.dat"), ["time", "v(rfout)"])
    time = table["time"] * 1e9
    figure, axis = plt.subplots(figsize=(6.4, 3.0), dpi=100)
    axis.plot(time, table["v(rfout)"], linewidth=0.8)
    axis.axvline(50, color="grey", linestyle=":")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("RFOUT (V), 50 ohm")
    axis.set_title("Output at code 1023, then 512 from 50 ns (" + NOTE + ")", fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "transmit.png"))
    print("wrote transmit.png")


def test_pin(run, out):
    table = wavefile.read(os.path.join(run, "linearity", "tt_sample_1", "testout.dat"), ["time", "v(testout)"])
    time = table["time"] * 1e3
    figure, axis = plt.subplots(figsize=(6.4, 3.0), dpi=100)
    axis.plot(time, table["v(testout)"], linewidth=0.8)
    axis.set_xlabel("time (ms)")
    axis.set_ylabel("TESTOUT (V), 52 pF")
    axis.set_title("Test sequence at TCK 50 kHz, P side then N side (" + NOTE + ", sample 1)", fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "test_sequence.png"))
    print("wrote test_sequence.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=os.path.join(ROOT, "build", "signoff", "scpa", "spec"))
    parser.add_argument("--out", default=os.path.dirname(os.path.abspath(__file__)))
    args = parser.parse_args()
    try:
        transmit(args.run, args.out)
        test_pin(args.run, args.out)
    except wavefile.WaveError as error:
        wavefile.fail(str(error))


if __name__ == "__main__":
    main()
