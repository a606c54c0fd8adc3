#!/usr/bin/env python3
"""Node swings over the passband for full-scale output at tt, against the design swings.

An ac sweep of the trimmed filter gives every node's swing for 100 mV peak at the output at
each frequency up to 1.1 fp; a transient at the frequency of the largest ratio to the design
swing then gives that tone's swings and HD3 at full output.
"""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from palm import bench, measure, synthesis, transient  # noqa: E402

NODES = [(k, n) for k in (1, 2, 3) for n in (1, 2)]
FULL_SCALE = 0.1
RECORD = 3e-6
PERIODS = 8
TOP = 1.1


def swings(response, fp):
    """Each node's peak swing for FULL_SCALE at the output, at every frequency up to TOP fp."""
    freq = response["freq"]
    keep = freq <= TOP * fp
    output = response["gain_db"][keep]
    return freq[keep], {node: FULL_SCALE * 10 ** ((response["nodes_db"][f"section{node[0]}.n{node[1]}"][keep]
                                                   - output) / 20) for node in NODES}


def tone(s, gm_code, q_code, frequency, amplitude, name):
    body = "\n".join([bench.core_static(s, gm_code, q_code),
                      bench.start_point(s, gm_code, q_code),
                      transient.tones((frequency, amplitude))])
    probes = ["v(outp)-v(outn)"] + [f"v(xdut.xsection{k}.n{n}p)-v(xdut.xsection{k}.n{n}n)"
                                    for k, n in NODES]
    time, signals, _ = transient.record(s, name, body, RECORD, 1e-9, probes=probes)
    window = time >= RECORD - PERIODS / frequency - 5e-9
    return time[window], [signal[window] for signal in signals]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", type=Path, default=Path("runs/review/r1_node_swing.md"))
    arguments = parser.parse_args()
    s = bench.setup("review_r1", "tt")
    result = bench.trimmed(s)
    gm_code, q_code = result["gm_code"], result["q_code"]
    response = bench.ac_response(s, gm_code, q_code, name="r1_sweep", points=100,
                                 edge_points=201, nodes=True)
    freq, linear = swings(response, s.fp)
    design = synthesis.design(counts=synthesis.NETLISTED, g_u=synthesis.G_NETLISTED)
    swing = {(k, n): design["sections"][k - 1]["swing"][f"v{n}"] for k, n in NODES}

    lines = [f"Trimmed codes at tt, 10 MHz range: gm_code {gm_code}, q_code {q_code}; "
             f"view {s.view}.", "",
             f"Swing of each node for 100 mV peak at the output, ac sweep from fp/100 to "
             f"{TOP} fp:", "",
             "| node | largest up to fp (mV) | at (fp) | design swing (mV) | ratio up to fp | "
             "largest up to 1.1 fp (mV) | at (fp) |", "|---|---|---|---|---|---|---|"]
    worst, worst_ratio = None, -1.0
    for node in NODES:
        values = linear[node]
        band = freq <= s.fp
        inner, outer = int(np.argmax(np.where(band, values, -1))), int(np.argmax(values))
        ratio = values[inner] / swing[node]
        lines.append(f"| section{node[0]} node {node[1]} | {1e3 * values[inner]:.1f} | "
                     f"{freq[inner] / s.fp:.3f} | {1e3 * swing[node]:.1f} | {ratio:.2f} | "
                     f"{1e3 * values[outer]:.1f} | {freq[outer] / s.fp:.3f} |")

        # full output is a passband condition: beyond fp the same output needs more than
        # full-scale input, so the transient takes the worst node up to fp
        if ratio > worst_ratio:
            worst, worst_ratio = (node, float(freq[inner])), ratio

    # full output at the worst node's frequency, set from a first run at the nominal input
    node, frequency = worst
    amplitude = bench.FULL_SCALE_INPUT
    time, signals = tone(s, gm_code, q_code, frequency, amplitude, "r1_probe")
    amplitude *= FULL_SCALE / measure.tone_amplitude(time, signals[0], frequency, periods=PERIODS)
    time, signals = tone(s, gm_code, q_code, frequency, amplitude, "r1_tone")
    output = measure.tone_amplitude(time, signals[0], frequency, periods=PERIODS)
    lines += ["", f"Transient at {frequency / s.fp:.3f} fp (section{node[0]} node {node[1]}'s "
              f"largest ratio), output {1e3 * output:.1f} mV peak, HD3 "
              f"{measure.hd3(time, signals[0], frequency, periods=PERIODS):.1f} dBc:", "",
              "| node | peak (mV) | design swing (mV) | ratio |", "|---|---|---|---|"]
    for (k, n), signal in zip(NODES, signals[1:]):
        peak = float(np.max(np.abs(signal - signal.mean())))
        lines.append(f"| section{k} node {n} | {1e3 * peak:.1f} | {1e3 * swing[(k, n)]:.1f} | "
                     f"{peak / swing[(k, n)]:.2f} |")
    text = "\n".join(lines)
    print(text)
    arguments.record.parent.mkdir(parents=True, exist_ok=True)
    arguments.record.write_text(f"Written by `python3 studies/review_r1.py` (transistors, every "
                                f"drawn block in the {s.view} view).\n\n" + text + "\n")


if __name__ == "__main__":
    main()
