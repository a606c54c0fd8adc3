#!/usr/bin/env python3
"""Both rails from enable at gm and q code 29, the highest usable code."""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from palm import bench, transient  # noqa: E402

CODE = 29
ENABLE_AT = 100e-9
RECORD = 1.5e-6


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    arguments = parser.parse_args()
    s = bench.setup("railpeak", arguments.corner, range_5m=0)

    # integrators held and the rails off until reg_en rises, as palm_control drives them
    body = bench.core_static(s, CODE, CODE, enable=0)
    body = body.replace(f"vreg_en reg_en_s 0 0.0",
                        f"vreg_en reg_en_s 0 pwl(0 0 {ENABLE_AT:g} 0 {ENABLE_AT + 1e-9:g} {s.vddd})")
    body = body.replace("vint_rst int_rst_s 0 0", f"vint_rst int_rst_s 0 {s.vddd}")
    if "pwl" not in body:
        raise SystemExit("the enable source was not found in the core's control lines")
    # with enable low the rails sit at vss and the open strings hold both taps at vref; ss_cold's
    # cold operating point fails without this start
    body += "\n" + bench.norton()
    body += (f"\n.nodeset v(xdut.vdd)=0 v(xdut.vddq)=0 v(xdut.tap_gm)={bench.VREF} "
             f"v(xdut.tap_q)={bench.VREF}")

    # 1 pS from every node, as in the ac decks: at ss, 85 C the transient operating point
    # failed at a node inside the gm string without it (runs/crossings/README.md)
    body += "\n.option rshunt=1e12"
    time, (vdd, vddq), _ = transient.record(s, "railpeak", body, RECORD, 1e-9,
                                             probes=("v(xdut.vdd)", "v(xdut.vddq)"))
    after = time >= ENABLE_AT
    final = time >= RECORD - 0.2e-6

    # a rail that never comes up would meet the limit, so both must reach their code first
    target = bench.rail_voltage(CODE)
    for name, rail in (("vdd", vdd), ("vddq", vddq)):
        if abs(float(np.mean(rail[final])) - target) > 0.02:
            raise SystemExit(f"{name} settles at {float(np.mean(rail[final])):.4f} V, "
                             f"not near {target:.4f} V for code {CODE}")
    bench.emit(rail_peak_v=float(max(vdd[after].max(), vddq[after].max())),
               rail_vdd_final_v=float(np.mean(vdd[final])),
               rail_vddq_final_v=float(np.mean(vddq[final])))


if __name__ == "__main__":
    main()
