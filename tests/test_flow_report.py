import json
import subprocess
import sys
from pathlib import Path

import pytest

from ringfilter.flow_report import FlowReportError, corner_slack, figures, route_violations

ROOT = Path(__file__).resolve().parent.parent


def sta_figures(setup, hold):
    return f"[setup]\nworst slack {setup}\n[hold]\nworst slack {hold}\n"


def write_case(folder, slow, fast, route):
    paths = {"slow": folder / "sta_slow.rpt", "fast": folder / "sta_fast.rpt", "route": folder / "5_2_route.json"}
    paths["slow"].write_text(slow)
    paths["fast"].write_text(fast)
    paths["route"].write_text(route)
    return paths


def run_report(paths):
    command = [sys.executable, "-m", "ringfilter.flow_report",
               "--slow", str(paths["slow"]), "--fast", str(paths["fast"]), "--route", str(paths["route"])]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


# SLACK

def test_known_slack():
    assert corner_slack(sta_figures("6.0612", "0.1182"), "slow") == pytest.approx(0.1182)


def test_worst_of_setup_and_hold_either_way():
    assert corner_slack(sta_figures("0.2500", "1.7500"), "a") == pytest.approx(0.25)
    assert corner_slack(sta_figures("1.7500", "0.2500"), "b") == pytest.approx(0.25)


def test_sections_in_either_order():
    text = "[hold]\nworst slack -0.0300\n\n[setup]\nworst slack 4.1000\n"
    assert corner_slack(text, "swapped") == pytest.approx(-0.03)


@pytest.mark.parametrize("text, message", [
    ("[setup]\nworst slack 6.0612\n", r"no \[hold\] section"),
    ("[hold]\nworst slack 0.1182\n", r"no \[setup\] section"),
    ("[setup]\nworst slack 6.0612\n[hold]\n", r"\[hold\] holds no slack"),
    ("", r"no \[setup\] section"),
])
def test_missing_section_fails(text, message):
    with pytest.raises(FlowReportError, match=message):
        corner_slack(text, "fast.rpt")


@pytest.mark.parametrize("line", [
    "worst slack 6.06x2",
    "worst slack",
    "worst slack INF",
    "Error: sta_corner.tcl, 12 no clocks",
])
def test_garbled_line_fails(line):
    text = f"[setup]\n{line}\n[hold]\nworst slack 0.1182\n"
    with pytest.raises(FlowReportError, match="fast.rpt: line 2"):
        corner_slack(text, "fast.rpt")


def test_unconstrained_check_fails():
    with pytest.raises(FlowReportError, match="no constrained setup path"):
        corner_slack(sta_figures("1000000000000000019884624838656.0000", "0.1"), "slow.rpt")


def test_repeated_section_fails():
    text = sta_figures("6.0", "0.1") + "[hold]\nworst slack 0.2\n"
    with pytest.raises(FlowReportError, match="appears twice"):
        corner_slack(text, "slow.rpt")


# ROUTE

def test_route_violations_read():
    assert route_violations(json.dumps({"detailedroute__route__drc_errors": 3}), "route") == 3


@pytest.mark.parametrize("text", [
    json.dumps({"detailedroute__route__drc_errors__iter:0": 3}),
    json.dumps({"detailedroute__route__drc_errors": "0"}),
    json.dumps({"detailedroute__route__drc_errors": -1}),
    "{\"detailedroute__route__drc_errors\": 0",
])
def test_route_violations_unreadable_fails(text):
    with pytest.raises(FlowReportError, match="5_2_route.json"):
        route_violations(text, "5_2_route.json")


# COMMAND

def test_command_prints_three_figures(tmp_path):
    paths = write_case(tmp_path, sta_figures("6.0612", "0.1182"), sta_figures("6.6111", "0.0506"),
                       json.dumps({"detailedroute__route__drc_errors": 0}))
    result = run_report(paths)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "slack_slow_ns = 0.1182",
        "slack_fast_ns = 0.0506",
        "route_violations = 0",
    ]


def test_command_names_missing_file(tmp_path):
    paths = write_case(tmp_path, sta_figures("6.0", "0.1"), sta_figures("6.0", "0.1"),
                       json.dumps({"detailedroute__route__drc_errors": 0}))
    paths["fast"].unlink()
    result = run_report(paths)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "sta_fast.rpt" in result.stderr


def test_command_prints_nothing_on_garbled_report(tmp_path):
    paths = write_case(tmp_path, sta_figures("6.0", "0.1"), "[setup]\nworst slack ?\n",
                       json.dumps({"detailedroute__route__drc_errors": 0}))
    result = run_report(paths)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "sta_fast.rpt: line 2" in result.stderr


def test_figures_fail_on_missing_route_metrics(tmp_path):
    paths = write_case(tmp_path, sta_figures("6.0", "0.1"), sta_figures("6.0", "0.1"), "{}")
    with pytest.raises(FlowReportError, match="5_2_route.json: no detailedroute__route__drc_errors"):
        figures(paths["slow"], paths["fast"], paths["route"])
