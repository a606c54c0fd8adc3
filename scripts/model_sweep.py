#!/usr/bin/env python3
"""Long records on the Verilog-A model: cutoff over every gm_code, and over temperature.

Each point takes the transistors' operating point at its codes for the blocks' bias, then the
model's ac. A few points per sweep also run the transistors' ac, so that the record carries the
model's error where it was checked. The drawn blocks take the view that PALM_VIEW names
(extracted unless set). The model is linear, so no distortion figure comes from here.
"""
import argparse
import csv
import json
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from palm import bench, measure, model, spice  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot", "ss_hot", "ff_cold")
CODES = range(32)
CHECKED_CODES = (0, 16, 31)
TEMPERATURES = (-20, 0, 27, 50, 85)
CHECKED_TEMPERATURES = (-20, 85)


def point(s, gm_code, q_code, check):
    bench.operating_point(s, gm_code, q_code)
    filter_model, bias, _, _ = model.build(s, gm_code, q_code)
    response = model.response(filter_model, s, gm_code, q_code, name=f"model_g{gm_code}")
    row = dict(corner=s.corner, temp=s.temp, range_5m=s.range_5m, gm_code=gm_code,
               q_code=q_code, vdd=round(bias["vdd"], 5), vddq=round(bias["vddq"], 5),
               model_cutoff_ratio=round(measure.cutoff(response["freq"], response["gain_db"])
                                        / s.target_cutoff, 5),
               transistor_cutoff_ratio="", error_pct="")
    if check:
        transistors = bench.ac_response(s, gm_code, q_code, name=f"transistors_g{gm_code}")
        ratio = measure.cutoff(transistors["freq"], transistors["gain_db"]) / s.target_cutoff
        row.update(transistor_cutoff_ratio=round(ratio, 5),
                   error_pct=round((row["model_cutoff_ratio"] / ratio - 1) * 100, 3))
    return row


def code_sweep(corner, range_5m):
    s = bench.setup(f"model_sweep/codes_{corner}", corner, range_5m)
    q_code = bench.TRIM_START[(corner, range_5m)][1]
    rows = []
    # from the trimmed code outwards, so that each operating point starts from a neighbour's
    start = bench.TRIM_START[(corner, range_5m)][0]
    order = list(range(start, 32)) + list(range(start - 1, -1, -1))
    for gm_code in order:
        if gm_code == start - 1:
            bench.operating_point(s, start, q_code)
        rows.append(point(s, gm_code, q_code, gm_code in CHECKED_CODES))
    return sorted(rows, key=lambda row: row["gm_code"])


def temperature_sweep(temp, range_5m):
    corner = f"tt_{temp}c".replace("-", "m")
    bench.CORNERS[corner] = dict(bench.CORNERS["tt"], temp=temp)
    s = bench.setup(f"model_sweep/temperature_{corner}", corner, range_5m)
    gm_code, q_code = bench.TRIM_START[("tt", range_5m)]
    return [point(s, gm_code, q_code, temp in CHECKED_TEMPERATURES)]


def write(rows, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    print(f"{len(rows)} rows written to {path}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("sweep", choices=("codes", "temperature"))
    parser.add_argument("--output", type=Path, default=Path("runs/model"))
    parser.add_argument("-j", "--jobs", type=int, default=4)
    arguments = parser.parse_args()
    view = bench.plain_view()

    if arguments.sweep == "codes":
        jobs = [(corner, range_5m) for corner in CORNERS for range_5m in (0, 1)]
        work = code_sweep
    else:
        jobs = [(temp, range_5m) for temp in TEMPERATURES for range_5m in (0, 1)]
        work = temperature_sweep
    rows, failures = [], []
    with ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {job: pool.submit(work, *job) for job in jobs}
        for job, future in futures.items():
            try:
                rows += future.result()
            except (spice.SimulationError, model.ModelError, ValueError) as error:
                failures.append(dict(job=list(job), error=str(error)))
                print(f"{job}: {error}", file=sys.stderr)
    if rows:
        write(rows, arguments.output / f"{arguments.sweep}.csv")
    summary = dict(sweep=arguments.sweep, view=view, points=len(rows), failures=failures)
    (arguments.output / f"{arguments.sweep}.json").write_text(json.dumps(summary, indent=1) + "\n")
    if failures or not rows:
        raise SystemExit(f"{len(failures)} of {len(jobs)} jobs failed; listed in "
                         f"{arguments.output / (arguments.sweep + '.json')}")


if __name__ == "__main__":
    main()
