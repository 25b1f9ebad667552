# ============================================================================
# settle.py   settling time of a waveform into a band
# ============================================================================
"""Post step of the wakeup bench: prints settle_us."""

import os

import numpy as np

from waveform import MeasureError, falling_edge, main_guard, read_wrdata, report, run_dir

BAND = 1e-3
CLOCK_S = 100e-9
FINAL_S = 2e-6
GRID_S = 1e-9


def period_average(time, value, period, grid=GRID_S):
    """Running mean over one clock period, on a uniform grid."""
    uniform = np.arange(time[0], time[-1], grid)
    samples = np.interp(uniform, time, value)
    width = int(round(period / grid))
    if width < 1 or width >= samples.size:
        raise MeasureError("the averaging period does not fit the record")
    kernel = np.ones(width) / width
    averaged = np.convolve(samples, kernel, mode="valid")
    return uniform[width - 1:], averaged


def settle_time(time, value, event, band=BAND, final_window=FINAL_S):
    """Time from event to the last moment value lies outside band of its final value.

    The final value is the mean over the last final_window of the record.
    """
    if event < time[0] or event >= time[-1]:
        raise MeasureError("the event lies outside the record")
    tail = time >= time[-1] - final_window
    if tail.sum() < 2 or time[-1] - final_window <= event:
        raise MeasureError("the record ends too soon after the event")
    final = float(np.mean(value[tail]))
    if final == 0:
        raise MeasureError("the final value is zero")
    after = time >= event
    outside = np.abs(value[after] - final) > band * abs(final)
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    times = time[after]
    if last + 1 >= times.size or times[last + 1] > time[-1] - final_window:
        raise MeasureError("the waveform does not stay inside the band over the final window")
    return float(times[last + 1] - event)


def main():
    folder = run_dir()
    time, (current, power_down) = read_wrdata(os.path.join(folder, "wakeup.txt"), 2)
    event = falling_edge(time, power_down)
    averaged_time, averaged = period_average(time, current, CLOCK_S)
    report({"settle_us": 1e6 * settle_time(averaged_time, averaged, event)})


if __name__ == "__main__":
    main_guard(main)
