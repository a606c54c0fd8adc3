#!/usr/bin/env python3
"""Node swings at 0.5 fp and 0.9 fp for full-scale output at tt, against the design swings."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from palm import bench, measure, synthesis, transient  # noqa: E402

NODES = [(k, n) for k in (1, 2, 3) for n in (1, 2)]
RECORD = 3e-6
PERIODS = 8


def run(s, gm_code, q_code, frequency, amplitude, name):
    body = "\n".join([bench.core_static(s, gm_code, q_code),
                      bench.start_point(s, gm_code, q_code),
                      transient.tones((frequency, amplitude))])
    probes = ["v(outp)-v(outn)"] + [f"v(xdut.xsection{k}.n{n}p)-v(xdut.xsection{k}.n{n}n)"
                                    for k, n in NODES]
    time, signals, _ = transient.record(s, name, body, RECORD, 1e-9, probes=probes)
    window = time >= RECORD - PERIODS / frequency - 5e-9
    return time[window], [signal[window] for signal in signals]


def main():
    s = bench.setup("review_r1", "tt")
    result = bench.trimmed(s)
    gm_code, q_code = result["gm_code"], result["q_code"]
    design = synthesis.design(counts=synthesis.NETLISTED, g_u=synthesis.G_NETLISTED)
    swing = {(k, n): design["sections"][k - 1]["swing"][f"v{n}"] for k, n in NODES}

    lines = [f"Trimmed codes at tt: gm_code {gm_code}, q_code {q_code}.", "",
             "| tone | node | peak (mV) | design swing (mV) | ratio |", "|---|---|---|---|---|"]
    for fraction in (0.5, 0.9):
        frequency = fraction * s.fp
        amplitude = bench.FULL_SCALE_INPUT
        time, signals = run(s, gm_code, q_code, frequency, amplitude, f"r1_probe_{fraction}")
        amplitude *= 0.1 / measure.tone_amplitude(time, signals[0], frequency, periods=PERIODS)
        time, signals = run(s, gm_code, q_code, frequency, amplitude, f"r1_{fraction}")
        output = measure.tone_amplitude(time, signals[0], frequency, periods=PERIODS)
        for (k, n), signal in zip(NODES, signals[1:]):
            peak = float(np.max(np.abs(signal - signal.mean())))
            lines.append(f"| {fraction} fp | section{k} node {n} | {1e3 * peak:.1f} | "
                         f"{1e3 * swing[(k, n)]:.1f} | {peak / swing[(k, n)]:.2f} |")
        hd3 = measure.hd3(time, signals[0], frequency, periods=PERIODS)
        lines.append(f"| {fraction} fp | output | {1e3 * output:.1f} | 100.0 | HD3 {hd3:.1f} dBc |")
    text = "\n".join(lines)
    print(text)
    Path("runs/review").mkdir(parents=True, exist_ok=True)
    Path("runs/review/r1_node_swing.md").write_text(text + "\n")


if __name__ == "__main__":
    main()
