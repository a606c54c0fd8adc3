#!/usr/bin/env python3
"""Section 1's 5 MHz bank: the bank switches' loss against the integrators' excess phase."""
import argparse
import json
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from palm import bench, measure, rails, spice, synthesis  # noqa: E402

ROOT = bench.ROOT
FOLDER = ROOT / "build" / "studies" / "bank_loss"
VIEWS = {"design": ROOT / "build" / "cells" / "section1_design.spice",
         "schematic": ROOT / "build" / "cells" / "section1.spice"}
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
SWITCHES = {"xswitch1p": "section1_node1", "xswitch1n": "section1_node1",
            "xswitch2p": "section1_node2", "xswitch2n": "section1_node2"}
FINGER_UM = 10.0

# bank: switch closed; width: um per pF of bank, None for the netlist's own; wired: banks
# straight to vss with no switch; q_tilt: section 1's BANK_Q_CORRECTION for the bank counts
CASES = {
    "a": dict(label="10 MHz range as netlisted", bank=False),
    "b": dict(label="5 MHz range as netlisted", bank=True),
    "c": dict(label="5 MHz range, switches 10 times wider", bank=True, scale=10.0),
    "d": dict(label="10 MHz range, banks wired to vss", bank=False, wired=True),
}


def bank_units(q_tilt):
    saved = synthesis.BANK_Q_CORRECTION
    synthesis.BANK_Q_CORRECTION = (q_tilt,) + tuple(saved[1:])
    try:
        nodes = synthesis.unit_capacitors()
    finally:
        synthesis.BANK_Q_CORRECTION = saved
    return {name: nodes[name] for name in ("section1_node1", "section1_node2")}


def bank_pf(netlist):
    units = {}
    for name in ("section1_node1", "section1_node2"):
        block = re.search(rf"^\.subckt {name}_bank .*?^\.ends", netlist, flags=re.M | re.S)
        units[name] = len(re.findall(r"^xunit", block.group(0), flags=re.M))
    return {name: count * synthesis.UNIT_CAP * 1e12 for name, count in units.items()}


def variant(view, case):
    """Section 1 netlist for one case, with the switch widths and bank counts it names."""
    netlist = VIEWS[view].read_text()
    if case.get("q_tilt") is not None:
        # the counts come from the synthesis, which only the design view carries unchanged
        if view != "design":
            raise SystemExit("bank Q correction cases need the design view")
        for name, node in bank_units(case["q_tilt"]).items():
            units = [f"xunit{index} top bottom cap_cmim w={synthesis.UNIT_CAP_SIDE} "
                     f"l={synthesis.UNIT_CAP_SIDE}" for index in range(1, node["bank"] + 1)]
            block = "\n".join([f".subckt {name}_bank top bottom", *units, f".ends {name}_bank"])
            netlist = re.sub(rf"^\.subckt {name}_bank .*?^\.ends[^\n]*", lambda _: block, netlist,
                             flags=re.M | re.S)
    banks = bank_pf(netlist)
    widths = {}
    lines = []
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0] in SWITCHES:
            old = float(re.search(r"\bw=([\d.]+)u", line).group(1))
            if case.get("wired"):
                continue
            if case.get("width") is not None:
                width = round(case["width"] * banks[SWITCHES[words[0]]], 1)
            else:
                width = round(old * case.get("scale", 1.0), 1)
            fingers = max(1, math.ceil(width / FINGER_UM - 1e-9))
            line = re.sub(r"\bw=[\d.]+u", f"w={width}u", line)
            line = re.sub(r"\bng=\d+", f"ng={fingers}", line)
            widths[words[0]] = width
        elif words and words[0].startswith("xbank") and case.get("wired"):
            line = f"{words[0]} {words[1]} vss {words[3]}"
        lines.append(line)
    return "\n".join(lines) + "\n", banks, widths


def deck(corner, netlist, quads, rail, folder):
    values = bench.CORNERS[corner]
    lines = [f"* section1 alone at {corner}, vdd {rail} V",
             *bench.corner_header(corner),
             f".include {ROOT / 'build' / 'cells' / 'transconductor.spice'}",
             f".include {ROOT / 'build' / 'cells' / 'current_mirror.spice'}",
             f".include {netlist}",
             f".param quad={quads[0]}",
             f"vvdd vdd 0 {rail}", "vvddq vddq 0 {quad}",
             "vrst int_rst 0 0", f"vrst_n int_rst_n 0 {values['vddd']}",
             "vbank bank_en 0 {bank}",
             "iin inn inp dc 0 ac 1u",
             "xsection1 inp inn a1p a1n vdd vddq 0 int_rst int_rst_n bank_en section1",
             "xloadp a1p a1p a1p vdd 0 current_mirror nin=24 n1=16 n2=7",
             "xloadn a1n a1n a1n vdd 0 current_mirror nin=24 n1=16 n2=7",
             ".option method=gear reltol=1e-4",
             ".control"]
    for index, quad in enumerate(quads):
        if index:
            lines += [f"alterparam quad={quad}", "reset"]
        lines += ["ac dec 4000 1meg 40meg",
                  f"wrdata {folder / f'node1_{index}.txt'} v(xsection1.n1p) - v(xsection1.n1n)"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def peak(path):
    """f0, signed Q: a rising phase through the peak marks a pair in the right half plane."""
    table = np.loadtxt(path)
    freq, response = table[:, 0], table[:, 1] + 1j * table[:, 2]
    f0, q = measure.bandpass_peak(freq, np.abs(response))
    phase = np.unwrap(np.angle(response))
    top = int(np.argmax(np.abs(response)))
    slope = phase[min(top + 3, len(phase) - 1)] - phase[max(top - 3, 0)]
    return f0, q if slope < 0 else -q


def run_case(view, corner, name, case, quads, rail):
    folder = FOLDER / view / f"{corner}_{name}"
    folder.mkdir(parents=True, exist_ok=True)
    text, banks, widths = variant(view, case)
    netlist = folder / "section1.spice"
    netlist.write_text(text)
    bank = bench.CORNERS[corner]["vddd"] if case["bank"] else 0.0
    source = deck(corner, netlist, quads, rail, folder).replace("{bank}", f"{bank}")
    spice.run(source, folder, "section1")
    points = [peak(folder / f"node1_{index}.txt") for index in range(len(quads))]
    return dict(corner=corner, case=name, widths=widths, banks=banks,
                quads=list(quads), f0=[p[0] for p in points], q=[p[1] for p in points])


def switch_resistance(view, corner, width):
    """On-resistance of node 1's switch at the corner's vddd, by dc and as ac series loss."""
    folder = FOLDER / view / f"{corner}_switch"
    folder.mkdir(parents=True, exist_ok=True)
    gate = bench.CORNERS[corner]["vddd"]
    fingers = max(1, math.ceil(width / FINGER_UM - 1e-9))
    device = f"sg13_lv_nmos w={width}u l=0.13u ng={fingers}"
    source = "\n".join([
        f"* node 1 bank switch at {corner}",
        *bench.corner_header(corner),
        f".include {VIEWS[view]}",
        f"vgate gate 0 {gate}",
        "vdrain drain 0 0.01",
        f"xdc drain gate 0 0 {device}",
        "vac top 0 dc 0 ac 1",
        "xbank top bottom section1_node1_bank",
        f"xac bottom gate 0 0 {device}",
        ".control", "op", "let r_dc = 0.01 / (-i(vdrain))", "print r_dc",
        "ac lin 1 5meg 5meg", "let z = -1 / i(vac)", "let r_ac = real(z)", "print r_ac",
        ".endc", ".end", ""])
    values = spice.run(source, folder, "switch")
    return dict(corner=corner, width=width, r_dc=values["r_dc"], r_ac=values["r_ac"])


def code_for(target, codes, damping):
    """q code at which a case's damping (1/Q) meets a target, linear between measured codes."""
    order = np.argsort(damping)
    return float(np.interp(target, np.asarray(damping)[order], np.asarray(codes, float)[order],
                           left=np.nan, right=np.nan))


def filter_trim(corner, range_5m, tilt=None, width=None):
    """Whole filter trimmed at one corner and range, the sections as designed, with or without
    the mend's bank counts and switch widths in section 1."""
    os.environ["PALM_VIEW"] = "design"
    name = "bank_loss_filter" if tilt is None else f"bank_loss_filter_t{tilt:g}_w{width:g}"
    s = bench.setup(name, corner, range_5m)
    if tilt is not None:
        text, _, _ = variant("design", dict(bank=True, q_tilt=tilt, width=width))
        section = s.folder / "section1_mend.spice"
        section.write_text(text)
        cells = Path(s.netlist)
        cells.write_text(cells.read_text().replace(str(VIEWS["design"]), str(section)))
    result = bench.trimmed(s)
    response = result["measurement"]
    row = dict(corner=corner, range_5m=range_5m, tilt=tilt, width=width,
               gm_code=result["gm_code"], q_code=result["q_code"],
               cutoff_over_target=result["cutoff"] / s.target_cutoff,
               ripple=measure.ripple(response["freq"], response["gain_db"], s.fp),
               calls=result["calls"])
    (s.folder / "bank_loss.json").write_text(json.dumps(row, indent=1))
    print(json.dumps(row))
    return row


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--view", choices=VIEWS, default="design")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--cases", nargs="+", default=list(CASES))
    parser.add_argument("--gm-code", type=int, default=16)
    parser.add_argument("--q-codes", type=int, nargs="+", default=[8, 10, 12, 14, 16])
    parser.add_argument("--q-code", type=int, default=12, help="code the tables report")
    parser.add_argument("--width", type=float, nargs="+", default=[],
                        help="extra 5 MHz cases at these switch widths, um per pF of bank")
    parser.add_argument("--q-tilt", type=float, nargs="+", default=[],
                        help="extra 5 MHz cases with section 1's BANK_Q_CORRECTION at these values")
    parser.add_argument("--mend", type=float, nargs=2, metavar=("WIDTH", "TILT"),
                        help="extra 5 MHz case with both changes")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--filter", type=int, choices=(0, 1), metavar="RANGE_5M",
                        help="trim the whole filter instead, at the first corner, in this range")
    arguments = parser.parse_args()

    if arguments.filter is not None:
        width, tilt = arguments.mend if arguments.mend else (None, None)
        filter_trim(arguments.corners[0], arguments.filter, tilt, width)
        return

    cases = {name: CASES[name] for name in arguments.cases}
    for width in arguments.width:
        cases[f"w{width:g}"] = dict(label=f"5 MHz range, switches {width:g} um per pF", bank=True,
                                    width=width)
    for tilt in arguments.q_tilt:
        cases[f"t{tilt:g}"] = dict(label=f"5 MHz range, bank Q correction {tilt:g}", bank=True,
                                   q_tilt=tilt)
    if arguments.mend:
        width, tilt = arguments.mend
        cases["mend"] = dict(label=f"5 MHz range, {width:g} um per pF and bank Q correction "
                             f"{tilt:g}", bank=True, width=width, q_tilt=tilt)
    rail = rails.GM_RAIL[arguments.gm_code]
    quads = [rails.Q_RAIL[code] for code in arguments.q_codes]

    # two ngspice processes at most, each in its own folder
    jobs = [(corner, name) for corner in arguments.corners for name in cases]
    with ThreadPoolExecutor(arguments.workers) as pool:
        futures = [pool.submit(run_case, arguments.view, corner, name, cases[name], quads, rail)
                   for corner, name in jobs]
        switches = [pool.submit(switch_resistance, arguments.view, corner, 89.5)
                    for corner in arguments.corners]
        results = [future.result() for future in futures]
        switches = [future.result() for future in switches]

    index = arguments.q_codes.index(arguments.q_code)
    table = {(row["corner"], row["case"]): row for row in results}
    print(f"Section 1 alone, {arguments.view} view, vdd {rail:.4f} V (gm_code {arguments.gm_code}), "
          f"vddq {quads[index]:.4f} V (q_code {arguments.q_code}).\n")
    print("| corner | case | f0 (MHz) | f0 / f0 of a | Q | 1/Q - 1/Q of a | q codes to Q of a |")
    print("|---|---|---|---|---|---|---|")
    for corner in arguments.corners:
        base = table.get((corner, "a"))
        for name in cases:
            row = table[(corner, name)]
            f0, q = row["f0"][index], row["q"][index]
            damping = [1 / value for value in row["q"]]
            if base:
                target = 1 / base["q"][index]
                ratio = f"{f0 / base['f0'][index]:.4f}"
                shift = f"{1 / q - target:+.4f}"
                code = code_for(target, arguments.q_codes, damping)
                codes = f"{code - arguments.q_code:+.2f}" if np.isfinite(code) else "outside"
            else:
                ratio = shift = codes = ""
            print(f"| {corner} | {name} | {f0 / 1e6:.4f} | {ratio} | {q:.3f} | {shift} | {codes} |")
    print("\n| corner | vddd (V) | node 1 switch R dc (ohm) | R ac at 5 MHz (ohm) | R W (ohm um) |")
    print("|---|---|---|---|---|")
    for row in switches:
        print(f"| {row['corner']} | {bench.CORNERS[row['corner']]['vddd']} | {row['r_dc']:.2f} | "
              f"{row['r_ac']:.2f} | {row['r_dc'] * row['width']:.0f} |")
    print("\n" + "\n".join(f"{name}: {case['label']}" for name, case in cases.items()))

    record = FOLDER / arguments.view / "results.json"
    record.write_text(json.dumps(dict(rail=rail, q_codes=arguments.q_codes, quads=quads,
                                      cases={name: case["label"] for name, case in cases.items()},
                                      results=results, switches=switches), indent=1))


if __name__ == "__main__":
    main()
