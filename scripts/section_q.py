#!/usr/bin/env python3
"""Each section alone on bench rails: f0 and Q from its node 1 band-pass response."""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from palm import bench, measure  # noqa: E402

TARGETS = {1: (10.094e6, 9.512), 2: (8.317e6, 2.224), 3: (4.704e6, 0.703)}


def section(s, index, rail, quad=None):
    quad = rail if quad is None else quad
    data = s.folder / f"section{index}_v1.txt"
    deck = "\n".join([
        f"* section{index} alone at vdd {rail} V, vddq {quad} V",
        s.includes(),
        f"vvdd vdd 0 {rail}", f"vvddq vddq 0 {quad}",
        "vrst int_rst 0 0", f"vrst_n int_rst_n 0 {s.vddd}", "vbank bank_en 0 0",
        "iin inn inp dc 0 ac 1u",
        f"xsection inp inn outp outn vdd vddq 0 int_rst int_rst_n bank_en section{index}",
        "xloadp outp outp outp vdd 0 current_mirror nin=24 n1=16 n2=7",
        "xloadn outn outn outn vdd 0 current_mirror nin=24 n1=16 n2=7",
        ".control", "ac dec 2000 0.3meg 100meg",
        f"wrdata {data} mag(v(xsection.n1p) - v(xsection.n1n))", ".endc", ".end", ""])
    s.run(deck, f"section{index}")
    table = np.loadtxt(data)
    return measure.bandpass_peak(table[:, 0], table[:, 1])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--rail", type=float, default=bench.rail_voltage(16))
    parser.add_argument("--quad", type=float, help="vddq, the same as vdd by default")
    arguments = parser.parse_args()
    s = bench.setup("section_q", arguments.corner)
    quad = arguments.rail if arguments.quad is None else arguments.quad
    lines = [f"Sections alone at {arguments.corner}, vdd {arguments.rail:.4f} V, vddq {quad:.4f} V, "
             "schematic.",
             "", "| section | f0 (MHz) | f0 / target | Q | target Q |", "|---|---|---|---|---|"]
    for index in (1, 2, 3):
        f0, q = section(s, index, arguments.rail, quad)
        target_f0, target_q = TARGETS[index]
        lines.append(f"| section{index} | {f0 / 1e6:.4f} | {f0 / target_f0:.4f} | {q:.3f} | {target_q} |")
    text = "\n".join(lines)
    print(text)
    Path("runs/review").mkdir(parents=True, exist_ok=True)
    Path(f"runs/review/section_q_{arguments.corner}.md").write_text(text + "\n")


if __name__ == "__main__":
    main()
