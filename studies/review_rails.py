#!/usr/bin/env python3
"""Rails at codes 0 and 31 with the 1 kohm reference source, and a q_code sweep at gm_code 16."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from palm import bench  # noqa: E402


def rails():
    lines = ["| corner | code | vdd (V) | vddq (V) | vref pin (V) | vref current (uA) |",
             "|---|---|---|---|---|---|"]
    for corner in ("tt", "ss_cold", "ff_hot"):
        s = bench.setup("review_r2", corner)
        for code in (0, 31):
            v = bench.operating_point(s, code, code)
            lines.append(f"| {corner} | {code} | {v['vd']:.4f} | {v['vq']:.4f} | "
                         f"{v['vref_pin']:.4f} | {v['vref_ua']:.2f} |")
    return "\n".join(lines)


def q_sweep():
    s = bench.setup("review_r4", "tt")
    lines = ["| q_code | vddq (V) | cm1 (V) | cm1 - vddq/2 (mV) |", "|---|---|---|---|"]
    for code in range(16, 32):
        v = bench.operating_point(s, 16, code)
        lines.append(f"| {code} | {v['vq']:.4f} | {v['cm1']:.4f} | {1e3 * (v['cm1'] - v['vq'] / 2):+.1f} |")
    for code in range(15, -1, -1):
        v = bench.operating_point(s, 16, code)
        lines.append(f"| {code} | {v['vq']:.4f} | {v['cm1']:.4f} | {1e3 * (v['cm1'] - v['vq'] / 2):+.1f} |")
    return "\n".join(lines)


def main():
    which = sys.argv[1:] or ["r2", "r4"]
    out = Path("runs/review")
    out.mkdir(parents=True, exist_ok=True)
    if "r2" in which:
        text = rails()
        print(text)
        (out / "r2_rails.md").write_text(text + "\n")
    if "r4" in which:
        text = q_sweep()
        print(text)
        (out / "r4_q_sweep.md").write_text(text + "\n")


if __name__ == "__main__":
    main()
