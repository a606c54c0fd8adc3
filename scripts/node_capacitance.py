#!/usr/bin/env python3
"""Differential capacitance of section 1's integrating nodes, extracted against schematic.

Each node pair is driven by a differential ac current at fp while the other pair is held at
ac ground by 1 F to vss, so C = Im(2 I / Vd) / w counts p-to-n coupling twice, as the filter's
differential signal does. The schematic reference adds back the 20 fF per side of wire estimate
that left the schematic when section 1 was drawn.
"""
import argparse
import json
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from palm import bench, spice, synthesis  # noqa: E402

VIEWS = ("schematic", "extracted")
WIRE_ESTIMATE = 20e-15
DRIVE = 1e-6
NODES = ("n1", "n2")
GM_CODE, Q_CODE = 16, 12
PRODUCT_TOLERANCE = 0.001


def probe_netlist(view, folder):
    """The section with its node pairs brought out as ports, under a name of its own."""
    text = bench.SECTION1_VIEWS[view].read_text()
    pattern = re.compile(r"^\.subckt section1 (.*)$", re.M | re.I)
    if not pattern.search(text):
        raise spice.SimulationError(f"{bench.SECTION1_VIEWS[view]}: no .subckt section1")
    text = pattern.sub(lambda match: f".subckt section1_probe {match.group(1)} n1p n1n n2p n2n",
                       text, count=1)
    path = folder / f"section1_{view}_probe.spice"
    path.write_text(text)
    return path


def deck(s, view, node, folder):
    held = "n2" if node == "n1" else "n1"
    rail, quad = bench.rail_voltage(GM_CODE), bench.rail_voltage(Q_CODE, "q")
    return "\n".join([
        f"* section 1 {node} differential capacitance, {view}",
        f".include {s.header}",
        f".include {bench.ROOT / 'build' / 'cells' / 'transconductor.spice'}",
        f".include {bench.ROOT / 'build' / 'cells' / 'current_mirror.spice'}",
        f".include {bench.ROOT / 'spice' / 'capacitors.spice'}",
        f".include {probe_netlist(view, folder)}",
        f"vvdd vdd 0 {rail:.6f}",
        f"vvddq vddq 0 {quad:.6f}",
        "vrst int_rst 0 0",
        f"vrst_n int_rst_n 0 {s.vddd}",
        f"vbank bank_en 0 {s.vddd if s.range_5m else 0}",
        "iin inn inp dc 0",
        "xsection1 inp inn a1p a1n vdd vddq 0 int_rst int_rst_n bank_en n1p n1n n2p n2n "
        "section1_probe",
        "xloadp a1p a1p a1p vdd 0 current_mirror nin=24 n1=16 n2=7",
        "xloadn a1n a1n a1n vdd 0 current_mirror nin=24 n1=16 n2=7",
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


def layout_units(node, range_5m):
    units = synthesis.SECTION1_LAYOUT_UNITS[f"section1_node{node[-1]}"]
    return units["main"] + (units["bank"] if range_5m else 0)


def measure(corner, range_5m, view):
    """Each node's capacitance; the schematic's as designed, before the layout's unit changes."""
    import os
    os.environ["PALM_SECTION1"] = view
    s = bench.setup(f"node_capacitance/{view}", corner, range_5m=range_5m)
    figures = {}
    for node in NODES:
        values = s.run(deck(s, view, node, s.folder), f"{node}")
        if "cnode" not in values or "cunit" not in values:
            raise spice.SimulationError(f"{s.folder}/{node}.log: no capacitance printed")
        figures[node] = values["cnode"]
        figures["unit"] = values["cunit"]
        if view == "schematic":
            figures[node] += WIRE_ESTIMATE - layout_units(node, range_5m) * values["cunit"]
    return figures


def resize(table, corner):
    """Unit changes that bring C1 C2 back, mains from the 10 MHz range, banks from the 5 MHz."""
    proposal = {}
    for range_5m, part in ((0, "main"), (1, "bank")):
        reference, extracted = table[(corner, range_5m, "schematic")], table[(corner, range_5m, "extracted")]
        unit = extracted["unit"]
        one, two = extracted["n1"], extracted["n2"]
        if range_5m:
            # the mains' change from the 10 MHz step moves the 5 MHz nodes as well
            one += proposal["n1"]["main"] * unit
            two += proposal["n2"]["main"] * unit
        target = reference["n1"] * reference["n2"]
        exact2 = (reference["n2"] - two) / unit
        best = None
        for step2 in range(round(exact2) - 3, round(exact2) + 4):
            node2 = two + step2 * unit
            step1 = round((target / node2 - one) / unit)
            error = (one + step1 * unit) * node2 / target - 1
            ratio = (one + step1 * unit) / node2 / (reference["n1"] / reference["n2"]) - 1
            # C1 C2 within 0.1% first, then the smallest change of C1/C2, which q_code takes up
            score = (max(abs(error) - PRODUCT_TOLERANCE, 0.0), abs(ratio))
            if best is None or score < best[0]:
                best = (score, step1, step2, error, ratio)
        _, step1, step2, error, ratio = best
        proposal.setdefault("n1", {})[part] = step1
        proposal.setdefault("n2", {})[part] = step2
        print(f"{corner} {5 if range_5m else 10} MHz: {part} n1 {step1:+d} n2 {step2:+d} units "
              f"leave C1 C2 {100 * error:+.3f} % and C1/C2 {100 * ratio:+.3f} %")
    for node in NODES:
        current = synthesis.SECTION1_LAYOUT_UNITS[f"section1_node{node[-1]}"]
        print(f"SECTION1_LAYOUT_UNITS section1_node{node[-1]}: main "
              f"{current['main'] + proposal[node]['main']:+d}, bank "
              f"{current['bank'] + proposal[node]['bank']:+d}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corners", nargs="+", default=["tt"])
    parser.add_argument("--views", nargs="+", default=list(VIEWS), choices=VIEWS)
    parser.add_argument("--output", type=Path)
    arguments = parser.parse_args()

    cases = [(corner, range_5m, view) for corner in arguments.corners for range_5m in (0, 1)
             for view in arguments.views]
    table = {case: measure(*case) for case in cases}
    if len(arguments.views) < 2:
        for case, result in table.items():
            print(case, {node: f"{value * 1e15:.1f} fF" for node, value in result.items()})
        return

    rows = []
    print(f"{'corner':9}{'range':>7}{'node':>6}{'schematic fF':>14}{'extracted fF':>14}{'delta %':>9}")
    for corner in arguments.corners:
        for range_5m in (0, 1):
            for node in NODES:
                reference = table[(corner, range_5m, "schematic")][node]
                extracted = table[(corner, range_5m, "extracted")][node]
                delta = extracted / reference - 1
                rows.append(dict(corner=corner, range_mhz=5 if range_5m else 10, node=node,
                                 schematic_ff=reference * 1e15, extracted_ff=extracted * 1e15,
                                 delta_pct=100 * delta))
                print(f"{corner:9}{5 if range_5m else 10:>5}MHz{node:>6}{reference * 1e15:14.1f}"
                      f"{extracted * 1e15:14.1f}{100 * delta:9.3f}")
            product = (table[(corner, range_5m, "extracted")]["n1"]
                       * table[(corner, range_5m, "extracted")]["n2"]) / (
                table[(corner, range_5m, "schematic")]["n1"]
                * table[(corner, range_5m, "schematic")]["n2"]) - 1
            print(f"{corner:9}{5 if range_5m else 10:>5}MHz  C1 C2 residual {100 * product:.3f} %")
            rows.append(dict(corner=corner, range_mhz=5 if range_5m else 10, node="c1c2",
                             delta_pct=100 * product))
    for corner in arguments.corners:
        print(f"{corner}: unit capacitor {table[(corner, 0, 'extracted')]['unit'] * 1e15:.2f} fF")
    resize(table, arguments.corners[0])
    if arguments.output:
        arguments.output.write_text(json.dumps(rows, indent=1) + "\n")


if __name__ == "__main__":
    main()
