"""Largest voltage between any two terminals of the sg13_hv devices of the rail blocks."""
import itertools
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent


def devices(block):
    """(name, [terminal nets]) for each sg13_hv device, and the subcircuit's ports."""
    lines = (ROOT / "spice" / f"{block}.spice").read_text().splitlines()
    ports, found = [], []
    for line in lines:
        words = line.split("$")[0].split()
        if not words:
            continue
        if words[0] == ".subckt" and words[1] == block:
            ports = words[2:]
        elif words[0].startswith("x") and any(word.startswith("sg13_hv_") for word in words):
            found.append((words[0], words[1:5]))
    if not ports or not found:
        raise ValueError(f"{block}: no sg13_hv devices or no subcircuit line found")
    return ports, found


def probes(instances):
    """Node expressions for every terminal of every hv device in the given block instances.

    instances maps a hierarchical instance path to (block, {port: top-level node}).
    """
    expressions, terminals = {}, []
    for path, (block, connections) in instances.items():
        ports, found = devices(block)
        for name, nets in found:
            names = []
            for net in nets:
                if net in ports:
                    node = connections[net]
                else:
                    node = f"{path}.{net}"
                expression = "0" if node == "0" else f"v({node})"
                expressions.setdefault(expression, len(expressions))
                names.append(expression)
            terminals.append((f"{path}.{name}", names))
    return list(expressions), terminals


# terminal pairs by index into (drain, gate, source, bulk)
ALL_PAIRS = tuple(itertools.combinations(range(4), 2))
GATE_PAIRS = ((1, 0), (1, 2), (1, 3))
DRAIN_SOURCE = ((0, 2),)


def largest(expressions, signals, terminals, pairs=ALL_PAIRS):
    """The largest voltage between the given terminal pairs over the record, and the device
    that sees it."""
    values = dict(zip(expressions, signals))
    worst, where = -1.0, None
    for device, names in terminals:
        for a, b in ((names[i], names[j]) for i, j in pairs):
            if a == b:
                continue
            left = values[a] if a != "0" else 0.0
            right = values[b] if b != "0" else 0.0
            peak = float(np.max(np.abs(np.asarray(left) - np.asarray(right))))
            if peak > worst:
                worst, where = peak, f"{device} {a} {b}"
    return worst, where


def channel_instances(channel="xdut"):
    """Both rails' DAC and regulator inside palm_channel's core.

    The control nets are palm_channel's own (reg_en, g0..g4, q0..q4), the taps and rails
    belong to the core.
    """
    top = f"{channel}.xcore"
    instances = {}
    for name, rail, tap, codes in (("gm", "vdd", "tap_gm", "g"), ("q", "vddq", "tap_q", "q")):
        instances[f"{top}.xregulator_{name}"] = ("regulator", {
            "vddh": "vddh", "vddd": "vddd", "vss": "0", "vref": "vref", "set": f"{top}.{tap}",
            "en": f"{channel}.reg_en", "rail": f"{top}.{rail}", "sense": f"{top}.{rail}"})
        connections = {"vref": "vref", "en": f"{channel}.reg_en", "tap": f"{top}.{tap}",
                       "vddd": "vddd", "vss": "0"}
        connections.update({f"code{bit}": f"{channel}.{codes}{bit}" for bit in range(5)})
        instances[f"{top}.xdac_{name}"] = (f"string_dac_{name}", connections)
    return instances
