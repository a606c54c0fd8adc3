import argparse
import functools
import itertools
import json
import math
from fractions import Fraction

import numpy as np
from scipy import optimize, signal

from palm import measure

ORDER = 6
RIPPLE_DB = 0.5
STOP_DB = 60.0
SELECTIVITY = 1.5
STOP_TOP = 10.0
SPLIT_TOLERANCE_DB = 0.05

FULL_SCALE = 0.1
SWING_LOW = 0.040
SWING_HIGH = 0.160
RHO_LOW = 0.6
RHO_HIGH = 1.6
FZ_TOLERANCE = (0.003, 0.003, 0.01)
UNIT_CURRENT = 26e-6
SPAN = 16

FP = 10e6
G_UNIT = 66.6e-6
C_IN_UNIT = 9e-15
C_OUT_UNIT = 12e-15
C_MIRROR_OUT = 8e-15

# unit gm of the netlisted cell near the middle code at tt, which sets where the untrimmed
# cutoff falls. the loads that unit_capacitors takes for one input, one output quad and one
# damping inverter come from an ac run of the L 2u cells at 10 MHz, tt
G_NETLISTED = 74.6e-6

# every integrating array is sized for this fraction of G_NETLISTED, so that the slow hot corner
# trims below the top of the gm rail and the fast cold one above its bottom
# (runs/dac/README.md)
WINDOW_SCALE = 0.81

# unit capacitor: cap_cmim of 5.72 um square, 50.0 fF at tt in a one-device ac run
UNIT_CAP = 50.0e-15
UNIT_CAP_SIDE = "5.72u"

# largest error of C1 C2 that whole units may leave a section (f0 within 0.2%)
PRODUCT_TOLERANCE = 0.004

# cap_cmim per area and per perimeter at tt, from one-device ac runs of 5.72 um and 3.785 um
# squares (49.99 fF and 22.09 fF)
MIM_AREA_CAP = 1.5e-15
MIM_PERIMETER_CAP = 0.04e-15


def trim_side(fraction):
    """Side in um of a square cap_cmim of fraction of a unit, in 10 nm steps."""
    target = fraction * UNIT_CAP
    side = (-4 * MIM_PERIMETER_CAP + math.sqrt(16 * MIM_PERIMETER_CAP ** 2
                                                + 4 * MIM_AREA_CAP * target)) / (2 * MIM_AREA_CAP)
    # the layout centres the plate on a line, so half the side must stay on the 5 nm grid
    return round(side / 0.01) * 0.01

# C1 scaling of each section, C2 by its inverse, from runs of each section alone on ideal rails
# at tt with section 1 near its Q (scripts/section_q.py): the cells' and mirrors' output loss
# and the integrators' excess phase move Q. with the arrays scaled for the tuning window the
# device loads weigh more, and poles fitted in the trimmed filter (scripts/section_poles.py)
# put sections 2 and 3 8% and 6% low in Q against section 1 in the 10 MHz range. a raise of
# that size overshot into a peak near section 2's pole, so each was raised by half of it
# section 1 keeps the C1/C2 that its drawing had when sections 2 and 3 were placed against it
# (8.2% above the earlier design in the 10 MHz range, 2.1% in the 5 MHz range), because the
# other corrections were fitted on it and a resize to the earlier design left 1.12 dB of
# ripple at ss_hot (runs/attempts/q_resolution.md)
Q_CORRECTION = (1.0402, 1.1052, 1.0581)

# C1 and C2 of each section scaled together, from fits of the whole filter's ac response at tt
# to the section cascade with one real pole. the factors take up what the device-load
# estimates above miss, and place sections 2 and 3 above section 1 in the filter, so that the
# output pole near 2.6 fp (the diode load with section 3's six output quads on it, and the
# inverter stage into 2 pF) leaves the passband equiripple. they are fitted, not derived. the
# poles measured inside the trimmed filter at tt (scripts/section_poles.py) put sections 2
# and 3 0.7% and 4.6% above section 1 against the prototype in the 10 MHz range
F_CORRECTION = (1.0000, 0.9724, 0.8927)

# f0 of each section in the 5 MHz range over half its f0 in the 10 MHz range: the output pole
# sits twice as far out in the 5 MHz range and needs about half the lift there
BANK_CORRECTION = (1.0, 0.9965, 0.976)

# C1 over C2 of each section in the 5 MHz range against the 10 MHz range, as the square of its Q
# (section 3 gives back most of the raise above, which the 5 MHz range did not need).
# section 1's integrators lose most of their excess phase when f0 halves, which left its Q
# about 25% low in the 5 MHz range, worth three to four q codes (runs/review/bank_loss.md)
BANK_Q_CORRECTION = (1.0489, 1.0, 0.9417)

# units that the drawn sections' arrays differ by from the schematic counts, and each array's
# trim capacitor in fractions of a unit, so that each node's differential capacitance, measured
# by ac on the extracted section at tt, returns to the schematic's with its wire estimate
# (scripts/node_capacitance.py). the mains are set in the 10 MHz range and the banks in the
# 5 MHz range, holding C1 C2 within 0.1% and C1/C2 within 0.5% in each, which whole units
# cannot do on node 2. "trim" sits on the main array and replaces the schematic's where it has
# one, and "bank_trim" sits in the bank and is switched with it
LAYOUT_UNITS = {"section1_node1": {"main": -11, "bank": -2, "trim": 0.8887, "bank_trim": 1.0009},
                "section1_node2": {"main": -6, "bank": -1, "trim": 1.1755, "bank_trim": 0.8705},
                "section2_node1": {"main": -9, "bank": -1, "trim": 0.6281, "bank_trim": 0.329},
                "section2_node2": {"main": -6, "bank": -1, "trim": 1.2611, "bank_trim": 0.8846},
                "section3_node1": {"main": -6, "bank": -1, "trim": 0.5687, "bank_trim": 0.6917},
                "section3_node2": {"main": -4, "bank": -1, "trim": 0.5176, "bank_trim": 0.9356}}

# per side: wire estimate, reset gates, and bank switch junction per pF of bank
NODE_EXTRA = 22e-15
SWITCH_UM_PER_PF = 8.0
SWITCH_JUNCTION_PER_UM = 0.5e-15

# the counts that spice/section1..3 carry, section 1 first as the architecture orders them;
# section 3 has no c1, its zeros lie so far out that the residual s term is harmless. gD counts
# the diode-connected inverters on vdd across node 1: they give back the damping that the wide
# cross pairs take away. gB is above 1 in sections 1 and 2 because node 2 would otherwise be
# smaller than the gates that read it
NETLISTED = (
    {"gA": 7, "gB": 4, "gQ": 1, "c1": 1, "c2": 5, "n_in": 4, "n_a": 10, "n_d": 7, "gD": 2},
    {"gA": 3, "gB": 3, "gQ": 2, "c1": 1, "c2": 5, "n_in": 24, "n_a": 16, "n_d": 7, "gD": 1},
    {"gA": 1, "gB": 1, "gQ": 2, "c1": 0, "c2": 6, "n_in": 33, "n_a": 16, "n_d": 1, "gD": 0},
)


def prototype():
    return signal.ellip(ORDER, RIPPLE_DB, STOP_DB, 1.0, analog=True, output="zpk")


def passband_grid(points=2000):
    return np.logspace(-3, 0, points)


def stopband_grid(points=2000):
    return np.logspace(math.log10(SELECTIVITY), math.log10(STOP_TOP), points)


def both_bands(points=2000):
    return np.concatenate([passband_grid(points), stopband_grid(points)])


def prototype_response(w):
    zeros, poles, gain = prototype()
    return signal.freqs_zpk(zeros, poles, gain, np.asarray(w, dtype=float))[1]


def gain_db(response):
    return 20 * np.log10(np.abs(response))


def band_figures(w, response):
    gain = gain_db(response)
    return {"ripple_db": measure.ripple(w, gain, 1.0), "stopband_db": measure.stopband(w, gain, 1.0)}


def _passband_peak_db():
    return float(gain_db(prototype_response(passband_grid(20000))).max())


def stopband_edge():
    peak = _passband_peak_db()
    w = np.linspace(1.0, SELECTIVITY, 5001)
    attenuation = peak - gain_db(prototype_response(w))
    index = int(np.argmax(attenuation >= STOP_DB))
    if attenuation[index] < STOP_DB:
        raise ValueError("prototype does not reach its stopband attenuation below the selectivity")
    return optimize.brentq(lambda x: peak - gain_db(prototype_response([x]))[0] - STOP_DB,
                           w[index - 1], w[index], xtol=1e-12)


def cutoff():
    peak = _passband_peak_db()
    return optimize.brentq(lambda x: gain_db(prototype_response([x]))[0] - peak + 3.0,
                           1.0, SELECTIVITY, xtol=1e-12)


def split():
    zeros, poles, _ = prototype()
    poles = sorted((p for p in poles if p.imag > 0), key=lambda p: abs(p) / (-2 * p.real),
                   reverse=True)
    free = [z for z in zeros if z.imag > 0]
    sections = []
    for pole in poles:
        zero = min(free, key=lambda z: abs(z - pole))
        free.remove(zero)
        w0 = abs(pole)
        sections.append({"w0": float(w0), "q": float(w0 / (-2 * pole.real)), "wz": float(abs(zero))})
    return sections


def section_response(section, w, eps=0.0):
    s = 1j * np.asarray(w, dtype=float)
    w0, q, wz = section["w0"], section["q"], section["wz"]
    return (w0 / wz) ** 2 * (s * s + eps * w0 / q * s + wz * wz) / (s * s + w0 / q * s + w0 * w0)


def cascade_response(sections, w):
    zeros, poles, gain = prototype()
    response = np.full(np.shape(w), gain * np.prod(np.abs(zeros)) / np.prod(np.abs(poles)),
                       dtype=complex)
    for section in sections:
        response = response * section_response(section, w)
    return response


def split_check(points=4000):
    w = both_bands(points)
    reference = band_figures(w, prototype_response(w))
    cascade = band_figures(w, cascade_response(split(), w))
    return {"prototype": reference, "cascade": cascade,
            "ripple_error_db": abs(cascade["ripple_db"] - reference["ripple_db"]),
            "stopband_error_db": abs(cascade["stopband_db"] - reference["stopband_db"])}


# mapped biquad, normalised to g_u = 1 and fp = 1

def capacitances(counts, w0, rho):
    return counts["gA"] * rho / w0, counts["gB"] / (rho * w0)


def mirror_gains(counts):
    return counts["n_a"] / counts["n_in"], counts["n_d"] / counts["n_in"]


def biquad(counts, w0, rho, w):
    s = 1j * np.asarray(w, dtype=float)
    c1_node, c2_node = capacitances(counts, w0, rho)
    a, d = mirror_gains(counts)
    matrix = np.zeros(s.shape + (2, 2), dtype=complex)
    matrix[..., 0, 0] = s * c1_node + counts["gQ"]
    matrix[..., 0, 1] = counts["gA"]
    matrix[..., 1, 0] = -counts["gB"]
    matrix[..., 1, 1] = s * c2_node
    source = np.zeros(s.shape + (2,), dtype=complex)
    source[..., 0] = -a
    nodes = np.linalg.solve(matrix, source[..., None])[..., 0]
    v1, v2 = nodes[..., 0], nodes[..., 1]
    out = -d - counts["c1"] * v1 + counts["c2"] * v2
    return {"v1": v1, "v2": v2, "out": out}


def realised(counts, w0, rho):
    c1_node, c2_node = capacitances(counts, w0, rho)
    a, d = mirror_gains(counts)
    f0 = math.sqrt(counts["gA"] * counts["gB"] / (c1_node * c2_node))
    q = f0 * c1_node / counts["gQ"]
    fz = math.sqrt((d * counts["gA"] + a * counts["c2"]) * counts["gB"] / (d * c1_node * c2_node))
    eps = (d * counts["gQ"] - a * counts["c1"]) / (d * counts["gQ"])
    return {"f0": f0, "q": q, "fz": fz, "eps": eps}


def residual_effect(index, eps, points=3000):
    sections = split()
    w = both_bands(points)
    reference = band_figures(w, cascade_response(sections, w))
    response = cascade_response(sections, w)
    response = response / section_response(sections[index], w) * section_response(sections[index], w, eps)
    figures = band_figures(w, response)
    return {"ripple_db": figures["ripple_db"] - reference["ripple_db"],
            "stopband_db": figures["stopband_db"] - reference["stopband_db"]}


def residual_limit(index, limit_db=SPLIT_TOLERANCE_DB):
    def excess(eps):
        return max(abs(value) for value in residual_effect(index, eps).values()) - limit_db

    high = 0.05
    for _ in range(12):
        if excess(high) > 0:
            break
        high *= 2
    return optimize.brentq(excess, 0.0, high, xtol=1e-4)


def cores(index, span=SPAN):
    section = split()[index]
    w0, q, wz = section["w0"], section["q"], section["wz"]
    values = np.arange(1, span + 1, dtype=float)
    g_a, g_q, c_2, n_a, n_d = (x.ravel() for x in np.meshgrid(values, values, values, values,
                                                               values, indexing="ij"))
    rho = q * g_q / g_a
    ratio = 1 + n_a * c_2 / (n_d * g_a)
    fz_error = np.sqrt(ratio) * w0 / wz - 1
    c1_exact = n_d * g_q / n_a
    c_1 = np.round(c1_exact)
    eps = 1 - c_1 / c1_exact
    eps_limit = residual_limit(index)
    keep = ((rho >= RHO_LOW) & (rho <= RHO_HIGH) & (np.abs(fz_error) <= FZ_TOLERANCE[index])
            & (np.abs(eps) <= eps_limit) & (c_1 <= span))

    # a whole |c1| cancels the s term exactly, so a residual is taken only when no such set exists
    if np.any(keep & (eps == 0)):
        keep &= eps == 0
    units = g_a + 1 + g_q + c_1 + c_2 + n_a + n_d
    order = np.lexsort((np.abs(fz_error[keep]), np.abs(eps[keep]), units[keep]))
    pick = lambda x: x[keep][order]
    return {"gA": pick(g_a).astype(int), "gQ": pick(g_q).astype(int), "c1": pick(c_1).astype(int),
            "c2": pick(c_2).astype(int), "n_a": pick(n_a).astype(int), "n_d": pick(n_d).astype(int),
            "rho": pick(rho), "eps": pick(eps), "fz_error": pick(fz_error), "units": pick(units)}


# node scaling, using the ideal section shapes

def shape_peaks(cascade, points=2000):
    sections = split()
    w = both_bands(points)
    s = 1j * w
    passband = w <= 1.0
    upstream = np.ones_like(s)
    peaks = {}
    for index in cascade:
        section = sections[index]
        w0, q = section["w0"], section["q"]
        denominator = s * s + w0 / q * s + w0 * w0
        peaks[index] = {"v1": float(np.abs(upstream * s * w0 / denominator).max()),
                        "v2": float(np.abs(upstream * w0 * w0 / denominator).max())}
        upstream = upstream * (s * s + section["wz"] ** 2) / denominator
    return peaks, float(np.abs(upstream[passband]).min())


def _key(units, deviation, relaxed):
    return (deviation, units) if relaxed else (units, deviation)


def _join(key, core_key, n_in, relaxed):
    if relaxed:
        return (max(key[0], core_key[0]), key[1] + core_key[1] + n_in)
    return (key[0] + core_key[0] + n_in, max(key[1], core_key[1]))


def _deviation(swing):
    middle = math.sqrt(SWING_LOW * SWING_HIGH)
    return np.abs(np.log(swing / middle))


@functools.lru_cache(maxsize=None)
def _cores(index, span):
    return cores(index, span)


@functools.lru_cache(maxsize=None)
def choose(cascade, span=SPAN, output_current=FULL_SCALE * 4, margin=0.02, relaxed=False):
    peaks, lowest_gain = shape_peaks(cascade)
    table = {index: _cores(index, span) for index in cascade}
    limit = math.log(SWING_HIGH / math.sqrt(SWING_LOW * SWING_HIGH)) - margin

    def valid(index, downstream):
        core = table[index]
        level = output_current / (lowest_gain * float(downstream))
        ratio = core["n_a"] / (core["n_d"] * core["gA"])
        v1 = level * ratio / core["rho"] * peaks[index]["v1"]
        v2 = level * ratio * peaks[index]["v2"]
        deviation = np.maximum(_deviation(v1), _deviation(v2))
        if relaxed:
            return np.ones(deviation.shape, dtype=bool), deviation
        return deviation <= limit + 1e-12, deviation

    # best core per n_d value, units first and centred swings next
    def best_per_output(index, downstream):
        ok, deviation = valid(index, downstream)
        core = table[index]
        best = {}
        for position in np.flatnonzero(ok):
            key = _key(int(core["units"][position]), float(deviation[position]), relaxed)
            n_d = int(core["n_d"][position])
            if n_d not in best or key < best[n_d][0]:
                best[n_d] = (key, position)
        return best

    states = {Fraction(1): (_key(0, 0.0, relaxed), [])}
    for step, index in enumerate(reversed(cascade)):
        first = step == len(cascade) - 1
        grown = {}
        for downstream, (key, chain) in states.items():
            for n_d, (core_key, position) in best_per_output(index, downstream).items():
                for n_in in ([2] if first else range(2, span + 1)):
                    total = _join(key, core_key, n_in, relaxed)
                    state = downstream * Fraction(n_d, n_in)
                    if state not in grown or total < grown[state][0]:
                        grown[state] = (total, chain + [(index, position, n_in)])
        if not grown:
            return None
        states = grown
    key, chain = min(states.values(), key=lambda item: item[0])
    counts = {"key": key, "relaxed": relaxed}
    for index, position, n_in in chain:
        core = table[index]
        counts[index] = {"gA": int(core["gA"][position]), "gB": 1, "gQ": int(core["gQ"][position]),
                         "c1": int(core["c1"][position]), "c2": int(core["c2"][position]),
                         "n_in": n_in, "n_a": int(core["n_a"][position]),
                         "n_d": int(core["n_d"][position]), "rho": float(core["rho"][position])}
    return counts


def choose_cascade(span=SPAN, output_current=FULL_SCALE * 4, relaxed=False):
    found = []
    for cascade in itertools.permutations(range(len(split()))):
        counts = choose(cascade, span, output_current, relaxed=relaxed)
        if counts is not None:
            found.append((counts["key"], cascade, counts))
    if not found:
        return None, None
    _, cascade, counts = min(found)
    return cascade, counts


def cascade_nodes(counts, cascade, w):
    sections = split()
    current = np.ones(np.shape(w), dtype=complex)
    nodes = {}
    for index in cascade:
        mapped = biquad(counts[index], sections[index]["w0"], counts[index]["rho"], w)
        nodes[index] = {"v1": current * mapped["v1"], "v2": current * mapped["v2"]}
        current = current * mapped["out"]
        nodes[index]["out"] = current
    return nodes, current


def design(fp=FP, g_u=G_UNIT, g_load=None, c_in_unit=C_IN_UNIT, c_out_unit=C_OUT_UNIT,
           c_mirror_out=C_MIRROR_OUT, c_damping=0.0, cascade=None, span=SPAN, points=4000,
           counts=None):
    g_load = 4 * g_u if g_load is None else g_load
    output_current = FULL_SCALE * g_load / g_u
    sections = split()
    warnings = []
    if counts is not None:
        cascade = tuple(range(len(counts)))
        counts = {index: dict(item, rho=sections[index]["q"] * item["gQ"] / item["gA"])
                  for index, item in enumerate(counts)} | {"relaxed": False}
    elif cascade is None:
        cascade, counts = choose_cascade(span, output_current)
        if counts is None:
            cascade, counts = choose_cascade(span, output_current, relaxed=True)
    else:
        cascade = tuple(cascade)
        counts = choose(cascade, span, output_current)
        if counts is None:
            counts = choose(cascade, span, output_current, relaxed=True)

    if counts["relaxed"]:
        warnings.append("no integer set keeps every integrator node within the swing window, "
                        "so the best centred set is used")
    unit_cap = g_u / (2 * math.pi * fp)

    w = both_bands(points)
    passband = w <= 1.0
    nodes, total = cascade_nodes(counts, cascade, w)
    lowest = int(np.argmin(np.abs(total[passband])))
    input_current = output_current / abs(total[passband][lowest])

    result_sections = []
    for index in cascade:
        section = sections[index]
        count = counts[index]
        got = realised(count, section["w0"], count["rho"])
        c1_node, c2_node = (x * unit_cap for x in capacitances(count, section["w0"], count["rho"]))
        parasitic1 = (c_in_unit * (count["gB"] + count["gQ"] + count["c1"])
                      + c_out_unit * (count["gA"] + count["gQ"]) + c_mirror_out * count["n_a"]
                      + c_damping * count.get("gD", 0))
        parasitic2 = c_in_unit * (count["gA"] + count["c2"]) + c_out_unit * count["gB"]
        swings = {name: float(np.abs(nodes[index][name]).max() * input_current)
                  for name in ("v1", "v2")}
        output_amplitude = float(np.abs(nodes[index]["out"]).max() * input_current * g_u)
        errors = {"f0": got["f0"] / section["w0"] - 1, "q": got["q"] / section["q"] - 1,
                  "fz": got["fz"] / section["wz"] - 1}
        errors = {key: round(value, 12) + 0.0 for key, value in errors.items()}
        units = {"transconductor": count["gA"] + count["gB"] + count["gQ"] + count["c1"] + count["c2"],
                 "mirror": count["n_in"] + count["n_a"] + count["n_d"]}
        name = f"section{index + 1}"
        for node, swing in swings.items():
            if not SWING_LOW <= swing <= SWING_HIGH:
                warnings.append(f"{name} {node} peak swing {swing * 1e3:.1f} mV is outside "
                                f"{SWING_LOW * 1e3:.0f}..{SWING_HIGH * 1e3:.0f} mV")
        if abs(errors["f0"]) > 0.003 or abs(errors["q"]) > 0.003 \
                or abs(errors["fz"]) > FZ_TOLERANCE[index]:
            warnings.append(f"{name} misses its f0, Q or fz tolerance")
        if count["c1"] == 0:
            warnings.append(f"{name} has no c1 transconductor, so its zero pair keeps a damping "
                            f"of eps = {got['eps']:.3f} of the pole damping")
        for label, total_cap, parasitic in (("C1", c1_node, parasitic1), ("C2", c2_node, parasitic2)):
            if total_cap <= parasitic:
                warnings.append(f"{name} {label} parasitic estimate exceeds the node capacitance")
        result_sections.append({
            "name": name, "target": dict(section),
            "counts": {key: count.get(key, 0) for key in ("gA", "gB", "gQ", "c1", "c2", "n_in", "n_a", "n_d", "gD")},
            "c1_wiring": "crossed", "rho": count["rho"],
            "mirror_gain": {"a": count["n_a"] / count["n_in"], "d": count["n_d"] / count["n_in"]},
            "c1_exact": count["n_d"] * count["gQ"] / count["n_a"], "eps": got["eps"],
            "residual_effect": residual_effect(index, got["eps"]),
            "realised": {"f0": got["f0"], "q": got["q"], "fz": got["fz"]}, "errors": errors,
            "fz_tolerance": FZ_TOLERANCE[index],
            "capacitance": {"c1_total": c1_node, "c1_parasitic": parasitic1,
                            "c1_added": c1_node - parasitic1, "c2_total": c2_node,
                            "c2_parasitic": parasitic2, "c2_added": c2_node - parasitic2},
            "units": units, "supply_current": UNIT_CURRENT * (units["transconductor"] + units["mirror"]),
            "swing": swings, "output_current": output_amplitude})

    reference = band_figures(w, prototype_response(w))
    mapped = band_figures(w, total)
    edge_cutoff = cutoff()
    near = np.logspace(-3, math.log10(SELECTIVITY), 4000)
    _, near_total = cascade_nodes(counts, cascade, near)
    mapped["cutoff"] = measure.cutoff(near, gain_db(near_total))
    units = sum(item["units"]["transconductor"] + item["units"]["mirror"] for item in result_sections)
    return {
        "fp": fp, "g_u": g_u, "g_load": g_load, "cascade": [f"section{i + 1}" for i in cascade],
        "parasitics": {"c_in_unit": c_in_unit, "c_out_unit": c_out_unit, "c_mirror_out": c_mirror_out},
        "prototype": {"stopband_edge": stopband_edge(), "cutoff": edge_cutoff,
                      "cutoff_hz": edge_cutoff * fp, **reference},
        "split": split_check(),
        "mapped": {**mapped, "dc_gain": float(abs(total[0])),
                   "ripple_error_db": mapped["ripple_db"] - reference["ripple_db"],
                   "stopband_error_db": mapped["stopband_db"] - reference["stopband_db"]},
        "sections": result_sections,
        "full_scale": {"output_peak": FULL_SCALE, "lowest_gain_frequency": float(w[passband][lowest]) * fp,
                       "input_current": input_current * g_u},
        "units": units, "supply_current": units * UNIT_CURRENT,
        "warnings": warnings}


def unit_capacitors(g_u=G_NETLISTED * WINDOW_SCALE, fp=FP, c_in_unit=92e-15, c_out_unit=215e-15,
                    c_mirror_out=4.4e-15, c_damping=60e-15):
    """Whole unit capacitors for each node of the netlisted sections, main array and bank.

    The main array is the node's capacitance less its device, wire and switch load; the bank
    equals the whole node, so that closing its switch halves the section's frequency.
    """
    result = design(fp=fp, g_u=g_u, counts=NETLISTED, c_in_unit=c_in_unit,
                    c_out_unit=c_out_unit, c_mirror_out=c_mirror_out, c_damping=c_damping)
    nodes = {}
    for index, section in enumerate(result["sections"]):
        k, f = Q_CORRECTION[index], F_CORRECTION[index]
        cap = section["capacitance"]
        total1, total2 = cap["c1_total"] * k * f, cap["c2_total"] / k * f
        load1, load2 = (parasitic + NODE_EXTRA + SWITCH_JUNCTION_PER_UM * SWITCH_UM_PER_PF * total * 1e12
                        for parasitic, total in ((cap["c1_parasitic"], total1),
                                                 (cap["c2_parasitic"], total2)))

        # node 2 takes one of the four counts nearest its value and node 1 then keeps C1 C2, and
        # so f0. the choice weighs the f0 error against a tenth of the C1/C2 error, because a Q
        # error of a few percent in section 3 already costs ripple
        def rounded(main2):
            node2 = main2 * UNIT_CAP + load2
            main1 = round((total1 * total2 / node2 - load1) / UNIT_CAP)
            node1 = main1 * UNIT_CAP + load1
            f0_error = abs(node1 * node2 / (total1 * total2) - 1) / 2
            ratio_error = abs(node1 * total2 / (node2 * total1) - 1)
            return f0_error + 0.1 * ratio_error, main1, main2, node1, node2

        exact2 = (total2 - load2) / UNIT_CAP
        _, main1, main2, node1, node2 = min(rounded(count) for count in
                                            range(math.floor(exact2) - 1, math.ceil(exact2) + 2))

        # where node 1 is too small for a whole unit to hold f0, one smaller trim capacitor
        # takes the fraction left over
        trim = 0.0
        if abs(node1 * node2 / (total1 * total2) - 1) > PRODUCT_TOLERANCE:
            exact1 = (total1 * total2 / node2 - load1) / UNIT_CAP
            main1, trim = math.floor(exact1), exact1 - math.floor(exact1)
            node1 = (main1 + trim) * UNIT_CAP + load1
        lift, tilt = BANK_CORRECTION[index], BANK_Q_CORRECTION[index]
        bank2 = round((2 * total2 / lift / tilt - node2) / UNIT_CAP)
        bank1 = round((4 * total1 * total2 / lift ** 2 / (node2 + bank2 * UNIT_CAP) - node1) / UNIT_CAP)
        for node, main, bank, total, load, actual, doubled, target in (
                ("node1", main1, bank1, total1, load1, node1, node1 + bank1 * UNIT_CAP,
                 2 * total1 / lift * tilt),
                ("node2", main2, bank2, total2, load2, node2, node2 + bank2 * UNIT_CAP,
                 2 * total2 / lift / tilt)):
            nodes[f"{section['name']}_{node}"] = {
                "total": total, "load": load, "main": main, "bank": bank,
                "trim": trim if node == "node1" else 0.0,
                "main_error": actual / total - 1, "bank_error": doubled / target - 1,
                "switch_um": round(SWITCH_UM_PER_PF * total * 1e12, 1)}
    return nodes


def report(result):
    lines = []
    fp = result["fp"]
    proto = result["prototype"]
    lines.append(f"prototype: stopband edge {proto['stopband_edge']:.4f} fp, cutoff "
                 f"{proto['cutoff']:.4f} fp ({proto['cutoff_hz'] / 1e6:.3f} MHz), ripple "
                 f"{proto['ripple_db']:.3f} dB, stopband {proto['stopband_db']:.2f} dB")
    check = result["split"]
    lines.append(f"split: ripple error {check['ripple_error_db']:.2e} dB, stopband error "
                 f"{check['stopband_error_db']:.2e} dB")
    lines.append(f"fp {fp / 1e6:g} MHz, g_u {result['g_u'] * 1e6:g} uS, g_load "
                 f"{result['g_load'] * 1e6:g} uS, cascade {' > '.join(result['cascade'])}")
    lines.append("")
    header = (f"{'section':9}{'gA':>4}{'gB':>4}{'gQ':>4}{'|c1|':>5}{'c2':>4}{'Nin':>5}{'na':>4}{'nd':>4}"
              f"{'rho':>7}{'eps':>8}{'units':>6}")
    lines.append(header)
    for item in result["sections"]:
        c = item["counts"]
        lines.append(f"{item['name']:9}{c['gA']:4}{c['gB']:4}{c['gQ']:4}{c['c1']:5}{c['c2']:4}"
                     f"{c['n_in']:5}{c['n_a']:4}{c['n_d']:4}{item['rho']:7.3f}{item['eps']:8.3f}"
                     f"{item['units']['transconductor'] + item['units']['mirror']:6}")
    lines.append("")
    lines.append(f"{'section':9}{'f0':>8}{'Q':>8}{'fz':>8}{'f0 err':>9}{'Q err':>9}{'fz err':>9}"
                 f"{'C1 pF':>8}{'add':>8}{'C2 pF':>8}{'add':>8}")
    for item in result["sections"]:
        r, e, cap = item["realised"], item["errors"], item["capacitance"]
        lines.append(f"{item['name']:9}{r['f0']:8.4f}{r['q']:8.3f}{r['fz']:8.4f}"
                     f"{e['f0'] * 100:8.3f}%{e['q'] * 100:8.3f}%{e['fz'] * 100:8.3f}%"
                     f"{cap['c1_total'] * 1e12:8.3f}{cap['c1_added'] * 1e12:8.3f}"
                     f"{cap['c2_total'] * 1e12:8.3f}{cap['c2_added'] * 1e12:8.3f}")
    lines.append("")
    lines.append(f"{'section':9}{'V1 mV':>8}{'V2 mV':>8}{'Iout uA':>9}")
    for item in result["sections"]:
        lines.append(f"{item['name']:9}{item['swing']['v1'] * 1e3:8.1f}{item['swing']['v2'] * 1e3:8.1f}"
                     f"{item['output_current'] * 1e6:9.2f}")
    full = result["full_scale"]
    mapped = result["mapped"]
    lines.append("")
    lines.append(f"input amplitude {full['input_current'] * 1e6:.3f} uA peak for "
                 f"{full['output_peak'] * 1e3:.0f} mV peak output at "
                 f"{full['lowest_gain_frequency'] / fp:.3f} fp, the lowest passband gain")
    lines.append(f"mapped cascade: ripple {mapped['ripple_db']:.3f} dB, stopband "
                 f"{mapped['stopband_db']:.2f} dB, cutoff {mapped['cutoff']:.4f} fp, "
                 f"dc current gain {mapped['dc_gain']:.3f}")
    for item in result["sections"]:
        effect = item["residual_effect"]
        if item["eps"] != 0:
            lines.append(f"{item['name']} s-term residual eps {item['eps']:+.3f} (|c1| "
                         f"{item['counts']['c1']} for {item['c1_exact']:.3f}) alone moves ripple "
                         f"{effect['ripple_db']:+.4f} dB, stopband {effect['stopband_db']:+.4f} dB")
    lines.append(f"units {result['units']}, supply {result['supply_current'] * 1e3:.2f} mA")
    for warning in result["warnings"]:
        lines.append(f"warning: {warning}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m palm.synthesis")
    parser.add_argument("--fp", type=float, default=FP)
    parser.add_argument("--gu", type=float, default=G_UNIT)
    parser.add_argument("--json")
    parser.add_argument("--search", action="store_true",
                        help="search the integers afresh instead of checking the netlisted counts")
    args = parser.parse_args(argv)
    result = design(fp=args.fp, g_u=args.gu, counts=None if args.search else NETLISTED,
                    c_in_unit=23e-15, c_out_unit=56e-15, c_mirror_out=2.2e-15)
    print(report(result))
    if args.json:
        with open(args.json, "w") as handle:
            json.dump(result, handle, indent=2)
    return result


if __name__ == "__main__":
    main()
