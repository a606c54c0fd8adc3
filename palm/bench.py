import json
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from palm import rails, spice
from palm.trim_start import TRIM_START, TRIMMED_RATIO, UNTRIMMED_RATIO  # noqa: F401

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ("palm_core", "palm_logic", "palm_channel")
CELLS = ("transconductor", "current_mirror", "inverter_stage", "string_dac_gm", "string_dac_q",
         "regulator")

# drawn blocks: signoff's netlist carries them extracted, and a plain run takes the view that
# PALM_VIEW names for all of them. design is each section as designed before layout, with its
# wire estimates; the output stage has no such view and takes its schematic there
DRAWN = ("section1", "section2", "section3", "output_stage")
SCHEMATICS = {"section1": ROOT / "build" / "cells" / "section1.spice",
              "section2": ROOT / "build" / "cells" / "section2.spice",
              "section3": ROOT / "build" / "cells" / "section3.spice",
              "output_stage": ROOT / "spice" / "output_stage.spice"}
VIEWS = {"extracted": {block: ROOT / "build" / "extracted" / f"{block}.spice" for block in DRAWN},
         "schematic": SCHEMATICS,
         "design": {**SCHEMATICS, **{section: ROOT / "build" / "cells" / f"{section}_design.spice"
                                     for section in DRAWN[:3]}}}
EXTRACTED_MARK = re.compile(r"^\*\s*(\S+), extracted by Magic\s*$")

# plain runs outside signoff use the same corners as the locked limits
CORNERS = {
    "tt": dict(process="tt", vddh=3.3, vddd=1.2, temp=27, res="typ", cap="typ", hbt="typ", dio="tt"),
    "ss_cold": dict(process="ss", vddh=3.0, vddd=1.08, temp=-20, res="wcs", cap="wcs", hbt="wcs",
                    dio="ss"),
    "ff_hot": dict(process="ff", vddh=3.6, vddd=1.32, temp=85, res="bcs", cap="bcs", hbt="bcs",
                   dio="ff"),
    "ss_hot": dict(process="ss", vddh=3.0, vddd=1.08, temp=85, res="wcs", cap="wcs", hbt="wcs",
                   dio="ss"),
    "ff_cold": dict(process="ff", vddh=3.6, vddd=1.32, temp=-20, res="bcs", cap="bcs", hbt="bcs",
                    dio="ff"),
    # crossings of the ranges that the five corners leave out, for plain runs only
    "x_ss_cold_typ": dict(process="ss", vddh=3.0, vddd=1.08, temp=-20, res="typ", cap="typ",
                          hbt="typ", dio="ss"),
    "x_ff_hot_3v0": dict(process="ff", vddh=3.0, vddd=1.08, temp=85, res="bcs", cap="bcs",
                         hbt="bcs", dio="ff"),
    "x_ss_bcs": dict(process="ss", vddh=3.0, vddd=1.08, temp=-20, res="bcs", cap="bcs", hbt="bcs",
                     dio="ss"),
    "x_ff_wcs": dict(process="ff", vddh=3.6, vddd=1.32, temp=85, res="wcs", cap="wcs", hbt="wcs",
                     dio="ff"),
    "x_ss_hot": dict(process="ss", vddh=3.0, vddd=1.08, temp=85, res="wcs", cap="wcs", hbt="wcs",
                     dio="ss"),
}

FP = {0: 10e6, 1: 5e6}
CUTOFF_OVER_FP = 1.0276
VREF = 1.30
NORTON = 20e3
# peak Norton current for 100 mV peak differential output at 1 MHz: 0.1 V over the product of
# the stage gains, input division, three sections, diode load and output stage. The load of
# eight units per side halved the 148.5 kohm of four units at tt in the 10 MHz range at the
# trimmed codes, so the current is twice the 0.673 uA measured then (runs/signal_level/README.md)
FULL_SCALE_INPUT = 1.346e-6


@dataclass
class Setup:
    corner: str
    vddh: float
    vddd: float
    temp: float
    header: str
    netlist: str
    folder: Path
    seed: str = ""
    range_5m: int = 0
    process: str = "tt"
    calls: list = field(default_factory=list)
    view: str = "extracted"
    # operating points of this run, by (gm_code, q_code, enable): values and kept starts
    kept: dict = field(default_factory=dict)

    @property
    def fp(self):
        return FP[self.range_5m]

    @property
    def target_cutoff(self):
        return CUTOFF_OVER_FP * self.fp

    def includes(self):
        stdcells = spice.kit() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
        lines = [f".include {self.header}", f".include {self.netlist}", f".include {stdcells}"]
        lines += [f".include {ROOT / 'spice' / (block + '.spice')}" for block in BLOCKS]
        return "\n".join(lines)

    def run(self, deck, name, timeout=3600, may_fail=()):
        self.calls.append(name)
        return spice.run(deck, self.folder, name, timeout=timeout, may_fail=may_fail)


def corner_header(corner):
    """Model libraries, temperature and supplies of a plain run's corner."""
    values = CORNERS[corner]
    models = spice.kit() / "libs.tech" / "ngspice" / "models"
    return [f".lib {models / 'cornerMOSlv.lib'} mos_{values['process']}",
            f".lib {models / 'cornerMOShv.lib'} mos_{values['process']}",
            f".lib {models / 'cornerRES.lib'} res_{values['res']}",
            f".lib {models / 'cornerCAP.lib'} cap_{values['cap']}",
            f".lib {models / 'cornerHBT.lib'} hbt_{values['hbt']}",
            f".lib {models / 'cornerDIO.lib'} dio_{values['dio']}",
            f".temp {values['temp']}",
            f".param vdd={values['vddh']}",
            f".param vddd={values['vddd']}"]


def setup(bench, corner=None, range_5m=None):
    """Corner and paths from signoff's environment, or a plain run's own."""
    if range_5m is None:
        range_5m = int(float(os.environ.get("SIGNOFF_RANGE_5M", "0")))
    if "SIGNOFF_HEADER" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"])
        return Setup(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                     float(os.environ["SIGNOFF_VDDD"]), float(os.environ["SIGNOFF_TEMP"]),
                     os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], folder,
                     os.environ.get("SIGNOFF_SEED", ""), range_5m,
                     os.environ.get("SIGNOFF_PROCESS", "tt"))
    corner = corner or "tt"
    values = CORNERS[corner]
    folder = ROOT / "build" / "runs" / bench / f"{corner}_r{range_5m}"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text("\n".join(corner_header(corner)) + "\n")
    netlist = folder / "cells.spice"
    cells = [ROOT / "build" / "cells" / f"{cell}.spice" for cell in CELLS[:3]]
    cells += [ROOT / "spice" / f"{cell}.spice" for cell in CELLS[3:]]
    view = plain_view()
    cells += VIEWS[view].values()
    missing = [str(path) for path in cells if not path.is_file()]
    if missing:
        raise spice.SimulationError("cells not built (run make, and make build/extracted/BLOCK.spice "
                                    "for an extracted block): " + ", ".join(missing))
    netlist.write_text("".join(f".include {path}\n" for path in cells))
    return Setup(corner, values["vddh"], values["vddd"], values["temp"], str(header), str(netlist),
                 folder, "", range_5m, values["process"], view=view)


def plain_view():
    """The drawn blocks' view of a plain run, extracted unless PALM_VIEW names another.

    PALM_SECTION1 chose section 1 alone, with sections 2 and 3 always from their schematics; a
    run that still sets it is refused, since it would now take the extracted blocks unasked.
    """
    if "PALM_SECTION1" in os.environ:
        raise spice.SimulationError("PALM_SECTION1 is replaced by PALM_VIEW, which sets the view "
                                    "of every drawn block")
    view = os.environ.get("PALM_VIEW", "extracted")
    if view not in VIEWS:
        raise spice.SimulationError(f"PALM_VIEW={view}: not one of {', '.join(VIEWS)}")
    return view


def first_definitions(paths, names):
    """The first definition of each named subckt along a chain of included files, as ngspice
    keeps it: whether it carries signoff's extraction mark, and the file it sits in."""
    found = {}

    def read(path):
        path = Path(path)
        lines = path.read_text().splitlines()
        for index, line in enumerate(lines):
            words = line.split()
            if not words:
                continue
            keyword = words[0].lower()
            if keyword == ".include" and len(words) > 1:
                included = Path(words[1].strip("\"'"))
                read(included if included.is_absolute() else path.parent / included)
            elif keyword == ".subckt" and len(words) > 1:
                name = words[1].lower()
                if name in names and name not in found:
                    mark = EXTRACTED_MARK.match(lines[index - 1]) if index else None
                    found[name] = dict(extracted=bool(mark and mark.group(1).lower() == name),
                                       file=str(path))

    for path in paths:
        read(path)
    return found


def drawn_definitions(s):
    """Which view of every drawn block a run's decks take, from the files that s.includes names."""
    paths = [line.split(None, 1)[1] for line in s.includes().splitlines()
             if line.lower().startswith(".include ")]
    return first_definitions(paths, DRAWN)


def vvp():
    path = ROOT / "build" / "palm_control.vvp"
    if not path.is_file():
        raise spice.SimulationError(f"{path} not built (run make)")
    return str(path)


def code_sources(prefix, code, vddd):
    """Static code pins, each through 1 kohm like a logic output."""
    lines = []
    for bit in range(5):
        level = vddd if (code >> bit) & 1 else 0.0
        lines.append(f"v{prefix}{bit} {prefix}s{bit} 0 {level}")
        lines.append(f"r{prefix}{bit} {prefix}s{bit} {prefix}{bit} 1k")
    return "\n".join(lines)


def supplies(s):
    return "\n".join([
        f"vvddh vddh 0 {s.vddh}",
        f"vvddd vddd 0 {s.vddd}",
        f"vvref vref_source 0 {VREF}",
        "rvref vref_source vref 1k",
    ])


def load():
    return "cloadp outp 0 2p\ncloadn outn 0 2p"


def core_static(s, gm_code, q_code, enable=1):
    """palm_core with its control pins held, as between wake-up and power-down."""
    high = s.vddd if enable else 0.0
    return "\n".join([
        supplies(s),
        code_sources("g", gm_code, s.vddd),
        code_sources("q", q_code, s.vddd),
        f"vreg_en reg_en_s 0 {high}", "rreg_en reg_en_s reg_en 1k",
        "vint_rst int_rst_s 0 0", "rint_rst int_rst_s int_rst 1k",
        f"vint_rst_n int_rst_n_s 0 {high}", "rint_rst_n int_rst_n_s int_rst_n 1k",
        f"vbank bank_s 0 {s.vddd if s.range_5m else 0.0}", "rbank bank_s bank_en 1k",
        "xdut inp inn outp outn vddh vddd 0 vref reg_en int_rst int_rst_n bank_en",
        "+ g0 g1 g2 g3 g4 q0 q1 q2 q3 q4 palm_core",
        load(),
    ])


def norton(ac=1.0, tran=""):
    """Differential Norton source, 20 kohm per side to a floating centre."""
    return "\n".join([
        f"iin inn inp dc 0 ac {ac} {tran}".rstrip(),
        f"rsource_p inp source_mid {NORTON:g}",
        f"rsource_n inn source_mid {NORTON:g}",
    ])


# Operating points and ac of the core. rshunt puts 1 pS from every node to ground: an
# internal node of a DAC string resistor made the first Newton step singular at ss_cold,
# and the operating point then took minutes of stepping (doc/failures.rst). 1 pS is a
# millionth of the string's tap conductance.
AC_OPTIONS = ".option method=gear reltol=1e-4 rshunt=1e12"


def core_operating_point(s, gm_code, q_code, enable=1, start=None):
    """Deck lines up to an operating point of the core that is kept as the next start."""
    start = start_point(s, gm_code, q_code) if start is None else start
    return [s.includes(), AC_OPTIONS, core_static(s, gm_code, q_code, enable),
            norton(), start, ".control", "op",
            f"wrnodev {s.folder / 'operating_point.raw'}",
            "let cm1 = (v(xdut.xsection1.n1p) + v(xdut.xsection1.n1n)) / 2",
            "let vq = v(xdut.vddq)", "let vd = v(xdut.vdd)"]


# the final response's sweeps: a log sweep from fp/100 to 20 fp and a linear one across the
# band edge, where the gain falls by 60 dB within 0.4 fp. frequencies are in units of fp
EDGE_STEP = 0.7 / 150
FULL_SWEEPS = (("dec", 200, 0.01, 20.0), ("lin", 151, 0.6, 1.3))

# every trim run takes one linear sweep on the final sweep's edge grid, from 0.0027 fp to 3 fp.
# each ac analysis solves its own operating point, about 11 s of Newton at tt against 4 ms a
# point, so one analysis of 643 points costs less than the two of the full sweeps, and it is
# dense enough for the cutoff, the q figure and the ripple (runs/attempts/ci_time.md)
TRIM_SWEEP = (("lin", 643, 0.6 - 128 * EDGE_STEP, 0.6 + 514 * EDGE_STEP),)


def ac_response(s, gm_code, q_code, name=None, points=20, edge_points=141, nodes=False,
                sweeps=None):
    """AC of the whole core at fixed codes: frequency, gain in dB, node common mode, vddq.

    Without sweeps, a coarse log sweep covers fp/100 to 20 fp and a linear sweep resolves the
    band edge.
    """
    name = name or f"ac_g{gm_code}_q{q_code}"
    fp = s.fp
    sweeps = sweeps or (("dec", points, 0.01, 20.0), ("lin", edge_points, 0.6, 1.3))
    files = [s.folder / f"{name}.{('wide', 'edge')[index] if index < 2 else f'part{index}'}.txt"
             for index in range(len(sweeps))]
    probes = ["db(v(outp) - v(outn))"]
    if nodes:
        probes += [f"db(v(xdut.xsection{k}.n{n}p) - v(xdut.xsection{k}.n{n}n))"
                   for k in (1, 2, 3) for n in (1, 2)]
    # The operating point runs alone first, and the ac deck starts from its exact nodeset:
    # each analysis computes its own operating point, and at ss_cold a nodeset from the
    # neighbouring code left every one of them to a transient operating point of minutes,
    # while the exact one converges at once (doc/failures.rst). A code that this run has
    # already solved takes its kept point and skips the operating-point deck.
    kept = s.kept.get((gm_code, q_code, 1))
    if kept:
        values, start = kept["values"], f".include {kept['whole']}"
    else:
        values = operating_point(s, gm_code, q_code, name=f"{name}_op")
        start = start_point(s, gm_code, q_code)
    analyses = []
    for (kind, count, low, high), path in zip(sweeps, files):
        analyses += [f"ac {kind} {count} {low * fp:.12g} {high * fp:.12g}",
                     f"wrdata {path} " + " ".join(probes)]
    deck = "\n".join([
        f"* palm_core ac at gm_code {gm_code} q_code {q_code}",
        s.includes(), AC_OPTIONS, core_static(s, gm_code, q_code),
        norton(), start, ".control", *analyses, ".endc", ".end", ""])
    s.run(deck, name)
    tables = [np.loadtxt(path, ndmin=2) for path in files]
    if any(table.ndim != 2 or len(table) < 10 for table in tables):
        raise spice.SimulationError(f"{name}: no ac data")
    table = np.concatenate(tables)
    table = table[np.argsort(table[:, 0], kind="stable")]
    table = table[np.concatenate([[True], np.diff(table[:, 0]) > 0])]
    result = dict(freq=table[:, 0], gain_db=table[:, 1], cm1=values["cm1"], vddq=values["vq"],
                  vdd=values["vd"])
    if nodes:
        result["nodes_db"] = {f"section{k}.n{n}": table[:, 2 * index + 3]
                              for index, (k, n) in enumerate((k, n) for k in (1, 2, 3) for n in (1, 2))}
    return result


def start_point(s, gm_code, q_code):
    """Nodesets from the bench's last operating point, else near the regulated rails.

    The regulators' level-shifter latches defeat gmin and source stepping, so a cold
    operating point falls back to a transient one and takes twenty seconds or more. A
    nodeset from a neighbouring code lets Newton converge directly in under a second.
    """
    path = s.folder / "operating_point.ns"
    if path.is_file():
        return f".include {path}"
    return rail_nodeset(gm_code, q_code, s.vddh)


# Nodes left out of the second start: the code pins and the string DACs take new values at
# a new code, and holding them at the last code's values once sent Newton to NaN at ss_cold
# (doc/failures.rst).
CODE_NODES = re.compile(r"^\.ic v\((?:g|gs|q|qs)[0-4]\)|\.xdac_")


def keep_start_point(s, gm_code, q_code, enable=1):
    """Keep the last operating point twice, whole and without the code pins and DACs, with
    the codes it was taken at."""
    raw = s.folder / "operating_point.raw"
    if not raw.is_file():
        raise spice.SimulationError(f"{raw}: the operating point was not written")
    lines = [line for line in raw.read_text().splitlines() if line.startswith(".ic v(")]
    whole = [".nodeset " + line[4:] for line in lines]
    fresh = [".nodeset " + line[4:] for line in lines if not CODE_NODES.search(line)]
    (s.folder / "operating_point.ns").write_text("\n".join(whole) + "\n")
    (s.folder / "operating_point_fresh.ns").write_text("\n".join(fresh) + "\n")
    (s.folder / "operating_point.codes").write_text(f"{gm_code} {q_code} {enable}\n")
    raw.unlink()


def keep_code_start(s, gm_code, q_code, enable, values):
    """Copy the start just kept under its codes, for later decks of this run at the same codes."""
    stem = f"start_g{gm_code}_q{q_code}_e{enable}"
    paths = {}
    for kind, source in (("whole", "operating_point.ns"), ("fresh", "operating_point_fresh.ns")):
        paths[kind] = s.folder / f"{stem}.{kind}.ns"
        paths[kind].write_text((s.folder / source).read_text())
    s.kept[(gm_code, q_code, enable)] = dict(values=values, **paths)


def restore_start(s, gm_code, q_code, enable=1):
    """Make a kept code's operating point the run's next start, as a new operating point there
    would."""
    kept = s.kept.get((gm_code, q_code, enable))
    if not kept:
        operating_point(s, gm_code, q_code, name=f"op_g{gm_code}_q{q_code}", enable=enable)
        return
    (s.folder / "operating_point.ns").write_text(kept["whole"].read_text())
    (s.folder / "operating_point_fresh.ns").write_text(kept["fresh"].read_text())
    (s.folder / "operating_point.codes").write_text(f"{gm_code} {q_code} {enable}\n")


NODESET = re.compile(r"^\.nodeset v\(([^)]+)\) = (\S+)$")


def moved_start(lines, gm_code, q_code, vddd):
    """A kept operating point moved to other codes: the code pins take the new codes' levels,
    and each DAC's gate drive, selection tree and tap take the values that the kept string
    voltages give at the new code. The string carries the same current at every code, and
    no current flows through the tree into the tap, so these are the new point's values;
    only the regulators and the filter are left to Newton."""
    values = {}
    for line in lines:
        match = NODESET.match(line)
        if match:
            values[match.group(1)] = match.group(2)
    moved = {}
    vref = float(values["vref"])
    for name, pin, code in (("gm", "g", gm_code), ("q", "q", q_code)):
        bits = [(code >> bit) & 1 for bit in range(5)]
        dac = f"xdut.xdac_{name}."
        for bit, level in enumerate(bits):
            moved[f"{pin}{bit}"] = moved[f"{pin}s{bit}"] = level * vddd
            moved[dac + f"gn{bit}"] = 0.0 if level else vref
            moved[dac + f"gp{bit}"] = vref if level else 0.0
        # the top tap of a string that ends at vref is vref itself (gen_string_dac.py)
        nodes = [float(values[dac + f"t{tap}"]) for tap in range(31)]
        nodes.append(float(values.get(dac + "t31", vref)))
        for bit, level in enumerate(bits):
            nodes = [nodes[2 * pair + level] for pair in range(len(nodes) // 2)]
            for pair, level_v in enumerate(nodes):
                moved[f"xdut.tap_{name}" if bit == 4 else dac + f"n{bit + 1}_{pair}"] = level_v
    out = []
    for line in lines:
        match = NODESET.match(line)
        if match and match.group(1) in moved:
            line = f".nodeset v({match.group(1)}) = {moved[match.group(1)]:.6g}"
        out.append(line)
    return out


def start_points(s, gm_code, q_code, enable=1):
    """Starts to try in turn: the last operating point, moved to the new codes where they
    differ at the same enable (moved_start), then whole, then without the code pins and DACs, then the rails
    alone. Each falls back inside ngspice to gmin stepping, source stepping and a
    transient operating point before it counts as failed. operating_point puts the end of
    a wake-up transient second."""
    whole, fresh = s.folder / "operating_point.ns", s.folder / "operating_point_fresh.ns"
    codes = s.folder / "operating_point.codes"
    starts = []
    if whole.is_file() and codes.is_file():
        kept_gm, kept_q, kept_enable = (int(code) for code in codes.read_text().split())
        if kept_enable == enable and (kept_gm, kept_q) != (gm_code, q_code):
            moved = s.folder / "operating_point_moved.ns"
            moved.write_text("\n".join(moved_start(whole.read_text().splitlines(), gm_code,
                                                    q_code, s.vddd)) + "\n")
            starts.append(moved)
    starts += [whole, fresh]
    return [f".include {path}" for path in starts if path.is_file()] + [
        rail_nodeset(gm_code, q_code, s.vddh)]


def rail_voltage(code, rail="gm"):
    """Tap voltage of the generated string at a code (palm/rails.py)."""
    return (rails.GM_RAIL if rail == "gm" else rails.Q_RAIL)[code]


def rail_nodeset(gm_code, q_code, vddh=3.3):
    """Start the operating point near the regulated rails, with each latch set."""
    lines = []
    for name, rail, code in (("gm", "vdd", gm_code), ("q", "vddq", q_code)):
        level = rail_voltage(code, name)
        block = f"xdut.xregulator_{name}"
        lines.append(f".nodeset v(xdut.{rail})={level:.4f} v(xdut.tap_{name})={level:.4f}")
        lines.append(f".nodeset v({block}.hon)={vddh:g} v({block}.hoff)=1.1 "
                     f"v({block}.pb)={vddh - 1.1:g} v({block}.pg)={vddh - 1.3:g}")
        lines.append(f".nodeset v({block}.sa)={level + 0.9:.4f} v({block}.sb)={level + 0.9:.4f} "
                     f"v({block}.da)=0.8 v({block}.n1)=0.9 v({block}.mid)={vddh - 1.1:g}")
    return "\n".join(lines)


# threshold sum of the prediction where the table has no corner, fitted at tt
SAMPLE_V0 = 0.53


def sample_start(corner, range_5m, gm_code, ratio):
    """Start codes of a mismatch sample's trim from its cutoff over target at one gm code.

    The cutoff follows gm over C, and the unit inverter's gm follows its overdrive, so the
    cutoff at gm_code g is taken as proportional to GM_RAIL[g] - v0 (palm/rails.py). v0 is
    fitted per corner and range from the nominal run's cutoff at codes 16/16 and at its
    trimmed codes (palm/trim_start.py). The start is the lowest code whose predicted cutoff
    reaches the target, and q_code keeps the nominal run's offset from gm_code.
    """
    if not (isinstance(ratio, (int, float)) and math.isfinite(ratio) and ratio > 0):
        raise ValueError(f"cutoff ratio {ratio!r} is not a positive number")
    key = (corner, range_5m)
    rail = rails.GM_RAIL
    v0, offset = SAMPLE_V0, 0
    if key in TRIM_START:
        gm_nominal, q_nominal = TRIM_START[key]
        offset = q_nominal - gm_nominal
        before, after = UNTRIMMED_RATIO.get(key), TRIMMED_RATIO.get(key)
        if before and after and gm_nominal != 16 and abs(before - after) > 1e-3:
            fitted = (before * rail[gm_nominal] - after * rail[16]) / (before - after)
            if 0 < fitted < rail[0] - 0.1:
                v0 = fitted
    predicted = [ratio * (level - v0) / (rail[gm_code] - v0) for level in rail]
    start = next((code for code, value in enumerate(predicted) if value >= 1.0), len(rail) - 1)
    return start, min(max(start + offset, 0), len(rail) - 1)


def trimmed(s, untrimmed=None):
    """Trim at the bench's own corner and range, logging every step.

    A nominal run starts at its corner's codes in the generated table; a mismatch sample
    starts where its own cutoff predicts (sample_start), from the untrimmed run at codes 16/16
    where the bench has one, else from a trim sweep at the table's codes, which the trim then
    takes as its own run there.
    """
    import logging
    from palm import measure, trim
    logging.basicConfig(level=logging.INFO, stream=sys.stderr, format="%(message)s")
    records = {}
    if untrimmed is not None:
        records[(16, 16)] = untrimmed
    gm_start, q_start = TRIM_START.get((s.corner, s.range_5m), (16, 16))
    if s.seed:
        if untrimmed is None:
            records[(gm_start, q_start)] = ac_response(s, gm_start, q_start, sweeps=TRIM_SWEEP)
            measured_code = gm_start
        else:
            measured_code = 16
        record = records[(measured_code, q_start if untrimmed is None else 16)]
        ratio = measure.cutoff(record["freq"], record["gain_db"]) / s.target_cutoff
        gm_start, q_start = sample_start(s.corner, s.range_5m, measured_code, ratio)
        print(f"sample start: cutoff {ratio:.4f} of target at gm code {measured_code}, "
              f"start at gm {gm_start} q {q_start}", file=sys.stderr)

    def search(gm_code, q_code):
        if (gm_code, q_code) in records:
            return records[(gm_code, q_code)]
        return ac_response(s, gm_code, q_code, sweeps=TRIM_SWEEP)

    result = trim.trim(search, s.target_cutoff, s.fp, gm_start=gm_start, q_start=q_start)
    log = s.folder / "trim.json"
    summary = {key: value for key, value in result.items()
               if isinstance(value, (int, float, str, list))}
    summary["fine_ripples"] = {str(code): value for code, value in result["fine_ripples"].items()}
    summary["start"] = [gm_start, q_start]
    log.write_text(json.dumps(summary, indent=1))
    return result


def emit(**figures):
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    sys.stdout.flush()


def wakeup_start(s, gm_code, q_code, enable, name):
    """Nodesets from the end of a wake-up transient, a start that needs no guess of the latches.

    The transient starts from zero with uic, so no operating point is needed, and reg_en
    rises after 50 ns: every latch of the level shifters is then set by its own enable
    sequence, as in the circuit, rather than by a guess.
    """
    high = s.vddd if enable else 0.0
    path = s.folder / f"{name}_wakeup.raw"
    static = core_static(s, gm_code, q_code, enable).replace(
        f"vreg_en reg_en_s 0 {high}", f"vreg_en reg_en_s 0 pwl(0 0 50n 0 60n {high})")
    deck = "\n".join([
        f"* palm_core wake-up for a start at gm_code {gm_code} q_code {q_code}",
        s.includes(), AC_OPTIONS, static, norton(), ".control",
        "tran 5n 4u uic",
        f"wrnodev {path}",
        ".endc", ".end", ""])
    s.run(deck, f"{name}_wakeup")
    if not path.is_file():
        raise spice.SimulationError(f"{path}: the wake-up transient wrote no node voltages")
    lines = [".nodeset " + line[4:] for line in path.read_text().splitlines()
             if line.startswith(".ic v(")]
    start = s.folder / f"{name}_wakeup.ns"
    start.write_text("\n".join(lines) + "\n")
    return f".include {start}"


def operating_point(s, gm_code, q_code, name=None, enable=1):
    """Rails, tap voltages, node common mode and reference current of the core."""
    name = name or f"op_g{gm_code}_q{q_code}"
    starts = start_points(s, gm_code, q_code, enable)
    # with slow transistors, and cold, Newton from the rail nodeset or from a neighbouring
    # code's point took one to eight minutes, often to fail (doc/failures.rst), while the end
    # of a wake-up transient converges in under a minute, so there it comes straight after
    # the kept point moved to the new codes
    moved = int(any("operating_point_moved.ns" in start for start in starts))
    starts.insert(moved if s.process == "ss" or s.temp < 0 else moved + 1, None)
    for attempt, start in enumerate(starts):
        if start is None:
            try:
                start = wakeup_start(s, gm_code, q_code, enable, name)
            except spice.SimulationError:
                if attempt == len(starts) - 1:
                    raise
                print(f"{name}: the wake-up transient failed (its log is kept), trying the "
                      "next start", file=sys.stderr)
                continue
        deck = "\n".join([
            f"* palm_core operating point at gm_code {gm_code} q_code {q_code}",
            *core_operating_point(s, gm_code, q_code, enable, start=start),
            "let vref_pin = v(vref)",
            "let vref_ua = -i(vvref) * 1e6",
            "let vddh_ma = -i(vvddh) * 1e3",
            "print cm1 vq vd vref_pin vref_ua vddh_ma",
            ".endc",
            ".end", ""])
        try:
            values = s.run(deck, name if attempt == 0 else f"{name}_start{attempt}")
            break
        except spice.SimulationError:
            if attempt == len(starts) - 1:
                raise
            # no ngspice message is repeated here: signoff voids a run that shows one
            print(f"{name}: no operating point from start {attempt} (its log is kept), "
                  "trying the next start", file=sys.stderr)
    keep_start_point(s, gm_code, q_code, enable)
    for key in ("cm1", "vq", "vd", "vref_pin", "vref_ua", "vddh_ma"):
        if key not in values:
            raise spice.SimulationError(f"{name}: no {key} printed")
    keep_code_start(s, gm_code, q_code, enable, values)
    return values


def bench_codes(name, range_5m, description):
    """Command line, corner and trimmed codes shared by the transient benches."""
    import argparse
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--corner", default=None)
    parser.add_argument("--codes", type=int, nargs=2, help="skip the trim (development only)")
    arguments = parser.parse_args()
    s = setup(name, arguments.corner, range_5m=range_5m)
    if arguments.codes:
        return s, arguments.codes[0], arguments.codes[1]
    result = trimmed(s)

    # the trim's last ac run can be a neighbouring code, and a transient that starts from that
    # point failed Newton at ff_cold and took minutes of stepping, so the trimmed codes' own
    # operating point becomes the start again
    restore_start(s, result["gm_code"], result["q_code"])
    return s, result["gm_code"], result["q_code"]
