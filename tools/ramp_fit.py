# ============================================================================
# ramp_fit.py   ramp INL against its least-squares line
# ============================================================================
"""Post step of the ramp_inl bench: prints inl_mv."""

import os

import numpy as np

from waveform import MeasureError, falling_edge, main_guard, read_wrdata, report, run_dir

LOW_V = 0.1
HIGH_V = 0.9
GRID_S = 10e-9


def running_integral(time, value, points):
    """Trapezoidal integral of value from time[0] to each of points."""
    steps = np.diff(time) * 0.5 * (value[1:] + value[:-1])
    cumulative = np.concatenate([[0.0], np.cumsum(steps)])
    index = np.clip(np.searchsorted(time, points, side="right") - 1, 0, time.size - 2)
    fraction = points - time[index]
    slope = (value[index + 1] - value[index]) / (time[index + 1] - time[index])
    partial = fraction * (value[index] + 0.5 * slope * fraction)
    return cumulative[index] + partial


def grid_line(time, ramp, start, stop, grid):
    """Least-squares line through the ramp's means over a uniform grid.

    Returns the grid's interval centres, the means there, and the line's
    slope and offset.
    """
    edges = np.arange(start, stop, grid)
    centres = 0.5 * (edges[:-1] + edges[1:])
    means = np.diff(running_integral(time, ramp, edges)) / grid
    slope, offset = np.polyfit(centres, means, 1)
    if slope <= 0:
        raise MeasureError("the fitted ramp does not rise")
    return centres, means, slope, offset


def ramp_deviation(time, ramp, release=None, low=LOW_V, high=HIGH_V, grid=GRID_S):
    """The ramp's least-squares line and its distance from it, in V, on the grid.

    The fit takes the first rising pass from low to high after the release
    (or from the start of the record). The ramp is taken as its mean over each
    interval of a uniform time grid, so that dense solver steps near clock
    edges carry no extra weight and a switching spike of a fraction of a
    nanosecond counts for its charge, not its peak. A ramp that is released
    above low is fitted from the release.
    """
    begin = 0 if release is None else int(np.searchsorted(time, release))
    if begin >= time.size - 1:
        raise MeasureError("the release lies at or past the end of the record")
    if release is None and ramp[0] >= low:
        raise MeasureError("the record starts above the low end point")
    if ramp[begin] >= low:
        start = time[begin]
        first = begin
    else:
        above_low = np.nonzero(ramp[begin:] >= low)[0]
        if above_low.size == 0:
            raise MeasureError("the ramp never reaches the low end point")
        first = begin + above_low[0]
        start = np.interp(low, ramp[first - 1:first + 1], time[first - 1:first + 1])
    above_high = np.nonzero(ramp[first:] >= high)[0]
    if above_high.size == 0:
        raise MeasureError("the ramp never reaches the high end point")
    last = first + above_high[0]
    stop = np.interp(high, ramp[last - 1:last + 1], time[last - 1:last + 1])
    if stop - start < 10 * grid:
        raise MeasureError("the span lasts under ten grid steps")
    if np.any(np.diff(ramp[first:last + 1]) < -1e-3):
        raise MeasureError("the ramp falls by more than 1 mV within the span")

    centres, means, slope, offset = grid_line(time, ramp, start, stop, grid)
    line = slope * centres + offset
    return line, means - line


def ramp_inl_mv(time, ramp, release=None, low=LOW_V, high=HIGH_V, grid=GRID_S):
    """Largest distance of the ramp from its least-squares line, in mV."""
    _, deviation = ramp_deviation(time, ramp, release, low, high, grid)
    return 1e3 * float(np.max(np.abs(deviation)))


def main():
    time, (ramp, reset) = read_wrdata(os.path.join(run_dir(), "ramp.txt"), 2)
    release = falling_edge(time, reset)
    report({"inl_mv": ramp_inl_mv(time, ramp, release)})


if __name__ == "__main__":
    main_guard(main)
