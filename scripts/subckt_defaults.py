#!/usr/bin/env python3
"""Append a schematic's parameter defaults to the .subckt line xschem wrote."""
import re
import sys
from pathlib import Path

schematic, netlist = Path(sys.argv[1]), Path(sys.argv[2])
if not netlist.is_file() or ".subckt" not in netlist.read_text():
    sys.exit(f"{netlist}: xschem wrote no subcircuit")

# xschem leaves a top-level subcircuit's template out of its .subckt line
match = re.search(r'template="([^"]*)"', schematic.read_text())
defaults = match.group(1).split() if match else []
lines = netlist.read_text().splitlines()
for index, line in enumerate(lines):
    if line.startswith(".subckt"):
        lines[index] = " ".join([line] + defaults)
        break
netlist.write_text("\n".join(lines) + "\n")
