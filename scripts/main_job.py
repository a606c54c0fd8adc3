#!/usr/bin/env python3
"""The whole filter at tt in both ranges, trimmed: figures and the response plot.

The drawn blocks take the view that PALM_VIEW names; make main sets it to extracted.
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from palm import bench, measure  # noqa: E402


def main():
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for range_5m in (0, 1):
        s = bench.setup("main", "tt", range_5m)
        result = bench.trimmed(s)
        response = bench.ac_response(s, result["gm_code"], result["q_code"], name="trimmed",
                                     points=200, edge_points=151)
        freq, gain = response["freq"], response["gain_db"]
        relative = gain - gain.max()
        label = "5 MHz range" if range_5m else "10 MHz range"
        print(f"{label}: gm_code = {result['gm_code']}, q_code = {result['q_code']}")
        bench.emit(**{f"cutoff_ratio_r{range_5m}": measure.cutoff(freq, gain) / s.target_cutoff,
                      f"ripple_db_r{range_5m}": measure.ripple(freq, gain, s.fp),
                      f"stopband_db_r{range_5m}": measure.stopband(freq, gain, s.fp)})
        axis.semilogx(freq / 1e6, relative, label=f"{label}, codes {result['gm_code']}/{result['q_code']}")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("gain (dB, to passband maximum)")
    axis.set_ylim(-90, 5)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    axis.set_title("palm-channel at tt, drawn blocks extracted, trimmed")
    figure.tight_layout()
    out = Path("doc/response_tt.png")
    figure.savefig(out)
    print(f"plot written to {out}")


if __name__ == "__main__":
    main()
