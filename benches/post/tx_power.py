"""Output power, harmonics and efficiency of the transmit bench."""
import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spectrum  # noqa: E402
import wavefile  # noqa: E402


def figures(table, vdd, frequency, load, span):
    time, out, supply = table["time"], table["v(rfout)"], table["i(vdd)"]
    fundamental = spectrum.harmonic(time, out, *span, frequency, 1)
    second = spectrum.harmonic(time, out, *span, frequency, 2)
    pout_mw = fundamental ** 2 / (2 * load) * 1e3
    # Current into the source's positive node is negative while it delivers power.
    pdc_mw = -vdd * spectrum.average(time, supply, *span, frequency) * 1e3
    if pdc_mw <= 0:
        raise wavefile.WaveError(f"supply delivers no power ({pdc_mw:.4g} mW)")
    return {
        "pout_dbm": spectrum.dbm(fundamental, load),
        "hd2_dbc": 20 * math.log10(max(second, 1e-30) / fundamental),
        "pdc_mw": pdc_mw,
        "se_pct": 100 * pout_mw / pdc_mw,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", default="tx.dat")
    parser.add_argument("--f0", type=float, default=915e6)
    parser.add_argument("--load", type=float, default=50.0)
    parser.add_argument("--peak", type=spectrum.window, required=True, help="START:STOP at code 1023")
    parser.add_argument("--backoff", type=spectrum.window, required=True, help="START:STOP at code 512")
    args = parser.parse_args(argv)
    try:
        path = os.path.join(wavefile.run_dir(), args.file)
        vdd = wavefile.env_float("SIGNOFF_VDD")
        print(f"reading {path}")
        table = wavefile.read(path, ["time", "v(rfout)", "i(vdd)"])
        peak = figures(table, vdd, args.f0, args.load, args.peak)
        backoff = figures(table, vdd, args.f0, args.load, args.backoff)
    except wavefile.WaveError as error:
        wavefile.fail(str(error))
    for name in ("pout_dbm", "se_pct", "pdc_mw", "hd2_dbc"):
        print(f"{name} = {peak[name]:.4f}")
    print(f"pout6_dbm = {backoff['pout_dbm']:.4f}")
    print(f"pdc6_mw = {backoff['pdc_mw']:.4f}")
    print(f"se6_pct = {backoff['se_pct']:.4f}")


if __name__ == "__main__":
    main()
