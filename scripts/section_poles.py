#!/usr/bin/env python3
"""Each section's pole inside the trimmed filter, from its node 2 against its own input.

V(n2)/V(in) of a section is its low-pass biquad behind the input mirror's pole, so a rational
fit with four poles and two zeros gives the section's f0 and Q free of the mirror's phase.
Sections 2 and 3 sit above section 1 by design (F_CORRECTION in palm/synthesis.py), so the
matching figure is the move of section 1 against each other section from the schematic to the
extracted view, which the architecture's 0.5% budget bounds.
"""
import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from palm import bench, measure, spice  # noqa: E402

F0_OVER_FP = (1.0094, 0.8317, 0.4704)
INPUTS = (("inp", "inn"), ("xdut.a1p", "xdut.a1n"), ("xdut.a2p", "xdut.a2n"))


def section_poles(s, gm_code, q_code):
    fp = s.fp
    table = s.folder / "poles.txt"
    probes = []
    for k, (plus, minus) in enumerate(INPUTS, start=1):
        probes += [f"v({plus}) - v({minus})",
                   f"v(xdut.xsection{k}.n2p) - v(xdut.xsection{k}.n2n)"]
    bench.operating_point(s, gm_code, q_code, name="poles_op")
    deck = "\n".join([
        f"* section poles at gm_code {gm_code} q_code {q_code}",
        s.includes(), bench.AC_OPTIONS, bench.core_static(s, gm_code, q_code),
        bench.norton(), bench.start_point(s, gm_code, q_code), ".control",
        f"ac dec 200 {fp / 20:g} {fp * 4:g}",
        f"wrdata {table} " + " ".join(probes),
        ".endc", ".end", ""])
    s.run(deck, "poles")
    data = np.loadtxt(table)
    freq = data[:, 0]
    result = []
    for k in range(3):
        # wrdata writes frequency, real and imaginary again for every vector
        columns = data.reshape(len(freq), -1, 3)
        source = columns[:, 2 * k, 1] + 1j * columns[:, 2 * k, 2]
        node = columns[:, 2 * k + 1, 1] + 1j * columns[:, 2 * k + 1, 2]
        f0, q, error = measure.pole_pair(freq, node / source, F0_OVER_FP[k] * fp, poles=4, zeros=2)
        result.append(dict(section=k + 1, f0_hz=f0, f0_over_fp=f0 / fp, q=q, fit_error=error))
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--view", choices=sorted(bench.VIEWS), required=True)
    parser.add_argument("--range-5m", type=int, choices=(0, 1), required=True)
    parser.add_argument("--output", type=Path, required=True)
    parser.add_argument("--codes", type=int, nargs=2, help="gm_code and q_code, in place of a trim")
    arguments = parser.parse_args()
    os.environ["PALM_VIEW"] = arguments.view
    s = bench.setup(f"section_poles/{arguments.view}", arguments.corner, arguments.range_5m)
    trim = (dict(gm_code=arguments.codes[0], q_code=arguments.codes[1]) if arguments.codes
            else bench.trimmed(s))
    poles = section_poles(s, trim["gm_code"], trim["q_code"])
    record = dict(corner=arguments.corner, view=arguments.view, range_5m=arguments.range_5m,
                  gm_code=trim["gm_code"], q_code=trim["q_code"], sections=poles)
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(json.dumps(record, indent=1) + "\n")
    for item in poles:
        print(f"section{item['section']}: f0 {item['f0_over_fp']:.5f} fp, Q {item['q']:.3f}, "
              f"fit error {item['fit_error']:.1e}")


if __name__ == "__main__":
    try:
        main()
    except spice.SimulationError as error:
        sys.exit(str(error))
