#!/usr/bin/env python3
# ============================================================================
# device_area.py   drawn device area of SPICE subcircuits
# ============================================================================
"""Device area of each subcircuit, and an estimate of its block area."""

import argparse
import re
import sys

# MOS w x l is doubled for the source and drain diffusion and their contacts.
# MIM counts w x l and res_high_po its body alone, without the heads.
MOS_OVERHEAD = 2.0

MOS_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_(?:01v8(?:_lvt|_hvt)?|g5v0d10v5|03v3_nvt|05v0_nvt)$")
MIM_MODEL = re.compile(r"^sky130_fd_pr__cap_mim_m[34]_[12]$")
RES_MODEL = re.compile(r"^sky130_fd_pr__res_high_po(?:_(\d+)p(\d+))?$")


class DeviceAreaError(Exception):
    """A netlist line that can't be read as a known device."""


# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------
def logical_lines(text):
    """Lines with continuations joined and comments removed, with line numbers."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.split(r"[$;]", raw, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise DeviceAreaError(f"line {number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        else:
            lines.append((number, stripped))
    return lines


def subcircuits(text):
    """Map of subcircuit name to its instance lines."""
    cells = {}
    current = None
    for number, line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise DeviceAreaError(f"line {number}: .subckt inside {current}")
            if len(words) < 2:
                raise DeviceAreaError(f"line {number}: .subckt without a name")
            current = words[1]
            cells[current] = []
        elif keyword == ".ends":
            if current is None:
                raise DeviceAreaError(f"line {number}: .ends outside a subcircuit")
            current = None
        elif current is not None:
            cells[current].append((number, line))
    if current is not None:
        raise DeviceAreaError(f"{current}: no .ends")
    return cells


def split_instance(number, line):
    """Model name and parameters of an X instance line."""
    words = line.split()
    positional = [word for word in words if "=" not in word]
    if len(positional) < 3:
        raise DeviceAreaError(f"line {number}: no nodes or model in '{line}'")
    parameters = {}
    for word in words[len(positional):]:
        if "=" not in word:
            raise DeviceAreaError(f"line {number}: '{word}' after the parameters")
        key, value = word.split("=", 1)
        try:
            parameters[key.lower()] = float(value)
        except ValueError:
            raise DeviceAreaError(f"line {number}: {key}={value} is not a number") from None
    return positional[-1], parameters


def dimension(number, parameters, key):
    if key not in parameters:
        raise DeviceAreaError(f"line {number}: no {key}=")
    value = parameters[key]
    if value <= 0:
        raise DeviceAreaError(f"line {number}: {key}={value} is not positive")
    return value


# ----------------------------------------------------------------------------
# Areas
# ----------------------------------------------------------------------------
def device_area(number, model, parameters, overhead=MOS_OVERHEAD):
    """Kind and drawn area in um2 of one kit device."""
    copies = parameters.get("m", 1.0) * parameters.get("mult", 1.0)
    if MOS_MODEL.match(model):
        area = overhead * dimension(number, parameters, "w") * dimension(number, parameters, "l")
        return "mos", copies * area
    if MIM_MODEL.match(model):
        return "mim", copies * dimension(number, parameters, "w") * dimension(number, parameters, "l")
    match = RES_MODEL.match(model)
    if match:
        if match.group(1) is not None:
            width = float(f"{match.group(1)}.{match.group(2)}")
        else:
            width = dimension(number, parameters, "w")
        return "res", copies * width * dimension(number, parameters, "l")
    return None, 0.0


def cell_areas(cells, name, overhead=MOS_OVERHEAD, stack=()):
    """Device area by kind of one subcircuit, with its own subcircuits expanded."""
    if name not in cells:
        raise DeviceAreaError(f"no subcircuit {name}")
    if name in stack:
        raise DeviceAreaError(f"{name} instantiates itself")
    totals = {"mos": 0.0, "mim": 0.0, "res": 0.0}
    for number, line in cells[name]:
        letter = line[0].upper()
        if letter in "CRLVIE":
            continue
        if letter != "X":
            raise DeviceAreaError(f"line {number}: element '{line.split()[0]}' is not counted")
        model, parameters = split_instance(number, line)
        if model in cells:
            inner = cell_areas(cells, model, overhead, stack + (name,))
            for kind in totals:
                totals[kind] += inner[kind]
            continue
        kind, area = device_area(number, model, parameters, overhead)
        if kind is None:
            raise DeviceAreaError(f"line {number}: unknown device {model}")
        totals[kind] += area
    totals["device"] = totals["mos"] + totals["mim"] + totals["res"]
    return totals


def read_cells(paths):
    cells = {}
    for path in paths:
        try:
            with open(path) as handle:
                text = handle.read()
        except OSError as error:
            raise DeviceAreaError(f"{path}: {error.strerror}") from None
        found = subcircuits(text)
        if not found:
            raise DeviceAreaError(f"{path}: no subcircuit")
        cells.update(found)
    return cells


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Drawn device area of SPICE subcircuits.")
    parser.add_argument("netlists", nargs="+", help="SPICE files, one or more subcircuits each")
    parser.add_argument("--overhead", type=float, default=MOS_OVERHEAD,
                        help=f"MOS area over w x l (default {MOS_OVERHEAD})")
    parser.add_argument("--drawn", metavar="CELL=UM2",
                        help="a drawn cell's area, whose ratio to its device area scales the rest")
    options = parser.parse_args(argv)

    try:
        cells = read_cells(options.netlists)
        areas = {name: cell_areas(cells, name, options.overhead) for name in cells}
        ratio = None
        if options.drawn:
            drawn_cell, _, value = options.drawn.partition("=")
            if drawn_cell not in areas:
                raise DeviceAreaError(f"--drawn: no subcircuit {drawn_cell}")
            try:
                ratio = float(value) / areas[drawn_cell]["device"]
            except ValueError:
                raise DeviceAreaError(f"--drawn: {value} is not a number") from None
    except DeviceAreaError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    header = f"{'cell':<24}{'mos':>10}{'mim':>10}{'res':>10}{'device':>10}"
    print(f"MOS overhead {options.overhead:g}, areas in um2")
    if ratio is not None:
        print(f"drawn to device area ratio {ratio:.3f} from {drawn_cell}")
        header += f"{'estimate':>11}"
    print(header)
    for name, area in areas.items():
        row = f"{name:<24}" + "".join(f"{area[kind]:>10.0f}" for kind in ("mos", "mim", "res", "device"))
        if ratio is not None:
            row += f"{ratio * area['device']:>11.0f}"
        print(row)
    return 0


if __name__ == "__main__":
    sys.exit(main())
