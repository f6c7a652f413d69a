"""Harmonics and averages over whole carrier periods."""
import argparse
import math

import numpy as np

from wavefile import WaveError

POINTS_PER_PERIOD = 256


def whole_periods(start, stop, frequency):
    periods = math.floor((stop - start) * frequency + 1e-9)
    if periods < 1:
        raise WaveError(f"window {start:.4g} to {stop:.4g} s holds no whole period at {frequency:.4g} Hz")
    return periods


def uniform(time, values, start, frequency, periods):
    """Resample whole periods on a uniform grid that leaves out the closing point."""
    if start < time[0] or start + periods / frequency > time[-1] * (1 + 1e-12):
        raise WaveError(f"window from {start:.4g} s for {periods} periods lies outside the record")
    count = periods * POINTS_PER_PERIOD
    grid = start + np.arange(count) / (POINTS_PER_PERIOD * frequency)
    return grid, np.interp(grid, time, values)


def harmonic(time, values, start, stop, frequency, order):
    """Peak amplitude of one harmonic over the whole periods in [start, stop]."""
    periods = whole_periods(start, stop, frequency)
    grid, samples = uniform(time, values, start, frequency, periods)
    phase = 2 * math.pi * order * frequency * grid
    cosine = 2 * np.mean(samples * np.cos(phase))
    sine = 2 * np.mean(samples * np.sin(phase))
    return math.hypot(cosine, sine)


def average(time, values, start, stop, frequency):
    periods = whole_periods(start, stop, frequency)
    _, samples = uniform(time, values, start, frequency, periods)
    return float(np.mean(samples))


def dbm(amplitude, load):
    power = amplitude ** 2 / (2 * load)
    if power <= 0:
        raise WaveError("no output at the carrier")
    return 10 * math.log10(power / 1e-3)


def window(text):
    """START:STOP in seconds, for argparse."""
    try:
        start, stop = (float(part) for part in text.split(":"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"window {text!r} is not START:STOP in seconds") from None
    if stop <= start:
        raise argparse.ArgumentTypeError(f"window {text!r} ends before it starts")
    return start, stop
