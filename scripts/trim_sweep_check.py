#!/usr/bin/env python3
"""The trim sweep's figures against the final full sweep's at the trimmed codes, from the
files that the response bench leaves in its run folders."""
import argparse
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from palm import bench, measure  # noqa: E402


def record(folder, name):
    parts = [folder / f"{name}.{part}.txt" for part in ("wide", "edge")]
    tables = [np.loadtxt(path, ndmin=2) for path in parts if path.is_file()]
    if not tables:
        raise SystemExit(f"{folder}: no {name} sweep")
    table = np.concatenate(tables)
    table = table[np.argsort(table[:, 0], kind="stable")]
    table = table[np.concatenate([[True], np.diff(table[:, 0]) > 0])]
    return table[:, 0], table[:, 1]


def figures(freq, gain, fp):
    target = bench.CUTOFF_OVER_FP * fp
    cutoff = measure.cutoff(freq, gain)
    edge = fp * cutoff / target
    return dict(cutoff_ratio=cutoff / target, ripple_db=measure.ripple(freq, gain, fp),
                q_figure_db=measure.gain_at(freq, gain, edge) - measure.gain_at(freq, gain, freq[0]),
                points=len(freq))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", type=Path, help="response run folders")
    arguments = parser.parse_args()
    print(f"{'run':28}{'codes':>8}{'cutoff %':>10}{'q fig dB':>10}{'ripple dB':>11}"
          f"{'ripple full':>13}")
    for folder in arguments.folders:
        fp = bench.FP[1 if "range_5m_1" in folder.name else 0]
        trim = json.loads((folder / "trim.json").read_text())
        gm_code, q_code = trim["gm_code"], trim["q_code"]
        full = figures(*record(folder, "trimmed"), fp)
        short = figures(*record(folder, f"ac_g{gm_code}_q{q_code}"), fp)
        if short["points"] != 643:
            raise SystemExit(f"{folder}: ac_g{gm_code}_q{q_code} is not the trim sweep")
        print(f"{folder.name:28}{f'{gm_code}/{q_code}':>8}"
              f"{100 * (short['cutoff_ratio'] / full['cutoff_ratio'] - 1):>+10.4f}"
              f"{short['q_figure_db'] - full['q_figure_db']:>+10.4f}"
              f"{short['ripple_db'] - full['ripple_db']:>+11.4f}{full['ripple_db']:>13.4f}")


if __name__ == "__main__":
    main()
