#!/usr/bin/env python3
"""Hand estimate of each integrating node's series resistance into its capacitor arrays.

Sign-off extracts capacitance only, so this resistance never reaches a bench. The drawn wiring
comes from the layout script's own record (build/layout/sectionN_wiring.json): every track,
riser, bus, strip and line of a node net as a resistor of its drawn length and width, every via
array by its count of cuts, the transconductors' drain and gate drops as taps, and each TopVia2
landing on a capacitor sheet as a sink that takes its share of the node's current.

A driver's current splits over the sinks by capacitance, since 1/(wC) is far above the wiring's
resistance at fp. The node's resistance is the mean over every driver and reader of the voltage
that a unit current from the driver leaves at the reader, against the charge-weighted voltage of
the sinks. The drops' own Via1 and Via2 are in series with a drain or a gate alone, so they do not
count. With Rp and Rn on the two sides and C per side, the differential node's phase lead is
w C (Rp + Rn) / 2, and the two nodes together lower the section's Q as
1/Q' = 1/Q + lead1(f0) + lead2(f0).
"""
import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from palm import synthesis  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
NODES = ("n1", "n2")
RANGES = {10: ("main",), 5: ("main", "bank")}

# sheet resistance per square and resistance per cut, typical, from the kit's interconnect
# technology file (ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf, CONDUCTOR RPSQ and VIA RPV);
# the kit's Magic extraction rules (libs.tech/magic/ihp-sg13g2-extract.tech) give the same values
ITF = Path("ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf")
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")


class EstimateError(Exception):
    pass


def kit_resistances(path=None):
    path = Path(path) if path else Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / ITF
    if not path.is_file():
        raise EstimateError(f"{path}: the kit's interconnect file is missing")
    text = path.read_text()
    values = {}
    for name in METALS:
        found = re.search(rf"^CONDUCTOR\s+{name}\s+\{{[^}}]*RPSQ=([\d.]+)", text, re.M)
        if found:
            values[name] = float(found.group(1))
    for name in VIAS:
        found = re.search(rf"^VIA\s+{name}\s+\{{[^}}]*RPV=([\d.]+)", text, re.M)
        if found:
            values[name] = float(found.group(1))
    missing = [name for name in METALS + VIAS if name not in values]
    if missing:
        raise EstimateError(f"{path}: no resistance for {', '.join(missing)}")
    return values


def edge_resistance(edge, kit):
    layer = edge["layer"]
    if layer not in kit:
        raise EstimateError(f"unknown layer {layer}")
    if layer in VIAS:
        if edge["cuts"] < 1:
            raise EstimateError(f"{edge['a']} to {edge['b']}: {layer} without cuts")
        return kit[layer] / edge["cuts"]
    if edge["length"] < 0 or (edge["length"] > 0 and edge["width"] <= 0):
        raise EstimateError(f"{edge['a']} to {edge['b']}: {layer} of length {edge['length']} "
                            f"and width {edge['width']}")
    return kit[layer] * edge["length"] / edge["width"] if edge["length"] else 0.0


def node_resistance(net, kit, parts):
    """Mean transfer resistance from the drivers to the readers, against the sinks' charge."""
    edges, taps = net["edges"], net["taps"]
    parent = {}

    def find(point):
        parent.setdefault(point, point)
        while parent[point] != point:
            parent[point] = parent[parent[point]]
            point = parent[point]
        return point

    # points joined without resistance are one point
    resistors = []
    for edge in edges:
        find(edge["a"]), find(edge["b"])
        value = edge_resistance(edge, kit)
        if value == 0.0:
            parent[find(edge["a"])] = find(edge["b"])
        else:
            resistors.append((edge["a"], edge["b"], value))
    for tap in taps:
        find(tap["point"])
    index = {}
    for point in list(parent):
        index.setdefault(find(point), len(index))
    conductance = np.zeros((len(index), len(index)))
    for a, b, value in resistors:
        i, j = index[find(a)], index[find(b)]
        if i == j:
            continue
        conductance[i, i] += 1 / value
        conductance[j, j] += 1 / value
        conductance[i, j] -= 1 / value
        conductance[j, i] -= 1 / value

    def where(role, part=None):
        return [(index[find(tap["point"])], tap["units"]) for tap in taps
                if tap["role"] == role and (part is None or tap["part"] in part)]

    drivers, readers, sinks = where("driver"), where("reader"), where("capacitor", parts)
    if not drivers or not readers or not sinks:
        raise EstimateError("a node net without drivers, readers or capacitor sinks")
    total = sum(units for _, units in sinks)
    if total <= 0:
        raise EstimateError("capacitor sinks without units")

    # one point held at 0 V; a network in pieces leaves the matrix singular
    reduced = conductance[1:, 1:]
    if np.linalg.matrix_rank(reduced) < len(reduced):
        raise EstimateError("the node's wiring is not connected")
    figures = []
    for driver, _ in drivers:
        current = np.zeros(len(index))
        current[driver] += 1.0
        for sink, units in sinks:
            current[sink] -= units / total
        voltage = np.concatenate([[0.0], np.linalg.solve(reduced, current[1:])])
        reference = sum(voltage[sink] * units for sink, units in sinks) / total
        figures += [voltage[reader] - reference for reader, _ in readers]
    return float(np.mean(figures))


def node_capacitance(section, node, range_mhz):
    """Capacitance per side from the schematic design: the node, and its bank in the 5 MHz range."""
    design = synthesis.unit_capacitors()[f"section{section}_node{node[-1]}"]
    extra = design["bank"] * synthesis.UNIT_CAP if range_mhz == 5 else 0.0
    return design["total"] + extra


def estimate(section, record, kit):
    nets = record["nets"]
    target = synthesis.split()[section - 1]
    rows = []
    for range_mhz, parts in RANGES.items():
        fp = range_mhz * 1e6
        leads = {}
        for node in NODES:
            values = {}
            for side in "pn":
                name = f"{node}{side}"
                if name not in nets:
                    raise EstimateError(f"section {section}: no wiring of {name}")
                values[side] = node_resistance(nets[name], kit, parts)
            capacitance = node_capacitance(section, node, range_mhz)
            lead = 2 * math.pi * fp * capacitance * (values["p"] + values["n"]) / 2
            leads[node] = lead
            rows.append(dict(section=section, range_mhz=range_mhz, node=node,
                             r_p_ohm=values["p"], r_n_ohm=values["n"],
                             r_difference_ohm=values["p"] - values["n"],
                             c_side_pf=capacitance * 1e12, lead_mrad=lead * 1e3,
                             centroid_p_um=record["centroid"][f"{node}p"],
                             centroid_n_um=record["centroid"][f"{node}n"],
                             riser_p_um=record["riser"][f"{node}p"],
                             riser_n_um=record["riser"][f"{node}n"]))
        q = target["q"]
        at_f0 = target["w0"] * sum(leads.values())
        rows.append(dict(section=section, range_mhz=range_mhz, node="section", q=q,
                         q_wired=1 / (1 / q + at_f0), q_change_pct=100 * (1 / (1 + q * at_f0) - 1)))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--sections", type=int, nargs="+", default=[1, 2, 3], choices=(1, 2, 3))
    parser.add_argument("--layout", type=Path, default=ROOT / "build" / "layout")
    parser.add_argument("--output", type=Path)
    arguments = parser.parse_args()
    kit = kit_resistances()
    rows = []
    for section in arguments.sections:
        path = arguments.layout / f"section{section}_wiring.json"
        if not path.is_file():
            raise EstimateError(f"{path} not built (make layout)")
        rows += estimate(section, json.loads(path.read_text()), kit)

    print(f"{'section':>8}{'range':>7}{'node':>6}{'Rp ohm':>9}{'Rn ohm':>9}{'Rp-Rn':>8}"
          f"{'C pF':>8}{'lead mrad':>11}")
    for row in rows:
        if row["node"] == "section":
            print(f"{row['section']:>8}{row['range_mhz']:>5}MHz  Q {row['q']:.3f} falls to "
                  f"{row['q_wired']:.3f} ({row['q_change_pct']:+.2f} %)")
            continue
        print(f"{row['section']:>8}{row['range_mhz']:>5}MHz{row['node']:>6}{row['r_p_ohm']:9.2f}"
              f"{row['r_n_ohm']:9.2f}{row['r_difference_ohm']:8.2f}{row['c_side_pf']:8.2f}"
              f"{row['lead_mrad']:11.2f}")
    if arguments.output:
        arguments.output.parent.mkdir(parents=True, exist_ok=True)
        arguments.output.write_text(json.dumps({"kit": kit, "rows": rows}, indent=1) + "\n")


if __name__ == "__main__":
    try:
        main()
    except EstimateError as error:
        sys.exit(f"node_resistance: {error}")
