# ============================================================================
# test_model.py   known-answer tests of the model and its measures
# ============================================================================
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

from model_bench import code_density, convert_events, quiet_parameters, read_codes, sndr_db  # noqa: E402
from model_params import (RAMP_SIGNALS, figures, hold_figures, ramp_line,  # noqa: E402
                          ramp_parameters, run_ngspice, wake_time, write_deck)
from waveform import MeasureError  # noqa: E402

CONVERT_DECK = os.path.join(ROOT, "benches", "adc_convert.sp")


# ----------------------------------------------------------------------------
# Ramp line and INL profile
# ----------------------------------------------------------------------------
def bowed_ramp(bow_v, release=5e-6, slope=8.9e3, start=0.1004):
    """Ramp released at release from start, with a parabolic bow of bow_v over 100 us."""
    time = np.linspace(0, 110e-6, 22001)
    run = np.clip(time - release, 0, None)
    x = run / 100e-6
    return time, start + slope * run + 4 * bow_v * x * (1 - x)


def test_straight_ramp_gives_slope_and_start():
    time, ramp = bowed_ramp(0.0)
    slope, at_release, levels, deviation = ramp_line(time, ramp, 5e-6)
    assert slope == pytest.approx(8.9e3, rel=1e-6)
    assert at_release == pytest.approx(0.1004, abs=1e-7)
    assert np.max(np.abs(deviation)) < 1e-7
    assert levels[0] == pytest.approx(0.1004 + 8.9e3 * 50e-9, abs=1e-7)
    assert levels[-1] <= 0.9


def test_bow_appears_in_the_profile_with_its_sign():
    time, ramp = bowed_ramp(1e-3)
    _, _, levels, up = ramp_line(time, ramp, 5e-6)
    _, _, _, down = ramp_line(*bowed_ramp(-1e-3), 5e-6)
    middle = np.argmin(np.abs(levels - 0.5))
    assert up[middle] > 0 and down[middle] < 0
    assert up[middle] == pytest.approx(-down[middle], rel=0.02)
    # a parabola less its own line: a third of the sagitta at mid-span
    span = (0.8 / 8.9e3) / 100e-6
    assert up[middle] == pytest.approx(4e-3 * (span / 2) ** 2 / 3, rel=0.05)


def test_ramp_short_of_the_top_fails():
    time, ramp = bowed_ramp(0.0, slope=5e3)
    with pytest.raises(MeasureError):
        ramp_line(time, ramp, 5e-6)


# ----------------------------------------------------------------------------
# Held value
# ----------------------------------------------------------------------------
def held_input(pedestal, droop, edge=5e-6):
    time = np.linspace(0, 110e-6, 110001)
    vin = np.full_like(time, 0.5)
    hold = np.where(time < edge, 0.5, 0.5 + pedestal + droop * (time - edge))
    ramp = 0.1 + 8.9e3 * np.clip(time - edge, 0, None)
    return time, hold, vin, ramp


@pytest.mark.parametrize("pedestal, droop", [(-0.2e-3, 5.0), (0.3e-3, -2.0)])
def test_pedestal_and_droop_with_their_signs(pedestal, droop):
    time, hold, vin, ramp = held_input(pedestal, droop)
    measured_pedestal, measured_droop = hold_figures(time, hold, vin, ramp, 5e-6)
    assert measured_pedestal == pytest.approx(pedestal + droop * 20e-9, rel=1e-3)
    assert measured_droop == pytest.approx(droop, rel=1e-3)


def test_droop_stops_before_the_ramp_arrives():
    time, hold, vin, ramp = held_input(0.0, 0.0)
    meet = 5e-6 + 0.4 / 8.9e3
    hold = hold - np.where(time > meet - 2e-6, 1e-3, 0.0)
    _, droop = hold_figures(time, hold, vin, ramp, 5e-6)
    assert abs(droop) < 1e-9


def test_ramp_at_the_held_value_fails():
    time, hold, vin, ramp = held_input(0.0, 0.0)
    with pytest.raises(MeasureError):
        hold_figures(time, hold, vin, ramp + 0.35, 5e-6)


# ----------------------------------------------------------------------------
# Wake-up
# ----------------------------------------------------------------------------
def waking_current(tau, release=14e-6, event=1e-6):
    time = np.linspace(0, 20e-6, 20001)
    current = 180e-9 * (1 - np.exp(-np.clip(time - event, 0, None) / tau))
    power_down = np.where(time < event, 1.8, 0.0)
    return time, current, power_down, release


def test_wake_time_of_an_exponential():
    # the clock-period mean trails the current by half a period
    assert wake_time(*waking_current(0.5e-6)) == pytest.approx(0.5e-6 * math.log(100) + 50e-9,
                                                               abs=0.01e-6)


def test_slower_wake_takes_longer():
    assert wake_time(*waking_current(1.0e-6)) == pytest.approx(
        2 * wake_time(*waking_current(0.5e-6)) - 50e-9, rel=0.01)


def test_wake_not_done_before_the_release_fails():
    with pytest.raises(MeasureError):
        wake_time(*waking_current(4e-6))


# ----------------------------------------------------------------------------
# Whole ramp record
# ----------------------------------------------------------------------------
def write_ramp_record(path, delay=150e-9, cmp_high_at_release=False, release=14e-6):
    time = np.unique(np.concatenate([np.linspace(0, 110e-6, 44001),
                                     release + np.linspace(-2e-9, 2e-9, 9)]))
    edge = np.where(time < release, 1.8, 0.0)
    ramp = 0.1005 + 8.9e3 * np.clip(time - release, 0, None)
    held = 0.5 - 0.15e-3
    hold = np.where(time < release, 0.5, held)
    meet = release + (held - 0.1005) / 8.9e3
    cmp = np.where(time >= meet + delay, 1.8, 0.0)
    if cmp_high_at_release:
        cmp = np.full_like(time, 1.8)
    power_down = np.where(time < 1e-6, 1.8, 0.0)
    current = 180e-9 * (1 - np.exp(-np.clip(time - 1e-6, 0, None) / 0.5e-6))
    waves = {"ramp": ramp, "rst": edge, "vlow": np.full_like(time, 0.1), "hold": hold,
             "vin": np.full_like(time, 0.5), "trk": edge, "cmp_b": cmp, "pd": power_down,
             "current": current}
    with open(path, "w") as handle:
        for k, t in enumerate(time):
            handle.write(" ".join(f"{t:.12e} {waves[name][k]:.12e}" for name in RAMP_SIGNALS) + "\n")


def test_ramp_record_gives_every_parameter(tmp_path):
    path = tmp_path / "ramp_params.txt"
    write_ramp_record(path)
    values, levels, deviation = ramp_parameters(str(path))
    assert values["vlow_v"] == pytest.approx(0.1, abs=1e-9)
    assert values["start_v"] == pytest.approx(0.5e-3, abs=3e-6)
    assert values["slope_v_per_us"] == pytest.approx(8.9e-3, rel=1e-5)
    assert values["pedestal_v"] == pytest.approx(-0.15e-3, abs=1e-7)
    assert values["trip_ns"] == pytest.approx(150, abs=3)
    assert values["wake_us"] == pytest.approx(0.5 * math.log(100) + 0.05, abs=0.02)
    assert np.max(np.abs(deviation)) < 1e-6


def test_longer_delay_reads_longer(tmp_path):
    short, long = tmp_path / "short.txt", tmp_path / "long.txt"
    write_ramp_record(short, delay=100e-9)
    write_ramp_record(long, delay=300e-9)
    assert ramp_parameters(str(long))[0]["trip_ns"] - ramp_parameters(str(short))[0]["trip_ns"] == \
        pytest.approx(200, abs=5)


def test_comparator_high_at_release_fails(tmp_path):
    path = tmp_path / "ramp_params.txt"
    write_ramp_record(path, cmp_high_at_release=True)
    with pytest.raises(MeasureError):
        ramp_parameters(str(path))


def test_missing_ramp_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        ramp_parameters(str(tmp_path / "none.txt"))


def test_garbled_ramp_record_fails(tmp_path):
    path = tmp_path / "ramp_params.txt"
    write_ramp_record(path)
    text = path.read_text().splitlines()
    text[100] = text[100].replace("e-", "x-", 1)
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(MeasureError):
        ramp_parameters(str(path))


# ----------------------------------------------------------------------------
# Decks and printed figures
# ----------------------------------------------------------------------------
def test_deck_keeps_its_title_first(tmp_path):
    body = tmp_path / "body.sp"
    body.write_text("title line\n* comment\nR1 a 0 1k\n.end\n")
    deck = tmp_path / "deck.sp"
    write_deck(str(body), str(deck), "/h.spice", "/n.spice", {"vheld": 0.5})
    lines = deck.read_text().splitlines()
    assert lines[:4] == ["title line", ".include /h.spice", ".include /n.spice", ".param vheld = 0.5"]


def test_deck_without_title_fails(tmp_path):
    body = tmp_path / "body.sp"
    body.write_text("* comment first\n.end\n")
    with pytest.raises(MeasureError):
        write_deck(str(body), str(tmp_path / "deck.sp"), "h", "n", {})


def test_figures_read_and_missing_fails():
    text = "code_150mv = 56\nnoise = 1e-4\n"
    assert figures(text, ["code_150mv"]) == {"code_150mv": 56.0}
    with pytest.raises(MeasureError):
        figures(text, ["code_150mv", "code_200mv"])
    with pytest.raises(MeasureError):
        figures("code_150mv = nan?\n", ["code_150mv"])


def test_block_deck_runs_in_its_own_folder(tmp_path):
    deck = tmp_path / "comparator_params.sp"
    deck.write_text("tiny comparator\nV1 a 0 0.25\nR1 a 0 1k\n.control\nop\n"
                    "echo \"offset_v = $&v(a)\"\n.endc\n.end\n")
    log = run_ngspice(str(deck), str(tmp_path))
    assert figures(log, ["offset_v"]) == {"offset_v": pytest.approx(0.25)}
    assert (tmp_path / "comparator_params.log").is_file()


def test_block_deck_with_a_missing_cell_fails(tmp_path):
    deck = tmp_path / "ramp_params.sp"
    deck.write_text("broken ramp\nX1 a 0 nosuch\n.control\nop\n.endc\n.end\n")
    with pytest.raises(MeasureError):
        run_ngspice(str(deck), str(tmp_path))


# ----------------------------------------------------------------------------
# Stimulus of the whole-circuit bench
# ----------------------------------------------------------------------------
def test_convert_events_follow_the_deck():
    with open(CONVERT_DECK) as handle:
        events = convert_events(handle.read())
    starts = [t for t, signal, value in events if signal == "start" and value == 1.0]
    assert starts == pytest.approx([22.001e-6, 32.001e-6, 46.001e-6, 66.001e-6], abs=1e-10)
    assert [t for t, signal, value in events if signal == "pd" and value == 0.0] == \
        pytest.approx([1.001e-6], abs=1e-10)
    held = [value for t, signal, value in events if signal == "vin"]
    assert held[0] == 0.150 and held[-1] == 0.100


def test_convert_events_without_input_fail():
    with open(CONVERT_DECK) as handle:
        text = handle.read()
    with pytest.raises(MeasureError):
        convert_events(text.replace("VIN ", "VXX "))


def test_convert_events_with_another_clock_fail():
    with open(CONVERT_DECK) as handle:
        text = handle.read()
    with pytest.raises(MeasureError):
        convert_events(text.replace("50n 2n 2n 48n 100n", "0 2n 2n 48n 100n"))


# ----------------------------------------------------------------------------
# DNL and missing codes
# ----------------------------------------------------------------------------
def sweep(widths):
    codes = np.repeat(np.arange(len(widths)), widths)
    return 0.1 + 1e-5 * np.arange(codes.size), codes


def test_even_codes_have_no_dnl():
    inner, dnl, missing = code_density(*sweep([7] + [16] * 20 + [3]))
    assert inner[0] == 1 and inner[-1] == 20
    assert np.max(np.abs(dnl)) < 1e-12 and missing == 0


@pytest.mark.parametrize("pair", [(28, 4), (4, 28)])
def test_wide_and_narrow_codes_in_either_order(pair):
    inner, dnl, missing = code_density(*sweep([5] + [16] * 8 + list(pair) + [16] * 8 + [5]))
    assert np.max(np.abs(dnl)) == pytest.approx(0.75)
    assert dnl[8] == pytest.approx(pair[0] / 16 - 1)
    assert dnl[9] == pytest.approx(pair[1] / 16 - 1)
    assert missing == 0


def test_missing_code_is_counted():
    levels, codes = sweep([5] + [16] * 10 + [5])
    codes = np.where(codes >= 6, codes + 1, codes)
    inner, dnl, missing = code_density(levels, codes)
    assert missing == 1
    assert dnl[inner == 6][0] < -0.9


def test_uneven_levels_fail():
    levels, codes = sweep([5] + [16] * 10 + [5])
    levels[40] += 3e-6
    with pytest.raises(MeasureError):
        code_density(levels, codes)


def test_levels_and_codes_of_unequal_length_fail():
    levels, codes = sweep([5] + [16] * 10 + [5])
    with pytest.raises(MeasureError):
        code_density(levels[:-1], codes)


# ----------------------------------------------------------------------------
# SNDR
# ----------------------------------------------------------------------------
def sine_record(amplitude=400.0, periods=32, samples=1280):
    n = np.arange(samples)
    return 500 + amplitude * np.sin(2 * np.pi * periods * n / samples), n


def test_harmonic_sets_the_sndr():
    sine, n = sine_record()
    distorted = sine + 0.4 * np.sin(2 * np.pi * 3 * 32 * n / 1280)
    assert sndr_db(distorted, 32)[0] == pytest.approx(60.0, abs=0.01)


def test_harmonic_at_half_the_size_reads_6_db_better():
    sine, n = sine_record()
    large = sndr_db(sine + 0.4 * np.sin(2 * np.pi * 96 * n / 1280), 32)[0]
    small = sndr_db(sine + 0.2 * np.sin(2 * np.pi * 96 * n / 1280), 32)[0]
    assert small - large == pytest.approx(20 * math.log10(2), abs=0.01)


def test_white_noise_sets_the_sndr():
    sine, _ = sine_record()
    noise = np.random.default_rng(7).normal(0, 0.4, sine.size)
    expected = 10 * math.log10(400.0 ** 2 / 2 / np.var(noise))
    assert sndr_db(sine + noise, 32)[0] == pytest.approx(expected, abs=0.05)


def test_quantised_sine_reads_near_ten_bits():
    sine, _ = sine_record(amplitude=511.5, periods=31, samples=4096)
    assert sndr_db(np.round(sine), 31)[0] == pytest.approx(6.02 * 10 + 1.76, abs=0.5)


def test_signal_in_the_wrong_bin_reads_low():
    sine, n = sine_record()
    assert sndr_db(sine + 0.4 * np.sin(2 * np.pi * 96 * n / 1280), 31)[0] < 0


def test_garbled_record_fails():
    sine, _ = sine_record()
    sine[10] = np.nan
    with pytest.raises(MeasureError):
        sndr_db(sine, 32)
    with pytest.raises(MeasureError):
        sndr_db(sine[:4], 32)


# ----------------------------------------------------------------------------
# Files between the tools and the model
# ----------------------------------------------------------------------------
def test_codes_file_read_and_garbled_fails(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("28.0510 56\n43.6510 112\n")
    assert list(read_codes(str(path))) == [56, 112]
    path.write_text("28.0510 56\n43.6510\n")
    with pytest.raises(MeasureError):
        read_codes(str(path))


def test_quiet_parameters_need_a_noise_line(tmp_path):
    source, quiet = tmp_path / "params.txt", tmp_path / "quiet.txt"
    source.write_text("slope_v_per_us 0.0089\nnoise_v 0.00014\n")
    quiet_parameters(str(source), str(quiet))
    assert "noise_v          0" in quiet.read_text()
    source.write_text("slope_v_per_us 0.0089\n")
    with pytest.raises(MeasureError):
        quiet_parameters(str(source), str(quiet))


# ----------------------------------------------------------------------------
# The model itself in Icarus
# ----------------------------------------------------------------------------
PLAIN = {"vlow_v": 0.1, "start_v": 0.0, "slope_v_per_us": 0.01, "wake_us": 3.0,
         "pedestal_v": 0.0, "droop_v_per_us": 0.0, "offset_v": 0.0, "delay_ns": 0.0,
         "noise_v": 0.0, "seed": 1}


@pytest.fixture(scope="module")
def model_image(tmp_path_factory):
    image = tmp_path_factory.mktemp("model") / "adc_model.vvp"
    sources = [os.path.join(ROOT, name) for name in
               ("model/adc_model_tb.sv", "model/adc_model.sv", "rtl/adc_ctrl.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", str(image)] + sources, check=True)
    return image


def model_codes(image, folder, levels, inl=None, auto=False, **changes):
    params = folder / "params.txt"
    params.write_text("".join(f"{name} {value}\n" for name, value in {**PLAIN, **changes}.items()))
    stimulus = folder / "levels.txt"
    stimulus.write_text("".join(f"{level}\n" for level in levels))
    codes = folder / "codes.txt"
    command = ["vvp", "-n", str(image), f"+params={params}", f"+levels={stimulus}", f"+codes={codes}"]
    if inl is not None:
        table = folder / "inl.txt"
        table.write_text("".join(f"{level} {error}\n" for level, error in inl))
        command.append(f"+inl={table}")
    if auto:
        command.append("+auto_pd")
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise RuntimeError(result.stdout + result.stderr)
    return list(read_codes(str(codes)))


def test_model_code_is_the_count_of_the_crossing(model_image, tmp_path):
    # 1 mV a count: the crossing falls 0.05 count after clock 100 and 150
    assert model_codes(model_image, tmp_path, [0.20005, 0.25005]) == [100, 150]


def test_model_auto_mode_wakes_for_each_conversion(model_image, tmp_path):
    # The release comes 20 us after the blocks wake. A ramp current that
    # takes 21 us starts 1 us (10 counts) late in auto mode alone.
    levels = [0.20005, 0.25005]
    assert model_codes(model_image, tmp_path, levels, auto=True) == [100, 150]
    assert model_codes(model_image, tmp_path, levels, wake_us=21.0) == [100, 150]
    assert model_codes(model_image, tmp_path, levels, wake_us=21.0, auto=True) == [110, 160]


def test_model_terms_move_the_code_with_their_signs(model_image, tmp_path):
    level = [0.30005]
    assert model_codes(model_image, tmp_path, level, pedestal_v=0.005) == [205]
    assert model_codes(model_image, tmp_path, level, offset_v=-0.003) == [197]
    assert model_codes(model_image, tmp_path, level, start_v=0.004) == [196]
    assert model_codes(model_image, tmp_path, level, delay_ns=500) == [205]
    assert model_codes(model_image, tmp_path, level, slope_v_per_us=0.02) == [100]
    assert model_codes(model_image, tmp_path, level, droop_v_per_us=0.0001) == [202]


def test_model_inl_table_shifts_the_crossing(model_image, tmp_path):
    table = [(0.1, 0.0), (0.25, 0.0), (0.3, 0.002), (0.35, 0.0), (0.9, 0.0)]
    assert model_codes(model_image, tmp_path, [0.30005, 0.40005], inl=table) == [198, 300]


def test_model_noise_is_seeded(model_image, tmp_path):
    levels = [0.30005 + 0.0001 * k for k in range(20)]
    quiet = model_codes(model_image, tmp_path, levels)
    first = model_codes(model_image, tmp_path, levels, noise_v=0.002, seed=3)
    again = model_codes(model_image, tmp_path, levels, noise_v=0.002, seed=3)
    other = model_codes(model_image, tmp_path, levels, noise_v=0.002, seed=4)
    assert first == again
    assert first != quiet and first != other
    assert max(abs(a - b) for a, b in zip(first, quiet)) < 12


def test_model_overrange_leaves_no_trip_behind(model_image, tmp_path):
    # 1.5 V crosses 140 us after its release, inside the next conversion
    assert model_codes(model_image, tmp_path, [1.5, 0.30005, 0.30005]) == [1023, 200, 200]


def test_model_input_below_the_ramp_reads_zero(model_image, tmp_path):
    assert model_codes(model_image, tmp_path, [0.05]) == [0]


def test_model_rejects_a_garbled_parameter_file(model_image, tmp_path):
    with pytest.raises(RuntimeError):
        model_codes(model_image, tmp_path, [0.3], slope=0.01)
    bad = tmp_path / "bad.txt"
    bad.write_text("slope_v_per_us\n")
    result = subprocess.run(["vvp", "-n", str(model_image), f"+params={bad}",
                             f"+levels={bad}", f"+codes={tmp_path / 'c.txt'}"],
                            capture_output=True, text=True)
    assert "FATAL" in result.stdout + result.stderr


def test_model_rejects_a_missing_inl_file(model_image, tmp_path):
    params = tmp_path / "params.txt"
    params.write_text("".join(f"{name} {value}\n" for name, value in PLAIN.items()))
    result = subprocess.run(["vvp", "-n", str(model_image), f"+params={params}",
                             f"+inl={tmp_path / 'none.txt'}", f"+levels={params}",
                             f"+codes={tmp_path / 'c.txt'}"], capture_output=True, text=True)
    assert "FATAL" in result.stdout + result.stderr
