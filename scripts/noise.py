#!/usr/bin/env python3
"""Output noise of the whole filter at tt in both ranges, trimmed codes, drawn blocks extracted."""
import bisect
import json
import math
import re
import sys
import time
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from palm import bench, signal_level, spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RECORD = ROOT / "runs" / "noise"
PLOT = ROOT / "doc" / "noise_tt.png"
CORNER = "tt"
LOW = 10e3
POINTS = 20
WIDE_POINTS = 40
WIDE = 5
TOP = 8
BOLTZMANN = 1.380649e-23

GROUPS = (("section 1", "xdut.xsection1."), ("section 2", "xdut.xsection2."),
          ("section 3", "xdut.xsection3."),
          ("regulators and DACs", ("xdut.xdac_", "xdut.xregulator_", "xdut.xdecap_")),
          ("load", "xdut.xoutput.xload_"), ("output stage", "xdut.xoutput.xstage_"),
          ("source resistors", "rsource_"))
OTHER = "bench pins (code, enable and vref resistors)"

TOTAL = re.compile(r"^onoise_total_(\S.*?)\s+=\s+(\S+)\s*$")
SOLVER = "Using SPARSE 1.3 as Direct Linear Solver"


def expected_rppd():
    """rppd instances in palm_core: the gm and q strings and two regulators."""
    count = 0
    for block, copies in (("string_dac_gm", 1), ("string_dac_q", 1), ("regulator", 2)):
        text = (ROOT / "spice" / f"{block}.spice").read_text()
        count += copies * len(re.findall(r"^x\S+(?:\s+\S+){3}\s+rppd\b", text, flags=re.M))
    return count


def device_path(name):
    """Instance path of a noise generator's device, without ngspice's letter prefix."""
    return name[2:] if len(name) > 1 and name[1] == "." else name


def kind(name):
    leaf = name.rsplit(".", 1)[-1]
    if name.startswith("n.") and leaf == "nr1":
        return "rppd"
    if name.startswith("n.") and leaf.startswith("nsg13_"):
        return "mos"
    if name.startswith("r"):
        return "resistor"
    return "other"


def generator_kind(name):
    """Physical kind of one noise generator, from its name in ngspice's output."""
    mos = re.search(r"\.nsg13_\w+?_[np]mos_(\w+)$", name)
    if mos:
        source = mos.group(1)
        if source == "flicker":
            return "MOS flicker"
        if source.startswith("idid"):
            return "MOS channel thermal"
        if source == "igig":
            return "MOS induced gate"
        return "MOS junction, gate leakage and terminal resistance"
    if re.search(r"\.nr1_body 1/f noise$", name):
        return "rppd flicker"
    if ".nr1_" in name:
        return "rppd thermal"
    if name.endswith("_thermal"):
        return "resistor thermal"
    if name.endswith("_1overf"):
        return "resistor flicker"
    raise SystemExit(f"noise generator of an unknown kind: {name}")


def subcircuits(s):
    """Instances of every subcircuit the run includes, first definition kept as in ngspice."""
    files = [Path(line.split(None, 1)[1]) for line in Path(s.netlist).read_text().splitlines()
             if line.startswith(".include")]
    files += [ROOT / "spice" / f"{block}.spice" for block in bench.BLOCKS]
    blocks = {}
    for path in files:
        current = None
        for line in path.read_text().lower().splitlines():
            words = line.split("$")[0].split()
            if not words:
                continue
            if words[0] == ".subckt":
                current = None if words[1] in blocks else {}
                if current is not None:
                    blocks[words[1]] = current
            elif words[0].startswith(".ends"):
                current = None
            elif current is not None and words[0].startswith("x"):
                plain = [word for word in words[1:] if "=" not in word]
                current[words[0]] = (plain[-1], plain[:-1])
    return blocks


def dummy(path, blocks):
    """True where the device sits in an instance whose terminals are all on one net."""
    parts = path.split(".")
    block = "palm_core" if parts[0] == "xdut" else None
    for name in parts[1:]:
        instance = blocks.get(block, {}).get(name)
        if instance is None:
            return False
        model, nets = instance
        if len(set(nets)) == 1:
            return True
        block = model
    return False
def group(path):
    for label, prefixes in GROUPS:
        if path.startswith(prefixes):
            return label
    return OTHER


def parse_totals(path):
    """Per-device totals and their generators from ngspice's noise2 print."""
    entries = []
    for line in path.read_text().splitlines():
        line = line.strip()
        if not line.startswith("onoise_total_"):
            continue
        match = TOTAL.match(line)
        if not match:
            raise spice.SimulationError(f"{path}: unparsed line '{line}'")
        entries.append((match.group(1), float(match.group(2))))
    if not entries:
        raise spice.SimulationError(f"{path}: no onoise_total entries")
    names = sorted({name for name, _ in entries})

    def has_generators(name):
        position = bisect.bisect_left(names, name + "_")
        return position < len(names) and names[position].startswith(name + "_")

    devices = {name for name in names if has_generators(name)}
    generators = [(name, value) for name, value in entries if name not in devices]
    totals = {name: value for name, value in entries if name in devices}
    return totals, generators


def check(totals, generators, overall, rppd_count, blocks):
    """Each contribution finite and not negative, and every rppd and MOS device contributing.

    A device in a dummy (extracted units with every terminal on vss or vddq) has no path to
    the output and must give next to nothing, so those are counted apart.
    """
    bad = [(name, value) for name, value in list(totals.items()) + generators
           if not math.isfinite(value) or value < 0]
    if bad:
        raise SystemExit(f"noise contributions not finite and positive: {bad[:5]}")
    kinds, dummies = {}, {}
    for name, value in totals.items():
        if dummy(device_path(name), blocks):
            if value > 1e-9 * overall:
                raise SystemExit(f"dummy {device_path(name)} gives {value:g} V of noise")
            dummies[kind(name)] = dummies.get(kind(name), 0) + 1
            continue
        kinds.setdefault(kind(name), []).append(value)
    rppd = kinds.get("rppd", [])
    if len(rppd) != rppd_count:
        raise SystemExit(f"{len(rppd)} rppd devices in the noise output, {rppd_count} in palm_core")
    summary = {}
    for label in ("rppd", "mos"):
        values = np.array(kinds.get(label, []))
        if values.size == 0 or not np.all(values > 0):
            zero = int(np.sum(values <= 0)) if values.size else 0
            raise SystemExit(f"{label}: {values.size} devices, {zero} without noise")
        summary[label] = {"devices": int(values.size), "dummies": dummies.get(label, 0),
                          "rms": float(np.sqrt(np.sum(values ** 2))),
                          "smallest": float(values.min()), "largest": float(values.max())}
    power = sum(value ** 2 for value in totals.values())
    if not math.isclose(math.sqrt(power), overall, rel_tol=1e-3):
        raise SystemExit(f"device totals give {math.sqrt(power):.4g} V, onoise_total {overall:.4g} V")
    return summary


def rppd_calibration(s):
    """One string unit alone: its noise density against 4kTR from its own impedance."""
    deck = "\n".join([
        "* rppd noise against 4kTR", f".include {s.header}", ".option sparse",
        "ical 0 a dc 0 ac 1", "xunit a 0 0 rppd w=0.5u l=16u",
        ".control", "noise v(a) ical lin 1 100k 100k", "setplot noise1",
        "let density = onoise_spectrum", "print density", "ac lin 1 100k 100k",
        "let resistance = real(v(a))", "print resistance", ".endc", ".end", ""])
    values = s.run(deck, "rppd_calibration")
    if "density" not in values or "resistance" not in values:
        raise SystemExit("rppd calibration printed no density or resistance")
    expected = math.sqrt(4 * BOLTZMANN * (bench.CORNERS[s.corner]["temp"] + 273.15)
                         * values["resistance"])
    ratio = values["density"] / expected
    if not 0.95 <= ratio <= 1.05:
        raise SystemExit(f"rppd unit gives {ratio:.3f} of its thermal noise in .noise")
    return {"resistance": values["resistance"], "density": values["density"],
            "thermal": expected, "ratio": ratio}


def run_range(s, gm_code, q_code):
    fp = s.fp
    band, wide = s.folder / "band_density.txt", s.folder / "wide_density.txt"
    totals = s.folder / "totals.txt"
    bench.operating_point(s, gm_code, q_code)
    # KLU breaks .noise on this machine, so the sparse solver is asked for, and the log
    # must show it
    deck = "\n".join([
        f"* palm_core output noise at gm_code {gm_code} q_code {q_code}",
        s.includes(), bench.AC_OPTIONS, ".option sparse",
        bench.core_static(s, gm_code, q_code), bench.norton(),
        bench.start_point(s, gm_code, q_code), ".control",
        f"noise v(outp,outn) iin dec {WIDE_POINTS} {LOW:g} {WIDE * fp:g}",
        "setplot noise1", f"wrdata {wide} onoise_spectrum",
        f"noise v(outp,outn) iin dec {POINTS} {LOW:g} {fp:g} 1",
        "setplot noise3", f"wrdata {band} onoise_spectrum",
        "setplot noise4", f"print all > {totals}",
        "let output_rms = onoise_total", "print output_rms",
        f"ac lin 1 {signal_level.TONE:g} {signal_level.TONE:g}",
        "let transimpedance = abs(v(outp) - v(outn))", "print transimpedance",
        ".endc", ".end", ""])
    values = s.run(deck, "noise")
    log = (s.folder / "noise.log").read_text()
    if SOLVER not in log:
        raise SystemExit(f"{s.folder / 'noise.log'}: the sparse solver was not used")
    for key in ("output_rms", "transimpedance"):
        if key not in values:
            raise SystemExit(f"{s.folder / 'noise.log'}: no {key} printed")

    density = np.loadtxt(band)
    spectrum = np.loadtxt(wide)
    if density.ndim != 2 or len(density) < 10 or spectrum.ndim != 2 or len(spectrum) < 10:
        raise SystemExit(f"{s.folder}: no noise density written")
    freq, level = density[:, 0], density[:, 1]
    integrated = math.sqrt(np.trapezoid(level ** 2, freq))
    if not math.isclose(integrated, values["output_rms"], rel_tol=0.03):
        raise SystemExit(f"trapezoid gives {integrated:.4g} V, onoise_total {values['output_rms']:.4g} V")

    device_totals, generators = parse_totals(totals)
    summary = check(device_totals, generators, values["output_rms"], expected_rppd(),
                    subcircuits(s))
    groups = {}
    for name, value in device_totals.items():
        label = group(device_path(name))
        groups[label] = groups.get(label, 0.0) + value ** 2
    power = values["output_rms"] ** 2
    sources = {}
    for name, value in generators:
        sources[generator_kind(name)] = sources.get(generator_kind(name), 0.0) + value ** 2
    ranked = sorted(device_totals.items(), key=lambda item: -item[1])[:TOP]
    return {
        "run": str(s.folder.relative_to(ROOT)), "gm_code": gm_code, "q_code": q_code,
        "fp": fp, "band": [LOW, fp], "output_rms": values["output_rms"],
        "trapezoid_rms": integrated, "transimpedance": values["transimpedance"],
        "input_rms": values["output_rms"] / values["transimpedance"],
        "density_at_tone": float(np.interp(signal_level.TONE, freq, level)),
        "groups": {label: {"rms": math.sqrt(value), "share": value / power}
                   for label, value in sorted(groups.items(), key=lambda item: -item[1])},
        "generator_kinds": {label: {"rms": math.sqrt(value), "share": value / power}
                            for label, value in sorted(sources.items(), key=lambda item: -item[1])},
        "largest_devices": [{"device": device_path(name), "rms": value, "share": value ** 2 / power}
                            for name, value in ranked],
        "kinds": summary, "devices": len(device_totals), "generators": len(generators),
        "spectrum": {"frequency": spectrum[:, 0].tolist(), "density": spectrum[:, 1].tolist()},
    }


def plot(results):
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for label, result in results.items():
        freq = np.array(result["spectrum"]["frequency"])
        density = np.array(result["spectrum"]["density"])
        line, = axis.loglog(freq / 1e6, density * 1e9,
                            label=f"{label}, codes {result['gm_code']}/{result['q_code']}, "
                                  f"{1e6 * result['output_rms']:.0f} uV rms to fp")
        axis.axvline(result["fp"] / 1e6, color=line.get_color(), linestyle=":", linewidth=1)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("output noise (nV/sqrt(Hz), differential)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    axis.set_title("palm-channel output noise at tt, transistors with the drawn blocks extracted\n"
                   "run build/runs/noise (make noise), .noise estimate", fontsize=9)
    figure.tight_layout()
    figure.savefig(PLOT)
    plt.close(figure)


def group_table(results):
    labels = list(next(iter(results.values()))["groups"])
    lines = ["| Block | " + " | ".join(f"{label} (uV rms)" for label in results) + " | "
             + " | ".join(f"{label} share" for label in results) + " |",
             "|---|" + "---|" * (2 * len(results))]
    for block in labels:
        cells = [f"{1e6 * result['groups'].get(block, {'rms': 0})['rms']:.1f}" for result in results.values()]
        shares = [f"{100 * result['groups'].get(block, {'share': 0})['share']:.1f}%"
                  for result in results.values()]
        lines.append(f"| {block} | " + " | ".join(cells + shares) + " |")
    return "\n".join(lines)


def readme(results, calibration, seconds):
    ten = results["10 MHz range"]
    rows = ["| Range | Codes (gm/q) | Band | Output (uV rms) | Transimpedance at 1 MHz (kohm) | "
            "Input (nA rms) | Output at 1 MHz (nV/sqrt(Hz)) | Input at 1 MHz (pA/sqrt(Hz)) | Run |",
            "|---|---|---|---|---|---|---|---|---|"]
    for label, result in results.items():
        rows.append(f"| {label} | {result['gm_code']}/{result['q_code']} | 10 kHz to "
                    f"{result['fp'] / 1e6:g} MHz | {1e6 * result['output_rms']:.1f} | "
                    f"{1e-3 * result['transimpedance']:.1f} | {1e9 * result['input_rms']:.2f} | "
                    f"{1e9 * result['density_at_tone']:.1f} | "
                    f"{1e12 * result['density_at_tone'] / result['transimpedance']:.2f} | "
                    f"{result['run']} |")
    devices = ["| Range | Device | Block | uV rms | Share |", "|---|---|---|---|---|"]
    for label, result in results.items():
        for item in result["largest_devices"][:5]:
            devices.append(f"| {label} | {item['device']} | {group(item['device'])} | "
                           f"{1e6 * item['rms']:.2f} | {100 * item['share']:.1f}% |")
    labels = list(ten["generator_kinds"])
    sources = ["| Generator | " + " | ".join(f"{label} share" for label in results) + " |",
               "|---|" + "---|" * len(results)]
    for label in labels:
        sources.append(f"| {label} | " + " | ".join(
            f"{100 * result['generator_kinds'].get(label, {'share': 0})['share']:.2f}%"
            for result in results.values()) + " |")
    kinds = ["| Range | Kind | Devices | Dummies | Together (uV rms) | Smallest (V rms) | "
             "Largest (uV rms) |", "|---|---|---|---|---|---|---|"]
    for label, result in results.items():
        for name, item in result["kinds"].items():
            kinds.append(f"| {label} | {name} | {item['devices']} | {item['dummies']} | "
                         f"{1e6 * item['rms']:.3f} | "
                         f"{item['smallest']:.2e} | {1e6 * item['largest']:.3f} |")
    return signal_level.markdown(f"""# Output noise

This record is written by scripts/noise.py (make noise).

The output noise of the filter is estimated by small-signal .noise of palm_core at its
operating point, with the Norton source (20 kohm per side) and 2 pF per output side as in the
ac benches, the output taken as v(outp, outn). Every figure comes from transistors with the
drawn blocks extracted, at tt and at the trimmed codes of the CI run, and is integrated from
10 kHz to fp. It is an estimate: the filter is continuous-time and settles once after wake-up,
but ngspice has no periodic noise analysis, and its transient is noiseless, so no run checks the
figure against a transient. The input-referred figure is the integrated output over the
transimpedance at 1 MHz (runs/signal_level/README.md).

## Results

{chr(10).join(rows)}

The source resistors alone, a floating 40 kohm across the input, give a Norton noise current
of {1e12 * math.sqrt(4 * BOLTZMANN * 300.15 / (2 * bench.NORTON)):.2f} pA/sqrt(Hz) at tt.

## Contributions by block

Each block's figure is the root sum of squares of its devices' totals in ngspice's noise
output, and the share is its part of the output noise power. The bench pins are the 1 kohm
resistors of the code, enable and vref sources, which belong to the testbench.

{group_table(results)}

The largest single devices:

{chr(10).join(devices)}

By kind of generator, the channel thermal noise of the inverters dominates. Flicker noise
raises the density below about 1 MHz (doc/noise_tt.png), and the PSP model's induced gate
noise takes a similar share. ngspice adds every generator's power, so a correlation between
the channel and induced gate noise is not represented.

{chr(10).join(sources)}

## Checks

The run stops on any device total or noise generator that is not finite or is negative, on an
rppd or MOS device without noise, on an rppd count in the noise output that differs from
palm_core's ({expected_rppd()} instances), on a sum of device totals that misses onoise_total
by more than 0.1%, on a trapezoid integral of the density that misses it by more than 3%, and
on a log that does not show the sparse solver (KLU breaks .noise). Devices of the extracted
dummies, whose terminals all sit on vss or vddq, are counted apart and must stay below 1e-9 of
the output. The rppd and MOS devices contributed as follows.

{chr(10).join(kinds)}

The rppd contributions to the differential output are small, because the DACs and regulators
reach it only through the common mode of the rails. A single string unit (w 0.5u, l 16u) was
therefore run alone first: its density of {1e9 * calibration['density']:.3f} nV/sqrt(Hz) is
{calibration['ratio']:.4f} of 4kTR for its {calibration['resistance'] / 1e3:.2f} kohm, so the
kit's r3_cmc model makes thermal noise in .noise.

The two ranges took {seconds:.0f} s together on one core (make noise), which also writes
doc/noise_tt.png, the output density of both ranges from 10 kHz to {WIDE} fp.
""")


def main():
    started = time.time()
    results = {}
    calibration = None
    for range_5m, label in ((0, "10 MHz range"), (1, "5 MHz range")):
        s = bench.setup("noise", CORNER, range_5m)
        if calibration is None:
            calibration = rppd_calibration(s)
        gm_code, q_code = bench.TRIM_START[(CORNER, range_5m)]
        results[label] = run_range(s, gm_code, q_code)
        print(f"{label}: {1e6 * results[label]['output_rms']:.2f} uV rms, "
              f"input {1e9 * results[label]['input_rms']:.3f} nA rms")
    seconds = time.time() - started
    RECORD.mkdir(parents=True, exist_ok=True)
    record = {"view": "transistors, drawn blocks extracted", "corner": CORNER,
              "estimate": "small-signal .noise at the operating point, no periodic noise",
              "rppd_calibration": calibration, "seconds": round(seconds, 1),
              "ranges": {label: {key: value for key, value in result.items() if key != "spectrum"}
                         for label, result in results.items()}}
    (RECORD / "noise.json").write_text(json.dumps(record, indent=1) + "\n")
    (RECORD / "README.md").write_text(readme(results, calibration, seconds))
    plot(results)
    bench.emit(output_uv_rms_r0=1e6 * results["10 MHz range"]["output_rms"],
               output_uv_rms_r1=1e6 * results["5 MHz range"]["output_rms"],
               input_na_rms_r0=1e9 * results["10 MHz range"]["input_rms"],
               input_na_rms_r1=1e9 * results["5 MHz range"]["input_rms"], seconds=seconds)


if __name__ == "__main__":
    main()
