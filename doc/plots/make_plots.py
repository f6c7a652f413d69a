"""Datasheet plots from the waveforms of the last signoff run."""
import argparse
import glob
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wavefile  # noqa: E402
import transfer  # noqa: E402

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


def plot_linearity(folder, corner, out, name):
    paths = sorted(glob.glob(os.path.join(folder, f"{corner}_sample_*", "weights.csv")))
    if not paths:
        raise transfer.TransferError(f"no weights.csv under {folder} for {corner}")
    figure, (dnl_axis, inl_axis) = plt.subplots(2, 1, figsize=(6.4, 4.6), dpi=100, sharex=True)
    for path in paths:
        sample = os.path.basename(os.path.dirname(path)).split("_")[-1]
        weights = transfer.read_weights(path)
        for side, colour in (("p", "tab:blue"), ("n", "tab:orange")):
            dnl, inl = transfer.endpoint_dnl_inl(transfer.levels(*weights[side]))
            label = side.upper() if sample == "1" else None
            dnl_axis.plot(range(1, transfer.CODES), dnl, color=colour, linewidth=0.5, label=label)
            inl_axis.plot(range(transfer.CODES), inl, color=colour, linewidth=0.5)
        print(f"read {path}")
    dnl_axis.set_ylabel("DNL (LSB)")
    inl_axis.set_ylabel("INL (LSB), endpoint fit")
    inl_axis.set_xlabel("code")
    dnl_axis.set_title(f"Static test-pin transfer, {len(paths)} mismatch samples at {corner} "
                       "(extracted array, other blocks schematic)", fontsize=8)
    dnl_axis.legend(fontsize=7, loc="lower right")
    for axis in (dnl_axis, inl_axis):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, name))
    print(f"wrote {name}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=os.path.join(ROOT, "build", "signoff", "scpa", "spec"))
    parser.add_argument("--tx", help="tx folder of a run, default RUN/tx")
    parser.add_argument("--linearity", help="linearity folder of a run, default RUN/linearity")
    parser.add_argument("--out", default=os.path.dirname(os.path.abspath(__file__)))
    args = parser.parse_args()
    tx = args.tx or os.path.join(args.run, "tx")
    linearity = args.linearity or os.path.join(args.run, "linearity")
    try:
        plot(os.path.join(tx, "tt", "tx.dat"), "v(rfout)", 1e9, "time (ns)", "RFOUT (V), 50 ohm",
             "Code 1023 from 5 ns, 512 from 105 ns (" + NOTE + ")", args.out, "transmit.png", marker=105)
        plot(os.path.join(linearity, "tt_sample_1", "testout.dat"), "v(testout)", 1e3, "time (ms)",
             "TESTOUT (V), 52 pF", "Test sequence at 50 kHz, P then N side (" + NOTE + ", sample 1)",
             args.out, "test_sequence.png")
        plot_linearity(linearity, "tt", args.out, "linearity.png")
    except (wavefile.WaveError, transfer.TransferError, ValueError) as error:
        wavefile.fail(str(error))


if __name__ == "__main__":
    main()
