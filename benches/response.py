#!/usr/bin/env python3
"""Trim at the corner and range, then the AC response of the whole filter."""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from palm import bench, measure, trim  # noqa: E402


def figures(s, response):
    freq, gain = response["freq"], response["gain_db"]
    return dict(cutoff_ratio=measure.cutoff(freq, gain) / s.target_cutoff,
                ripple_db=measure.ripple(freq, gain, s.fp),
                stopband_db=measure.stopband(freq, gain, s.fp))


def drawn_views(s):
    """Print whether ngspice takes each drawn block extracted, and stop where that is not the
    run's view: signoff's is always extracted, a plain run's is PALM_VIEW."""
    definitions = bench.drawn_definitions(s)
    missing = [block for block in bench.DRAWN if block not in definitions]
    if missing:
        raise SystemExit(f"no definition of {', '.join(missing)} in the run's netlist")
    bench.emit(**{f"extracted_{block}": int(definitions[block]["extracted"])
                  for block in bench.DRAWN})
    wrong = [f"{block} from {definitions[block]['file']}" for block in bench.DRAWN
             if definitions[block]["extracted"] != (s.view == "extracted")]
    if wrong:
        raise SystemExit(f"not the {s.view} view: " + "; ".join(wrong))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    parser.add_argument("--range-5m", type=int, default=None)
    arguments = parser.parse_args()
    s = bench.setup("response", arguments.corner, arguments.range_5m)
    drawn_views(s)

    untrimmed = bench.ac_response(s, 16, 16, name="untrimmed", sweeps=bench.TRIM_SWEEP)
    result = bench.trimmed(s, untrimmed=untrimmed)
    gm_code, q_code = result["gm_code"], result["q_code"]
    final = bench.ac_response(s, gm_code, q_code, name="trimmed", sweeps=bench.FULL_SWEEPS)
    trimmed = figures(s, final)

    # the q step's margin: ripple one q code either side of the trimmed code on the trim's own
    # sweep, on the nominal run only, because mismatch samples judge the stopband alone. the
    # trim has already run most of these codes at the trimmed gm code
    neighbours = {}
    for side, code in () if s.seed else (("below", q_code - 1), ("above", q_code + 1)):
        if code in result["fine_ripples"]:
            ripple = result["fine_ripples"][code]
        else:
            response = bench.ac_response(s, gm_code, code, name=f"q_{side}", sweeps=bench.TRIM_SWEEP)
            ripple = measure.ripple(response["freq"], response["gain_db"], s.fp)
        neighbours[f"ripple_q_{side}_db"] = ripple
    # codes left between each trimmed code and the nearer end of its range
    room = min(min(code - trim.CODE_LOW, trim.CODE_HIGH - code) for code in (gm_code, q_code))
    bench.emit(**trimmed, **neighbours,
               untrimmed_cutoff_ratio=measure.cutoff(untrimmed["freq"], untrimmed["gain_db"])
               / s.target_cutoff,
               gm_code=gm_code, q_code=q_code, code_room=room,
               gm_step_pct=100 * result["gm_step"], trim_calls=result["calls"],
               vdd_v=final["vdd"], vddq_v=final["vddq"], cm1_v=final["cm1"])


if __name__ == "__main__":
    main()
