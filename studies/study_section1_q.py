#!/usr/bin/env python3
"""Section 1's damping against vddq for candidate transconductor sizings, outside the product.

Section 1 is netlisted here from a parametric copy of the transconductor (inverter length,
cross-pair skew, quad length), with optional diode-connected inverters on vdd as extra
damping on node 1, and run alone at each corner's trimmed gm code with vddq stepped around
it. D = 9.51 / Q is the loss term of the loop in units of one transconductor (1 at the
synthesised Q). A second table gives one inverter's output conductance over its gm.
"""
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from palm import bench, measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
GM_CODES = {"ff_hot": 12, "tt": 19, "ss_cold": 25}
OFFSETS = (-8, -4, 0, 4, 8)
TARGET_Q = 9.51

# name: inverter length (um), quad length, cross-pair skew, gQ, gB, node-1 diodes, C1 and C2
# per side (F, ideal, on top of the devices), width scale of every inverter and mirror finger
VARIANTS = {
    "first_cut": (1, 1, 0.0667, 1, 1, 0, 9.62e-12, 0.52e-12, 1),
    "l1_skew0.125_gq2": (1, 1, 0.125, 2, 1, 0, 9.62e-12, 0.52e-12, 1),
    "l1_skew0.15_gq3": (1, 1, 0.15, 3, 1, 0, 9.62e-12, 0.52e-12, 1),
    "quad_l2_skew0.125_d2": (1, 2, 0.125, 1, 1, 2, 8.9e-12, 0.35e-12, 1),
    "l2_skew0.0667_gb4": (2, 2, 0.0667, 1, 4, 0, 8.9e-12, 1.63e-12, 1),
    "l2_skew0.125_gb4": (2, 2, 0.125, 1, 4, 0, 8.9e-12, 1.63e-12, 1),
    "l2_skew0.135_gb4_d2": (2, 2, 0.135, 1, 4, 2, 8.9e-12, 1.63e-12, 1),
    "l2_half_skew0.135_gb4_d2": (2, 2, 0.135, 1, 4, 2, 4.45e-12, 0.82e-12, 0.5),
}


def inverter(name, out, gate, supply, length, scale):
    return [f"x{name}p {out} {gate} {supply} {supply} sg13_lv_pmos w={2.4 * length * scale:.4f}u l={length}u",
            f"x{name}n {out} {gate} vss vss sg13_lv_nmos w={0.3 * length * scale:.4f}u l={length}u"]


def cells(length, quad, skew, scale):
    lines = [".subckt study_gm inp inn outp outn vdd vddq vss"]
    lines += inverter("1", "outn", "inp", "vdd", length, scale)
    lines += inverter("2", "outp", "inn", "vdd", length, scale)
    lines += inverter("3", "outp", "outp", "vddq", quad, scale)
    lines += inverter("6", "outn", "outn", "vddq", quad, scale)
    lines += inverter("4", "outn", "outp", "vddq", quad, scale * (1 + skew))
    lines += inverter("5", "outp", "outn", "vddq", quad, scale * (1 + skew))
    lines += [".ends", ".subckt study_diode node vdd vss"]
    lines += inverter("d", "node", "node", "vdd", length, scale) + [".ends"]
    lines += [".subckt study_mirror in out1 out2 vdd vss nin=2 n1=1 n2=1"]
    for name, node, count in (("0", "in", "nin"), ("1", "out1", "n1"), ("2", "out2", "n2")):
        lines += [f"x{name}p {node} in vdd vdd sg13_lv_pmos w='{4.8 * scale}u*{count}' l=2u ng={count}",
                  f"x{name}n {node} in vss vss sg13_lv_nmos w='{0.6 * scale}u*{count}' l=2u ng={count}"]
    lines += [".ends"]
    return lines


def section(gq, gb, diodes, c1, c2):
    lines = [".subckt study_section1 inp inn outp outn vdd vddq vss",
             "xmirror_p inp n1p outp vdd vss study_mirror nin=4 n1=10 n2=7",
             "xmirror_n inn n1n outn vdd vss study_mirror nin=4 n1=10 n2=7"]
    lines += [f"xga{i} n2n n2p n1p n1n vdd vddq vss study_gm" for i in range(7)]
    lines += [f"xgq{i} n1n n1p n1p n1n vdd vddq vss study_gm" for i in range(gq)]
    lines += [f"xgb{i} n1p n1n n2p n2n vdd vddq vss study_gm" for i in range(gb)]
    lines += ["xc1 n1n n1p outp outn vdd vddq vss study_gm"]
    lines += [f"xc2{i} n2p n2n outp outn vdd vddq vss study_gm" for i in range(5)]
    for i in range(diodes):
        lines += [f"xd{i}p n1p vdd vss study_diode", f"xd{i}n n1n vdd vss study_diode"]
    lines += [f"c1p n1p vss {c1}", f"c1n n1n vss {c1}", f"c2p n2p vss {c2}", f"c2n n2n vss {c2}",
              ".ends"]
    return lines


def damping(job):
    name, corner, gm_code, q_code = job
    length, quad, skew, gq, gb, diodes, c1, c2, scale = VARIANTS[name]
    s = bench.setup(f"study_section1_q/{name}/{gm_code}_{q_code}", corner)
    data = s.folder / "node1.txt"
    deck = "\n".join(["* section 1 damping study", f".include {s.header}",
                      *cells(length, quad, skew, scale), *section(gq, gb, diodes, c1, c2),
                      f"vvdd vdd 0 {bench.rail_voltage(gm_code)}",
                      f"vvddq vddq 0 {bench.rail_voltage(q_code, 'q')}",
                      "iin inn inp dc 0 ac 1u",
                      "xsection inp inn outp outn vdd vddq 0 study_section1",
                      "xloadp outp outp outp vdd 0 study_mirror nin=24 n1=16 n2=7",
                      "xloadn outn outn outn vdd 0 study_mirror nin=24 n1=16 n2=7",
                      ".option method=gear reltol=1e-4", ".control", "ac lin 2001 3meg 20meg",
                      f"wrdata {data} mag(v(xsection.n1p) - v(xsection.n1n))", ".endc", ".end", ""])
    s.run(deck, "section1")
    table = np.loadtxt(data)
    try:
        return measure.bandpass_peak(table[:, 0], table[:, 1])[1]
    except ValueError as error:
        raise SystemExit(f"{name} {corner} q{q_code}: {error}") from None


def conductance(job):
    corner, length, q_code = job
    gm_code = GM_CODES[corner]
    s = bench.setup(f"study_section1_q/conductance_l{length}/{q_code}", corner)
    rails = ["vvss vss 0 0", f"vvdd vdd 0 {bench.rail_voltage(gm_code)}",
             f"vvddq vddq 0 {bench.rail_voltage(q_code, 'q')}"]
    first = "\n".join(["* quad switching point", f".include {s.header}", *rails,
                       *inverter("q", "node", "node", "vddq", length, 1), ".control", "op",
                       "echo node_v = $&v(node)", ".endc", ".end", ""])
    node = s.run(first, "switching")["node_v"]
    probe = ["gm", "gds"]
    lets = []
    for part, supply in (("i", "vdd"), ("q", "vddq")):
        for value in probe:
            lets.append(f"let {part}_{value} = @n.x{part}p.nsg13_lv_pmos[{value}] + "
                        f"@n.x{part}n.nsg13_lv_nmos[{value}]")
    second = "\n".join(["* inverter conductances at the node voltage", f".include {s.header}", *rails,
                        f"vin in 0 {node}", f"vout out 0 {node}", f"vquad quad 0 {node}",
                        *inverter("i", "out", "in", "vdd", length, 1),
                        *inverter("q", "quad", "in", "vddq", length, 1), ".control", "op", *lets,
                        "let go_over_gm = i_gds / i_gm", "let quad_gm_over_gm = q_gm / i_gm",
                        "let quad_go_over_gm = q_gds / i_gm", "echo gm_us = $&i_gm",
                        "echo go_over_gm = $&go_over_gm", "echo quad_gm_over_gm = $&quad_gm_over_gm",
                        "echo quad_go_over_gm = $&quad_go_over_gm", ".endc", ".end", ""])
    return node, s.run(second, "conductance")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=8)
    parser.add_argument("--out", default="runs/review/section1_q_study.md")
    parser.add_argument("--only", nargs="*", help="variants to run, every one by default")
    arguments = parser.parse_args()
    names = arguments.only or list(VARIANTS)
    jobs = [(name, corner, gm, gm + offset) for name in names
            for corner, gm in GM_CODES.items() for offset in OFFSETS]
    probes = [(corner, length, GM_CODES[corner] + offset) for length in (1, 2)
              for corner in GM_CODES for offset in (-8, 0, 8)]
    with ThreadPoolExecutor(arguments.jobs) as pool:
        quality = list(pool.map(damping, jobs))
        conductances = list(pool.map(conductance, probes))

    lines = ["Section 1 alone on ideal rails, schematic, at each corner's trimmed gm code; D is",
             f"{TARGET_Q} / Q. Magnitude only: where the net damping is negative the loop is unstable",
             "and the AC run still reads a positive Q, so a D that rises with q_code is negative.", "",
             "| variant | corner | gm_code | " + " | ".join(f"D at {o:+d}" for o in OFFSETS) + " |",
             "|---|---|---|" + "---|" * len(OFFSETS)]
    index = 0
    for name in names:
        for corner, gm in GM_CODES.items():
            values = quality[index:index + len(OFFSETS)]
            index += len(OFFSETS)
            lines.append(f"| {name} | {corner} | {gm} | "
                         + " | ".join(f"{TARGET_Q / q:.3f}" for q in values) + " |")
    lines += ["", "One inverter at the quad's switching point, vdd at the trimmed gm code.", "",
              "| L (um) | corner | q_code | node (V) | gm (uS) | go / gm | quad gm / gm | quad go / gm |",
              "|---|---|---|---|---|---|---|---|"]
    for (corner, length, q_code), (node, values) in zip(probes, conductances):
        lines.append(f"| {length} | {corner} | {q_code} | {node:.3f} | {values['gm_us'] * 1e6:.1f} | "
                     f"{values['go_over_gm']:.4f} | {values['quad_gm_over_gm']:.4f} | "
                     f"{values['quad_go_over_gm']:.4f} |")
    text = "\n".join(lines) + "\n"
    print(text)
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.out).write_text(text)


if __name__ == "__main__":
    main()
