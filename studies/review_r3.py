#!/usr/bin/env python3
"""Unit transconductor gm against Vdd at tt, ss_cold and ff_hot, with the step per code."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from palm import bench  # noqa: E402

CODES = np.arange(32)


def sweep(corner):
    s = bench.setup("review_r3", corner)
    rails = " ".join(f"{bench.rail_voltage(code):.5f}" for code in CODES)
    deck = "\n".join([
        f"* unit transconductor gm against vdd at {corner}",
        s.includes(),
        ".param rail=1.13",
        "vdd vdd 0 {rail}",
        "vddq vddq 0 {rail}",
        "vcm cm 0 {rail/2}",
        "vip inp cm dc 0 ac 0.5",
        "vin inn cm dc 0 ac -0.5",
        "vop outp 0 {rail/2}",
        "von outn 0 {rail/2}",
        "xunit inp inn outp outn vdd vddq 0 transconductor",
        ".control",
        f"foreach value {rails}",
        "  alterparam rail = $value",
        "  reset",
        "  ac lin 1 1k 1k",
        "  let gm = abs(real(i(vop) - i(von)))",
        "  echo gm_point = $&gm",
        "end",
        ".endc", ".end", ""])
    s.run(deck, "r3")
    values = [float(line.split("=")[1]) for line in (s.folder / "r3.log").read_text().splitlines()
              if line.startswith("gm_point")]
    if len(values) != len(CODES):
        raise SystemExit(f"{corner}: {len(values)} of {len(CODES)} points")
    return np.array(values)


def main():
    lines = ["| code | rail (V) | gm tt (uS) | gm ss_cold (uS) | gm ff_hot (uS) |",
             "|---|---|---|---|---|"]
    table = {corner: sweep(corner) for corner in ("tt", "ss_cold", "ff_hot")}
    for code in CODES:
        lines.append(f"| {code} | {bench.rail_voltage(code):.4f} | "
                     + " | ".join(f"{1e6 * table[c][code]:.1f}" for c in table) + " |")
    for corner, gm in table.items():
        step = np.diff(gm) / gm[:-1] * 100
        lines.append(f"\n{corner}: step per code {step.min():.2f} to {step.max():.2f} %, "
                     f"gm {1e6 * gm[0]:.1f} to {1e6 * gm[-1]:.1f} uS")
    text = "\n".join(lines)
    print(text)
    Path("runs/review/r3_unit_gm.md").write_text(text + "\n")


if __name__ == "__main__":
    main()
