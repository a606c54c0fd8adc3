#!/usr/bin/env python3
"""Section 1's Q against vddq on its own rails, at each corner's trimmed vdd, both ranges."""
import argparse
import json
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from palm import bench  # noqa: E402

RECORD = bench.ROOT / "runs" / "dac" / "q_per_volt.json"

# vdd at each corner's trimmed gm code in the CI run of commit a1a1af0 (gm taps of that commit)
TRIMMED_VDD = {("tt", 0): 1.0296, ("tt", 1): 1.0296, ("ss_cold", 0): 1.0998,
               ("ss_cold", 1): 1.1206, ("ff_hot", 0): 0.9698, ("ff_hot", 1): 0.9438,
               ("ss_hot", 0): 1.2038, ("ss_hot", 1): 1.2220, ("ff_cold", 0): 0.8892,
               ("ff_cold", 1): 0.8788}

# the sweep window about vdd, and the ac span about fp
BELOW = 0.22
ABOVE = 0.07
STEP = 0.004
SPAN = {0: (4e6, 28e6), 1: (2e6, 14e6)}


def sweep(case, collect=False):
    corner, range_5m = case
    vdd = TRIMMED_VDD[case]
    quads = np.round(np.arange(vdd - BELOW, vdd + ABOVE + 1e-9, STEP), 4)
    low, high = SPAN[range_5m]
    s = bench.setup("q_per_volt", corner, range_5m)
    deck = "\n".join([
        f"* section 1's Q against vddq at {corner}, range {range_5m}",
        s.includes(),
        f".param quad={quads[0]:.4f}",
        f"vvdd vdd 0 {vdd:.4f}",
        "vvddq vddq 0 {quad}",
        "vrst int_rst 0 0",
        "vrst_n int_rst_n 0 {vddd}",
        f"vbank bank_en 0 {'{vddd}' if range_5m else '0'}",
        "iin inn inp dc 0 ac 1u",
        "xsection1 inp inn a1p a1n vdd vddq 0 int_rst int_rst_n bank_en section1",
        "* loads as the next section's input mirrors",
        "xloadp a1p a1p a1p vdd 0 current_mirror nin=24 n1=16 n2=7",
        "xloadn a1n a1n a1n vdd 0 current_mirror nin=24 n1=16 n2=7",
        ".option method=gear reltol=1e-4",
        ".control",
        "foreach value " + " ".join(f"{quad:.4f}" for quad in quads),
        "  alterparam quad = $value",
        "  reset",
        f"  ac lin 2401 {low:g} {high:g}",
        "  let v1 = mag(v(xsection1.n1p) - v(xsection1.n1n))",
        "  meas ac peak max v1",
        "  let edge = peak/sqrt(2)",
        "  meas ac f1 when v1=edge rise=1",
        "  meas ac f2 when v1=edge fall=last",
        "  let q = sqrt(f1*f2)/(f2 - f1)",
        "  echo q_point = $value $&q",
        "end",
        ".endc", ".end", ""])
    if not collect:
        s.run(deck, "q_per_volt")
    points = [line.split("=")[1].split() for line in (s.folder / "q_per_volt.log").read_text().splitlines()
              if line.startswith("q_point")]
    if len(points) != len(quads):
        raise SystemExit(f"{corner} range {range_5m}: {len(points)} of {len(quads)} points")
    return {"corner": corner, "range_5m": range_5m, "vdd": vdd, "view": s.view,
            "vddq": [float(point[0]) for point in points], "q": [float(point[1]) for point in points]}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--record", type=Path, default=RECORD)
    parser.add_argument("--cases", nargs="*", metavar="CORNER:RANGE",
                        help="run these cases only and keep the record's others")
    parser.add_argument("--collect", action="store_true",
                        help="read the cases' logs in build/runs/q_per_volt/ again, run nothing")
    arguments = parser.parse_args()
    cases = sorted(TRIMMED_VDD)
    if arguments.cases:
        cases = [(case.split(":")[0], int(case.split(":")[1])) for case in arguments.cases]
        unknown = [case for case in cases if case not in TRIMMED_VDD]
        if unknown:
            raise SystemExit(f"no trimmed vdd for {unknown}")
    with ProcessPoolExecutor(max_workers=arguments.workers) as pool:
        fresh = list(pool.map(sweep, cases, [arguments.collect] * len(cases)))
    kept = json.loads(arguments.record.read_text()) if arguments.cases and arguments.record.is_file() else []
    merged = {(result["corner"], result["range_5m"]): result for result in kept + fresh}
    results = [merged[case] for case in sorted(merged)]
    arguments.record.write_text(json.dumps(results, indent=1) + "\n")
    for result in results:
        print(f"{result['corner']:8s} range {result['range_5m']} vdd {result['vdd']:.4f} "
              f"Q {min(result['q']):.2f} to {max(result['q']):.2f}")


if __name__ == "__main__":
    main()
