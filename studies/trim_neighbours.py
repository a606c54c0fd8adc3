#!/usr/bin/env python3
"""Ripple and cutoff on the model over the codes next to a corner's trimmed pair, with the
transistors' ac at the best pairs, for the trimmed ripple margin (runs/attempts/)."""
import argparse
import json
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from palm import bench, measure, model  # noqa: E402


def figures(s, response):
    freq, gain = response["freq"], response["gain_db"]
    return dict(cutoff_ratio=measure.cutoff(freq, gain) / s.target_cutoff,
                ripple_db=measure.ripple(freq, gain, s.fp))


def column(corner, range_5m, gm_code, q_codes):
    s = bench.setup(f"trim_neighbours/{corner}_g{gm_code}", corner, range_5m)
    rows = []
    for q_code in q_codes:
        bench.operating_point(s, gm_code, q_code)
        filter_model, _, _, _ = model.build(s, gm_code, q_code)
        response = model.response(filter_model, s, gm_code, q_code, name=f"model_q{q_code}",
                                  points=100, edge_points=151)
        rows.append(dict(gm_code=gm_code, q_code=q_code, view="model", **figures(s, response)))
    return rows


def check(corner, range_5m, gm_code, q_code):
    s = bench.setup(f"trim_neighbours/{corner}_g{gm_code}", corner, range_5m)
    response = bench.ac_response(s, gm_code, q_code, name=f"transistors_q{q_code}", points=200,
                                 edge_points=151)
    return dict(gm_code=gm_code, q_code=q_code, view="transistors", **figures(s, response))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="ss_cold")
    parser.add_argument("--range-5m", type=int, default=1)
    parser.add_argument("--span", type=int, nargs=2, default=(1, 2), help="gm and q codes either side")
    parser.add_argument("--check", type=int, default=2, help="pairs checked on transistors")
    parser.add_argument("--output", type=Path)
    parser.add_argument("-j", "--jobs", type=int, default=3)
    arguments = parser.parse_args()
    gm_trim, q_trim = bench.TRIM_START[(arguments.corner, arguments.range_5m)]
    gm_codes = range(gm_trim - arguments.span[0], gm_trim + arguments.span[0] + 1)
    q_codes = list(range(q_trim - arguments.span[1], q_trim + arguments.span[1] + 1))
    with ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
        rows = [row for result in pool.map(column, [arguments.corner] * len(gm_codes),
                                           [arguments.range_5m] * len(gm_codes), gm_codes,
                                           [q_codes] * len(gm_codes)) for row in result]
        # best pairs by model ripple, with the cutoff inside 2% of its target
        usable = sorted((row for row in rows if abs(row["cutoff_ratio"] - 1) <= 0.02),
                        key=lambda row: row["ripple_db"])
        picks = usable[:arguments.check]
        rows += list(pool.map(check, [arguments.corner] * len(picks),
                              [arguments.range_5m] * len(picks),
                              [row["gm_code"] for row in picks], [row["q_code"] for row in picks]))
    for row in rows:
        print(f"{row['view']:12} gm {row['gm_code']:2d} q {row['q_code']:2d} "
              f"cutoff {row['cutoff_ratio']:.4f} ripple {row['ripple_db']:.3f} dB")
    if arguments.output:
        arguments.output.write_text(json.dumps(dict(corner=arguments.corner,
                                                    range_5m=arguments.range_5m, rows=rows),
                                               indent=1) + "\n")


if __name__ == "__main__":
    main()
