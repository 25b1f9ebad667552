# ============================================================================
# test_tools.py   known-answer tests of the measurement tools
# ============================================================================
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

from noise_integral import rms_noise  # noqa: E402
from ramp_fit import ramp_inl_mv  # noqa: E402
from settle import period_average, settle_time  # noqa: E402
from waveform import MeasureError, falling_edge, read_wrdata  # noqa: E402


def write_columns(path, time, *signals):
    with open(path, "w") as handle:
        for k, t in enumerate(time):
            handle.write(" ".join(f"{t:.12e} {s[k]:.12e}" for s in signals) + "\n")


# Ramp INL

def parabolic_ramp(bow_v):
    """0.05 V to 0.95 V in 100 us with a bow of bow_v at mid-span."""
    time = np.linspace(0, 100e-6, 20001)
    x = time / 100e-6
    return time, 0.05 + 0.9 * x + 4 * bow_v * x * (1 - x)


def test_straight_ramp_has_no_inl():
    time, ramp = parabolic_ramp(0.0)
    assert ramp_inl_mv(time, ramp) < 1e-6


def test_bow_gives_known_inl():
    # A parabola of sagitta s, less its least-squares line, is s times two
    # thirds of the second Legendre polynomial: 2s/3 at the ends, s/3 mid-span.
    time, ramp = parabolic_ramp(2e-3)
    x0, x1 = (0.1 - 0.05) / 0.9, (0.9 - 0.05) / 0.9
    span = x1 - x0
    sagitta = 2e-3 * 4 * (span / 2) ** 2
    assert ramp_inl_mv(time, ramp) == pytest.approx(1e3 * 2 * sagitta / 3, rel=0.01)


def test_inl_scales_with_bow_and_sign():
    small = ramp_inl_mv(*parabolic_ramp(1e-3))
    large = ramp_inl_mv(*parabolic_ramp(2e-3))
    negative = ramp_inl_mv(*parabolic_ramp(-2e-3))
    assert large == pytest.approx(2 * small, rel=0.02)
    assert negative == pytest.approx(large, rel=0.02)


def test_dense_steps_carry_no_weight():
    time, ramp = parabolic_ramp(1e-3)
    dense = np.concatenate([time, np.linspace(40e-6, 41e-6, 5000)])
    order = np.argsort(dense, kind="stable")
    dense = dense[order]
    values = np.interp(dense, time, ramp)
    assert ramp_inl_mv(dense, values) == pytest.approx(ramp_inl_mv(time, ramp), rel=0.01)


def test_step_in_the_ramp_is_seen():
    time, ramp = parabolic_ramp(0.0)
    ramp = ramp + np.where(time > 50e-6, 1e-3, 0.0)
    assert 0.4 < ramp_inl_mv(time, ramp) < 0.6


def test_sub_nanosecond_spike_counts_for_its_charge():
    time, ramp = parabolic_ramp(0.0)
    spike = (time > 50e-6) & (time < 50e-6 + 0.3e-9)
    fine = np.sort(np.concatenate([time, np.linspace(50e-6, 50e-6 + 0.3e-9, 7)]))
    values = np.interp(fine, time, ramp)
    values[(fine > 50e-6) & (fine < 50e-6 + 0.3e-9)] -= 1e-3
    assert spike.sum() == 0
    assert ramp_inl_mv(fine, values) < 0.05


def test_grid_mean_of_a_line_is_exact():
    time = np.array([0.0, 1e-6, 5e-6, 20e-6])
    value = 2.0 + 1e5 * time
    from ramp_fit import running_integral
    points = np.array([0.5e-6, 3e-6, 19e-6])
    expected = 2.0 * points + 0.5e5 * points ** 2
    assert np.allclose(running_integral(time, value, points), expected, rtol=1e-12)


def test_ramp_that_misses_the_top_fails():
    time = np.linspace(0, 100e-6, 1001)
    with pytest.raises(MeasureError):
        ramp_inl_mv(time, 0.05 + 0.5 * time / 100e-6)


def reset_ramp(release, start_v, bow_v=0.0):
    """Held at start_v until release, then 0.8 V a 90 us, bowed by bow_v."""
    time = np.linspace(0, 120e-6, 24001)
    x = np.clip((time - release) / 90e-6, 0, None)
    ramp = start_v + 0.8 * x + 4 * bow_v * np.clip(x * (1 - x), 0, None)
    return time, ramp


def test_release_above_low_fits_from_release():
    time, ramp = reset_ramp(20e-6, 0.102, 1e-3)
    x1 = (0.9 - 0.102) / 0.8
    sagitta = 1e-3 * 4 * (x1 / 2) ** 2
    assert ramp_inl_mv(time, ramp, release=20e-6) == pytest.approx(1e3 * 2 * sagitta / 3, rel=0.02)


def test_hold_before_release_is_left_out():
    time, ramp = reset_ramp(20e-6, 0.102)
    assert ramp_inl_mv(time, ramp, release=20e-6) < 1e-3
    with pytest.raises(MeasureError):
        ramp_inl_mv(time, ramp)


def test_release_below_low_starts_at_low():
    time, ramp = reset_ramp(20e-6, 0.05)
    bumped = ramp + np.where((time > 21e-6) & (time < 22e-6), 2e-3, 0.0)
    assert ramp_inl_mv(time, bumped, release=20e-6) < 1e-3


def test_release_past_record_fails():
    time, ramp = reset_ramp(20e-6, 0.102)
    with pytest.raises(MeasureError):
        ramp_inl_mv(time, ramp, release=200e-6)


def test_falling_ramp_fails():
    time = np.linspace(0, 100e-6, 1001)
    with pytest.raises(MeasureError):
        ramp_inl_mv(time, 0.95 - 0.9 * time / 100e-6)


# Settling

def exponential(tau, event=2e-6, stop=40e-6):
    time = np.linspace(0, stop, 40001)
    value = np.where(time < event, 0.0, 1e-6 * (1 - np.exp(-(time - event) / tau)))
    return time, value, event


def test_exponential_settles_at_known_time():
    time, value, event = exponential(1e-6)
    assert settle_time(time, value, event) == pytest.approx(np.log(1e3) * 1e-6, rel=0.01)


def test_slower_exponential_takes_longer():
    fast = settle_time(*exponential(1e-6))
    slow = settle_time(*exponential(2e-6))
    assert slow == pytest.approx(2 * fast, rel=0.01)


def test_late_glitch_sets_the_time():
    time, value, event = exponential(1e-6)
    value = value.copy()
    glitch = (time > 30e-6) & (time < 30.1e-6)
    value[glitch] *= 1.01
    assert settle_time(time, value, event) == pytest.approx(30.1e-6 - event, abs=5e-9)


def test_never_settling_fails():
    time = np.linspace(0, 40e-6, 4001)
    value = 1e-6 * (1 + 0.01 * np.sin(2 * np.pi * time / 1e-6))
    with pytest.raises(MeasureError):
        settle_time(time, value, 2e-6)


def test_event_outside_record_fails():
    time, value, _ = exponential(1e-6)
    with pytest.raises(MeasureError):
        settle_time(time, value, 50e-6)


def test_period_average_removes_clock_ripple():
    time = np.linspace(0, 10e-6, 100001)
    value = 1.0 + 0.2 * np.sign(np.sin(2 * np.pi * time / 100e-9))
    averaged_time, averaged = period_average(time, value, 100e-9)
    assert np.max(np.abs(averaged[200:-200] - 1.0)) < 0.005
    assert averaged_time.size == averaged.size


def test_falling_edge_found_and_rising_ignored():
    time = np.linspace(0, 10e-6, 10001)
    rising = np.where(time < 3e-6, 0.0, 1.8)
    falling = np.where(time < 4e-6, 1.8, 0.0)
    assert falling_edge(time, falling) == pytest.approx(4e-6, abs=2e-9)
    with pytest.raises(MeasureError):
        falling_edge(time, rising)


# Noise integration

def test_white_noise_integral():
    frequency = np.logspace(3, 7, 81)
    density = np.full_like(frequency, 79e-9)
    expected = 79e-9 * np.sqrt(10e6 - 1e3)
    assert rms_noise(frequency, density) == pytest.approx(expected, rel=1e-6)


def test_flicker_noise_integral():
    frequency = np.logspace(3, 7, 41)
    density = 1e-6 / np.sqrt(frequency / 1e3)
    expected = np.sqrt(1e-12 * 1e3 * np.log(1e4))
    assert rms_noise(frequency, density) == pytest.approx(expected, rel=1e-6)


def test_noise_scales_with_density():
    frequency = np.logspace(3, 7, 41)
    one = rms_noise(frequency, np.full_like(frequency, 10e-9))
    two = rms_noise(frequency, np.full_like(frequency, 20e-9))
    assert two == pytest.approx(2 * one, rel=1e-9)


def test_short_sweep_fails():
    frequency = np.logspace(3, 6, 31)
    with pytest.raises(MeasureError):
        rms_noise(frequency, np.full_like(frequency, 10e-9))


def test_negative_density_fails():
    frequency = np.logspace(3, 7, 41)
    density = np.full_like(frequency, 10e-9)
    density[5] = -1
    with pytest.raises(MeasureError):
        rms_noise(frequency, density)


# Reading files and the post steps

def test_read_wrdata_round_trip(tmp_path):
    path = tmp_path / "data.txt"
    write_columns(path, [0, 1e-9, 2e-9], [0.1, 0.2, 0.3], [1, 2, 3])
    time, (first, second) = read_wrdata(str(path), 2)
    assert list(first) == [0.1, 0.2, 0.3]
    assert list(second) == [1, 2, 3]
    assert time[-1] == 2e-9


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(str(tmp_path / "absent.txt"), 1)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text("0 0.1\n1e-9 abc\n")
    with pytest.raises(MeasureError):
        read_wrdata(str(path), 1)


def test_wrong_column_count_fails(tmp_path):
    path = tmp_path / "data.txt"
    write_columns(path, [0, 1e-9], [0.1, 0.2])
    with pytest.raises(MeasureError):
        read_wrdata(str(path), 2)


def run_post(script, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, os.path.join(ROOT, "tools", script)],
                          capture_output=True, text=True, env=environment)


def test_ramp_post_prints_figure(tmp_path):
    time, ramp = reset_ramp(20e-6, 0.102, 1e-3)
    reset = np.where(time < 20e-6, 1.8, 0.0)
    write_columns(tmp_path / "ramp.txt", time, ramp, reset)
    result = run_post("ramp_fit.py", tmp_path)
    assert result.returncode == 0
    figure = float(result.stdout.split("=")[1])
    assert figure == pytest.approx(ramp_inl_mv(time, ramp, release=20e-6), rel=0.01)


def test_post_without_data_fails(tmp_path):
    for script in ("ramp_fit.py", "settle.py", "noise_integral.py"):
        result = run_post(script, tmp_path)
        assert result.returncode != 0
        assert "error:" in result.stderr


def test_wakeup_post_finds_settling(tmp_path):
    time, value, event = exponential(1e-6)
    power_down = np.where(time < event, 1.8, 0.0)
    write_columns(tmp_path / "wakeup.txt", time, value, power_down)
    result = run_post("settle.py", tmp_path)
    assert result.returncode == 0
    figure = float(result.stdout.split("=")[1])
    # the clock-period average lags the waveform by half a period
    assert figure == pytest.approx(1e6 * np.log(1e3) * 1e-6 + 0.05, abs=0.03)
