#!/usr/bin/env python3
"""The model's cutoff error with its blocks biased at the filter's node common mode, at Vdd/2
and at Vddq/2 (design review R13), 10 MHz range, every drawn block extracted unless PALM_VIEW
says otherwise."""
import argparse
import json
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from palm import bench, measure, model  # noqa: E402

BIASES = (None, "half_vdd", "half_vddq")


def compare(corner, range_5m):
    s = bench.setup("review_r13", corner, range_5m)
    gm_code, q_code = bench.TRIM_START[(corner, range_5m)]
    transistors = bench.ac_response(s, gm_code, q_code, name="transistors")
    reference = measure.cutoff(transistors["freq"], transistors["gain_db"])
    row = dict(corner=corner, range_5m=range_5m, gm_code=gm_code, q_code=q_code,
               transistor_cutoff_ratio=reference / s.target_cutoff)
    for block_bias in BIASES:
        filter_model, bias, parameters, _ = model.build(s, gm_code, q_code, block_bias)
        response = model.response(filter_model, s, gm_code, q_code, name="model")
        key = block_bias or "node_cm"
        row[f"error_pct_{key}"] = (measure.cutoff(response["freq"], response["gain_db"])
                                   / reference - 1) * 100
        row[f"unit_gm_us_{key}"] = parameters["s1_n2_n1"]["gm"] * 1e6
    row.update(vdd=bias["vdd"], vddq=bias["vddq"])
    return row


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corners", nargs="+", default=["tt", "ss_cold", "ff_hot"])
    parser.add_argument("--output", type=Path, default=Path("runs/review/r13_model_bias.json"))
    parser.add_argument("-j", "--jobs", type=int, default=3)
    arguments = parser.parse_args()
    with ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
        rows = list(pool.map(compare, arguments.corners, [0] * len(arguments.corners)))
    arguments.output.write_text(json.dumps(rows, indent=1) + "\n")
    for row in rows:
        print(" ".join(f"{key}={value:.4g}" if isinstance(value, float) else f"{key}={value}"
                       for key, value in row.items()))


if __name__ == "__main__":
    main()
