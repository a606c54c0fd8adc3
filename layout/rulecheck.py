#!/usr/bin/env python3
import argparse
import math
import os
import sys
import time

import klayout.db as db

# drawing layers, from the kit's DRC deck
# (ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/layers_def.drc)
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "IND": (27, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal4": (50, 0),
    "DigiSub": (60, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# rule values in um, from the kit's rule_decks/sg13g2_tech_default.json
LU_B_DISTANCE = 20.0
WIDE_RULES = [
    # rule, layer, spacing, wider than, run above
    ("M1.e", "Metal1", 0.22, 0.3, 1.0),
    ("M1.f", "Metal1", 0.6, 10.0, 10.0),
]
for number in range(2, 6):
    WIDE_RULES += [
        (f"M{number}.e", f"Metal{number}", 0.24, 0.39, 1.0),
        (f"M{number}.f", f"Metal{number}", 0.6, 10.0, 10.0),
    ]
WIDE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0))

PLACES_SHOWN = 5
DISC_SIDES = 64
DISTANCE_STEP = 0.05


class CannotCheck(Exception):
    pass


def load(path, top_name):
    if not os.path.isfile(path):
        raise CannotCheck(f"no file {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CannotCheck(f"cannot read {path}: {error}")

    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise CannotCheck(f"no cell {top_name} in {path}")
    else:
        tops = list(layout.top_cells())
        if not tops:
            raise CannotCheck(f"no top cell in {path}")
        if len(tops) > 1:
            names = ", ".join(cell.name for cell in tops)
            raise CannotCheck(f"several top cells in {path} ({names}), pick one with --top")
        top = tops[0]

    regions = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        # insert copies the shapes, where a region built on the iterator would empty
        # itself once the layout is released
        region = db.Region()
        if index is not None:
            region.insert(top.begin_shapes_rec(index))
        if name != "Cont":
            region.merge()
        regions[name] = region
    if all(region.is_empty() for region in regions.values()):
        raise CannotCheck(f"none of the checked layers has shapes under {top.name}")
    return layout.dbu, top.name, regions


def disc(radius):
    # int() truncates toward zero, so every vertex stays on or inside the circle
    points = []
    for step in range(DISC_SIDES):
        angle = 2 * math.pi * step / DISC_SIDES
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def uncovered(nplus, ties, radius):
    return nplus - ties.minkowski_sum(disc(radius)).merged()


def place(box, dbu):
    center = box.center()
    return f"({center.x * dbu:.3f}, {center.y * dbu:.3f})"


def check_latchup(regions, dbu):
    activ = regions["Activ"]
    if activ.is_empty():
        raise CannotCheck("lu_b needs Activ and the layout has none")

    # derivations as in the kit's ihp-sg13g2.drc
    digisub = regions["DigiSub"]
    digisub_ring = digisub - digisub.sized(-max(1, round(0.001 / dbu)))
    outside_pwell = regions["NWell"] + regions["PWell.block"] + digisub_ring
    nplus = activ - regions["pSD"] - regions["nSD.block"] - outside_pwell
    # the kit takes every p+ Activ in PWell as a tie; only contacted ones count here
    ties = ((activ & regions["pSD"]) - outside_pwell).overlapping(regions["Cont"])

    if nplus.is_empty():
        return "no N+ Activ outside a well", [], 0
    if ties.is_empty():
        boxes = [polygon.bbox() for polygon in nplus.each()]
        return "no substrate tie", boxes, len(boxes)

    # Every uncovered part of N+ is flagged, where the kit deck flags only N+ shapes with no
    # part in reach. The reach is the Minkowski sum with a 64-gon inscribed in the circle, so
    # it falls short by at most 0.12% of the radius and errs toward failing. The kit's octagon
    # sizing is drawn around the circle instead and would pass up to 8% beyond it.
    limit = round(LU_B_DISTANCE / dbu)
    step = max(1, round(DISTANCE_STEP / dbu))
    outside = uncovered(nplus, ties, limit)
    boxes = [polygon.bbox() for polygon in outside.each()]
    if boxes:
        low, high = limit, limit
        span = nplus.bbox() + ties.bbox()
        while not uncovered(nplus, ties, high).is_empty():
            low, high = high, high + span.width() + span.height()
    else:
        low, high = 0, limit
    while high - low > step:
        middle = (low + high) // 2
        if uncovered(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    worst = math.ceil(high * dbu * 10) / 10
    return f"worst distance {worst:.1f} um", boxes, len(boxes)


def edge_key(edge):
    return tuple(sorted([(edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)]))


def check_wide(metal, exclude, spacing, width, run, dbu):
    # The kit checks the metal against its own wide part, which misses notches inside
    # one polygon. Edges are checked instead, so a notch is measured like a gap. The wide
    # part is grown by 1 dbu because sizing back can move an oblique edge off the grid.
    half = round(width / 2 / dbu)
    wide = (metal - exclude).sized(-half).sized(half)
    wide_edges = metal.edges().inside_part(wide.sized(1))
    pairs = wide_edges.separation_check(
        metal.edges(), round(spacing / dbu), False, db.Metrics.Euclidian, None, round(run / dbu) + 1, None)

    unique = {}
    for pair in pairs.each():
        key = tuple(sorted([edge_key(pair.first), edge_key(pair.second)]))
        unique.setdefault(key, pair)
    return list(unique.values())


def violations_text(count):
    return f"{count} violation" if count == 1 else f"{count} violations"


def run_checks(regions, dbu):
    lines = []
    total = 0

    figure, boxes, count = check_latchup(regions, dbu)
    lines.append(f"lu_b LU.b: {figure}, {violations_text(count)}")
    lines += [f"  at {place(box, dbu)} um" for box in boxes[:PLACES_SHOWN]]
    total += count

    for rule, layer, spacing, width, run in WIDE_RULES:
        metal = regions[layer]
        label = f"wide_metal {layer} {rule}"
        if metal.is_empty():
            lines.append(f"{label}: no {layer} shapes, 0 violations")
            continue
        exclude = regions["IND"] if layer == "TopMetal2" else db.Region()
        pairs = check_wide(metal, exclude, spacing, width, run, dbu)
        if pairs:
            closest = min(pair.distance() for pair in pairs) * dbu
            lines.append(f"{label}: closest {closest:.3f} um, {violations_text(len(pairs))}")
        else:
            lines.append(f"{label}: {violations_text(0)}")
        lines += [f"  at {place(pair.bbox(), dbu)} um" for pair in pairs[:PLACES_SHOWN]]
        total += len(pairs)
    return lines, total


def check_file(path, top):
    start = time.monotonic()
    try:
        dbu, top_name, regions = load(path, top)
        print(f"{path}: top cell {top_name}")
        lines, total = run_checks(regions, dbu)
    except CannotCheck as error:
        print(f"rulecheck: ERROR, cannot check: {error}")
        return 2
    for line in lines:
        print(line)

    elapsed = time.monotonic() - start
    if total:
        print(f"rulecheck: FAIL, {violations_text(total)} ({elapsed:.1f} s)")
        return 1
    print(f"rulecheck: PASS ({elapsed:.1f} s)")
    return 0


def main():
    parser = argparse.ArgumentParser(description="Check LU.b and wide-metal spacing of IHP SG13G2.")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--top", help="top cell, if a file has several")
    arguments = parser.parse_args()

    # a file that cannot be checked outranks one that fails
    statuses = [check_file(path, arguments.top) for path in arguments.gds]
    worst = max(statuses)
    if len(statuses) > 1:
        verdict = {0: "PASS", 1: "FAIL", 2: "ERROR"}[worst]
        passed = statuses.count(0)
        print(f"rulecheck: {verdict}, {passed} of {len(statuses)} layouts pass")
    return worst


if __name__ == "__main__":
    sys.exit(main())
