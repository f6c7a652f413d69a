"""Carrier clock start-up at the slices."""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wavefile  # noqa: E402

CLOCKS = ("v(ckp)", "v(ckn)")
SUPPLY = "v(vdd_rx)"
DUTY_LOW = 45.0
DUTY_HIGH = 55.0
PERIOD_TOLERANCE = 0.1
RAIL_MARGIN = 0.1
TAIL_CYCLES = 50


def crossings(time, level, rising):
    above = level > 0
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    step = level[index + 1] - level[index]
    return time[index] - level[index] * (time[index + 1] - time[index]) / step


# Extend the line through the 10 % and 90 % points of the supply down to zero, so that the ramp start does not
# depend on the time step.
def ramp_start(time, supply):
    final = supply[-1]
    if final <= 0:
        raise wavefile.WaveError(f"the supply ends at {final:.4g} V, so it never came up")
    low = crossings(time, supply - 0.1 * final, True)
    high = crossings(time, supply - 0.9 * final, True)
    if len(low) == 0 or len(high) == 0:
        raise wavefile.WaveError("the supply has no rising ramp through 10 % and 90 % of its final value")
    return low[0] - (high[0] - low[0]) / 8


def cycles(name, time, clock, supply):
    """Every cycle from one rising edge to the next, with its duty and whether it is clean."""
    level = clock - supply / 2
    rises = crossings(time, level, True)
    falls = crossings(time, level, False)
    if len(rises) < 2:
        raise wavefile.WaveError(f"{name} has fewer than two rising edges")
    periods = np.diff(rises)
    nominal = np.median(periods)
    result = []
    for start, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < end)]
        window = (time >= start) & (time <= end)
        low = np.min(clock[window] - RAIL_MARGIN * supply[window]) <= 0
        high = np.max(clock[window] - (1 - RAIL_MARGIN) * supply[window]) >= 0
        steady = abs((end - start) / nominal - 1) <= PERIOD_TOLERANCE
        if len(inside) != 1:
            result.append((start, float("nan"), False))
            continue
        duty = 100 * (inside[0] - start) / (end - start)
        clean = DUTY_LOW <= duty <= DUTY_HIGH and low and high and steady
        result.append((start, duty, clean))
    return result, nominal, rises[-1]


def settled(name, time, clock, supply):
    """Start of the run of clean cycles that lasts to the end of the record, and the worst late duty."""
    found, nominal, last_rise = cycles(name, time, clock, supply)
    if time[-1] - last_rise > 1.5 * nominal:
        raise wavefile.WaveError(
            f"{name} stops toggling after {last_rise * 1e9:.1f} ns, {(time[-1] - last_rise) * 1e9:.1f} ns before the end")
    bad = [index for index, (_, _, clean) in enumerate(found) if not clean]
    first = bad[-1] + 1 if bad else 0
    if len(found) - first < TAIL_CYCLES:
        if bad:
            start, duty, _ = found[bad[-1]]
            raise wavefile.WaveError(
                f"{name} has only {len(found) - first} clean cycles at the end, "
                f"the last bad one at {start * 1e9:.2f} ns with duty {duty:.2f} %")
        raise wavefile.WaveError(f"{name} has only {len(found)} cycles, fewer than {TAIL_CYCLES}")
    tail = np.array([duty for _, duty, _ in found[-TAIL_CYCLES:]])
    worst = tail[np.argmax(np.abs(tail - 50))]
    return found[first][0], worst, len(found) - first


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", default="rx_clock.txt")
    parser.add_argument("--clocks", nargs=2, default=CLOCKS, help="columns of the two clock phases")
    parser.add_argument("--supply", default=SUPPLY, help="column of the supply")
    args = parser.parse_args(argv)
    try:
        path = os.path.join(wavefile.run_dir(), args.file)
        print(f"reading {path}")
        table = wavefile.read(path, ("time",) + tuple(args.clocks) + (args.supply,))
        time = table["time"]
        supply = table[args.supply]
        ramp = ramp_start(time, supply)
        print(f"supply ramp starts at {ramp * 1e9:.3f} ns")

        # Find each clock's start and late duty
        starts = []
        duties = []
        for name in args.clocks:
            start, duty, count = settled(name, time, table[name], supply)
            print(f"{name} clean from {start * 1e9:.3f} ns for {count} cycles, worst late duty {duty:.2f} %")
            starts.append(start)
            duties.append(duty)
    except wavefile.WaveError as error:
        wavefile.fail(str(error))

    # Report the later clock and the duty farthest from 50 %
    worst = duties[int(np.argmax(np.abs(np.array(duties) - 50)))]
    print(f"start_ns = {(max(starts) - ramp) * 1e9:.3f}")
    print(f"duty_pct = {worst:.3f}")


if __name__ == "__main__":
    main()
