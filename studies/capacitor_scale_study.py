#!/usr/bin/env python3
"""Trim on the model with every integrating array sized for another unit gm or with the
sections placed apart differently, at the corners and crossings (runs/attempts/).

The arrays come from palm/synthesis.py with g_u scaled by each factor, section 1's layout
offsets kept, and section 1's wiring from the present extraction. Each trim step takes the
transistors' operating point at its codes for the blocks' bias, which does not depend on the
arrays, and the model's ac.
"""
import argparse
import json
import logging
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import gen_capacitors  # noqa: E402
from palm import bench, measure, model, spice, synthesis, trim  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot", "x_ss_hot", "x_ff_cold")

# fast process at the cold end with best-case passives, the highest cutoff that the ranges
# allow, for this study only
bench.CORNERS["x_ff_cold"] = dict(process="ff", vddh=3.6, vddd=1.32, temp=-20, res="bcs",
                                  cap="bcs", hbt="bcs", dio="ff")


def arrays(factor, placement, folder):
    """Arrays for g_u scaled by factor, with the sections' F_CORRECTION scaled by placement."""
    path = folder / f"capacitors_{factor:.3f}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    kept = synthesis.F_CORRECTION
    synthesis.F_CORRECTION = tuple(value * scale for value, scale in zip(kept, placement))
    try:
        nodes = synthesis.unit_capacitors(g_u=synthesis.G_NETLISTED * factor)
    finally:
        synthesis.F_CORRECTION = kept
    path.write_text(gen_capacitors.text(nodes))
    return path


def job(factor, corner, range_5m, placement=(1.0, 1.0, 1.0)):
    tag = "" if placement == (1.0, 1.0, 1.0) else "_f" + "_".join(f"{value:.3f}" for value in placement)
    s = bench.setup(f"capacitor_scale/k{factor:.3f}{tag}_{corner}", corner, range_5m)
    capacitors = arrays(factor, placement, s.folder)
    logging.basicConfig(level=logging.INFO, stream=sys.stderr, format="%(message)s")

    def response(gm_code, q_code):
        bench.operating_point(s, gm_code, q_code)
        filter_model, _, _, _ = model.build(s, gm_code, q_code, capacitors=capacitors)
        return model.response(filter_model, s, gm_code, q_code, name=f"model_g{gm_code}_q{q_code}")

    start = bench.TRIM_START.get((corner, range_5m), (16, 16))
    row = dict(factor=factor, placement=list(placement), corner=corner, range_5m=range_5m)
    try:
        result = trim.trim(response, s.target_cutoff, s.fp, gm_start=start[0], q_start=start[1])
        final = response(result["gm_code"], result["q_code"])
    except trim.TrimError as error:
        row.update(error=str(error))
        for code in (0, 31):
            end = response(code, start[1])
            row[f"cutoff_at_{code}"] = measure.cutoff(end["freq"], end["gain_db"]) / s.target_cutoff
        return row
    freq, gain = final["freq"], final["gain_db"]
    row.update(gm_code=result["gm_code"], q_code=result["q_code"],
               cutoff_ratio=measure.cutoff(freq, gain) / s.target_cutoff,
               ripple_db=measure.ripple(freq, gain, s.fp), calls=result["calls"])
    return row


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--factors", type=float, nargs="+", default=[0.88])
    parser.add_argument("--placement", type=float, nargs=3, default=(1.0, 1.0, 1.0),
                        help="scale of each section's F_CORRECTION")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--output", type=Path)
    parser.add_argument("-j", "--jobs", type=int, default=4)
    arguments = parser.parse_args()
    jobs = [(factor, corner, range_5m) for factor in arguments.factors
            for corner in arguments.corners for range_5m in (0, 1)]
    rows = []
    with ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = [pool.submit(job, *item, tuple(arguments.placement)) for item in jobs]
        for item, future in zip(jobs, futures):
            try:
                rows.append(future.result())
            except (spice.SimulationError, model.ModelError, ValueError) as error:
                rows.append(dict(factor=item[0], corner=item[1], range_5m=item[2],
                                 error=str(error)))
            print(json.dumps(rows[-1]), flush=True)
    if arguments.output:
        arguments.output.write_text(json.dumps(rows, indent=1) + "\n")


if __name__ == "__main__":
    main()
