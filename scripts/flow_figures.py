#!/usr/bin/env python3
"""Figures of the routed logic from the flow bench's reports: slack, route violations and cells."""

import argparse
import re
import sys

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
SECTION = re.compile(r"^== (\S+)\s*$")
CONSTRAINT_WARNING = re.compile(r"^Warning: ")
NET_ANTENNAS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations")
PIN_ANTENNAS = re.compile(r"\[INFO ANT-0001\] Found (\d+) pin violations")
DRC_MARKER = re.compile(r"^violation type:")
DRC_DETAIL = re.compile(r"^\s+(srcs:|bbox\s*=)")
CELL_LINE = re.compile(r"^(logic_cells|logic_area_um2|fill_cells|die_area_um2) (\d+(?:\.\d+)?)\s*$")


class ReportError(Exception):
    pass


def sections(text, path):
    """Lines of each '== name' section of an OpenROAD report."""
    found = {}
    name = None
    for line in text.splitlines():
        match = SECTION.match(line)
        if match:
            name = match.group(1)
            found[name] = []
        elif name is not None:
            found[name].append(line)
    if not found:
        raise ReportError(f"{path}: no report sections")
    return found


def read(path):
    try:
        with open(path) as stream:
            return stream.read()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from error


def worst_slack(path, section):
    """Worst slack of the paths that one section of a timing report lists."""
    found = sections(read(path), path)
    if "constraints" not in found:
        raise ReportError(f"{path}: no constraint check")
    warnings = [line for line in found["constraints"] if CONSTRAINT_WARNING.match(line)]
    if warnings:
        raise ReportError(f"{path}: {warnings[0]}")
    if section not in found:
        raise ReportError(f"{path}: no {section} section")
    slacks = []
    for line in found[section]:
        match = SLACK.match(line)
        if match:
            slacks.append(float(match.group(1)))
        elif "slack (" in line:
            raise ReportError(f"{path}: unreadable slack '{line.strip()}'")
    if not slacks:
        raise ReportError(f"{path}: no {section} path")
    return min(slacks)


def drc_markers(path):
    """Markers in the detailed router's final DRC report, which is empty when routing is clean."""
    count = 0
    for line in read(path).splitlines():
        if DRC_MARKER.match(line):
            count += 1
        elif line.strip() and not DRC_DETAIL.match(line):
            raise ReportError(f"{path}: unexpected line '{line.strip()}'")
    return count


def summary(path):
    """Antenna violations and cell counts of the routed design."""
    found = sections(read(path), path)
    for name in ("antennas", "cells"):
        if name not in found:
            raise ReportError(f"{path}: no {name} section")
    text = "\n".join(found["antennas"])
    nets, pins = NET_ANTENNAS.search(text), PIN_ANTENNAS.search(text)
    if not nets or not pins:
        raise ReportError(f"{path}: no antenna check result")
    cells = {}
    for line in found["cells"]:
        match = CELL_LINE.match(line)
        if match:
            cells[match.group(1)] = float(match.group(2))
    missing = {"logic_cells", "logic_area_um2", "fill_cells", "die_area_um2"} - set(cells)
    if missing:
        raise ReportError(f"{path}: no {', '.join(sorted(missing))}")
    # A net breaks the rule at one or more gates, so pins count at least as many as nets.
    antennas = max(int(nets.group(1)), int(pins.group(1)))
    return antennas, cells


def figures(slow, fast, drc, summary_path, stretch=None):
    antennas, cells = summary(summary_path)
    result = {
        "setup_slack_ns": worst_slack(slow, "setup"),
        "hold_slack_ns": worst_slack(fast, "hold"),
        "route_violations": drc_markers(drc) + antennas,
        "logic_cells": int(cells["logic_cells"]),
        "logic_area_um2": cells["logic_area_um2"],
        "fill_cells": int(cells["fill_cells"]),
        "die_area_um2": cells["die_area_um2"],
    }
    if stretch:
        result["stretch_setup_slack_ns"] = worst_slack(stretch, "setup")
    return result


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--slow", required=True, help="timing report at the slow corner")
    parser.add_argument("--fast", required=True, help="timing report at the fast corner")
    parser.add_argument("--drc", required=True, help="the detailed router's DRC report")
    parser.add_argument("--summary", required=True, help="antenna check and cell counts")
    parser.add_argument("--stretch", help="timing report at the slow corner for 40 MS/s")
    args = parser.parse_args(argv[1:])

    try:
        result = figures(args.slow, args.fast, args.drc, args.summary, args.stretch)
    except ReportError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main(sys.argv)
