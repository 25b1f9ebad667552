# ============================================================================
# test_device_area.py   known-answer tests of the device area sum
# ============================================================================
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

from device_area import MOS_OVERHEAD, DeviceAreaError, cell_areas, main, subcircuits  # noqa: E402

BLOCK = """\
* ==========================================================================
* block.spice   one device of each kind
* ==========================================================================
.subckt block VDD VSS A B
XM1  A  B  VSS VSS sky130_fd_pr__nfet_01v8     w=2 l=3 ad=0.58 as=0.58
+ pd=4.58 ps=4.58                                   $ continued
XM2  A  B  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5   ; unit
XC1  A  VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=12
XR1  A  B   VSS sky130_fd_pr__res_high_po_0p69 l=40
Cw1  A  VSS 20f
.ends block
"""


def areas_of(text, name="block"):
    return cell_areas(subcircuits(text), name)


# Known answers

def test_each_kind_gives_its_area():
    area = areas_of(BLOCK)
    assert area["mos"] == pytest.approx(MOS_OVERHEAD * (2 * 3 + 4 * 0.5), rel=1e-12)
    assert area["mim"] == pytest.approx(120.0, rel=1e-12)
    assert area["res"] == pytest.approx(0.69 * 40, rel=1e-12)
    assert area["device"] == pytest.approx(area["mos"] + 120.0 + 27.6, rel=1e-12)


def test_overhead_scales_mos_alone():
    cells = subcircuits(BLOCK)
    single = cell_areas(cells, "block", overhead=1.0)
    double = cell_areas(cells, "block", overhead=2.0)
    assert double["mos"] == pytest.approx(2 * single["mos"], rel=1e-12)
    assert double["mim"] == single["mim"]
    assert double["res"] == single["res"]


def test_inner_subcircuit_is_counted_once_an_instance():
    text = BLOCK + ".subckt pair VDD VSS A B\nX1 VDD VSS A B block\nX2 VDD VSS B A block\n.ends pair\n"
    assert areas_of(text, "pair")["device"] == pytest.approx(2 * areas_of(BLOCK)["device"], rel=1e-12)


def test_ramp_generator_capacitors():
    with open(os.path.join(ROOT, "spice", "ramp_gen.spice")) as handle:
        area = areas_of(handle.read(), "ramp_gen")
    assert area["mim"] == pytest.approx(25 * 400 + 31 * 31 + 7.8 * 7.8, rel=1e-9)


# Garbled and missing input

@pytest.mark.parametrize("line", [
    "XM3 A B VSS VSS sky130_fd_pr__nfet_01v8 w=abc l=1",
    "XM3 A B VSS VSS sky130_fd_pr__nfet_01v8 w=1",
    "XM3 A B VSS VSS sky130_fd_pr__nfet_01v8 w=-1 l=1",
    "XM3 A B VSS VSS sky130_fd_pr__nfet_01v9 w=1 l=1",
    "XC2 A VSS sky130_fd_pr__cap_mim_m3_1 w=10 l= 12",
    "MN1 A B VSS VSS nmos w=1 l=1",
])
def test_garbled_line_fails(line):
    text = BLOCK.replace(".ends block", line + "\n.ends block")
    with pytest.raises(DeviceAreaError):
        areas_of(text)


def test_unclosed_subcircuit_fails():
    with pytest.raises(DeviceAreaError):
        subcircuits(BLOCK.replace(".ends block", ""))


def test_missing_file_fails(tmp_path, capsys):
    assert main([str(tmp_path / "none.spice")]) != 0
    assert "error" in capsys.readouterr().err


def test_drawn_ratio_scales_every_cell(tmp_path, capsys):
    path = tmp_path / "block.spice"
    path.write_text(BLOCK)
    device = areas_of(BLOCK)["device"]
    assert main([str(path), f"--drawn=block={3 * device}"]) == 0
    output = capsys.readouterr().out
    assert "ratio 3.000" in output
    assert f"{3 * device:.0f}" in output.splitlines()[-1].split()[-1]
