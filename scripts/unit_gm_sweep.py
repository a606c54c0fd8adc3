#!/usr/bin/env python3
"""Unit transconductor gm against its rail at the five corners, the input of the DAC taps."""
import json
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from palm import bench  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot", "ss_hot", "ff_cold")
RAILS = np.round(np.arange(0.70, 1.3001, 0.005), 4)
RECORD = bench.ROOT / "runs" / "dac" / "unit_gm.json"


def sweep(corner, rails=RAILS):
    # inputs at half the rail, outputs held there, vddq on the same rail
    s = bench.setup("unit_gm", corner)
    deck = "\n".join([
        f"* unit transconductor gm against its rail at {corner}",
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
        "foreach value " + " ".join(f"{rail:.4f}" for rail in rails),
        "  alterparam rail = $value",
        "  reset",
        "  ac lin 1 1k 1k",
        "  let gm = abs(real(i(vop) - i(von)))",
        "  echo gm_point = $&gm",
        "end",
        ".endc", ".end", ""])
    s.run(deck, "unit_gm")
    values = [float(line.split("=")[1]) for line in (s.folder / "unit_gm.log").read_text().splitlines()
              if line.startswith("gm_point")]
    if len(values) != len(rails):
        raise SystemExit(f"{corner}: {len(values)} of {len(rails)} points")
    return values


def main():
    with ProcessPoolExecutor(max_workers=len(CORNERS)) as pool:
        table = dict(zip(CORNERS, pool.map(sweep, CORNERS)))
    RECORD.parent.mkdir(parents=True, exist_ok=True)
    RECORD.write_text(json.dumps({"rail_v": [float(rail) for rail in RAILS],
                                  "gm_s": table}, indent=1) + "\n")
    for corner, gm in table.items():
        print(f"{corner}: gm {1e6 * gm[0]:.1f} uS at {RAILS[0]:.2f} V, "
              f"{1e6 * gm[-1]:.1f} uS at {RAILS[-1]:.2f} V")


if __name__ == "__main__":
    main()
