import copy
import json
import os
import subprocess
import sys

import pytest
from conftest import CASES, ROOT

import netlist_spice

NETLIST = os.path.join(CASES, "flow_netlist_small.json")
CELLS = os.path.join(CASES, "flow_cell_pins.spice")


@pytest.fixture
def netlist():
    with open(NETLIST) as stream:
        return json.load(stream)


def cells_of(lines):
    """Cell lines by their kit cell, instance numbers left out."""
    return sorted(" ".join(line.split()[1:]) for line in lines if line.startswith("X"))


def cell(netlist, name):
    return netlist["modules"]["cocado_logic"]["cells"][name]


def test_known_netlist():
    with open(NETLIST) as stream:
        lines = netlist_spice.convert(json.load(stream), netlist_spice.read_cell_pins(CELLS))
    assert lines[0].split()[1:] == ["cocado_logic_cells", *netlist_spice.PIN_ORDER]
    assert lines[-1] == ".ends cocado_logic_cells"
    body = cells_of(lines)
    assert "D0 n29 DH1 n28 VDDD VSS sg13g2_dfrbpq_1" in body
    assert "n28 PD VDDD VSS sg13g2_inv_1" in body
    assert "n29 CLKD VDDD VSS sg13g2_buf_4" in body
    assert "VALID VDDD VSS sg13g2_tiehi" in body
    assert len(body) == 6


def test_fill_cells_are_kept():
    with open(NETLIST) as stream:
        lines = netlist_spice.convert(json.load(stream), netlist_spice.read_cell_pins(CELLS))
    assert "VDDD VSS sg13g2_fill_2" in cells_of(lines)


def test_open_output_gets_its_own_node(netlist):
    lines = netlist_spice.convert(netlist, netlist_spice.read_cell_pins(CELLS))
    load = [line for line in lines if line.endswith("sg13g2_buf_1")]
    assert len(load) == 1
    node, driver = load[0].split()[1:3]
    assert node.startswith("open") and driver == "n29"


@pytest.mark.parametrize("slip", ["open input", "decap", "unknown cell", "constant", "missing port"])
def test_broken_netlist_fails(netlist, slip):
    broken = copy.deepcopy(netlist)
    if slip == "open input":
        del cell(broken, "code[0]$_DFF_PN0_")["connections"]["D"]
    elif slip == "decap":
        cell(broken, "FILLER_0_0")["type"] = "sg13g2_decap_4"
    elif slip == "unknown cell":
        cell(broken, "_10_")["type"] = "nokit_inv_1"
    elif slip == "constant":
        cell(broken, "code[0]$_DFF_PN0_")["connections"]["D"] = ["0"]
    else:
        del broken["modules"]["cocado_logic"]["ports"]["valid"]
    with pytest.raises(SystemExit) as failure:
        netlist_spice.convert(broken, netlist_spice.read_cell_pins(CELLS))
    assert failure.value.code != 0


def run(source, tmp_path):
    output = tmp_path / "cells.spice"
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "netlist_spice.py"), source,
                             CELLS, str(output)], capture_output=True, text=True)
    return result, output


def test_command_writes_the_subcircuit(tmp_path):
    result, output = run(NETLIST, tmp_path)
    assert result.returncode == 0, result.stderr
    assert output.read_text().count("\nX") == 6


@pytest.mark.parametrize("text", ["", '{"modules": {', '{"creator": "yosys"}'])
def test_garbled_or_missing_json_fails(tmp_path, text):
    source = tmp_path / "netlist.json"
    source.write_text(text)
    for path in (str(source), str(tmp_path / "absent.json")):
        result, output = run(path, tmp_path)
        assert result.returncode != 0
        assert not output.exists()
