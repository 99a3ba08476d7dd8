#!/usr/bin/env python3
"""Write the routed logic (Yosys JSON of the flow's netlist) as a SPICE subcircuit of the kit's standard cells."""

import argparse
import json
import re
import sys

TOP = "cocado_logic"
SUBCIRCUIT = "cocado_logic_cells"

# RTL port vectors and their pin names at the cocado level
PIN_NAMES = {"clkd": "CLKD", "pd": "PD", "dh": "DH", "dl": "DL", "flash": "F", "code": "D", "valid": "VALID"}
PIN_ORDER = (["CLKD", "PD"] + [f"DH{i}" for i in range(1, 7)] + [f"DL{i}" for i in range(1, 7)]
             + ["F0", "F1", "F2"] + [f"D{i}" for i in range(8)] + ["VALID", "VDDD", "VSS"])
SUPPLIES = {"VDD": "VDDD", "VSS": "VSS"}


def read_cell_pins(path):
    pins = {}
    with open(path) as stream:
        for line in stream:
            match = re.match(r"\.subckt\s+(\S+)\s+(.*)", line, re.IGNORECASE)
            if match:
                pins[match.group(1)] = match.group(2).split()
    return pins


def port_nets(module):
    nets = {}
    for name, port in module["ports"].items():
        if name not in PIN_NAMES:
            sys.exit(f"netlist_spice: unexpected port {name}")
        bits = port["bits"]
        offset = port.get("offset", 0)
        for i, bit in enumerate(bits):
            index = offset + (len(bits) - 1 - i if port.get("upto") else i)
            scalar = len(bits) == 1 and name in ("clkd", "pd", "valid")
            nets[bit] = PIN_NAMES[name] if scalar else f"{PIN_NAMES[name]}{index}"
    return nets


def output_pins(netlist, kind):
    """Output pins of a kit cell, from the Liberty view that Yosys read with the netlist."""
    ports = netlist["modules"].get(kind, {}).get("ports", {})
    return {pin for pin, port in ports.items() if port.get("direction") == "output"}


def convert(netlist, cell_pins):
    module = netlist.get("modules", {}).get(TOP)
    if module is None:
        sys.exit(f"netlist_spice: module {TOP} not in the netlist")
    nets = port_nets(module)
    missing = sorted(set(PIN_ORDER) - set(nets.values()) - set(SUPPLIES.values()))
    if missing:
        sys.exit(f"netlist_spice: ports missing from the netlist: {' '.join(missing)}")

    def net(bit):
        if bit in ("0", "1", "x", "z"):
            sys.exit(f"netlist_spice: constant {bit} left in the netlist; map it to a tie cell")
        return nets.get(bit, f"n{bit}")

    lines = [f".subckt {SUBCIRCUIT} {' '.join(PIN_ORDER)}"]
    for index, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in cell_pins:
            sys.exit(f"netlist_spice: {kind} is not a kit cell")
        if "decap" in kind:
            sys.exit(f"netlist_spice: decap cell {kind} found; only sg13g2_fill may fill")
        nodes = []
        for pin in cell_pins[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in cell["connections"]:
                nodes.append(net(cell["connections"][pin][0]))
            elif pin in output_pins(netlist, kind):
                # The clock tree builder leaves dummy loads with their outputs open.
                nodes.append(f"open{index}_{pin}")
            else:
                sys.exit(f"netlist_spice: {kind} pin {pin} unconnected")
        lines.append(f"X{index} {' '.join(nodes)} {kind}")
    lines.append(f".ends {SUBCIRCUIT}")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON of the routed netlist")
    parser.add_argument("cells", help="the kit's standard-cell SPICE file")
    parser.add_argument("output")
    args = parser.parse_args()

    try:
        with open(args.netlist) as stream:
            netlist = json.load(stream)
    except (OSError, ValueError) as error:
        sys.exit(f"netlist_spice: {args.netlist}: {error}")
    lines = convert(netlist, read_cell_pins(args.cells))
    with open(args.output, "w") as stream:
        stream.write("* cocado_logic as sg13g2 standard cells, fill included, from the routed netlist\n")
        stream.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
