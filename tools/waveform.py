# ============================================================================
# waveform.py   reading ngspice wrdata files
# ============================================================================
"""Columns written by ngspice's wrdata, and the run folder they live in."""

import os
import sys

import numpy as np


class MeasureError(Exception):
    """A figure that can't be computed from the data given."""


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return folder


def read_wrdata(path, signals):
    """Return time and one array a signal from a wrdata file.

    wrdata writes a time column before every vector, so a file of n vectors
    has 2n numeric columns. The file must hold exactly the signals asked for.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number row") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    width = len(rows[0])
    if width != 2 * signals or any(len(row) != width for row in rows):
        raise MeasureError(f"{path}: expected {2 * signals} columns in every row")
    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds a value that is not finite")
    return time, [data[:, 2 * k + 1] for k in range(signals)]


def falling_edge(time, value):
    """First time value falls through half of its highest level."""
    half = 0.5 * float(np.max(value))
    if half <= 0:
        raise MeasureError("the edge signal never rises above zero")
    below = np.nonzero((value[:-1] >= half) & (value[1:] < half))[0]
    if below.size == 0:
        raise MeasureError("the edge signal never falls")
    k = below[0]
    return float(np.interp(half, [value[k + 1], value[k]], [time[k + 1], time[k]]))


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main_guard(function):
    """Run a post step; any measurement error exits non-zero with its reason."""
    try:
        function()
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
