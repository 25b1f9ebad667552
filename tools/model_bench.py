# ============================================================================
# model_bench.py   model benches: agreement, linearity, SNDR
# ============================================================================
"""Command benches of the real-number model: python3 tools/model_bench.py BENCH."""

import math
import os
import re
import subprocess
import sys

import numpy as np

from model_params import ROOT, extract, figures, finish_ngspice, start_ngspice
from waveform import MeasureError, main_guard, report

MODEL_SOURCES = ["model/adc_model_tb.sv", "model/adc_model.sv", "rtl/adc_ctrl.sv"]
CONVERT_DECK = os.path.join(ROOT, "benches", "adc_convert.sp")
COSIM = os.path.join(ROOT, "build", "cosim", "adc_ctrl")

LOW_V = 0.1
HIGH_V = 0.9
NOMINAL_LSB_V = 0.8 / 896

# Codes of adc_convert in the order of its ends of conversion. The last input
# lies at the low end point and is not one of the three compared, so its code
# is printed where the circuit gives one and is not required.
CONVERT_CODES = ["code_150mv", "code_200mv", "code_250mv", "code_100mv"]
COMPARED_CODES = ["code_150mv", "code_200mv", "code_250mv"]
CONVERT_SOURCES = {"VPD": "pd", "VSTRT": "start", "VIN": "vin"}
CONVERT_CLOCK = ["0", "{vdd}", "50n", "2n", "2n", "48n", "100n"]

# The input rises by an eighth of a nominal count from one conversion to the
# next, so each code width is known to an eighth of a count.
LINEARITY_STEPS_PER_LSB = 8

# At exactly 4 kS/s a 100 Hz sine repeats its phase every 40 samples. The
# record is 32 whole periods (1280 samples), so it is coherent and needs no
# window, and the comparator noise is drawn anew for every sample. The
# quantization error repeats with the phase and falls on the harmonics of
# 100 Hz, where it is counted as distortion.
SAMPLE_RATE_HZ = 4000.0
SINE_HZ = 100.0
SINE_PERIODS = 32
FIRST_START_US = 22.0


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------
def signoff_paths():
    paths = {}
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(name)
        if not value:
            raise MeasureError(f"{name} is not set")
        paths[name] = value
    return paths["SIGNOFF_DIR"], paths["SIGNOFF_HEADER"], paths["SIGNOFF_NETLIST"]


def compile_model(folder):
    image = os.path.join(folder, "adc_model.vvp")
    sources = [os.path.join(ROOT, source) for source in MODEL_SOURCES]
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", image] + sources,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError("iverilog failed: " + result.stderr.strip())
    return image


def run_model(image, folder, params, inl, stimulus, mode, name):
    """Run the model on an events or levels file and return its codes."""
    codes_path = os.path.join(folder, name + "_codes.txt")
    command = ["vvp", "-n", image, f"+params={params}", f"+inl={inl}",
               f"+{mode}={stimulus}", f"+codes={codes_path}"]
    with open(os.path.join(folder, name + "_model.log"), "w") as log:
        result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(os.path.join(folder, name + "_model.log")) as handle:
        text = handle.read()
    if result.returncode != 0 or "FATAL" in text or "conversions = " not in text:
        raise MeasureError(f"model run {name} failed, see {name}_model.log")
    return read_codes(codes_path)


def read_codes(path):
    codes = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if len(fields) != 2:
                raise MeasureError(f"{path}:{number}: expected time and code")
            codes.append(int(fields[1]))
    return np.array(codes, dtype=int)


def quiet_parameters(source, path):
    """Copy of a parameter file with the comparator noise set to zero."""
    with open(source) as handle:
        lines = handle.read().splitlines()
    if not any(line.split()[:1] == ["noise_v"] for line in lines):
        raise MeasureError(f"{source}: no noise_v line")
    with open(path, "w") as handle:
        for line in lines:
            handle.write("noise_v          0\n" if line.split()[:1] == ["noise_v"] else line + "\n")


# ----------------------------------------------------------------------------
# Measures
# ----------------------------------------------------------------------------
def code_density(levels, codes):
    """DNL in LSB of each inner code and the number of missing inner codes.

    levels must rise in equal steps. The first and last codes seen are cut
    short by the ends of the sweep and are left out; the LSB is the mean
    width of the inner codes.
    """
    levels = np.asarray(levels, dtype=float)
    codes = np.asarray(codes, dtype=int)
    if levels.size != codes.size:
        raise MeasureError("levels and codes differ in number")
    if levels.size < 3:
        raise MeasureError("fewer than three levels")
    steps = np.diff(levels)
    if np.any(steps <= 0) or np.ptp(steps) > 1e-6 * np.mean(steps):
        raise MeasureError("levels do not rise in equal steps")
    first, last = int(codes.min()), int(codes.max())
    if last - first < 3:
        raise MeasureError("the sweep covers fewer than two inner codes")
    hits = np.bincount(codes - first, minlength=last - first + 1)[1:-1]
    dnl = hits / hits.mean() - 1.0
    inner = np.arange(first + 1, last)
    return inner, dnl, int(np.sum(hits == 0))


def sndr_db(codes, periods):
    """SNDR of a coherently sampled sine holding exactly periods cycles.

    Every bin but DC and the signal's counts against the signal.
    """
    values = np.asarray(codes, dtype=float)
    count = values.size
    if count < 8 or periods < 1 or 2 * periods >= count:
        raise MeasureError("record too short for its number of periods")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a code is not finite")
    power = np.abs(np.fft.rfft(values - values.mean())) ** 2
    power[1:] *= 2
    if count % 2 == 0:
        power[-1] /= 2
    signal = power[periods]
    rest = power[1:].sum() - signal
    if signal <= 0:
        raise MeasureError("no signal in the record")
    if rest <= 0:
        raise MeasureError("no noise or distortion in the record")
    return 10 * math.log10(signal / rest), power


# ----------------------------------------------------------------------------
# Whole-circuit sequence of adc_convert
# ----------------------------------------------------------------------------
def deck_lines(text):
    """Lines of a deck with continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def spice_number(token):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([fpnumk]?)", token.lower())
    if not match:
        raise MeasureError(f"not a number: {token}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def convert_events(text):
    """Events of the model testbench for the stimulus of the adc_convert deck.

    Logic sources change state at the middle of their edges; the input takes
    each corner value of its PWL at that corner's time.
    """
    events = []
    clock = None
    for line in deck_lines(text):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "VCLK":
            clock = re.findall(r"[^\s(),]+", line.split("(", 1)[1])
        if fields[0] not in CONVERT_SOURCES:
            continue
        signal = CONVERT_SOURCES[fields[0]]
        body = re.search(r"pwl\((.*)\)", line, re.IGNORECASE)
        if not body:
            raise MeasureError(f"{fields[0]}: no PWL")
        tokens = body.group(1).split()
        if len(tokens) % 2:
            raise MeasureError(f"{fields[0]}: odd PWL")
        points = [(spice_number(t), 1.0 if v == "{vdd}" else spice_number(v))
                  for t, v in zip(tokens[::2], tokens[1::2])]
        if signal == "vin":
            events += [(t, signal, v) for t, v in points]
            continue
        events.append((0.0, signal, points[0][1]))
        for (t0, v0), (t1, v1) in zip(points[:-1], points[1:]):
            if v0 != v1:
                events.append((0.5 * (t0 + t1), signal, v1))
    if clock != CONVERT_CLOCK:
        raise MeasureError("the clock of adc_convert is not the one the model testbench runs")
    if {signal for _, signal, _ in events} != set(CONVERT_SOURCES.values()):
        raise MeasureError("adc_convert lacks one of its stimulus sources")
    return sorted(events, key=lambda event: event[0])


def write_events(path, events, source):
    with open(path, "w") as handle:
        handle.write(f"# model events, generated by tools/model_bench.py from {source}\n")
        for time, signal, value in events:
            handle.write(f"{1e6 * time:.4f} {signal} {value:.6f}\n")


def whole_circuit_deck(path, text, header, netlist):
    """adc_convert after the corner's header and netlist, with $ROOT filled in."""
    lines = text.splitlines()
    with open(path, "w") as handle:
        handle.write("model_agreement: whole-circuit conversions of adc_convert\n")
        handle.write(f".include {header}\n.include {netlist}\n")
        handle.write(".control\nset num_threads=1\n.endc\n")
        handle.write("\n".join(lines[1:]).replace("$ROOT", ROOT) + "\n")


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------
def start_whole_circuit(folder, header, netlist):
    if not os.path.isfile(COSIM):
        raise MeasureError(f"{COSIM} is missing, run make rtl")
    with open(CONVERT_DECK) as handle:
        text = handle.read()
    deck = os.path.join(folder, "adc_convert.sp")
    whole_circuit_deck(deck, text, header, netlist)
    return start_ngspice(deck, folder)


def agreement(folder, image, whole_circuit):
    with open(CONVERT_DECK) as handle:
        text = handle.read()
    log = finish_ngspice(whole_circuit)
    circuit = figures(log, COMPARED_CODES)
    try:
        circuit.update(figures(log, CONVERT_CODES[len(COMPARED_CODES):]))
    except MeasureError:
        pass

    events = os.path.join(folder, "agreement_events.txt")
    write_events(events, convert_events(text), "benches/adc_convert.sp")
    model = run_model(image, folder, os.path.join(folder, "model_params.txt"),
                      os.path.join(folder, "model_inl.txt"), events, "events", "agreement")
    if model.size != len(CONVERT_CODES):
        raise MeasureError(f"the model made {model.size} conversions, not {len(CONVERT_CODES)}")

    result = {}
    for name, code in zip(CONVERT_CODES, model):
        if name in circuit:
            result["circuit_" + name] = circuit[name]
        result["model_" + name] = float(code)
    result["code_error"] = max(abs(result["model_" + name] - circuit[name]) for name in COMPARED_CODES)
    return result


def linearity(folder, image):
    step = NOMINAL_LSB_V / LINEARITY_STEPS_PER_LSB
    levels = LOW_V + step * np.arange(int(round((HIGH_V - LOW_V) / step)) + 1)
    levels_path = os.path.join(folder, "linearity_levels.txt")
    np.savetxt(levels_path, levels, fmt="%.7f",
               header="input levels, generated by tools/model_bench.py")

    # comparator noise off, because one draw a conversion would scatter code widths
    params = os.path.join(folder, "model_params_quiet.txt")
    quiet_parameters(os.path.join(folder, "model_params.txt"), params)
    codes = run_model(image, folder, params, os.path.join(folder, "model_inl.txt"),
                      levels_path, "levels", "linearity")
    if codes.size != levels.size:
        raise MeasureError(f"the model made {codes.size} conversions for {levels.size} levels")
    inner, dnl, missing = code_density(levels, codes)

    np.savetxt(os.path.join(folder, "transfer.txt"), np.column_stack([levels, codes]),
               fmt=["%.7f", "%d"], header="input_v code, generated by tools/model_bench.py")
    np.savetxt(os.path.join(folder, "dnl.txt"), np.column_stack([inner, dnl]),
               fmt=["%d", "%.4f"], header="code dnl_lsb, generated by tools/model_bench.py")
    return {"dnl_lsb": float(np.max(np.abs(dnl))), "missing_codes": missing,
            "first_code": int(codes.min()), "last_code": int(codes.max())}


def sndr(folder, image):
    samples = int(round(SINE_PERIODS * SAMPLE_RATE_HZ / SINE_HZ))
    period_us = 1e6 / SAMPLE_RATE_HZ
    centre, amplitude = 0.5 * (LOW_V + HIGH_V), 0.5 * (HIGH_V - LOW_V)

    # The model keeps nothing from one conversion to the next, so setting the
    # input well before each start is the same as sampling a continuous sine
    # at the hold edges.
    events = [(0.0, "vin", centre), (1e-6, "pd", 0.0)]
    for n in range(samples):
        begin = FIRST_START_US + n * period_us
        value = centre + amplitude * math.sin(2 * math.pi * SINE_HZ * n / SAMPLE_RATE_HZ)
        events += [((begin - 10.0) * 1e-6, "vin", value), (begin * 1e-6, "start", 1.0),
                   ((begin + 0.3) * 1e-6, "start", 0.0)]
    events_path = os.path.join(folder, "sndr_events.txt")
    write_events(events_path, events, "a 100 Hz sine at 4 kS/s")

    codes = run_model(image, folder, os.path.join(folder, "model_params.txt"),
                      os.path.join(folder, "model_inl.txt"), events_path, "events", "sndr")
    if codes.size != samples:
        raise MeasureError(f"the model made {codes.size} conversions for {samples} samples")
    ratio, power = sndr_db(codes, SINE_PERIODS)

    frequency = np.arange(power.size) * SAMPLE_RATE_HZ / samples
    relative = 10 * np.log10(np.maximum(power, 1e-30) / power[SINE_PERIODS])
    np.savetxt(os.path.join(folder, "spectrum.txt"), np.column_stack([frequency, relative])[1:],
               fmt=["%.4f", "%.2f"], header="frequency_hz power_dbc, generated by tools/model_bench.py")
    return {"sndr_db": ratio, "samples": samples}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("agreement", "linearity", "sndr"):
        raise MeasureError("usage: model_bench.py agreement|linearity|sndr")
    folder, header, netlist = signoff_paths()

    # The whole circuit runs beside the block decks, because the agreement
    # bench takes as long as the longer of the two.
    if sys.argv[1] == "agreement":
        whole_circuit = start_whole_circuit(folder, header, netlist)
        try:
            parameters = extract(folder, header, netlist)
            result = agreement(folder, compile_model(folder), whole_circuit)
        finally:
            if whole_circuit.poll() is None:
                whole_circuit.kill()
                whole_circuit.wait()
        report({**parameters, **result})
        return

    parameters = extract(folder, header, netlist)
    image = compile_model(folder)
    if sys.argv[1] == "linearity":
        result = linearity(folder, image)
    else:
        result = sndr(folder, image)
    report({**parameters, **result})


if __name__ == "__main__":
    main_guard(main)
