import json
import math
import os
import re
import sys

import pya

# klayout -r leaves the script's folder off the import path
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Drawing, instances, microns

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
section_path = globals().get("section", os.path.join(root, "spice/section1.spice"))
capacitors_path = globals().get("capacitors", os.path.join(root, "spice/capacitors.spice"))

section_text = open(section_path).read()
cell_name = re.search(r"^\.subckt (\S+)", section_text, re.M).group(1)
output_path = globals().get("output", os.path.join(root, f"build/layout/{cell_name}.gds"))
wiring_path = re.sub(r"\.gds$", "", output_path) + "_wiring.json"
section = instances(section_text)
capacitors = open(capacitors_path).read()
arrays = re.findall(r"^\.subckt (\S+).*?\n(.*?)^\.ends", capacitors, re.M | re.S)
unit_count = {array: len(re.findall(r"^xunit", body, re.M)) for array, body in arrays}
trim_side = {array: microns(instances(body)["xtrim"][2]["w"]) for array, body in arrays if "xtrim" in body}

drawing = Drawing(cell_name)
layout, layer, box, label, place = drawing.layout, drawing.layer, drawing.box, drawing.label, drawing.place

ACTIV, POLY, CONT, NWELL = (layer(f"{n}.drawing") for n in ("Activ", "GatPoly", "Cont", "NWell"))
METAL = {n: layer(f"{n}.drawing") for n in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")}
STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
# cut layer between STACK[i] and STACK[i+1]: size, space, enclosure
CUTS = [("Via1", 0.19, 0.22, 0.06), ("Via2", 0.19, 0.22, 0.06), ("Via3", 0.19, 0.22, 0.06),
        ("Via4", 0.19, 0.22, 0.06), ("TopVia1", 0.42, 0.42, 0.42), ("TopVia2", 0.9, 1.06, 0.5)]

def cuts(name, size, space, x1, y1, x2, y2):
    # at most three in the shorter direction, so no array needs the wider space of a large one
    # (V3.b1, V4.b1)
    count_x = max(1, int((x2 - x1 + space) // (size + space)))
    count_y = max(1, int((y2 - y1 + space) // (size + space)))
    if count_x <= count_y:
        count_x = min(3, count_x)
    else:
        count_y = min(3, count_y)
    x0 = (x1 + x2 - count_x * size - (count_x - 1) * space) / 2
    y0 = (y1 + y2 - count_y * size - (count_y - 1) * space) / 2
    for i in range(count_x):
        for j in range(count_y):
            x, y = x0 + i * (size + space), y0 + j * (size + space)
            box(layer(f"{name}.drawing"), x, y, x + size, y + size)
    return count_x * count_y

def stack(x, y, low, high, width=0.4, height=0.4):
    counts = {}
    for index in range(STACK.index(low), STACK.index(high)):
        name, size, space, enclosure = CUTS[index]
        w, h = max(width, size + 2 * enclosure), max(height, size + 2 * enclosure)
        for metal in STACK[index:index + 2]:
            box(METAL[metal], x - w / 2, y - h / 2, x + w / 2, y + h / 2)
        counts[name] = cuts(name, size, space, x - w / 2 + enclosure, y - h / 2 + enclosure,
                            x + w / 2 - enclosure, y + h / 2 - enclosure)
    return counts

# core rows: nmos below, gate contacts, pmos above, tracks on Metal3 over the row
PITCH = 3.2
ROW = 13.6
NMOS_Y, GATE_Y, DRAIN_Y, PMOS_Y, NTAP_Y = 2.3, 3.5, 3.9, 5.0, 11.4
# the transconductor cell's unit and cross-pair widths; LVS holds them to its schematic
UNIT = {"wp": 4.8, "wn": 0.6}
WIDE = {"wp": 5.485, "wn": 0.685}
drops = []  # (x, y, net, role): a pad that drops on Metal2 to its track

def inverter(x, base, gate, drain, wp, wn, mirror=False):
    place("nmos", x, base + NMOS_Y, w=f"{wn}u", l="2u", ng=1)
    place("pmos", x, base + PMOS_Y, w=f"{wp}u", l="2u", ng=1)
    box(POLY, x + 0.34, base + NMOS_Y + wn, x + 2.34, base + PMOS_Y)
    box(CONT, x + 1.0, base + GATE_Y - 0.08, x + 1.16, base + GATE_Y + 0.08)
    box(CONT, x + 1.34, base + GATE_Y - 0.08, x + 1.5, base + GATE_Y + 0.08)
    box(METAL["Metal1"], x + 0.9, base + GATE_Y - 0.15, x + 1.6, base + GATE_Y + 0.15)
    box(METAL["Metal1"], x + 2.45, base + NMOS_Y, x + 2.61, base + PMOS_Y)
    box(METAL["Metal1"], x + 2.38, base + DRAIN_Y - 0.15, x + 2.68, base + DRAIN_Y + 0.15)
    box(METAL["Metal1"], x + 0.07, base + 1.0, x + 0.23, base + NMOS_Y)
    box(METAL["Metal1"], x + 0.07, base + PMOS_Y + wp, x + 0.23, base + NTAP_Y)
    drops.append((x + 1.25, base + GATE_Y, gate, "input" if mirror else "gate"))
    drops.append((x + 2.53, base + DRAIN_Y, drain, "input" if mirror else "drain"))

def dummy(x, base, wp, wn):
    # split gate: the nmos is tied off to vss and the pmos to its well, so LVS drops both
    place("nmos", x, base + NMOS_Y, w=f"{wn}u", l="2u", ng=1)
    place("pmos", x, base + PMOS_Y, w=f"{wp}u", l="2u", ng=1)
    low, high = base + NMOS_Y + wn, base + PMOS_Y
    box(POLY, x + 0.34, low, x + 2.34, low + 0.55)
    box(POLY, x + 0.34, high - 0.55, x + 2.34, high)
    for y in (low + 0.3, high - 0.3):
        box(CONT, x + 1.26, y - 0.08, x + 1.42, y + 0.08)
        box(METAL["Metal1"], x + 0.9, y - 0.15, x + 2.61, y + 0.15)
    box(METAL["Metal1"], x + 2.45, base + 1.0, x + 2.61, low + 0.45)
    box(METAL["Metal1"], x + 2.45, high - 0.45, x + 2.61, high)
    box(METAL["Metal1"], x + 2.45, high + wp, x + 2.61, base + NTAP_Y)
    box(METAL["Metal1"], x + 0.07, base + 1.0, x + 0.23, base + NMOS_Y)
    box(METAL["Metal1"], x + 0.07, base + PMOS_Y + wp, x + 0.23, base + NTAP_Y)

def transmission_gate(x, base, left, right, gate_n, gate_p):
    # reset switch: the gates leave sideways on poly to keep the four drops apart
    device = x + 0.4
    place("nmos", device, base + NMOS_Y, w="0.5u", l="0.13u", ng=1)
    place("pmos", device, base + PMOS_Y, w="1u", l="0.13u", ng=1)
    for strip, net in ((0.07, left), (0.58, right)):
        box(METAL["Metal1"], device + strip, base + NMOS_Y, device + strip + 0.16, base + PMOS_Y)
        pad_y = base + (GATE_Y if net == left else DRAIN_Y + 0.3)
        box(METAL["Metal1"], device + strip - 0.07, pad_y - 0.15, device + strip + 0.23, pad_y + 0.15)
        drops.append((device + strip + 0.08, pad_y, net, "switch"))
    for y_end, y_bar, x_pad, net in ((NMOS_Y - 0.18, NMOS_Y - 0.9, 2.05, gate_n),
                                     (PMOS_Y + 1.18, PMOS_Y + 1.6, 2.75, gate_p)):
        box(POLY, device + 0.34, base + y_end, device + 0.47, base + y_bar + (0.3 if y_bar < y_end else 0))
        box(POLY, device + 0.34, base + y_bar, x + x_pad + 0.15, base + y_bar + 0.3)
        box(CONT, x + x_pad - 0.08, base + y_bar + 0.07, x + x_pad + 0.08, base + y_bar + 0.23)
        box(METAL["Metal1"], x + x_pad - 0.15, base + y_bar, x + x_pad + 0.15, base + y_bar + 0.3)
        drops.append((x + x_pad, base + y_bar + 0.15, net, "switch"))

# section netlist: transconductor groups, mirrors, damping, reset gates
transconductors = {name: nets[:4] for name, (nets, model, _) in section.items() if model == "transconductor"}
groups = {}
for name in transconductors:
    groups.setdefault(re.match(r"x(.*?)(\d+|(?<=\d)[a-z])$", name).group(1), []).append(name)
mirrors = {name: (nets, params) for name, (nets, model, params) in section.items() if model == "current_mirror"}
damping = [nets for name, (nets, model, _) in section.items() if name.startswith("xdamp") and "pmos" in model]
resets = {}
for name, (nets, model, _) in section.items():
    if name.startswith("xreset"):
        resets.setdefault(name[6:-1], {})["p" if "pmos" in model else "n"] = nets

# common centroid: the first one-unit group (gQ in section 1, c1 in 2, gA in 3) sits on the
# centre line and every other group is split into halves at mirrored places. The unit left over
# by an odd group goes to an outer end, left and right in turn, and a dummy unit evens out the
# shorter side.
centre = [name for group in groups.values() if len(group) == 1 for name in group][:1]
left, right, odd = [], [], []
for members in groups.values():
    members = [name for name in members if name not in centre]
    half = len(members) // 2
    left += members[:half]
    right += members[half:2 * half]
    odd += members[2 * half:]
for index, name in enumerate(odd):
    (right if index % 2 else left).append(name)
spare = len(left) - len(right)

def halves(name):
    inp, inn, outp, outn = transconductors[name]
    first = [(inp, outn, UNIT), (inn, outp, UNIT)]
    second = [(outp, outp, UNIT), (outn, outn, UNIT), (outp, outn, WIDE), (outn, outp, WIDE)]
    return first, second

def mirror_columns(name):
    (inn, out1, out2, _, _), params = mirrors[name]
    count = {key: int(params[key]) for key in ("nin", "n1", "n2")}
    outer, inner = [(inn, out1, UNIT, True)] * count["n1"], [(inn, out2, UNIT, True)] * count["n2"]
    diode = [(inn, inn, UNIT, True)] * count["nin"]
    return (outer[:count["n1"] // 2] + inner[:count["n2"] // 2] + diode
            + inner[count["n2"] // 2:] + outer[count["n1"] // 2:])

def oriented(name, row, mirrored):
    columns = halves(name)[row]
    return list(reversed(columns)) if mirrored else columns

damp_columns = [(nets[1], nets[0], UNIT) for nets in damping]
mirror_names = sorted(mirrors)
core_extent = []
reset_names = sorted(resets)
for row in (0, 1):
    base = row * ROW
    width = len(halves(centre[0])[row])
    before = [column for name in reversed(left) for column in oriented(name, row, False)]
    after = [column for name in right for column in oriented(name, row, True)]
    before = ["dummy"] * (width * max(0, -spare)) + before
    after += ["dummy"] * (width * max(0, spare))
    if row == 0:
        before = (mirror_columns(mirror_names[1]) + [c for c in damp_columns if c[0].endswith("p")] + before)
        after += [c for c in damp_columns if not c[0].endswith("p")] + mirror_columns(mirror_names[0])
    before, after = ["dummy"] + before, after + ["dummy"]
    middle = oriented(centre[0], row, False)
    x = -PITCH * (len(before) + width / 2)
    start = x
    if row == 0:
        start -= 4.0
        gate = resets[reset_names[0]]
        transmission_gate(start, base, gate["n"][2], gate["n"][0], gate["n"][1], gate["p"][1])
    for column in before + middle + after:
        if column == "dummy":
            dummy(x, base, **UNIT)
        else:
            inverter(x, base, column[0], column[1], **column[2], mirror=len(column) > 3)
        x += PITCH
    end = x
    if row == 0:
        gate = resets[reset_names[1]]
        transmission_gate(end, base, gate["n"][2], gate["n"][0], gate["n"][1], gate["p"][1])
        end += 4.0
    core_extent.append((start - 0.5, end + 0.3))
    length = end - start + 0.8
    place("ptap1", end + 0.3, base, rotation=90, w="1u", l=f"{length:.3f}u")
    place("ntap1", end + 0.3, base + NTAP_Y, rotation=90, w="1u", l=f"{length:.3f}u")
    box(METAL["Metal1"], start - 0.5, base, end + 0.3, base + 1.0)
    box(METAL["Metal1"], start - 0.5, base + NTAP_Y, end + 0.3, base + NTAP_Y + 1.0)
    box(NWELL, start - 0.74, base + PMOS_Y - 0.31, end + 0.54, base + NTAP_Y + 1.24)
    box(layer("pSD.drawing"), start - 0.18, base + PMOS_Y - 0.3, end + 0.2, base + PMOS_Y + WIDE["wp"] + 0.3)

# the integrator nodes keep apart from each other, with the static reset lines between them.
# node tracks are wide, since their resistance leads the phase of each integrator
TRACKS = [["n1p", "int_rst", "n1n", "inp", "n2p", "int_rst_n", "n2n", "inn", "outp", "outn"],
          ["n1p", "outp", "n2p", "n1n", "outn", "n2n"]]
NODES = ("n1p", "n1n", "n2p", "n2n")
NODE_TRACK = 1.0
TRACK_GAP = 0.3
reach = {}
track_centre = {}
for row, nets in enumerate(TRACKS):
    edge = row * ROW + 1.55
    for net in nets:
        width = NODE_TRACK if net in NODES else 0.3
        track_centre[(row, net)] = edge + width / 2
        edge += width + TRACK_GAP

def track_y(row, net):
    return track_centre[(row, net)]

def track_width(net):
    return NODE_TRACK if net in NODES else 0.3

# node wiring as drawn, for the series resistance estimate (scripts/node_resistance.py)
wiring = {}

def wire(net, a, b, layer_name, length=0.0, width=0.0, count=0):
    wiring.setdefault(net, {"edges": [], "taps": []})["edges"].append(
        {"a": a, "b": b, "layer": layer_name, "length": round(length, 4), "width": round(width, 4), "cuts": count})

def tap(net, point, role, units=0.0, part=""):
    wiring.setdefault(net, {"edges": [], "taps": []})["taps"].append(
        {"point": point, "role": role, "units": round(units, 4), "part": part})

def via3(x, row, net):
    y = track_y(row, net)
    cuts("Via3", 0.19, 0.22, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    reach.setdefault((row, net), []).append(x)

for x, y, net, role in drops:
    row = int(y // ROW)
    target = track_y(row, net)
    reach.setdefault((row, net), []).append(x)
    low, high = min(y, target) - 0.15, max(y, target) + 0.15
    if high - low < 0.5:
        low, high = (low + high) / 2 - 0.25, (low + high) / 2 + 0.25
    box(METAL["Metal2"], x - 0.15, low, x + 0.15, high)
    cuts("Via1", 0.19, 0.22, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    cuts("Via2", 0.19, 0.22, x - 0.1, target - 0.1, x + 0.1, target + 0.1)

# capacitor arrays: 7 um pitch keeps the MIM (0.6 um) and TopMetal1 (1.64 um) spaces
CAP = 5.72
CAP_PITCH = 7.0

def unit(x, y):
    place("cmim", x, y, w=f"{CAP}u", l=f"{CAP}u")

def sheet(x1, y1, x2, y2):
    # TopMetal1 over a block of units, from the first plate's corner to the last one's
    box(METAL["TopMetal1"], x1 + 0.34, y1 + 0.34, x2 + CAP - 0.34, y2 + CAP - 0.34)

def topvias(x, y1, y2, step=CAP_PITCH):
    landed = []
    y = y1
    while y <= y2 + 1e-6:
        cuts("TopVia2", 0.9, 1.06, x - 0.45, y - 0.45, x + 0.45, y + 0.45)
        landed.append(y)
        y += step
    return landed

def block_shape(count, least=1):
    columns = max(least, math.ceil(math.sqrt(count)))
    return columns, math.ceil(count / columns)

def bank(x0, y0, count, columns, trim=None):
    # a bank trim takes the slot after the last unit, under the same sheet
    rows = math.ceil((count + (1 if trim else 0)) / columns)
    for index in range(count):
        unit(x0 + (index % columns) * CAP_PITCH, y0 + (index // columns) * CAP_PITCH)
    if trim:
        x, y = x0 + (count % columns) * CAP_PITCH + CAP / 2, y0 + (count // columns) * CAP_PITCH + CAP / 2
        place("cmim", x - trim / 2, y - trim / 2, w=f"{trim:.3f}u", l=f"{trim:.3f}u")
    x2, y2 = x0 + (columns - 1) * CAP_PITCH, y0 + (rows - 1) * CAP_PITCH
    box(METAL["Metal5"], x0 - 0.6, y0 - 0.6, x2 + CAP + 0.6, y2 + CAP + 0.6)
    sheet(x0, y0, x2, y2)
    return x2 + CAP + 0.6

def main_array(x0, y0, count, p_net, n_net, columns):
    half_p, half_n = (count + 1) // 2, count // 2
    rows = math.ceil(max(half_p, half_n) / columns)
    total_x, total_y = 2 * columns + 2, 2 * rows + 2
    centre_x, centre_y = x0 + (total_x * CAP_PITCH - (CAP_PITCH - CAP)) / 2, y0 + (total_y * CAP_PITCH - (CAP_PITCH - CAP)) / 2
    # quadrants: p at top left and bottom right, n at the other two
    quadrants = {(0, 1): (p_net, half_p), (1, 0): (p_net, count - half_p),
                 (1, 1): (n_net, half_n), (0, 0): (n_net, count - half_n)}
    sheets = []
    for (qx, qy), (net, needed) in quadrants.items():
        slots = [(1 + qx * columns + i, 1 + qy * rows + j) for i in range(columns) for j in range(rows)]
        # empty slots go to the quadrant's outer corner
        def distance(slot):
            return math.hypot(x0 + slot[0] * CAP_PITCH + CAP / 2 - centre_x, y0 + slot[1] * CAP_PITCH + CAP / 2 - centre_y)
        for i, j in sorted(slots, key=distance)[:needed]:
            unit(x0 + i * CAP_PITCH, y0 + j * CAP_PITCH)
        i1, j1 = 1 + qx * columns, 1 + qy * rows
        sheet(x0 + i1 * CAP_PITCH, y0 + j1 * CAP_PITCH, x0 + (i1 + columns - 1) * CAP_PITCH, y0 + (j1 + rows - 1) * CAP_PITCH)
        sheets.append((net, qx, y0 + j1 * CAP_PITCH + CAP / 2, y0 + (j1 + rows - 1) * CAP_PITCH + CAP / 2, needed))
    # dummy ring, both plates on vss through TopVia1 in the margin
    for i in range(total_x):
        for j in range(total_y):
            if i in (0, total_x - 1) or j in (0, total_y - 1):
                unit(x0 + i * CAP_PITCH, y0 + j * CAP_PITCH)
    x2, y2 = x0 + (total_x - 1) * CAP_PITCH + CAP, y0 + (total_y - 1) * CAP_PITCH + CAP
    ring = pya.Region(pya.DBox(x0 - 2.6, y0 - 2.6, x2 + 2.6, y2 + 2.6).to_itype(layout.dbu))
    ring -= pya.Region(pya.DBox(x0 + CAP - 0.34, y0 + CAP - 0.34, x2 - CAP + 0.34, y2 - CAP + 0.34).to_itype(layout.dbu))
    drawing.top.shapes(METAL["TopMetal1"]).insert(ring)
    box(METAL["Metal5"], x0 - 3.0, y0 - 3.0, x2 + 3.0, y2 + 3.0)
    for y in [y0 + CAP_PITCH * j + CAP / 2 for j in range(total_y)]:
        for x in (x0 - 1.6, x2 + 1.6):
            cuts("TopVia1", 0.42, 0.42, x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    return (x0 - 3.0, y0 - 3.0, x2 + 3.0, y2 + 3.0), sheets

# switches: ng fingers, sources down to a ptap row, drains joined on Metal2, gates on a poly bar
def switch(x0, y0, width, fingers, stack_x):
    device = place("nmos", x0, y0, w=f"{width}u", l="0.13u", ng=fingers)
    finger = device.dbbox_per_layer(ACTIV).height()
    span = 0.07 + 0.51 * fingers + 0.23
    for k in range(fingers + 1):
        x = x0 + 0.07 + 0.51 * k
        if k % 2 == 0:
            box(METAL["Metal1"], x, y0 - 1.2, x + 0.16, y0)
        else:
            box(METAL["Metal1"], x - 0.025, y0 + finger - 1.2, x + 0.185, y0 + finger - 0.8)
            cuts("Via1", 0.19, 0.22, x - 0.015, y0 + finger - 1.1, x + 0.175, y0 + finger - 0.9)
    drain_y = y0 + finger - 1.0
    box(METAL["Metal2"], min(stack_x, x0), drain_y - 0.25, max(stack_x, x0 + span), drain_y + 0.25)
    stack(stack_x, drain_y, "Metal2", "Metal5", 0.8, 0.8)
    box(POLY, x0 + 0.2, y0 + finger + 0.1, x0 + 0.51 * (fingers - 1) + 0.61, y0 + finger + 0.86)
    for k in range(fingers):
        x = x0 + 0.325 + 0.51 * k
        box(CONT, x, y0 + finger + 0.55, x + 0.16, y0 + finger + 0.71)
    return stack_x, drain_y, y0 + finger + 0.63, span

# TopMetal2 lines: 3 um wide on a 2 um space, each TopVia2 0.95 um inside its TopMetal1 sheet,
# which keeps 0.34 um inside the plates
LINE = 3.0
LINE_GAP = 8.0
LANDING = 0.34 + 0.5 + 0.45
BANK_GAP = 8.0

# each node joins its strip 3.5 um off the group's centre, p left and n right, on TopMetal1
JOIN = 3.5

# a trim's share of a unit, from cap_cmim per um2 and per um of edge as palm/synthesis.py has them
def fraction(array):
    side = trim_side[array]
    return (1.5 * side * side + 0.16 * side) / 50.0

def line_wiring(net, x, y_strip, stops):
    points = [y_strip] + sorted({y for y, _, _ in stops})
    for a, b in zip(points, points[1:]):
        wire(net, f"line:{x:.3f}:{a:.3f}", f"line:{x:.3f}:{b:.3f}", "TopMetal2", b - a, 3.0)
    wire(net, f"strip:{x:.3f}", f"line:{x:.3f}:{y_strip:.3f}", "TopMetal2")
    for y, units, part in stops:
        wire(net, f"line:{x:.3f}:{y:.3f}", f"sheet:{x:.3f}:{y:.3f}", "TopVia2", count=1)
        tap(net, f"sheet:{x:.3f}:{y:.3f}", "capacitor", units, part)

# n line inner, p line outer, both over the quadrants and over the banks
def line_offsets(columns):
    half = columns * CAP_PITCH
    inner = max(math.ceil(BANK_GAP + 0.6 + LANDING + 0.5), round(0.3 * half))
    outer = max(inner + LINE_GAP, round(0.65 * half))
    # the p line must still land inside the quadrant, which ends 0.64 um short of half
    outer = min(outer, math.floor(half - 0.64 - LANDING))
    if outer - inner < LINE + 2.0 + 1.0:
        raise SystemExit(f"{cell_name}: quadrant of {columns} columns too narrow for its two lines")
    return inner, outer

# node groups: main array on top, the two banks below it with their switches between them
def node_group(k, x_centre, y_base):
    p_net, n_net = section[f"xcap{k}p"][0][0], section[f"xcap{k}n"][0][0]
    width, fingers = microns(section[f"xswitch{k}p"][2]["w"]), int(section[f"xswitch{k}p"][2]["ng"])
    main_name, bank_name = section[f"xcap{k}p"][1], section[f"xbank{k}p"][1]
    count = unit_count[main_name]
    # three columns at least, or a small array's quadrants are too narrow for both lines
    columns = block_shape((count + 1) // 2, least=3)[0]
    inner, outer = line_offsets(columns)
    # the bank must reach out under the p line; the left one is drawn 0.6 um nearer the centre
    bank_count = unit_count[bank_name]
    bank_trim = trim_side.get(bank_name)
    bank_slots = bank_count + (1 if bank_trim else 0)
    reach_columns = math.ceil((outer + LANDING + 0.6 - BANK_GAP - CAP) / CAP_PITCH) + 1
    bank_columns = block_shape(bank_slots, least=reach_columns)[0]
    bank_rows = math.ceil(bank_slots / bank_columns)
    bank_width = (bank_columns - 1) * CAP_PITCH + CAP
    # strip: Metal5 tabs, switches, TopMetal2 joins
    place("ptap1", x_centre + 8.0, y_base + 0.3, rotation=90, w="1u", l="16u")
    box(METAL["Metal1"], x_centre - 8.0, y_base + 0.3, x_centre + 8.0, y_base + 1.3)
    span = 0.07 + 0.51 * fingers + 0.23
    # the drain stacks keep clear of the vss and bank_en risers 2 um either side of the centre
    clearance = max(1.8 + span, 3.12)
    ends = {}
    for side, x0 in ((-1, x_centre - 0.8 - span), (1, x_centre + 0.8)):
        ends[side] = switch(x0, y_base + 2.5, width, fingers, x_centre + side * clearance)
    gate_y = ends[1][2]
    box(METAL["Metal1"], x_centre - 0.8 - span + 0.2, gate_y - 0.15, max(x_centre + 0.8 + span - 0.2, x_centre + 2.2),
        gate_y + 0.15)
    bank_y = y_base + max(16.0, gate_y - y_base + 3.0)
    for side, net in ((-1, p_net), (1, n_net)):
        x0 = x_centre - BANK_GAP - bank_width if side < 0 else x_centre + BANK_GAP
        x_end = bank(x0 + 0.6, bank_y + 0.6, bank_count, bank_columns, bank_trim)
        stack_x, drain_y = ends[side][0], ends[side][1]
        edge = x_end if side < 0 else x0
        box(METAL["Metal5"], min(stack_x - 0.6, edge - (1.2 if side < 0 else 0)), drain_y - 0.4,
            max(stack_x + 0.6, edge + (1.2 if side > 0 else 0)), bank_y + 1.0)
        ends[side] = (bank_y + 0.6 + CAP / 2, bank_y + 0.6 + (bank_rows - 1) * CAP_PITCH + CAP / 2)
    main_y = bank_y + 0.6 + bank_rows * CAP_PITCH + 5.0
    main_width = (2 * columns + 2) * CAP_PITCH - (CAP_PITCH - CAP)
    plate, sheets = main_array(x_centre - main_width / 2, main_y + 3.0, count, p_net, n_net, columns)
    # TopMetal2: p over the outer quarter lines, n over the inner ones, joined in the strip
    top_y = plate[3] - 3.0
    strip_y = {p_net: y_base + 2.5, n_net: y_base + 7.5}
    join_x = {p_net: x_centre - JOIN, n_net: x_centre + JOIN}
    bank_units = bank_count + (fraction(bank_name) if bank_trim else 0.0)
    lines = {(-1, p_net): -outer, (-1, n_net): -inner, (1, n_net): inner, (1, p_net): outer}
    line_stops = {}
    for (side, net), offset in lines.items():
        x = x_centre + offset
        low = y_base + (1.0 if net == p_net else 6.0)
        box(METAL["TopMetal2"], x - 1.5, low, x + 1.5, top_y)
        stops = line_stops.setdefault((net, x), [])
        for sheet_net, qx, y1, y2, needed in sheets:
            if sheet_net == net and (qx == 1) == (side > 0):
                landed = topvias(x, y1, y2)
                stops += [(y, needed / len(landed), "main") for y in landed]
        if (net == p_net) == (side < 0):
            landed = topvias(x, *ends[side])
            stops += [(y, bank_units / len(landed), "bank") for y in landed]
    # trims above the ring, under the left p line and the right n line, on a tongue of the plate
    main_trim = trim_side.get(main_name)
    if main_trim:
        side_length = main_trim
        trim_y = plate[3] + 2.0
        for net, offset in ((p_net, -outer), (n_net, inner)):
            x = x_centre + offset
            place("cmim", x - side_length / 2, trim_y, w=f"{side_length:.3f}u", l=f"{side_length:.3f}u")
            box(METAL["Metal5"], x - side_length / 2 - 0.6, plate[3] - 1.0, x + side_length / 2 + 0.6,
                trim_y + side_length + 0.6)
            box(METAL["TopMetal2"], x - 1.5, top_y - 1.0, x + 1.5, trim_y + side_length)
            topvias(x, trim_y + side_length / 2, trim_y + side_length / 2)
            line_stops[(net, x)].append((trim_y + side_length / 2, fraction(main_name), "main"))
    for (net, x), stops in line_stops.items():
        line_wiring(net, x, strip_y[net], stops)
    box(METAL["TopMetal2"], x_centre - outer - 1.5, y_base + 1.0, x_centre + outer + 1.5, y_base + 4.0)
    box(METAL["TopMetal2"], x_centre - inner - 1.5, y_base + 6.0, x_centre + inner + 1.5, y_base + 9.0)
    for net, x in join_x.items():
        count = stack(x, strip_y[net], "TopMetal1", "TopMetal2", 2 * JOIN - 1.0, 3.0)["TopVia2"]
        wire(net, "join", f"strip:{x:.3f}", "TopVia2", count=count)
        points = sorted({x, x_centre - (outer if net == p_net else inner), x_centre + (outer if net == p_net else inner)})
        for a, b in zip(points, points[1:]):
            wire(net, f"strip:{a:.3f}", f"strip:{b:.3f}", "TopMetal2", b - a, 3.0)
    # vss under the main array's plate, bank_en from the gate bar
    stack(x_centre - 2.0, y_base + 0.8, "Metal1", "Metal4", 0.8, 0.8)
    box(METAL["Metal4"], x_centre - 2.25, y_base + 0.4, x_centre - 1.75, plate[1] + 4.0)
    cuts("Via4", 0.19, 0.22, x_centre - 2.2, plate[1] + 1.0, x_centre - 1.8, plate[1] + 4.0)
    stack(x_centre + 2.0, gate_y, "Metal1", "Metal4", 0.4, 0.4)
    return {p_net: (join_x[p_net], strip_y[p_net]), n_net: (join_x[n_net], strip_y[n_net]),
            "vss": (x_centre - 2.0, y_base + 0.8), "bank_en": (x_centre + 2.0, gate_y)}

# place the two node groups above the core, side by side, over a channel of node buses
core_top = 2 * ROW
channel = {"vss": core_top + 1.0, "bank_en": core_top + 2.5}
BUS = 4.0
BUS_PITCH = 6.0
bus_floor = core_top + 4.0
group_y = bus_floor + len(NODES) * BUS_PITCH + 2.0
# draw each group once aside to learn its extent, then in place
extent = {}
real_top = drawing.top
for k in (1, 2):
    scratch = drawing.top = layout.create_cell("scratch")
    node_group(k, 0.0, 0.0)
    extent[k] = (scratch.dbbox().left, scratch.dbbox().right)
    layout.delete_cell(scratch.cell_index())
drawing.top = real_top
wiring.clear()
gap = 10.0
total = sum(right - left for left, right in extent.values()) + gap
x_centre = {1: -total / 2 - extent[1][0]}
x_centre[2] = x_centre[1] + extent[1][1] + gap - extent[2][0]
risers = {}
for k in (1, 2):
    for net, point in node_group(k, x_centre[k], group_y).items():
        risers.setdefault(net, []).append(point)

# node risers on Metal4 at the centroid of each node's transconductor drops, p and n mirrored
# about it 1 um apart; node 2's pair moves aside where it would meet node 1's
RISER = 4.0
centroid = {}
for net in NODES:
    xs = [x for x, _, name, role in drops if name == net and role in ("gate", "drain")]
    centroid[net] = sum(xs) / len(xs)
middle = {k: round((centroid[f"n{k}p"] + centroid[f"n{k}n"]) / 2, 1) for k in (1, 2)}
if abs(middle[2] - middle[1]) < 2 * RISER + 2.0:
    middle[2] = middle[1] + math.copysign(2 * RISER + 2.0, middle[2] - middle[1])
riser_x = {}
for k in (1, 2):
    riser_x[f"n{k}p"], riser_x[f"n{k}n"] = middle[k] - RISER / 2 - 0.5, middle[k] + RISER / 2 + 0.5
vertical = [(x, RISER / 2) for x in riser_x.values()]

# buses on TopMetal1 out to the groups; the bus whose join lies nearest the centre runs on top,
# so that no join crosses a bus above it
order = sorted(NODES, key=lambda net: abs(risers[net][0][0]))
level = {net: bus_floor + BUS / 2 + (len(NODES) - 1 - index) * BUS_PITCH for index, net in enumerate(order)}
for index, net in enumerate(order):
    join_x, join_y = risers[net][0]
    for above in order[:index]:
        span = sorted((riser_x[above], risers[above][0][0]))
        if span[0] - BUS - 1.64 < join_x < span[1] + BUS + 1.64:
            raise SystemExit(f"{cell_name}: {net} joins its group across the bus of {above}")
for net in NODES:
    x, y = riser_x[net], level[net]
    join_x, join_y = risers[net][0]
    box(METAL["Metal4"], x - RISER / 2, track_y(0, net) - NODE_TRACK / 2, x + RISER / 2, y)
    for row in (0, 1):
        centre = track_y(row, net)
        count = cuts("Via3", 0.19, 0.22, x - RISER / 2 + 0.1, centre - NODE_TRACK / 2 + 0.1,
                     x + RISER / 2 - 0.1, centre + NODE_TRACK / 2 - 0.1)
        reach.setdefault((row, net), []).extend((x - RISER / 2, x, x + RISER / 2))
        wire(net, f"track{row}:{x:.3f}", f"riser{row}", "Via3", count=count)
    wire(net, "riser0", "riser1", "Metal4", track_y(1, net) - track_y(0, net), RISER)
    wire(net, "riser1", "riser_top", "Metal4", y - track_y(1, net), RISER)
    counts = stack(x, y, "Metal4", "TopMetal1", RISER, BUS)
    wire(net, "riser_top", "riser_metal5", "Via4", count=counts["Via4"])
    wire(net, "riser_metal5", "bus", "TopVia1", count=counts["TopVia1"])
    box(METAL["TopMetal1"], min(x, join_x) - BUS / 2, y - BUS / 2, max(x, join_x) + BUS / 2, y + BUS / 2)
    box(METAL["TopMetal1"], join_x - BUS / 2, y - BUS / 2, join_x + BUS / 2, join_y)
    wire(net, "bus", "bus_end", "TopMetal1", abs(join_x - x), BUS)
    wire(net, "bus_end", "join", "TopMetal1", join_y - y, BUS)

# vss and bank_en on Metal4 from the groups down to their channel
for net in ("vss", "bank_en"):
    for x, y in risers[net]:
        vertical.append((x, 0.25))
        box(METAL["Metal4"], x - 0.25, channel[net] - 0.3, x + 0.25, y)
        cuts("Via3", 0.19, 0.22, x - 0.1, channel[net] - 0.1, x + 0.1, channel[net] + 0.1)
    xs = [x for x, _ in risers[net]]
    box(METAL["Metal3"], min(xs) - 0.5, channel[net] - (0.5 if net == "vss" else 0.15),
        max(xs) + 0.5, channel[net] + (0.5 if net == "vss" else 0.15))

def free(x):
    return all(abs(x - other) > half + 2.0 for other, half in vertical)

row_half = min(-core_extent[1][0], core_extent[1][1]) - 3.0
for target in (-row_half, -row_half / 2, row_half / 2, row_half):
    x = target
    while not free(x):
        x += 1.0 if target < 0 else -1.0
    vertical.append((x, 0.25))
    box(METAL["Metal4"], x - 0.25, 0.5, x + 0.25, channel["vss"] + 0.3)
    for row in (0, 1):
        stack(x, row * ROW + 0.5, "Metal1", "Metal4", 0.5, 0.7)
    cuts("Via3", 0.19, 0.22, x - 0.1, channel["vss"] - 0.1, x + 0.1, channel["vss"] + 0.1)
    box(METAL["Metal3"], min(x, -row_half) - 0.5, channel["vss"] - 0.5, max(x, row_half) + 0.5, channel["vss"] + 0.5)
for net, target in (("outp", -row_half + 6.0), ("outn", row_half - 6.0)):
    x = target
    while not free(x):
        x += 1.0 if target < 0 else -1.0
    vertical.append((x, 0.18))
    box(METAL["Metal4"], x - 0.18, track_y(0, net) - 0.2, x + 0.18, track_y(1, net) + 0.2)
    for row in (0, 1):
        via3(x, row, net)

# a riser that lands on another would short two nets, so stop instead
crowded = sorted(vertical)
if any(b - b_half - a - a_half < 0.6 for (a, a_half), (b, b_half) in zip(crowded, crowded[1:])):
    raise SystemExit(f"{cell_name}: Metal4 risers closer than 0.6 um: {crowded}")

# each track runs from its first connection to its last
for (row, net), xs in reach.items():
    y, width = track_y(row, net), track_width(net)
    box(METAL["Metal3"], min(xs) - 0.5, y - width / 2, max(xs) + 0.5, y + width / 2)

# node tracks as wiring, with the transconductors' drops as taps
for net in NODES:
    own = [(x, y, role) for x, y, name, role in drops if name == net]
    for row in (0, 1):
        xs = sorted({round(x, 3) for x in reach[(row, net)]})
        for a, b in zip(xs, xs[1:]):
            wire(net, f"track{row}:{a:.3f}", f"track{row}:{b:.3f}", "Metal3", b - a, NODE_TRACK)
    roles = {"gate": "reader", "drain": "driver", "input": "input"}
    for x, y, role in own:
        if role in roles:
            tap(net, f"track{int(y // ROW)}:{round(x, 3):.3f}", roles[role])

# ports and probed nets
for net in TRACKS[0]:
    label("Metal3", net, min(reach[(0, net)]), track_y(0, net))
label("Metal1", "vss", core_extent[0][0] + 0.5, 0.5)
label("Metal1", "vdd", core_extent[0][0] + 0.5, NTAP_Y + 0.5)
label("Metal1", "vddq", core_extent[1][0] + 0.5, ROW + NTAP_Y + 0.5)
label("Metal3", "bank_en", min(x for x, _ in risers["bank_en"]), channel["bank_en"])

drawing.write(output_path)
record = {"cell": cell_name, "centroid": centroid, "riser": riser_x, "nets": wiring}
with open(wiring_path, "w") as handle:
    json.dump(record, handle, indent=1)
bbox = drawing.top.dbbox()
print(f"{cell_name}: {bbox.width():.1f} um x {bbox.height():.1f} um, {len(drawing.variants)} PCell variants, written to {output_path}")
