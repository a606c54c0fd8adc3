#!/usr/bin/env python3
"""Unit transconductor gm at the gm taps at tt, ss_cold and ff_hot, with the step per code."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import unit_gm_sweep  # noqa: E402
from palm import bench  # noqa: E402

CODES = np.arange(32)


def sweep(corner):
    rails = np.array([bench.rail_voltage(code) for code in CODES])
    return np.array(unit_gm_sweep.sweep(corner, rails))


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
