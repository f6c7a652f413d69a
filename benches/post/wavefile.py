"""Waveform files written by ngspice wrdata."""
import os
import sys

import numpy as np


class WaveError(Exception):
    pass


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveError("SIGNOFF_DIR is not set, so the run folder is unknown")
    if not os.path.isdir(folder):
        raise WaveError(f"run folder {folder} does not exist")
    return folder


def env_float(name):
    text = os.environ.get(name)
    if text is None:
        raise WaveError(f"{name} is not set")
    try:
        return float(text)
    except ValueError:
        raise WaveError(f"{name} is not a number: {text!r}") from None


def read(path, columns):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays keyed by the lower-case vector names; every name in columns must be there.
    """
    if not os.path.isfile(path):
        raise WaveError(f"waveform file {path} is missing")
    with open(path) as handle:
        header = handle.readline().split()
        if not header:
            raise WaveError(f"{path} is empty")
        names = [name.lower() for name in header]
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(names):
                raise WaveError(f"{path} line {number}: {len(fields)} fields, header has {len(names)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise WaveError(f"{path} line {number}: not a number: {line.strip()!r}") from None
    if len(rows) < 2:
        raise WaveError(f"{path} holds fewer than two samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path} holds a value that is not finite")
    table = {name: data[:, index] for index, name in enumerate(names)}
    for name in columns:
        if name.lower() not in table:
            raise WaveError(f"{path} has no column {name} (has {', '.join(names)})")
    steps = np.diff(table[names[0]])
    if np.any(steps < 0):
        raise WaveError(f"{path}: the first column goes back in time")
    # Keep the last of points that print at the same time; ngspice lands twice on some breakpoints.
    keep = np.append(steps > 0, True)
    return {name: values[keep] for name, values in table.items()}


def sample(time, values, at):
    """Linear interpolation at one time, which must lie inside the record."""
    if at < time[0] or at > time[-1]:
        raise WaveError(f"sample time {at:.6g} s lies outside the record {time[0]:.6g} to {time[-1]:.6g} s")
    return float(np.interp(at, time, values))


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    print(f"error: {message}")
    sys.exit(1)
