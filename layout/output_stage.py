import os
import sys

# klayout -r leaves the script's folder off the import path
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Drawing, instances, microns

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
netlist_path = globals().get("netlist", os.path.join(root, "spice/output_stage.spice"))
output_path = globals().get("output", os.path.join(root, "build/layout/output_stage.gds"))

netlist = instances(open(netlist_path).read())
load_n, load_p = netlist["xload_pn"][2], netlist["xload_pp"][2]
LOAD_UNITS = int(load_n["ng"])
STAGE_UNITS = int(netlist["xstage_p"][2]["n"])
LENGTH = microns(load_n["l"])
# the stage's unit is the load's finger; LVS holds both to the netlist
WN = microns(load_n["w"]) / LOAD_UNITS
WP = microns(load_p["w"]) / LOAD_UNITS
if LOAD_UNITS % 2 or STAGE_UNITS % 2:
    raise SystemExit("output_stage: the halves need even unit counts")

drawing = Drawing("output_stage")
layer, box, label, place = drawing.layer, drawing.box, drawing.label, drawing.place

POLY, CONT, NWELL, PSD = (layer(f"{n}.drawing") for n in ("GatPoly", "Cont", "NWell", "pSD"))
METAL = {n: layer(f"{n}.drawing") for n in ("Metal1", "Metal2", "Metal3")}

def cut(name, x, y, size=0.19):
    box(layer(f"{name}.drawing"), x - size / 2, y - size / 2, x + size / 2, y + size / 2)

# one row of unit columns: nmos below, pmos above, rails outside; the drain pad sits on the
# pmos drain, so that the gate and drain pads straddle the row's middle
PITCH = LENGTH + 1.2
DEVICE = LENGTH + 0.68
NMOS_Y, PMOS_Y = 2.0, 4.3
NTAP_Y = PMOS_Y + WP + 1.0
MIDDLE = (NTAP_Y + 1.0) / 2
GATE_Y = PMOS_Y - 0.55
DRAIN_Y = 2 * MIDDLE - GATE_Y
GATE_X, SOURCE_X, DRAIN_X = 0.34 + LENGTH / 2, 0.15, DEVICE - 0.15
drops = []  # (x, y, net): a Metal1 pad that drops on Metal2 to its track

class Column:
    """A unit column in its own coordinates; a flipped one is mirrored about its centre."""

    def __init__(self, x, flipped):
        self.x, self.flipped = x, flipped

    def at(self, u):
        return self.x + (DEVICE - u if self.flipped else u)

    def box(self, target, u1, y1, u2, y2):
        box(target, self.at(u1), y1, self.at(u2), y2)

    def devices(self):
        x = self.x + DEVICE if self.flipped else self.x
        rotation = 180 if self.flipped else 0
        place("nmos", x, NMOS_Y, rotation, self.flipped, w=f"{WN}u", l=f"{LENGTH}u", ng=1)
        place("pmos", x, PMOS_Y, rotation, self.flipped, w=f"{WP}u", l=f"{LENGTH}u", ng=1)
        self.box(METAL["Metal1"], SOURCE_X - 0.08, 1.0, SOURCE_X + 0.08, NMOS_Y)
        self.box(METAL["Metal1"], SOURCE_X - 0.08, PMOS_Y + WP, SOURCE_X + 0.08, NTAP_Y)

def inverter(column, gate, drain):
    column.devices()
    column.box(POLY, 0.34, NMOS_Y + WN, 0.34 + LENGTH, PMOS_Y)
    column.box(CONT, GATE_X - 0.08, GATE_Y - 0.08, GATE_X + 0.08, GATE_Y + 0.08)
    column.box(METAL["Metal1"], GATE_X - 0.25, GATE_Y - 0.15, GATE_X + 0.25, GATE_Y + 0.15)
    column.box(METAL["Metal1"], DRAIN_X - 0.08, NMOS_Y, DRAIN_X + 0.08, PMOS_Y)
    column.box(METAL["Metal1"], DRAIN_X - 0.15, DRAIN_Y - 0.15, DRAIN_X + 0.15, DRAIN_Y + 0.15)
    drops.append((column.at(GATE_X), GATE_Y, gate))
    drops.append((column.at(DRAIN_X), DRAIN_Y, drain))

def dummy(column):
    # split gate: the nmos is tied off to vss and the pmos to its well, so LVS drops both
    column.devices()
    low, high = NMOS_Y + WN, PMOS_Y
    column.box(POLY, 0.34, low, 0.34 + LENGTH, low + 0.55)
    column.box(POLY, 0.34, high - 0.55, 0.34 + LENGTH, high)
    for y in (low + 0.3, high - 0.3):
        column.box(CONT, GATE_X - 0.08, y - 0.08, GATE_X + 0.08, y + 0.08)
        column.box(METAL["Metal1"], GATE_X - 0.15, y - 0.15, DRAIN_X + 0.08, y + 0.15)
    column.box(METAL["Metal1"], DRAIN_X - 0.08, 1.0, DRAIN_X + 0.08, low + 0.45)
    column.box(METAL["Metal1"], DRAIN_X - 0.08, high - 0.45, DRAIN_X + 0.08, high)
    column.box(METAL["Metal1"], DRAIN_X - 0.08, high + WP, DRAIN_X + 0.08, NTAP_Y)

# each half runs outward from the centre, p and n units alternating, and the left half is the
# right one mirrored, so every group of either side has its centroid on the centre line
NETS = {"load": ("in", "in"), "drive": ("in", "out"), "diode": ("out", "out")}
COUNTS = {"load": LOAD_UNITS, "drive": STAGE_UNITS, "diode": STAGE_UNITS}
outward = [(group, side) for group in ("load", "drive", "diode")
           for _ in range(COUNTS[group] // 2) for side in "pn"]
sequence = [(unit, True) for unit in reversed(outward)] + [(unit, False) for unit in outward]
sequence = [("dummy", True)] + sequence + [("dummy", False)]
start = -PITCH * len(sequence) / 2
for index, (unit, flipped) in enumerate(sequence):
    column = Column(start + index * PITCH, flipped)
    if unit == "dummy":
        dummy(column)
    else:
        group, side = unit
        gate, drain = (f"{kind}{side}" for kind in NETS[group])
        inverter(column, gate, drain)
end = start + len(sequence) * PITCH - (PITCH - DEVICE)

# rails, substrate and well ties along the whole row
length = end - start + 1.0
place("ptap1", end + 0.5, 0.0, rotation=90, w="1u", l=f"{length:.3f}u")
place("ntap1", end + 0.5, NTAP_Y, rotation=90, w="1u", l=f"{length:.3f}u")
box(METAL["Metal1"], start - 0.5, 0.0, end + 0.5, 1.0)
box(METAL["Metal1"], start - 0.5, NTAP_Y, end + 0.5, NTAP_Y + 1.0)
box(NWELL, start - 0.74, PMOS_Y - 0.31, end + 0.74, NTAP_Y + 1.24)
box(PSD, start - 0.18, PMOS_Y - 0.3, end + 0.18, PMOS_Y + WP + 0.3)

# tracks on Metal3, symmetric about the row's middle, each input between its own output and
# the other input
TRACKS = ["outp", "inp", "inn", "outn"]
TRACK_PITCH = 1.4

def track_y(net):
    return MIDDLE + TRACK_PITCH * (TRACKS.index(net) - 1.5)

reach = {}
for x, y, net in drops:
    target = track_y(net)
    reach.setdefault(net, []).append(x)
    low, high = min(y, target) - 0.15, max(y, target) + 0.15
    if high - low < 0.5:
        low, high = (low + high) / 2 - 0.25, (low + high) / 2 + 0.25
    box(METAL["Metal2"], x - 0.15, low, x + 0.15, high)
    cut("Via1", x, y)
    cut("Via2", x, target)

crowded = sorted(x for x, _, _ in drops)
if any(b - a < 0.5 for a, b in zip(crowded, crowded[1:])):
    raise SystemExit("output_stage: Metal2 drops closer than 0.5 um")

for net, xs in reach.items():
    y = track_y(net)
    box(METAL["Metal3"], min(xs) - 0.5, y - 0.15, max(xs) + 0.5, y + 0.15)

# ports
for net in TRACKS:
    label("Metal3", net, min(reach[net]), track_y(net))
label("Metal1", "vss", start, 0.5)
label("Metal1", "vdd", start, NTAP_Y + 0.5)

drawing.write(output_path)
bbox = drawing.top.dbbox()
print(f"output_stage: {bbox.width():.1f} um x {bbox.height():.1f} um, {len(sequence)} columns, written to {output_path}")
