import dataclasses
import math
import re
from pathlib import Path

import numpy as np

from palm import bench, spice

ROOT = bench.ROOT
OSDI = {"transconductor": ROOT / "build" / "model" / "transconductor.osdi",
        "current_mirror": ROOT / "build" / "model" / "current_mirror.osdi"}
SECTIONS = {section: bench.SCHEMATICS[f"section{section}"] for section in (1, 2, 3)}

# section-level nets of a differential pair
PAIRS = {("inp", "inn"): "in", ("outp", "outn"): "out", ("n1p", "n1n"): "n1",
         ("n2p", "n2n"): "n2"}
SIDES = {net: (pair, index) for pair, name in PAIRS.items() for index, net in enumerate(pair)}
SINGLE = {"inp": "in", "inn": "in", "outp": "out", "outn": "out", "n1p": "n1", "n1n": "n1",
          "n2p": "n2", "n2n": "n2"}

# block sweeps: +-10 mV in 5 mV steps about the bias
SWEEP = 0.010
STEP = 0.005


class ModelError(RuntimeError):
    pass


def joined(text):
    """Netlist lines with continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt(lines, name):
    """The lines of one subckt, .subckt and .ends included."""
    start = next((i for i, line in enumerate(lines)
                  if re.match(rf"(?i)^\.subckt\s+{name}\s", line)), None)
    if start is None:
        return None
    end = next((i for i in range(start, len(lines)) if re.match(r"(?i)^\.ends\b", lines[i])), None)
    if end is None:
        raise ModelError(f"subckt {name} has no .ends")
    return lines[start:end + 1]


@dataclasses.dataclass
class Unit:
    section: int
    name: str
    nodes: list
    source: str        # pair name of the input
    drain: str         # pair name of the output

    @property
    def group(self):
        return f"s{self.section}_{self.source}_{self.drain}"


@dataclasses.dataclass
class Mirror:
    section: int
    name: str
    nodes: list
    counts: dict

    @property
    def group(self):
        return f"s{self.section}_mirror"


def pair_of(nets, name):
    """The section pair that two nets form, in either order."""
    key = tuple(nets)
    for pair, pair_name in PAIRS.items():
        if key in (pair, pair[::-1]):
            return pair_name
    raise ModelError(f"{name}: nets {' '.join(nets)} are not one differential pair")


def cells_of(section, lines):
    """Transconductors and mirrors of a section netlist, grouped by the nodes they join."""
    units, mirrors = [], []
    for line in lines:
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        cell = next((word for word in words[1:] if "=" not in word
                     and word.lower() in ("transconductor", "current_mirror")), None)
        if cell is None:
            continue
        position = words.index(cell)
        nodes = words[1:position]
        if cell == "transconductor":
            if len(nodes) != 7:
                raise ModelError(f"section {section} {words[0]}: 7 nodes expected")
            units.append(Unit(section, words[0], nodes, pair_of(nodes[0:2], words[0]),
                              pair_of(nodes[2:4], words[0])))
        else:
            if len(nodes) != 5:
                raise ModelError(f"section {section} {words[0]}: 5 nodes expected")
            counts = dict(word.split("=", 1) for word in words[position + 1:])
            if set(counts) != {"nin", "n1", "n2"}:
                raise ModelError(f"section {section} {words[0]}: nin, n1 and n2 expected")
            mirrors.append(Mirror(section, words[0], nodes, counts))
    if not units or not mirrors:
        raise ModelError(f"section {section}: no transconductor or mirror found")
    return units, mirrors


def section_lines(section, view_lines=None):
    """Section netlist as the transistors have it: its schematic, with the capacitors of the
    view in use (extraction's wiring, or the design's estimates)."""
    path = SECTIONS[section]
    if not path.is_file():
        raise ModelError(f"{path} not built (run make)")
    lines = subckt(joined(path.read_text()), f"section{section}")
    if lines is None:
        raise ModelError(f"{path}: no subckt section{section}")
    if view_lines:
        nets = set()
        for line in lines[1:-1]:
            words = line.split()
            if words and words[0][0].lower() in "xcrm":
                nets.update(word for word in words[1:] if "=" not in word)
        nets.update(lines[0].split()[2:])
        wiring = [line for line in view_lines[1:-1] if line[:1].lower() == "c"]
        for line in wiring:
            missing = [net for net in line.split()[1:3] if net not in nets]
            if missing:
                raise ModelError(f"section {section} wiring {line.split()[0]}: net {missing[0]} "
                                 "is not in the schematic")
        lines = lines[:-1] + [f"* wiring of the section {section} view in use"] + wiring + lines[-1:]
    return lines


def split_netlist(path):
    """The cells of a bench's netlist apart from the sections, and each section's lines as the
    view in use has them: written into the netlist, as signoff writes extracted cells, or in a
    file that it includes, as a plain run has them."""
    path = Path(path)
    lines = joined(path.read_text())
    views, skip = {}, set()
    for section in SECTIONS:
        body = subckt(lines, f"section{section}")
        if body is not None:
            start = lines.index(body[0])
            skip.update(range(start, start + len(body)))
            views[section] = body
    kept = []
    for index, line in enumerate(lines):
        if index in skip:
            continue
        match = re.match(r'(?i)^\.include\s+"?([^"\s]+)"?', line)
        if match:
            included = joined(Path(match.group(1)).read_text())
            found = {section: subckt(included, f"section{section}") for section in SECTIONS}
            found = {section: body for section, body in found.items() if body is not None}
            if found:
                for section, body in found.items():
                    views.setdefault(section, body)
                continue
        kept.append(line)
    missing = [f"section{section}" for section in SECTIONS if section not in views]
    if missing:
        raise ModelError(f"{path}: no {', '.join(missing)}")
    return kept, views


def drawn_devices(section):
    """True when the view's devices carry pre_layout=0, as extraction writes them.

    The kit takes 9 nm off the overlap length and 20 nm off the charge length of such a
    device, because extraction brings that capacitance as wiring. The blocks of an extracted
    section must then be simulated the same way, or their node loads count it twice.
    """
    flags = set()
    for line in section[1:-1]:
        words = line.split()
        if words and any(word.startswith("sg13_lv_") for word in words):
            flags.add(next((word.split("=", 1)[1] for word in words
                            if word.lower().startswith("pre_layout=")), "1"))
    if len(flags) > 1:
        raise ModelError("a section mixes devices with and without pre_layout=0")
    return flags == {"0"}


def drawn_cells(cells):
    """The transconductor and mirror as a section's extraction has them, pre_layout=0."""
    text = []
    for line in cells:
        match = re.match(r'(?i)^\.include\s+"?([^"\s]+)"?', line)
        if not match:
            continue
        lines = joined(Path(match.group(1)).read_text())
        for cell in ("transconductor", "current_mirror"):
            body = subckt(lines, cell)
            if body is None:
                continue
            body = [re.sub(rf"(?i)^(\.subckt\s+){cell}\b", rf"\g<1>{cell}_drawn", body[0])] + [
                line + " pre_layout=0" if re.search(r"\bsg13_lv_\w+", line) and
                line[:1].lower() == "x" else line for line in body[1:]]
            text += body
    if sum(line.lower().startswith(".subckt") for line in text) != 2:
        raise ModelError("the transconductor and mirror cells were not found in the netlist")
    return text


def node_bias(s, gm_code, q_code):
    """Rails and the common mode of every section pair in the filter's operating point."""
    names = {}
    for section in (1, 2, 3):
        inner = f"xdut.xsection{section}"
        names[(section, "in")] = ("inp", "inn") if section == 1 else (
            f"xdut.a{section - 1}p", f"xdut.a{section - 1}n")
        names[(section, "out")] = (f"xdut.a{section}p", f"xdut.a{section}n")
        for node in ("n1", "n2"):
            names[(section, node)] = (f"{inner}.{node}p", f"{inner}.{node}n")
    lines = [f"* palm_core node common modes at gm_code {gm_code} q_code {q_code}",
             s.includes(), bench.AC_OPTIONS, bench.core_static(s, gm_code, q_code),
             bench.norton(), bench.start_point(s, gm_code, q_code), ".control", "op"]
    keys = []
    for index, (key, (p, n)) in enumerate(names.items()):
        lines.append(f"let cm{index} = (v({p}) + v({n})) / 2")
        lines.append(f"let dm{index} = v({p}) - v({n})")
        keys.append(key)
    lines += ["let rail_vdd = v(xdut.vdd)", "let rail_vddq = v(xdut.vddq)",
              "print " + " ".join(f"cm{i} dm{i}" for i in range(len(keys)))
              + " rail_vdd rail_vddq", ".endc", ".end", ""]
    values = s.run("\n".join(lines), f"bias_g{gm_code}_q{q_code}")
    missing = [name for name in ["rail_vdd", "rail_vddq"] + [f"cm{i}" for i in range(len(keys))]
               if name not in values]
    if missing:
        raise ModelError(f"node bias: {', '.join(missing)} not printed")
    return dict(vdd=values["rail_vdd"], vddq=values["rail_vddq"],
                cm={key: values[f"cm{i}"] for i, key in enumerate(keys)},
                dm={key: values[f"dm{i}"] for i, key in enumerate(keys)})


def load_copies(group, pins, tail, excited):
    """Copies of a block, each with 1 V ac on one pin and the others held at their bias."""
    lines = []
    for pin in excited:
        copy = f"{group}_{pin}x"
        for other, level in pins.items():
            source = f" ac 1" if other == pin else ""
            lines.append(f"vl{copy}_{other} {copy}_{other} 0 dc {level:.6f}{source}")
        lines.append(f"xl{copy} " + " ".join(f"{copy}_{other}" for other in pins) + f" {tail}")
    return lines


def block_deck(s, bias, units, mirrors, frequency, name, drawn=None):
    """One transconductor per group and one mirror per section, each at its nodes' common
    mode, swept by four shared sources; copies of each take an ac source for the loads.
    Sections in drawn take the cells with pre_layout=0 (drawn_cells)."""
    drawn = drawn or {}
    groups = {}
    for unit in units:
        groups.setdefault(unit.group, unit)
    sections = {}
    for mirror in mirrors:
        sections.setdefault(mirror.group, mirror)
    cm = bias["cm"]
    lines = [f"* unit blocks at the filter's node bias ({name})", s.includes(),
             *(drawn_cells(drawn["cells"]) if drawn.get("sections") else []),
             f"vvdd vdd 0 {bias['vdd']:.6f}", f"vvddq vddq 0 {bias['vddq']:.6f}",
             "vsdi sdi 0 0", "vsdo sdo 0 0", "vsci sci 0 0", "vsco sco 0 0"]
    currents, loads = [], []
    unit_pins, mirror_pins = ("ip", "in", "op", "on"), ("i", "1", "2")
    def cell(name, section):
        return name + ("_drawn" if section in drawn.get("sections", ()) else "")

    for g, unit in groups.items():
        vin, vout = cm[(unit.section, unit.source)], cm[(unit.section, unit.drain)]
        transconductor = cell("transconductor", unit.section)
        lines += [
            f"b{g}_ip {g}_ip 0 v = {vin:.6f} + 0.5 * v(sdi) + v(sci)",
            f"b{g}_in {g}_in 0 v = {vin:.6f} - 0.5 * v(sdi) + v(sci)",
            f"b{g}_op {g}_ops 0 v = {vout:.6f} + 0.5 * v(sdo) + v(sco)",
            f"b{g}_on {g}_ons 0 v = {vout:.6f} - 0.5 * v(sdo) + v(sco)",
            f"vm{g}_op {g}_op {g}_ops 0", f"vm{g}_on {g}_on {g}_ons 0",
            f"x{g} {g}_ip {g}_in {g}_op {g}_on vdd vddq 0 {transconductor}"]
        lines += load_copies(g, dict(zip(unit_pins, (vin, vin, vout, vout))),
                             f"vdd vddq 0 {transconductor}", ("ip", "op"))
        currents += [f"i(vm{g}_op)", f"i(vm{g}_on)"]
        loads += [f"i(vl{g}_{excited}x_{pin})" for excited in ("ip", "op") for pin in unit_pins]
    for g, mirror in sections.items():
        k = mirror.section
        vin, v1, v2 = (cm[(k, SINGLE[node])] for node in mirror.nodes[0:3])
        counts = " ".join(f"{key}={value}" for key, value in mirror.counts.items())
        counts = cell("current_mirror", k) + " " + counts
        lines += [
            f"b{g}_i {g}_is 0 v = {vin:.6f} + v(sci)", f"vm{g}_i {g}_i {g}_is 0",
            f"b{g}_1 {g}_1s 0 v = {v1:.6f} + v(sco)", f"vm{g}_1 {g}_1 {g}_1s 0",
            f"b{g}_2 {g}_2s 0 v = {v2:.6f} + v(sco)", f"vm{g}_2 {g}_2 {g}_2s 0",
            f"x{g} {g}_i {g}_1 {g}_2 vdd 0 {counts}"]
        lines += load_copies(g, dict(zip(mirror_pins, (vin, v1, v2))), f"vdd 0 {counts}",
                             mirror_pins)
        currents += [f"i(vm{g}_i)", f"i(vm{g}_1)", f"i(vm{g}_2)"]
        loads += [f"i(vl{g}_{excited}x_{pin})" for excited in mirror_pins for pin in mirror_pins]

    folder = s.folder
    files = {}
    control = [".control"]
    for sweep in ("sdi", "sdo", "sci", "sco"):
        files[sweep] = folder / f"{name}_{sweep}.txt"
        control += [f"dc v{sweep} {-SWEEP} {SWEEP} {STEP}",
                    f"wrdata {files[sweep]} " + " ".join(currents)]
    # gm with the input common mode 10 mV either side of the bias
    for label, offset in (("minus", -SWEEP), ("plus", SWEEP)):
        files[label] = folder / f"{name}_sdi_{label}.txt"
        control += [f"alter vsci dc={offset}", f"dc vsdi {-SWEEP} {SWEEP} {STEP}",
                    f"wrdata {files[label]} " + " ".join(currents)]
    control += ["alter vsci dc=0"]
    files["ac"] = folder / f"{name}_loads.txt"
    control += [f"ac lin 1 {frequency:g} {frequency:g}",
                f"wrdata {files['ac']} " + " ".join(loads), ".endc", ".end", ""]
    s.run("\n".join(lines + control), name)

    sweeps = {}
    for key, path in files.items():
        if not path.is_file():
            raise ModelError(f"{path}: the block run wrote no data")
        sweeps[key] = np.atleast_2d(np.loadtxt(path))
    points = round(2 * SWEEP / STEP) + 1
    for key in ("sdi", "sdo", "sci", "sco", "minus", "plus"):
        if sweeps[key].shape != (points, 2 * len(currents)):
            raise ModelError(f"{files[key]}: {sweeps[key].shape} read, ({points}, "
                             f"{2 * len(currents)}) expected")
    if sweeps["ac"].shape != (1, 3 * len(loads)):
        raise ModelError(f"{files['ac']}: {sweeps['ac'].shape} read, (1, {3 * len(loads)}) "
                         "expected")

    def current(key, vector):
        table = sweeps[key]
        index = currents.index(vector)
        return table[:, 0], table[:, 2 * index + 1]

    def slope(key, terms):
        x = current(key, terms[0][0])[0]
        y = sum(weight * current(key, vector)[1] for vector, weight in terms)
        return float(np.polyfit(x, y, 1)[0])

    def centre(key, terms):
        return float(sum(weight * current(key, vector)[1][points // 2] for vector, weight in terms))

    # current delivered into a held pin per volt per second on the excited pin
    omega = 2 * math.pi * frequency

    def coupling(group, excited, pin):
        index = loads.index(f"i(vl{group}_{excited}x_{pin})")
        return float(sweeps["ac"][0, 3 * index + 2]) / omega

    parameters = {}
    for g, unit in groups.items():
        difference = ((f"i(vm{g}_op)", 1.0), (f"i(vm{g}_on)", -1.0))
        mean = ((f"i(vm{g}_op)", 0.5), (f"i(vm{g}_on)", 0.5))
        parameters[g] = dict(
            kind="transconductor",
            gm=slope("sdi", difference), gd=-slope("sdo", difference),
            gcm=slope("sci", mean), gc=-slope("sco", mean), i0=centre("sdi", mean),
            vin0=cm[(unit.section, unit.source)], vout0=cm[(unit.section, unit.drain)],
            cin=-coupling(g, "ip", "ip"), cout=-coupling(g, "op", "op"),
            cdg=coupling(g, "ip", "on"), cgd=coupling(g, "op", "in"), coo=coupling(g, "op", "on"),
            gm_minus=slope("minus", difference), gm_plus=slope("plus", difference),
            # couplings that the cell does not have, kept as a check
            stray_in_out=coupling(g, "ip", "op"), stray_out_in=coupling(g, "op", "ip"))
    for g, mirror in sections.items():
        k = mirror.section
        vin, v1, v2 = (cm[(k, SINGLE[node])] for node in mirror.nodes[0:3])
        parameters[g] = dict(
            kind="current_mirror",
            gin=-slope("sci", ((f"i(vm{g}_i)", 1.0),)), iin0=centre("sci", ((f"i(vm{g}_i)", 1.0),)),
            vin0=vin,
            gm1=-slope("sci", ((f"i(vm{g}_1)", 1.0),)), go1=-slope("sco", ((f"i(vm{g}_1)", 1.0),)),
            i10=centre("sci", ((f"i(vm{g}_1)", 1.0),)), vout10=v1,
            gm2=-slope("sci", ((f"i(vm{g}_2)", 1.0),)), go2=-slope("sco", ((f"i(vm{g}_2)", 1.0),)),
            i20=centre("sci", ((f"i(vm{g}_2)", 1.0),)), vout20=v2,
            cin=-coupling(g, "i", "i"), cout1=-coupling(g, "1", "1"), cout2=-coupling(g, "2", "2"),
            cdg1=coupling(g, "i", "1"), cdg2=coupling(g, "i", "2"),
            cgd1=coupling(g, "1", "i"), cgd2=coupling(g, "2", "i"))
    for group, values in parameters.items():
        bad = [key for key, value in values.items()
               if key != "kind" and not math.isfinite(value)]
        if bad:
            raise ModelError(f"{group}: {', '.join(bad)} not finite")
    return parameters


MODEL_KEYS = {"transconductor": ("gm", "gd", "gcm", "gc", "i0", "vin0", "vout0", "cin", "cout",
                                 "cdg", "cgd", "coo"),
              "current_mirror": ("gin", "iin0", "vin0", "cin", "gm1", "go1", "i10", "vout10",
                                 "cout1", "cdg1", "cgd1", "gm2", "go2", "i20", "vout20", "cout2",
                                 "cdg2", "cgd2")}
MODULES = {"transconductor": "palm_transconductor", "current_mirror": "palm_current_mirror"}


def model_netlist(parameters, sections):
    """Model cards, and each section's netlist with the modules in place of its cells."""
    lines = []
    for group, values in parameters.items():
        kind = values["kind"]
        fields = " ".join(f"{key}={values[key]:.6e}" for key in MODEL_KEYS[kind])
        lines.append(f".model {group} {MODULES[kind]} {fields}")
    for section, (netlist, units, mirrors) in sections.items():
        cells = {cell.name: cell for cell in units + mirrors}
        lines.append("")
        for line in netlist:
            words = line.split()
            cell = cells.get(words[0]) if words else None
            if cell is None:
                lines.append(line)
            elif isinstance(cell, Unit):
                lines.append(f"n{cell.name[1:]} {' '.join(cell.nodes[0:4])} {cell.nodes[6]} "
                             f"{cell.group}")
            else:
                lines.append(f"n{cell.name[1:]} {' '.join(cell.nodes[0:3])} {cell.nodes[4]} "
                             f"{cell.group}")
    return "\n".join(lines) + "\n"


class ModelSetup(bench.Setup):
    """The filter with the model's sections, in a folder of its own."""

    def __init__(self, s, cells, sections, capacitors=None):
        super().__init__(s.corner, s.vddh, s.vddd, s.temp, s.header, str(cells),
                         s.folder / "model", s.seed, s.range_5m, s.process)
        self.sections = sections
        self.capacitors = capacitors or ROOT / "spice" / "capacitors.spice"
        self.folder.mkdir(parents=True, exist_ok=True)

    def includes(self):
        return "\n".join([f".include {self.header}", f".include {self.netlist}",
                          f".include {self.sections}", f".include {self.capacitors}",
                          f".include {ROOT / 'spice' / 'palm_core.spice'}"])

    def run(self, deck, name, timeout=3600, may_fail=()):
        self.calls.append(name)
        return spice.run(deck, self.folder, name, timeout=timeout, may_fail=may_fail,
                         osdi=[OSDI[cell] for cell in ("transconductor", "current_mirror")])


def build(s, gm_code, q_code, block_bias=None, capacitors=None):
    """Block parameters at the filter's own bias and the model filter at the same codes.

    block_bias "half_vdd" or "half_vddq" biases every block at that level instead, the case
    that the design review's R13 found 2 to 3.3% off, kept for that comparison only.
    capacitors names other capacitor arrays for a study; the bias does not depend on them.
    """
    for path in OSDI.values():
        if not path.is_file():
            raise ModelError(f"{path} not built (run make)")
    bias = node_bias(s, gm_code, q_code)
    if block_bias is not None:
        level = {"half_vdd": bias["vdd"] / 2, "half_vddq": bias["vddq"] / 2}[block_bias]
        bias = dict(bias, cm={key: level for key in bias["cm"]})
    folder = s.folder if block_bias is None else s.folder / block_bias
    folder.mkdir(parents=True, exist_ok=True)
    cells, views = split_netlist(s.netlist)
    sections, units, mirrors = {}, [], []
    for section in SECTIONS:
        netlist = section_lines(section, views[section])
        section_units, section_mirrors = cells_of(section, netlist)
        sections[section] = (netlist, section_units, section_mirrors)
        units += section_units
        mirrors += section_mirrors
    drawn = dict(cells=cells, sections=tuple(section for section, lines in views.items()
                                             if drawn_devices(lines)))
    blocks = dataclasses.replace(s, folder=folder, calls=s.calls)
    parameters = block_deck(blocks, bias, units, mirrors, s.fp,
                            f"blocks_g{gm_code}_q{q_code}", drawn)
    model_cells = folder / "model_cells.spice"
    model_cells.write_text("\n".join(cells) + "\n")
    model_sections = folder / "model_sections.spice"
    model_sections.write_text(model_netlist(parameters, sections))
    return (ModelSetup(blocks, model_cells, model_sections, capacitors), bias, parameters,
            sections)


def response(model, s, gm_code, q_code, **options):
    """AC of the model filter, started from the transistors' operating point."""
    kept = s.folder / "operating_point.ns"
    if kept.is_file():
        (model.folder / "operating_point.ns").write_text(kept.read_text())
    return bench.ac_response(model, gm_code, q_code, **options)
