"""Transmit-mode carry from output phasors."""
import argparse
import cmath
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spectrum  # noqa: E402
import wavefile  # noqa: E402

CODES = (63, 64, 127, 128, 511, 512, 1023)
CARRIES = (63, 127, 511)
FULL_SCALE = 1023


def phasor(time, values, start, stop, frequency):
    """Complex amplitude X of the carrier over whole periods, so that the signal is |X| cos(wt + arg X)."""
    periods = spectrum.whole_periods(start, stop, frequency)
    grid, samples = spectrum.uniform(time, values, start, frequency, periods)
    return complex(2 * np.mean(samples * np.exp(-2j * math.pi * frequency * grid)))


def wrap(degrees):
    """Angle in degrees, folded into (-180, 180]."""
    folded = math.fmod(degrees, 360.0)
    if folded > 180:
        folded -= 360
    elif folded <= -180:
        folded += 360
    return folded


def carry_dnl(phasors):
    """Magnitude DNL from code c to c + 1 at each carry, in LSB of |V(1023)|/1023."""
    missing = [code for code in CODES if code not in phasors]
    if missing:
        raise wavefile.WaveError(f"no window for code {', '.join(str(code) for code in missing)}")
    lsb = abs(phasors[FULL_SCALE]) / FULL_SCALE
    if lsb <= 0:
        raise wavefile.WaveError("no output at code 1023")
    return {code: (abs(phasors[code + 1]) - abs(phasors[code])) / lsb - 1 for code in CARRIES}


def worst(values):
    """Largest magnitude among the carries."""
    if not values:
        raise wavefile.WaveError("no carries")
    return max(abs(value) for value in values)


def code_window(text):
    """CODE:START:STOP, for argparse."""
    code, _, span = text.partition(":")
    try:
        code = int(code)
    except ValueError:
        raise argparse.ArgumentTypeError(f"code window {text!r} is not CODE:START:STOP") from None
    if code not in CODES:
        raise argparse.ArgumentTypeError(f"code {code} is not one of {', '.join(str(c) for c in CODES)}")
    return code, spectrum.window(span)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", default="array_rf.dat")
    parser.add_argument("--f0", type=float, default=915e6)
    parser.add_argument("--code", type=code_window, action="append", default=[], metavar="CODE:START:STOP",
                        help="window at one static code; every code of the bench is needed once")
    args = parser.parse_args(argv)

    # check the windows
    windows = {}
    for code, span in args.code:
        if code in windows:
            parser.error(f"code {code} has two windows")
        windows[code] = span

    # take each phasor at RFOUT
    try:
        path = os.path.join(wavefile.run_dir(), args.file)
        print(f"reading {path}")
        table = wavefile.read(path, ["time", "v(rfout)"])
        phasors = {}
        for code in sorted(windows):
            phasors[code] = phasor(table["time"], table["v(rfout)"], *windows[code], args.f0)
            if abs(phasors[code]) <= 0:
                raise wavefile.WaveError(f"no output at code {code}")
            print(f"code {code}: {abs(phasors[code]) * 1e3:.3f} mV at {math.degrees(cmath.phase(phasors[code])):.2f} deg")
        carries = carry_dnl(phasors)
    except wavefile.WaveError as error:
        wavefile.fail(str(error))

    # report
    for code in CODES:
        print(f"magnitude_{code}_mv = {abs(phasors[code]) * 1e3:.4f}")
    for code in CODES:
        print(f"phase_{code}_deg = {math.degrees(cmath.phase(phasors[code])):.3f}")
    for code in CARRIES:
        print(f"carry_{code}_lsb = {carries[code]:.4f}")
    print(f"dnl_lsb = {worst(list(carries.values())):.4f}")
    # The step is negative when the sub-array (code 63) leads one segment (code 64).
    step = wrap(math.degrees(cmath.phase(phasors[64]) - cmath.phase(phasors[63])))
    print(f"phase_step_deg = {step:.3f}")


if __name__ == "__main__":
    main()
