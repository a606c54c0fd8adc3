#!/usr/bin/env python3
"""Differential capacitance of a drawn section's integrating nodes, extracted against schematic.

Each node pair is driven by a differential ac current at fp while the other pair is held at
ac ground by 1 F to vss, so C = Im(2 I / Vd) / w counts p-to-n coupling twice, as the filter's
differential signal does. The schematic reference is the section as designed
(build/cells/sectionN_design.spice): the synthesis' unit counts and trim, with the 20 fF per
side of wire estimate that left the schematic when the section was drawn.
"""
import argparse
import json
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from palm import bench, spice, synthesis  # noqa: E402

VIEWS = ("schematic", "extracted")
DRIVE = 1e-6
NODES = ("n1", "n2")
GM_CODE, Q_CODE = 16, 12
PRODUCT_TOLERANCE = 0.001
RATIO_TOLERANCE = 0.005
TRIM_LEAST = 0.3
CELLS = bench.ROOT / "build" / "cells"

# each section's load as it sits in palm_core: the next section's input mirrors, or the output
# stage into 2 pF
LOADS = {
    1: ([],
        ["xloadp outp outp outp vdd 0 current_mirror nin=24 n1=16 n2=7",
         "xloadn outn outn outn vdd 0 current_mirror nin=24 n1=16 n2=7"]),
    2: ([],
        ["xloadp outp outp outp vdd 0 current_mirror nin=33 n1=16 n2=1",
         "xloadn outn outn outn vdd 0 current_mirror nin=33 n1=16 n2=1"]),
    3: ([CELLS / "inverter_stage.spice", bench.ROOT / "spice" / "output_stage.spice"],
        ["xload outp outn stagep stagen vdd 0 output_stage",
         "cstagep stagep 0 2p",
         "cstagen stagen 0 2p"]),
}


def view_path(section, view):
    if view == "extracted":
        return bench.ROOT / "build" / "extracted" / f"section{section}.spice"
    return CELLS / f"section{section}_design.spice"


def probe_netlist(section, view, folder):
    """The section with its node pairs brought out as ports, under a name of its own."""
    source = view_path(section, view)
    if not source.is_file():
        raise spice.SimulationError(f"{source} not built (make cells, or make "
                                    f"{source.relative_to(bench.ROOT)})")
    text = source.read_text()
    pattern = re.compile(rf"^\.subckt section{section} (.*)$", re.M | re.I)
    if not pattern.search(text):
        raise spice.SimulationError(f"{source}: no .subckt section{section}")
    text = pattern.sub(lambda match: f".subckt section{section}_probe {match.group(1)} "
                       "n1p n1n n2p n2n", text, count=1)
    path = folder / f"section{section}_{view}_probe.spice"
    path.write_text(text)
    return path


def deck(s, section, view, node, folder):
    held = "n2" if node == "n1" else "n1"
    rail, quad = bench.rail_voltage(GM_CODE), bench.rail_voltage(Q_CODE, "q")
    includes, load = LOADS[section]
    # the section's own arrays come with its netlist; spice/capacitors.spice would override the
    # design view's, since ngspice keeps the first definition
    return "\n".join([
        f"* section {section} {node} differential capacitance, {view}",
        f".include {s.header}",
        f".include {CELLS / 'transconductor.spice'}",
        f".include {CELLS / 'current_mirror.spice'}",
        *(f".include {path}" for path in includes),
        f".include {probe_netlist(section, view, folder)}",
        f"vvdd vdd 0 {rail:.6f}",
        f"vvddq vddq 0 {quad:.6f}",
        "vrst int_rst 0 0",
        f"vrst_n int_rst_n 0 {s.vddd}",
        f"vbank bank_en 0 {s.vddd if s.range_5m else 0}",
        "iin inn inp dc 0",
        f"xsection inp inn outp outn vdd vddq 0 int_rst int_rst_n bank_en n1p n1n n2p n2n "
        f"section{section}_probe",
        *load,
        f"chold_p {held}p 0 1",
        f"chold_n {held}n 0 1",
        f"iinj {node}n {node}p dc 0 ac {DRIVE:g}",
        f"xunit unit 0 cap_cmim w={synthesis.UNIT_CAP_SIDE} l={synthesis.UNIT_CAP_SIDE}",
        "runit unit 0 1g",
        f"iunit 0 unit dc 0 ac {DRIVE:g}",
        ".option method=gear reltol=1e-4",
        ".control",
        f"ac lin 1 {s.fp:g} {s.fp:g}",
        f"let vd = v({node}p) - v({node}n)",
        f"let cnode = imag({2 * DRIVE:g} / vd) / (2 * pi * {s.fp:g})",
        f"let cunit = imag({DRIVE:g} / v(unit)) / (2 * pi * {s.fp:g})",
        "print cnode cunit",
        ".endc", ".end", ""])


def setup(section, view, corner, range_5m):
    """A plain run's corner, without the filter's cells that bench.setup gathers."""
    values = bench.CORNERS[corner]
    folder = (bench.ROOT / "build" / "runs" / "node_capacitance" / f"section{section}" / view
              / f"{corner}_r{range_5m}")
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text("\n".join(bench.corner_header(corner)) + "\n")
    return bench.Setup(corner, values["vddh"], values["vddd"], values["temp"], str(header), "",
                       folder, "", range_5m, values["process"])


def measure(section, corner, range_5m, view):
    s = setup(section, view, corner, range_5m)
    figures = {}
    for node in NODES:
        values = s.run(deck(s, section, view, node, s.folder), node)
        if "cnode" not in values or "cunit" not in values:
            raise spice.SimulationError(f"{s.folder}/{node}.log: no capacitance printed")
        figures[node] = values["cnode"]
        figures["unit"] = values["cunit"]
    return figures


def drawn(section):
    """Each node's present offsets from the schematic design, and its trim where it has one."""
    design = synthesis.unit_capacitors()
    offsets = {}
    for node in NODES:
        name = f"section{section}_node{node[-1]}"
        offsets[node] = {"main": 0, "bank": 0, **synthesis.LAYOUT_UNITS.get(name, {})}
        if design[name]["trim"]:
            offsets[node].setdefault("trim", design[name]["trim"])
    return offsets


def residuals(reference, one, two):
    product = one * two / (reference["n1"] * reference["n2"]) - 1
    ratio = one / two / (reference["n1"] / reference["n2"]) - 1
    return product, ratio


def resize(section, table, corner):
    """Whole units and a trim on each array that bring both nodes back to the schematic's.

    The mains are set from the 10 MHz range and the banks from the 5 MHz range, after the mains'
    change, which the 5 MHz nodes carry as well. Each part's new amount is split into whole units
    and a trim of TRIM_LEAST to 1 + TRIM_LEAST of a unit, so that the trim stays a drawable plate.
    """
    present = drawn(section)
    wide, narrow = table[(corner, 0, "schematic")], table[(corner, 1, "schematic")]
    wide_drawn, narrow_drawn = table[(corner, 0, "extracted")], table[(corner, 1, "extracted")]
    unit = wide_drawn["unit"]
    proposal = {}
    for node in NODES:
        main_step = (wide[node] - wide_drawn[node]) / unit
        bank_step = (narrow[node] - narrow_drawn[node]) / unit - main_step
        entry = {}
        for part, trim, step in (("main", "trim", main_step), ("bank", "bank_trim", bank_step)):
            total = present[node][part] + present[node].get(trim, 0.0) + step
            whole = math.floor(total - TRIM_LEAST)
            entry[part], entry[trim] = whole, round(total - whole, 4)
        name = f"section{section}_node{node[-1]}"
        proposal[name] = {key: entry[key] for key in ("main", "bank", "trim", "bank_trim")}
        print(f"section {section} {corner} {node}: main {main_step:+.3f} and bank {bank_step:+.3f} "
              f"units bring it back")
        print(f"LAYOUT_UNITS {name}: main {entry['main']:+d}, bank {entry['bank']:+d}, "
              f"trim {entry['trim']:.4f}, bank_trim {entry['bank_trim']:.4f}")
    return proposal


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--section", type=int, choices=(1, 2, 3), default=1)
    parser.add_argument("--corners", nargs="+", default=["tt"])
    parser.add_argument("--views", nargs="+", default=list(VIEWS), choices=VIEWS)
    parser.add_argument("--output", type=Path)
    parser.add_argument("--proposal", type=Path, help="write the proposed LAYOUT_UNITS entries as JSON")
    arguments = parser.parse_args()
    section = arguments.section

    cases = [(corner, range_5m, view) for corner in arguments.corners for range_5m in (0, 1)
             for view in arguments.views]
    table = {case: measure(section, *case) for case in cases}
    if len(arguments.views) < 2:
        for case, result in table.items():
            print(case, {node: f"{value * 1e15:.1f} fF" for node, value in result.items()})
        return

    rows = []
    print(f"section {section}")
    print(f"{'corner':9}{'range':>7}{'node':>6}{'schematic fF':>14}{'extracted fF':>14}{'delta %':>9}")
    for corner in arguments.corners:
        for range_5m in (0, 1):
            schematic = table[(corner, range_5m, "schematic")]
            extracted = table[(corner, range_5m, "extracted")]
            for node in NODES:
                delta = extracted[node] / schematic[node] - 1
                rows.append(dict(section=section, corner=corner, range_mhz=5 if range_5m else 10,
                                 node=node, schematic_ff=schematic[node] * 1e15,
                                 extracted_ff=extracted[node] * 1e15, delta_pct=100 * delta))
                print(f"{corner:9}{5 if range_5m else 10:>5}MHz{node:>6}{schematic[node] * 1e15:14.1f}"
                      f"{extracted[node] * 1e15:14.1f}{100 * delta:9.3f}")
            product, ratio = residuals(schematic, extracted["n1"], extracted["n2"])
            held = abs(product) <= PRODUCT_TOLERANCE and abs(ratio) <= RATIO_TOLERANCE
            print(f"{corner:9}{5 if range_5m else 10:>5}MHz  C1 C2 residual {100 * product:+.3f} %, "
                  f"C1/C2 {100 * ratio:+.3f} %{'' if held else ', outside the resize tolerance'}")
            rows.append(dict(section=section, corner=corner, range_mhz=5 if range_5m else 10,
                             node="c1c2", delta_pct=100 * product))
            rows.append(dict(section=section, corner=corner, range_mhz=5 if range_5m else 10,
                             node="c1/c2", delta_pct=100 * ratio))
    for corner in arguments.corners:
        print(f"{corner}: unit capacitor {table[(corner, 0, 'extracted')]['unit'] * 1e15:.2f} fF")
    proposal = resize(section, table, arguments.corners[0])
    if arguments.proposal:
        arguments.proposal.write_text(json.dumps(proposal, indent=1) + "\n")
    if arguments.output:
        arguments.output.write_text(json.dumps(rows, indent=1) + "\n")


if __name__ == "__main__":
    main()
