#!/usr/bin/env python3
"""The Verilog-A model against the transistors at the corner's fixed codes."""
import argparse
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from palm import bench, measure, model  # noqa: E402

# the group whose gm the common-mode test reads: section 1's gA, node 2 back to node 1
TEST_GROUP = "s1_n2_n1"


# codes where the two views are compared, the trimmed codes of the response bench's nominal
# runs in runs/ci/seed/v5, fixed here so that a new table of trim starts cannot move this
# bench's figures
CODES = {("tt", 0): (14, 13), ("tt", 1): (14, 13), ("ss_cold", 0): (19, 15),
         ("ss_cold", 1): (21, 19), ("ff_hot", 0): (11, 16), ("ff_hot", 1): (9, 10),
         ("ss_hot", 0): (26, 22), ("ss_hot", 1): (28, 26), ("ff_cold", 0): (4, 5),
         ("ff_cold", 1): (3, 2)}


def codes(s):
    """The corner's fixed codes, so that both views run at the same codes without a trim of
    their own."""
    return CODES.get((s.corner, s.range_5m), (16, 16))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    parser.add_argument("--range-5m", type=int, default=None)
    arguments = parser.parse_args()
    s = bench.setup("model", arguments.corner, arguments.range_5m)
    gm_code, q_code = codes(s)

    transistors = bench.ac_response(s, gm_code, q_code, name="transistors")
    filter_model, bias, parameters, _ = model.build(s, gm_code, q_code)
    response = model.response(filter_model, s, gm_code, q_code, name="model")

    cutoff_transistors = measure.cutoff(transistors["freq"], transistors["gain_db"])
    cutoff_model = measure.cutoff(response["freq"], response["gain_db"])
    unit = parameters[TEST_GROUP]
    record = dict(corner=s.corner, range_5m=s.range_5m, gm_code=gm_code, q_code=q_code,
                  vdd=bias["vdd"], vddq=bias["vddq"],
                  common_mode={f"section{k}.{node}": value for (k, node), value in bias["cm"].items()},
                  parameters=parameters)
    (s.folder / "model_parameters.json").write_text(json.dumps(record, indent=1))

    levels = list(bias["cm"].values())
    bench.emit(cutoff_error_pct=abs(cutoff_model / cutoff_transistors - 1) * 100,
               model_cutoff_ratio=cutoff_model / s.target_cutoff,
               transistor_cutoff_ratio=cutoff_transistors / s.target_cutoff,
               gm_code=gm_code, q_code=q_code,
               unit_gm_us=unit["gm"] * 1e6, unit_gd_us=unit["gd"] * 1e6,
               gm_cm_minus_pct=(unit["gm_minus"] / unit["gm"] - 1) * 100,
               gm_cm_plus_pct=(unit["gm_plus"] / unit["gm"] - 1) * 100,
               node_cm_low_v=min(levels), node_cm_high_v=max(levels),
               half_vdd_v=bias["vdd"] / 2, half_vddq_v=bias["vddq"] / 2,
               model_cm1_error_mv=(response["cm1"] - transistors["cm1"]) * 1e3)


if __name__ == "__main__":
    main()
