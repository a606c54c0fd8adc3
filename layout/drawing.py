import os
import re
import xml.etree.ElementTree as ElementTree

import pya


# netlists
def instances(text):
    text = re.sub(r"\n\+", " ", text)
    found = {}
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words or not words[0].startswith("x"):
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        plain = [word for word in words if "=" not in word]
        found[plain[0]] = (plain[1:-1], plain[-1], params)
    return found


def microns(value):
    return float(value.rstrip("u"))


# layers, from the kit's layer table
def kit_layers():
    table = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    sources = {}
    for entry in ElementTree.parse(table).getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source and "/" in source:
            sources[name] = tuple(int(n) for n in source.split("@")[0].split("/"))
    return sources


class Drawing:
    """One layout with a top cell; shapes and instances go into `top`, which a script may swap."""

    def __init__(self, cell_name):
        self.sources = kit_layers()
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(cell_name)
        self.variants = {}

    def layer(self, name):
        return self.layout.layer(*self.sources[name])

    def box(self, target, x1, y1, x2, y2):
        self.top.shapes(target).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, metal, net, x, y):
        self.box(self.layer(f"{metal}.pin"), x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.top.shapes(self.layer(f"{metal}.text")).insert(pya.DText(net, x, y))

    # one kit PCell variant per device, placed many times
    def place(self, device, x, y, rotation=0, mirror=False, **params):
        key = (device, tuple(sorted(params.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(device, "SG13_dev", {k: str(v) for k, v in params.items()})
        transform = pya.DCplxTrans(1, rotation, mirror, x, y)
        self.top.insert(pya.DCellInstArray(self.variants[key].cell_index(), transform))
        return self.variants[key]

    def write(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)
