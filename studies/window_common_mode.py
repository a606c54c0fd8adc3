#!/usr/bin/env python3
"""Section 1's node common mode against vddq/2 at the trimmed codes and at both ends of the
tuning window (design review R4), from operating points of the whole core."""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from palm import bench, trim  # noqa: E402

WINDOW_ENDS = (2, 29)


def points(gm_trimmed, q_trimmed):
    pairs = [(gm_trimmed, q_trimmed)]
    for gm_code in (WINDOW_ENDS[0], gm_trimmed, WINDOW_ENDS[1]):
        for offset in (-trim.Q_SPAN, 0, trim.Q_SPAN):
            q_code = gm_code + offset
            if trim.CODE_LOW <= q_code <= trim.CODE_HIGH and (gm_code, q_code) not in pairs:
                pairs.append((gm_code, q_code))
    return pairs


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corners", nargs="+", default=["ss_cold", "ff_cold"])
    parser.add_argument("--range-5m", type=int, default=0)
    parser.add_argument("--output", type=Path, default=bench.ROOT / "runs" / "review" / "r4_window.md")
    arguments = parser.parse_args()
    lines = ["| corner | gm_code | q_code | vdd (V) | vddq (V) | cm1 (V) | cm1 - vddq/2 (mV) | inside +-50 mV |",
             "|---|---|---|---|---|---|---|---|"]
    for corner in arguments.corners:
        s = bench.setup("review_r4_window", corner, arguments.range_5m)
        gm_trimmed, q_trimmed = bench.TRIM_START[(corner, arguments.range_5m)]
        for gm_code, q_code in points(gm_trimmed, q_trimmed):
            values = bench.operating_point(s, gm_code, q_code)
            offset = values["cm1"] - values["vq"] / 2
            mark = " (trimmed)" if (gm_code, q_code) == (gm_trimmed, q_trimmed) else ""
            lines.append(f"| {corner} | {gm_code}{mark} | {q_code} | {values['vd']:.4f} | "
                         f"{values['vq']:.4f} | {values['cm1']:.4f} | {1e3 * offset:+.1f} | "
                         f"{'yes' if abs(offset) <= trim.CM_WINDOW else 'no'} |")
            print(lines[-1], flush=True)
    text = "\n".join(lines) + "\n"
    arguments.output.write_text(text)


if __name__ == "__main__":
    main()
