# ============================================================================
# model_params.py   model parameters from block simulations
# ============================================================================
"""Runs the model's two block decks at the signoff corner and writes its parameters."""

import os
import re
import subprocess

import numpy as np

from noise_integral import rms_noise
from ramp_fit import grid_line, ramp_inl_mv
from settle import period_average, settle_time
from waveform import MeasureError, falling_edge, read_wrdata

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RAMP_DECK = os.path.join(ROOT, "model", "ramp_params.sp")
COMPARATOR_DECK = os.path.join(ROOT, "model", "comparator_params.sp")

LOW_V = 0.1
HIGH_V = 0.9

# The run fits the whole span and holds mid-span, so that the droop is read
# before the comparator's pair starts to switch. Every model bench takes its
# parameters from it.
BLOCK_RUN = {"held_v": 0.5, "stop_us": 110.0}
CLOCK_S = 100e-9
SETTLE_S = 20e-9
APPROACH_V = 0.1
FINAL_S = 2e-6
NOISE_SEED = 1

# The ramp run's tolerances leave about 0.1 % of integration noise on the
# ramp current, so the wake-up time is read to 1 % of its settled value. The
# 0.1 % figure of the specification is the wakeup bench's.
WAKE_BAND = 1e-2

RAMP_SIGNALS = ["ramp", "rst", "vlow", "hold", "vin", "trk", "cmp_b", "pd", "current"]

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


# ----------------------------------------------------------------------------
# Decks and runs
# ----------------------------------------------------------------------------
def write_deck(body, path, header, netlist, params):
    """Deck of body with its title line first, then the includes and params."""
    with open(body) as handle:
        lines = handle.read().splitlines()
    if not lines or lines[0].startswith(("*", ".")):
        raise MeasureError(f"{body}: no title line")
    with open(path, "w") as handle:
        handle.write(lines[0] + "\n")
        handle.write(f".include {header}\n.include {netlist}\n")
        for name, value in params.items():
            handle.write(f".param {name} = {value}\n")
        handle.write("\n".join(lines[1:]) + "\n")


def start_ngspice(deck, folder):
    """Start a deck in batch mode in folder, and return the running process."""
    name = os.path.splitext(os.path.basename(deck))[0]
    with open(os.path.join(folder, name + ".log"), "w") as log, \
            open(os.path.join(folder, name + ".err"), "w") as err:
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=err)
    process.deck = deck
    process.log = os.path.join(folder, name + ".log")
    return process


def finish_ngspice(process):
    """Wait for a started deck and return its standard output."""
    returncode = process.wait()
    with open(process.log) as handle:
        text = handle.read()
    if returncode != 0:
        raise MeasureError(f"{process.deck}: ngspice exited with {returncode}")
    if re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        raise MeasureError(f"{process.deck}: ngspice reported an error")
    return text


def run_ngspice(deck, folder):
    """Run a deck in batch mode in folder and return its standard output."""
    return finish_ngspice(start_ngspice(deck, folder))


def figures(text, names):
    """Values printed as 'name = number' for each of names."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{match.group(1)}: not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError("not printed: " + ", ".join(missing))
    return found


# ----------------------------------------------------------------------------
# Waveform measures
# ----------------------------------------------------------------------------
def crossing(time, value, level, after, rising=True):
    """First time after a given time at which value passes level, interpolated."""
    begin = int(np.searchsorted(time, after))
    if rising:
        hits = np.nonzero((value[begin:-1] < level) & (value[begin + 1:] >= level))[0]
    else:
        hits = np.nonzero((value[begin:-1] > level) & (value[begin + 1:] <= level))[0]
    if hits.size == 0:
        raise MeasureError(f"no crossing of {level:g} after {after:g} s")
    k = begin + hits[0]
    fraction = (level - value[k]) / (value[k + 1] - value[k])
    return float(time[k] + fraction * (time[k + 1] - time[k]))


def ramp_line(time, ramp, release, low=LOW_V, high=HIGH_V, period=CLOCK_S):
    """Least-squares line of the ramp from low to high, on clock-period means.

    Returns the slope in V/s, the line's value at the release, and the line's
    levels at the period centres with the ramp's deviation from it there.
    """
    start = release if np.interp(release, time, ramp) >= low else crossing(time, ramp, low, release)
    stop = crossing(time, ramp, high, start)
    if stop - start < 10 * period:
        raise MeasureError("the span lasts under ten clock periods")
    centres, means, slope, offset = grid_line(time, ramp, start, stop, period)
    levels = slope * centres + offset
    return float(slope), float(slope * release + offset), levels, means - levels


def hold_figures(time, hold, vin, ramp, edge, settle=SETTLE_S, approach=APPROACH_V):
    """Pedestal in V and droop in V/s of the held input.

    The droop is read from settle after the hold edge until the ramp comes
    within approach of the held value, where the comparator's pair starts to
    draw charge from it.
    """
    before = float(np.interp(edge - settle, time, vin))
    first = edge + settle
    held = float(np.interp(first, time, hold))
    last = crossing(time, ramp, held - approach, first)
    if last - first < 1e-6:
        raise MeasureError("the ramp comes near the held value within 1 us of the hold edge")
    droop = (float(np.interp(last, time, hold)) - held) / (last - first)
    return held - before, droop


def wake_time(time, current, power_down, release, final=FINAL_S, band=WAKE_BAND):
    """Power-down release to the ramp current within band of its value before the ramp release."""
    event = falling_edge(time, power_down)
    keep = time <= release - CLOCK_S
    averaged_time, averaged = period_average(time[keep], current[keep], CLOCK_S)
    return settle_time(averaged_time, averaged, event, band=band, final_window=final)


def ramp_parameters(path, high=HIGH_V):
    """Every parameter that the ramp transient sets, from its wrdata file."""
    time, waves = read_wrdata(path, len(RAMP_SIGNALS))
    wave = dict(zip(RAMP_SIGNALS, waves))
    release = falling_edge(time, wave["rst"])
    edge = falling_edge(time, wave["trk"])
    if abs(edge - release) > 5e-9:
        raise MeasureError("hold edge and ramp release are more than 5 ns apart")

    slope, start_line, levels, deviation = ramp_line(time, wave["ramp"], release, high=high)
    vlow = float(np.interp(release - SETTLE_S, time, wave["vlow"]))
    pedestal, droop = hold_figures(time, wave["hold"], wave["vin"], wave["ramp"], edge)

    # trip against the ramp crossing the model's held value
    half = 0.5 * float(np.max(wave["cmp_b"]))
    trip = crossing(time, wave["cmp_b"], half, release + CLOCK_S)
    held = float(np.interp(edge - SETTLE_S, time, wave["vin"])) + pedestal
    line = held + droop * (time - edge)
    meet = crossing(time, wave["ramp"] - line, 0.0, release)
    if trip <= release + CLOCK_S:
        raise MeasureError("the comparator output is high at the release")

    return {
        "vlow_v": vlow,
        "start_v": start_line - vlow,
        "slope_v_per_us": 1e-6 * slope,
        "wake_us": 1e6 * wake_time(time, wave["current"], wave["pd"], release),
        "pedestal_v": pedestal,
        "droop_v_per_us": 1e-6 * droop,
        "trip_ns": 1e9 * (trip - meet),
        "ramp_inl_mv": ramp_inl_mv(time, wave["ramp"], release, high=high),
    }, levels, deviation


# ----------------------------------------------------------------------------
# Parameter files
# ----------------------------------------------------------------------------
PARAMETER_ORDER = ["vlow_v", "start_v", "slope_v_per_us", "wake_us", "pedestal_v",
                   "droop_v_per_us", "offset_v", "delay_ns", "noise_v", "seed"]


def write_parameters(path, values, source):
    with open(path, "w") as handle:
        handle.write(f"# model parameters, generated by tools/model_params.py from {source}\n")
        for name in PARAMETER_ORDER:
            handle.write(f"{name:<16} {values[name]:.9g}\n")


def write_inl(path, levels, deviation, source):
    with open(path, "w") as handle:
        handle.write(f"# ramp INL profile, generated by tools/model_params.py from {source}\n")
        handle.write("# level_v  deviation_v\n")
        for level, error in zip(levels, deviation):
            handle.write(f"{level:.7f} {error:.4e}\n")


def extract(folder, header, netlist):
    """Run both decks in folder, write model_params.txt and model_inl.txt there.

    Returns the figures to print.
    """
    params = {"vheld": BLOCK_RUN["held_v"], "stop_time": f"{BLOCK_RUN['stop_us']:g}u"}
    ramp_deck = os.path.join(folder, "ramp_params.sp")
    comparator_deck = os.path.join(folder, "comparator_params.sp")
    write_deck(RAMP_DECK, ramp_deck, header, netlist, params)
    write_deck(COMPARATOR_DECK, comparator_deck, header, netlist, params)

    offset = figures(run_ngspice(comparator_deck, folder), ["offset_v"])["offset_v"]
    run_ngspice(ramp_deck, folder)
    frequency, (density,) = read_wrdata(os.path.join(folder, "comparator_noise.txt"), 1)
    noise = rms_noise(frequency, density)

    values, levels, deviation = ramp_parameters(os.path.join(folder, "ramp_params.txt"))

    # the offset is static, so the rest of the trip time is delay
    values["offset_v"] = offset
    values["noise_v"] = noise
    values["seed"] = NOISE_SEED
    values["delay_ns"] = values["trip_ns"] - 1e3 * offset / values["slope_v_per_us"]
    if values["delay_ns"] < 0:
        raise MeasureError(f"comparator delay comes out negative ({values['delay_ns']:.3g} ns)")

    source = "ramp_params.sp and comparator_params.sp"
    write_parameters(os.path.join(folder, "model_params.txt"), values, source)
    write_inl(os.path.join(folder, "model_inl.txt"), levels, deviation, source)
    return values
