#!/usr/bin/env python3
"""Spread of sections 2 and 3 against section 1 over the corners, from section_poles records.

Each record holds the three sections' f0 and Q fitted inside the trimmed filter at one corner
and range. The spread is each section's f0 and Q over section 1's at a corner, against the same
ratio at tt in the same range.
"""
import argparse
import json
import sys
from pathlib import Path

F0_AIM = 0.5
Q_AIM = 3.0


def spread(records):
    """Per corner and range: f0 and Q of sections 2 and 3 over section 1's, in percent from tt."""
    by_key = {(record["corner"], record["range_5m"]): record for record in records}
    rows = []
    for (corner, range_5m), record in sorted(by_key.items()):
        reference = by_key.get(("tt", range_5m))
        if reference is None:
            raise ValueError(f"no tt record for range_5m {range_5m}")
        row = {"corner": corner, "range_5m": range_5m, "codes": (record["gm_code"], record["q_code"])}
        for k in (2, 3):
            f0 = [section["f0_hz"] for section in record["sections"]]
            q = [section["q"] for section in record["sections"]]
            f0_tt = [section["f0_hz"] for section in reference["sections"]]
            q_tt = [section["q"] for section in reference["sections"]]
            row[f"f0_{k}"] = 100 * ((f0[k - 1] / f0[0]) / (f0_tt[k - 1] / f0_tt[0]) - 1)
            row[f"q_{k}"] = 100 * ((q[k - 1] / q[0]) / (q_tt[k - 1] / q_tt[0]) - 1)
        row["section1"] = (record["sections"][0]["f0_over_fp"], record["sections"][0]["q"])
        rows.append(row)
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("records", type=Path, nargs="+")
    arguments = parser.parse_args()
    records = []
    for path in arguments.records:
        record = json.loads(path.read_text())
        if len(record.get("sections", ())) != 3:
            sys.exit(f"{path}: not a record of three sections")
        records.append(record)
    rows = spread(records)
    print("| Corner | Range | Codes gm / q | Section 1 f0 (fp), Q | Section 2 f0, Q (%) | "
          "Section 3 f0, Q (%) |")
    print("|---|---|---|---|---|---|")
    worst_f0 = worst_q = 0.0
    for row in rows:
        print(f"| {row['corner']} | {'5' if row['range_5m'] else '10'} MHz | {row['codes'][0]} / "
              f"{row['codes'][1]} | {row['section1'][0]:.4f}, {row['section1'][1]:.3f} | "
              f"{row['f0_2']:+.2f}, {row['q_2']:+.1f} | {row['f0_3']:+.2f}, {row['q_3']:+.1f} |")
        worst_f0 = max(worst_f0, abs(row["f0_2"]), abs(row["f0_3"]))
        worst_q = max(worst_q, abs(row["q_2"]), abs(row["q_3"]))
    print(f"\nlargest spread against tt: f0 {worst_f0:.2f}% (aim {F0_AIM}%), Q {worst_q:.1f}% "
          f"(aim {Q_AIM}%)")


if __name__ == "__main__":
    main()
