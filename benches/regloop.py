#!/usr/bin/env python3
"""Loop gain of both rail regulators with the filter as load, codes 0, 16 and 31."""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from palm import bench, measure, spice  # noqa: E402

CODES = (0, 16, 31)
CIRCUIT = Path(__file__).resolve().parent / "regloop_circuit.sp"


def deck(s, code, inductance, capacitance, control, start=None):
    body = CIRCUIT.read_text().replace("@code@", str(code)).replace("@break@", inductance)
    body = body.replace("@inject@", capacitance)
    return "\n".join([f"* regulator loops at code {code}", s.includes(), body,
                      start or "", ".control", control, ".endc", ".end", ""])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    arguments = parser.parse_args()
    s = bench.setup("regloop", arguments.corner, range_5m=0)
    raw = s.folder / "operating_point.raw"
    start = None
    for code in CODES:
        # the closed loop first, with a small break inductor and injection capacitor, for a
        # start point: a transient operating point holds a 1 F capacitor at its initial charge
        s.run(deck(s, code, "1p", "1f", f"op\nwrnodev {raw}", start), f"regloop_op_{code}")
        bench.keep_start_point(s)
        start = f".include {s.folder / 'operating_point.ns'}"

        data = {rail: s.folder / f"loop_{rail}_{code}.txt" for rail in ("vdd", "vddq")}
        control = "\n".join([
            "op",
            "let load_ma = -i(vvddh) * 1e3",
            "print load_ma",
            "alter vinject_gm acmag = 1", "alter vinject_q acmag = 0",
            "ac dec 40 10k 1g",
            f"wrdata {data['vdd']} -v(vdd)/v(sense_gm)",
            "alter vinject_gm acmag = 0", "alter vinject_q acmag = 1",
            "ac dec 40 10k 1g",
            f"wrdata {data['vddq']} -v(vddq)/v(sense_q)",
        ])
        values = s.run(deck(s, code, "1g", "1", control, start), f"regloop_{code}")
        if "load_ma" not in values:
            raise spice.SimulationError(f"code {code}: no supply current printed")
        figures = {f"vddh_load_ma_code{code}": values["load_ma"]}
        for rail, path in data.items():
            table = np.loadtxt(path)
            loop = table[:, 1] + 1j * table[:, 2]
            figures[f"pm_{rail}_deg"] = measure.phase_margin(table[:, 0], loop)
            figures[f"dc_loop_db_{rail}_code{code}"] = 20 * np.log10(abs(loop[0]))
            crossing = np.flatnonzero(np.abs(loop) < 1)[0]
            figures[f"ugf_{rail}_mhz_code{code}"] = table[crossing, 0] / 1e6
        print(f"code {code}")
        bench.emit(**figures)


if __name__ == "__main__":
    main()
