#!/usr/bin/env python3
"""MOSFET count of a subcircuit, through the hierarchy of the cells' SPICE files."""
import re
import sys
from pathlib import Path

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


def read_subcircuits(paths):
    subcircuits = {}
    name = None
    for path in paths:
        lines = Path(path).read_text().splitlines()
        joined = []
        for line in lines:
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:]
            else:
                joined.append(line)
        for line in joined:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            key = words[0].lower()
            if key == ".subckt":
                name = words[1]
                subcircuits[name] = []
            elif key == ".ends":
                name = None
            elif name and key.startswith("x"):
                nodes = [w for w in words[1:] if "=" not in w]
                params = dict(re.findall(r"(\w+)=(\S+)", line))
                multiplier = int(float(params.get("m", "1")))
                subcircuits[name].append((nodes[-1], multiplier))
    return subcircuits


def count(subcircuits, top, memo=None):
    memo = {} if memo is None else memo
    if top in memo:
        return memo[top]
    if top not in subcircuits:
        raise SystemExit(f"mosfet_count: subcircuit {top} is not defined")
    total = 0
    for master, multiplier in subcircuits[top]:
        if master in DEVICES:
            total += multiplier
        elif master in subcircuits:
            total += multiplier * count(subcircuits, master, memo)
    memo[top] = total
    return total


def main(argv):
    if len(argv) < 3:
        raise SystemExit("usage: mosfet_count.py TOP FILE...")
    subcircuits = read_subcircuits(argv[2:])
    print(f"{argv[1]} = {count(subcircuits, argv[1])}")
    for name in sorted(subcircuits):
        if name != argv[1]:
            print(f"  {name} = {count(subcircuits, name)}")


if __name__ == "__main__":
    main(sys.argv)
