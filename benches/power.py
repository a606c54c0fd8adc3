#!/usr/bin/env python3
"""Supply power in operation, 10 MHz range, and the current with enable low."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from palm import bench, stress, transient  # noqa: E402

TONE = 1e6
ACTIVE = (3.0e-6, 4.0e-6)
DISABLE_AT = 4.0e-6
IDLE = (5.5e-6, 6.0e-6)


def main():
    s, gm_code, q_code = bench.bench_codes("power", 0, __doc__)

    control = transient.clock_and_control(s, gm_code=gm_code, q_code=q_code)
    control = control.replace(
        f"ven en_s 0 pwl(0 0 {100e-9:g} 0 {101e-9:g} {s.vddd})",
        f"ven en_s 0 pwl(0 0 {100e-9:g} 0 {101e-9:g} {s.vddd} {DISABLE_AT:g} {s.vddd} "
        f"{DISABLE_AT + 1e-9:g} 0)")
    body = "\n".join([bench.supplies(s), control, transient.channel(s),
                      transient.tones((TONE, bench.FULL_SCALE_INPUT))])
    # supply currents flow out of each source's positive node, so they are negated
    nodes, terminals = stress.probes(stress.channel_instances())
    nodes = [node for node in nodes if node != "0"]
    time, signals, _ = transient.record(
        s, "power", body, IDLE[1], 1e-9,
        probes=["-i(vvddh)", "-i(vvddd)", "-i(vvref)", "v(xdut.xcore.vdd)",
                "v(xdut.xcore.vddq)"] + nodes)
    vddh, vddd, vref, rail_vdd, rail_vddq = signals[:5]
    signals = signals[:3] + signals[5:]
    hv_peak, hv_where = stress.largest(nodes + ["0"], signals[3:] + [0.0], terminals)
    gate_peak, gate_where = stress.largest(nodes + ["0"], signals[3:] + [0.0], terminals,
                                           stress.GATE_PAIRS)
    channel_peak, _ = stress.largest(nodes + ["0"], signals[3:] + [0.0], terminals,
                                     stress.DRAIN_SOURCE)
    print(f"largest sg13_hv gate voltage at {gate_where}")
    print(f"largest sg13_hv terminal voltage at {hv_where}")
    power = s.vddh * vddh + s.vddd * vddd + bench.VREF * vref
    current = vddh + vddd + vref

    def average(values, window):
        mask = (time >= window[0]) & (time <= window[1])
        if mask.sum() < 10:
            raise ValueError(f"window {window} holds too few points")
        return float(np.trapezoid(values[mask], time[mask]) / (time[mask][-1] - time[mask][0]))

    # a filter that never woke would meet the power limit, so its rails are checked first
    active = (time >= ACTIVE[0]) & (time <= ACTIVE[1])
    for name, rail, code, table in (("vdd", rail_vdd, gm_code, "gm"), ("vddq", rail_vddq, q_code, "q")):
        level = float(np.mean(rail[active]))
        target = bench.rail_voltage(code, table)
        if abs(level - target) > 0.02:
            raise SystemExit(f"{name} at {level:.4f} V in the active window, not near "
                             f"{target:.4f} V for code {code}")

    bench.emit(power_mw=1e3 * average(power, ACTIVE), pd_current_ua=1e6 * average(current, IDLE),
               vddh_ma=1e3 * average(vddh, ACTIVE), vddd_ua=1e6 * average(vddd, ACTIVE),
               vref_ua=1e6 * average(vref, ACTIVE), hv_terminal_max_v=hv_peak,
               hv_gate_max_v=gate_peak, hv_drain_source_max_v=channel_peak,
               gm_code=gm_code, q_code=q_code)


if __name__ == "__main__":
    main()
