# ============================================================================
# test_logic.py   known-answer tests of the flow report parser
# ============================================================================
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

from flow_figures import figures, route_violations, worst_slack  # noqa: E402
from waveform import MeasureError  # noqa: E402


def path(slack):
    status = "VIOLATED" if slack < 0 else "MET"
    return f"""Startpoint: count[3]$_DFFE_PP0P_ (rising edge-triggered flip-flop clocked by clk)
Endpoint: code[3]$_DFFE_PP0P_ (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
-------------------------------------------------------------
           {slack:.4f}   slack ({status})
"""


POWER = """Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           1.830619e-05 3.568308e-08 4.502665e-08 1.838690e-05  52.9%
Clock                9.176507e-06 6.553659e-06 7.061680e-11 1.573024e-05  45.3%
------------------------------------------------------------------------
Total                2.769635e-05 7.015275e-06 4.599086e-08 3.475762e-05 100.0%
                            79.7%        20.2%         0.1%
"""

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 144.
[INFO DRT-0199]   Number of violations = 43.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
"""


def make_report(setup=(12.5, 30.25), hold=(0.8, 0.2), power=POWER, end=True):
    parts = []
    for corner, setup_slack, hold_slack in zip(("slow", "fast"), setup, hold):
        parts += [f"### setup {corner}", path(79.0), path(setup_slack)]
        parts += [f"### hold {corner}", path(hold_slack), path(19.6)]
    parts += ["### power typical", power]
    parts += ["### core", "core width um 75.440", "core height um 73.440"]
    if end:
        parts.append("### end")
    return "\n".join(parts) + "\n"


# Known answers

def test_known_report():
    result = figures(make_report(), ROUTE_LOG.format(last=0))
    assert result["setup_slack_ns"] == pytest.approx(12.5)
    assert result["hold_slack_ns"] == pytest.approx(0.2)
    assert result["power_uw"] == pytest.approx(34.75762, rel=1e-6)
    assert result["core_area_um2"] == pytest.approx(75.44 * 73.44, rel=1e-9)
    assert result["route_violations"] == 0


def test_violated_slack_keeps_its_sign():
    result = figures(make_report(setup=(-0.31, 5.0), hold=(0.4, -0.05)), ROUTE_LOG.format(last=0))
    assert result["setup_slack_ns"] == pytest.approx(-0.31)
    assert result["hold_slack_ns"] == pytest.approx(-0.05)


def test_last_router_iteration_counts():
    assert route_violations(ROUTE_LOG.format(last=7)) == 7


# Worst of unequal values, in both orders

@pytest.mark.parametrize("setup, hold", [((3.0, 9.0), (0.1, 0.7)), ((9.0, 3.0), (0.7, 0.1))])
def test_worst_corner_in_either_order(setup, hold):
    result = figures(make_report(setup=setup, hold=hold), ROUTE_LOG.format(last=0))
    assert result["setup_slack_ns"] == pytest.approx(3.0)
    assert result["hold_slack_ns"] == pytest.approx(0.1)


@pytest.mark.parametrize("first, second", [(2.5, 40.0), (40.0, 2.5)])
def test_worst_path_in_either_order(first, second):
    lines = (path(first) + path(second)).splitlines()
    assert worst_slack(lines) == pytest.approx(2.5)


# Missing or garbled input

def test_truncated_report_fails():
    with pytest.raises(MeasureError):
        figures(make_report(end=False), ROUTE_LOG.format(last=0))


def test_missing_corner_fails():
    report = make_report().replace("### hold fast", "### hold other")
    with pytest.raises(MeasureError):
        figures(report, ROUTE_LOG.format(last=0))


def test_garbled_slack_fails():
    report = make_report().replace("12.5000   slack (MET)", "12.5x   slack (MET)")
    with pytest.raises(MeasureError):
        figures(report, ROUTE_LOG.format(last=0))


def test_section_without_paths_fails():
    with pytest.raises(MeasureError):
        worst_slack(["No paths found."])


def test_garbled_power_fails():
    with pytest.raises(MeasureError):
        figures(make_report(power=POWER.replace("3.475762e-05", "n/a")), ROUTE_LOG.format(last=0))


def test_unfinished_route_fails():
    with pytest.raises(MeasureError):
        route_violations("[INFO DRT-0199]   Number of violations = 0.\n")


def test_missing_files_exit_nonzero(tmp_path):
    script = os.path.join(ROOT, "tools", "flow_figures.py")
    missing = str(tmp_path / "none.rpt")
    result = subprocess.run([sys.executable, script, missing, missing], capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout
