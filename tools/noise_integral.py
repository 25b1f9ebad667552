# ============================================================================
# noise_integral.py   rms noise from a spectral density
# ============================================================================
"""Post step of the comparator_noise bench: prints noise_mv."""

import os

import numpy as np

from waveform import MeasureError, main_guard, read_wrdata, report, run_dir

LOW_HZ = 1e3
HIGH_HZ = 10e6


def rms_noise(frequency, density, low=LOW_HZ, high=HIGH_HZ):
    """Integrate a density in V/rtHz over [low, high] and return volts rms.

    The density is taken as a power law between points, which is exact for
    white and flicker noise on a logarithmic sweep.
    """
    if frequency[0] > low * 1.0001 or frequency[-1] < high * 0.9999:
        raise MeasureError("the sweep does not cover the band")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies do not rise")
    if np.any(density <= 0):
        raise MeasureError("a density point is not positive")
    keep = (frequency >= low * 0.9999) & (frequency <= high * 1.0001)
    f = frequency[keep]
    power = density[keep] ** 2
    total = 0.0
    for f1, f2, p1, p2 in zip(f[:-1], f[1:], power[:-1], power[1:]):
        exponent = np.log(p2 / p1) / np.log(f2 / f1)
        if abs(exponent + 1) < 1e-9:
            total += p1 * f1 * np.log(f2 / f1)
        else:
            total += p1 * f1 / (exponent + 1) * ((f2 / f1) ** (exponent + 1) - 1)
    return float(np.sqrt(total))


def main():
    frequency, (density,) = read_wrdata(os.path.join(run_dir(), "noise.txt"), 1)
    report({"noise_mv": 1e3 * rms_noise(frequency, density)})


if __name__ == "__main__":
    main_guard(main)
