import os
import subprocess
import sys

import pytest
from conftest import CASES, ROOT

import flow_figures

MET = os.path.join(CASES, "flow_timing_met.rpt")
VIOLATED = os.path.join(CASES, "flow_timing_violated.rpt")
DRC = os.path.join(CASES, "flow_route_drc.rpt")
CLEAN = os.path.join(CASES, "flow_summary_clean.rpt")
ANTENNAS = os.path.join(CASES, "flow_summary_antennas.rpt")


def run(*args):
    return subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "flow_figures.py"), *args],
                          capture_output=True, text=True)


def printed(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def write(path, text):
    path.write_text(text)
    return str(path)


def paths(text, section):
    """Path blocks of one section of a timing report."""
    body = text.split(f"== {section}\n", 1)[1].split("\n== ", 1)[0]
    return ["Startpoint:" + block for block in body.split("Startpoint:")[1:]]


def two_path_report(first, second, hold):
    return "== constraints\n== setup\n" + first + second + "== hold\n" + hold


# known reports of the routed logic at the slow corner, at 50 ns and at 15 ns
def test_setup_and_hold_of_a_met_report():
    assert flow_figures.worst_slack(MET, "setup") == pytest.approx(4.6107)
    assert flow_figures.worst_slack(MET, "hold") == pytest.approx(0.2982)


def test_negative_slack_keeps_its_sign():
    assert flow_figures.worst_slack(VIOLATED, "setup") == pytest.approx(-1.8779)
    assert flow_figures.worst_slack(VIOLATED, "hold") == pytest.approx(0.2982)


def test_worst_path_in_either_order(tmp_path):
    with open(VIOLATED) as stream:
        blocks = paths(stream.read(), "setup")
    met = next(block for block in blocks if "5.5200   slack (MET)" in block)
    violated = next(block for block in blocks if "-1.8779   slack (VIOLATED)" in block)
    for order, (first, second) in enumerate([(met, violated), (violated, met)]):
        report = write(tmp_path / f"order{order}.rpt", two_path_report(first, second, met))
        assert flow_figures.worst_slack(report, "setup") == pytest.approx(-1.8779)
        assert flow_figures.worst_slack(report, "hold") == pytest.approx(5.52)


def test_router_markers_are_counted():
    assert flow_figures.drc_markers(DRC) == 4


def test_empty_router_report_is_clean(tmp_path):
    assert flow_figures.drc_markers(write(tmp_path / "drc.rpt", "")) == 0


def test_antennas_count_the_violating_pins():
    assert flow_figures.summary(CLEAN)[0] == 0
    antennas, cells = flow_figures.summary(ANTENNAS)
    assert antennas == 3
    assert cells == {"logic_cells": 186, "logic_area_um2": 3521.75, "fill_cells": 380,
                     "die_area_um2": 14956.07}


def test_whole_bench_output():
    values = printed(run("--slow", VIOLATED, "--fast", MET, "--drc", DRC, "--summary", ANTENNAS,
                         "--stretch", MET))
    assert values == {"setup_slack_ns": pytest.approx(-1.8779), "hold_slack_ns": pytest.approx(0.2982),
                      "route_violations": 7, "logic_cells": 186,
                      "logic_area_um2": pytest.approx(3521.75), "fill_cells": 380,
                      "die_area_um2": pytest.approx(14956.07),
                      "stretch_setup_slack_ns": pytest.approx(4.6107)}


# reports that are missing or garbled must fail the bench
def garbled_cases(tmp_path):
    with open(MET) as stream:
        text = stream.read()
    return {
        "missing": str(tmp_path / "absent.rpt"),
        "empty": write(tmp_path / "empty.rpt", ""),
        "truncated": write(tmp_path / "truncated.rpt", text[:text.index("== setup") + 9]),
        "no hold": write(tmp_path / "no_hold.rpt", text[:text.index("== hold")]),
        "garbled slack": write(tmp_path / "garbled.rpt", text.replace("slack (MET)", "slack (M?T)")),
        "one unreadable slack": write(tmp_path / "unreadable.rpt",
                                      text.replace("4.6107   slack (MET)", "4.61O7   slack (MET)", 1)),
        "constraint warning": write(tmp_path / "warning.rpt", text.replace(
            "== constraints\n", "== constraints\nWarning: There are 3 unconstrained endpoints.\n")),
        "tool error": write(tmp_path / "error.rpt", "[ERROR STA-0110] only one of -early and -late\n"),
    }


@pytest.mark.parametrize("name", ["missing", "empty", "truncated", "no hold", "garbled slack",
                                  "one unreadable slack", "constraint warning", "tool error"])
def test_bad_timing_report_fails(tmp_path, name):
    report = garbled_cases(tmp_path)[name]
    result = run("--slow", report, "--fast", report, "--drc", DRC, "--summary", CLEAN)
    assert result.returncode != 0
    assert result.stdout == ""


def test_bad_router_report_fails(tmp_path):
    garbled = write(tmp_path / "drc.rpt", "violation type: Metal Spacing\n\tsrcs: net:a\n12 markers\n")
    for drc in (garbled, str(tmp_path / "absent.rpt")):
        result = run("--slow", MET, "--fast", MET, "--drc", drc, "--summary", CLEAN)
        assert result.returncode != 0
        assert result.stdout == ""


def test_bad_summary_fails(tmp_path):
    with open(CLEAN) as stream:
        text = stream.read()
    cases = [text.replace("[INFO ANT-0001] Found 0 pin violations.\n", ""),
             text.replace("fill_cells 380\n", ""),
             text.replace("== cells\n", ""),
             ""]
    for index, case in enumerate(cases):
        summary = write(tmp_path / f"summary{index}.rpt", case)
        result = run("--slow", MET, "--fast", MET, "--drc", DRC, "--summary", summary)
        assert result.returncode != 0, case
        assert result.stdout == ""
