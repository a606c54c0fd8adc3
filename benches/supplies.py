#!/usr/bin/env python3
"""sg13_hv stress of both rails at every pair of supply ends: enable low, wake-up, code steps
and power-down, with vddh and vddd each at both ends of their ranges."""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from palm import bench, stress, transient  # noqa: E402

VDDH = (3.0, 3.6)
VDDD = (1.08, 1.32)

ENABLE_AT = 100e-9
STEP_UP_AT = 1.2e-6
STEP_DOWN_AT = 1.9e-6
DISABLE_AT = 2.6e-6
STOP = 3.2e-6
GRID = 2e-9
EDGE = 1e-9

# the filter's inverters on each rail, as one diode-connected inverter each: the Nauta cells
# sit at their trip point, so an inverter at its own trip point draws the same rail current.
# vdd carries the input pairs, mirrors and damping units of the three sections (326 units at
# L 2u) and the output stage (L 1u), vddq the quads (180 units of width)
LOADS = """\
xload_gm_p load_gm load_gm vdd vdd sg13_lv_pmos w=1564.8u l=2u ng=326
xload_gm_n load_gm load_gm 0 0 sg13_lv_nmos w=195.6u l=2u ng=326
xload_out_p load_out load_out vdd vdd sg13_lv_pmos w=76.8u l=1u ng=32
xload_out_n load_out load_out 0 0 sg13_lv_nmos w=9.6u l=1u ng=32
xload_q_p load_q load_q vddq vddq sg13_lv_pmos w=863.9u l=2u ng=180
xload_q_n load_q load_q 0 0 sg13_lv_nmos w=108.0u l=2u ng=180
xdecap_gm vdd 0 cap_cmim w=159u l=159u
xdecap_q vddq 0 cap_cmim w=106u l=106u"""


def code_pins(prefix, vddd):
    """Code 0 until STEP_UP_AT, 31 until STEP_DOWN_AT, then 0 again, each pin through 1 kohm."""
    up, down = STEP_UP_AT, STEP_DOWN_AT
    lines = []
    for bit in range(5):
        wave = f"pwl(0 0 {up:g} 0 {up + EDGE:g} {vddd} {down:g} {vddd} {down + EDGE:g} 0)"
        lines += [f"v{prefix}{bit} {prefix}s{bit} 0 {wave}",
                  f"r{prefix}{bit} {prefix}s{bit} {prefix}{bit} 1k"]
    return "\n".join(lines)


def rails(vddh, vddd):
    enable = (f"pwl(0 0 {ENABLE_AT:g} 0 {ENABLE_AT + EDGE:g} {vddd} {DISABLE_AT:g} {vddd} "
              f"{DISABLE_AT + EDGE:g} 0)")
    return "\n".join([
        f"vvddh vddh 0 {vddh}", f"vvddd vddd 0 {vddd}",
        f"vvref vref_source 0 {bench.VREF}", "rvref vref_source vref 1k",
        f"ven en_s 0 {enable}", "ren en_s en 1k",
        code_pins("g", vddd), code_pins("q", vddd),
        "xdac_gm vref g0 g1 g2 g3 g4 en tap_gm vddd 0 string_dac_gm",
        "xregulator_gm vddh vddd 0 vref tap_gm en vdd vdd regulator",
        "xdac_q vref q0 q1 q2 q3 q4 en tap_q vddd 0 string_dac_q",
        "xregulator_q vddh vddd 0 vref tap_q en vddq vddq regulator",
        LOADS,
        f".nodeset v(vdd)=0 v(vddq)=0 v(tap_gm)={bench.VREF} v(tap_q)={bench.VREF}",
    ])


def instances():
    found = {}
    for name, rail, tap, pins in (("gm", "vdd", "tap_gm", "g"), ("q", "vddq", "tap_q", "q")):
        found[f"xregulator_{name}"] = ("regulator", {
            "vddh": "vddh", "vddd": "vddd", "vss": "0", "vref": "vref", "set": tap, "en": "en",
            "rail": rail, "sense": rail})
        connections = {"vref": "vref", "en": "en", "tap": tap, "vddd": "vddd", "vss": "0"}
        connections.update({f"code{bit}": f"{pins}{bit}" for bit in range(5)})
        found[f"xdac_{name}"] = (f"string_dac_{name}", connections)
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    s = bench.setup("supplies", parser.parse_args().corner)
    nodes, terminals = stress.probes(instances())
    nodes = [node for node in nodes if node != "0"]
    worst = {"gate": (-1.0, ""), "drain_source": (-1.0, ""), "terminal": (-1.0, "")}
    for vddh in VDDH:
        for vddd in VDDD:
            name = f"supplies_{vddh:g}_{vddd:g}".replace(".", "p")
            time, signals, _ = transient.record(s, name, rails(vddh, vddd), STOP, GRID,
                                                probes=["v(vdd)", "v(vddq)"] + nodes)
            values = nodes + ["0"], signals[2:] + [0.0]
            for key, pairs in (("gate", stress.GATE_PAIRS), ("drain_source", stress.DRAIN_SOURCE),
                               ("terminal", stress.ALL_PAIRS)):
                peak, where = stress.largest(*values, terminals, pairs)
                print(f"vddh {vddh:g} V, vddd {vddd:g} V: largest {key} {peak:.3f} V at {where}")
                if peak > worst[key][0]:
                    worst[key] = (peak, f"vddh {vddh:g} V, vddd {vddd:g} V, {where}")
            # a rail that never came up would leave the pass devices unstressed
            top = max(float(signal[time < STEP_DOWN_AT].max()) for signal in signals[:2])
            if top < 1.0:
                raise SystemExit(f"{name}: the rails reached only {top:.3f} V")
    for key, (peak, where) in worst.items():
        print(f"worst {key}: {peak:.3f} V, {where}")
    bench.emit(hv_gate_supplies_v=worst["gate"][0],
               hv_drain_source_supplies_v=worst["drain_source"][0],
               hv_terminal_supplies_v=worst["terminal"][0])


if __name__ == "__main__":
    main()
