#!/usr/bin/env python3
"""A drawn block extracted against the same block as designed, at gm and q codes 16 on its
own rails, in both ranges: a section's pole from the band-pass response across node 1, the
output stage's transimpedance at 1 MHz and its pole."""
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from palm import bench, spice  # noqa: E402

CELLS = bench.ROOT / "build" / "cells"

# the next stage's input, as in the sections' own pole decks
LOADS = {
    "section1": ["xloadp ap ap ap vdd 0 current_mirror nin=24 n1=16 n2=7",
                 "xloadn an an an vdd 0 current_mirror nin=24 n1=16 n2=7"],
    "section2": ["xloadp ap ap ap vdd 0 current_mirror nin=33 n1=16 n2=1",
                 "xloadn an an an vdd 0 current_mirror nin=33 n1=16 n2=1"],
    "section3": ["xload_pn ap ap 0 0 sg13_lv_nmos w=1.2u l=1u ng=4",
                 "xload_pp ap ap vdd vdd sg13_lv_pmos w=9.6u l=1u ng=4",
                 "xload_nn an an 0 0 sg13_lv_nmos w=1.2u l=1u ng=4",
                 "xload_np an an vdd vdd sg13_lv_pmos w=9.6u l=1u ng=4"],
}

# as designed: each section from its synthesis counts with its wire estimates, the output
# stage from its schematic
DESIGN = {f"section{k}": [CELLS / f"section{k}_design.spice", CELLS / "transconductor.spice",
                          CELLS / "current_mirror.spice"] for k in (1, 2, 3)}
DESIGN["output_stage"] = [bench.ROOT / "spice" / "output_stage.spice",
                          CELLS / "inverter_stage.spice"]


def section_deck(block, includes, range_5m):
    # a coarse sweep finds the peak, and a fine one about it resolves both -3 dB edges, which
    # lie near half and twice f0 at section 3's Q of 0.7
    return "\n".join([
        f"* {block} pole, range_5m {range_5m}",
        *includes,
        f".include {CELLS / 'current_mirror.spice'}",
        f".include {bench.ROOT / 'spice' / 'rails.spice'}",
        "vvdd vdd 0 {gm_rail_16}",
        "vvddq vddq 0 {q_rail_16}",
        "vrst int_rst 0 0",
        "vrst_n int_rst_n 0 {vddd}",
        f"vbank bank_en 0 {'{vddd}' if range_5m else 0}",
        "iin inn inp dc 0 ac 1u",
        f"xblock inp inn ap an vdd vddq 0 int_rst int_rst_n bank_en {block}",
        *LOADS[block],
        ".option method=gear reltol=1e-4",
        ".control",
        "ac dec 40 0.3meg 60meg",
        "let v1 = mag(v(xblock.n1p) - v(xblock.n1n))",
        "meas ac coarse_peak max_at v1",
        "let fa = coarse_peak / 4",
        "let fb = coarse_peak * 4",
        "ac dec 1000 $&fa $&fb",
        "let v1 = mag(v(xblock.n1p) - v(xblock.n1n))",
        "meas ac peak max v1",
        "let edge = peak / sqrt(2)",
        "meas ac f1 when v1=edge rise=1",
        "meas ac f2 when v1=edge fall=last",
        "let f0 = sqrt(f1 * f2)",
        "let q = f0 / (f2 - f1)",
        "echo f0_hz = $&f0",
        "echo q = $&q",
        ".endc", ".end", ""])


def output_deck(includes):
    return "\n".join([
        "* output stage transimpedance and pole",
        *includes,
        f".include {bench.ROOT / 'spice' / 'rails.spice'}",
        "vvdd vdd 0 {gm_rail_16}",
        "iin inn inp dc 0 ac 1",
        "xblock inp inn outp outn vdd 0 output_stage",
        "cloadp outp 0 2p",
        "cloadn outn 0 2p",
        ".option method=gear reltol=1e-4",
        ".control",
        "ac dec 200 0.1meg 1g",
        "let tz = mag(v(outp) - v(outn))",
        "meas ac tz_low find tz at=1meg",
        "let edge = tz_low / sqrt(2)",
        "meas ac pole when tz=edge fall=1",
        "echo tz_ohm = $&tz_low",
        "echo pole_hz = $&pole",
        ".endc", ".end", ""])


def views(block, header, extracted):
    lines = [f".include {header}"]
    return {"extracted": lines + [f".include {extracted}"],
            "design": lines + [f".include {path}" for path in DESIGN[block]]}


def run(folder, name, deck, keys):
    values = spice.run(deck, folder, name)
    missing = [key for key in keys if key not in values]
    if missing:
        raise spice.SimulationError(f"{name}: no {', '.join(missing)} printed")
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("block", choices=sorted(DESIGN))
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args()
    block = arguments.block

    if "SIGNOFF_HEADER" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, extracted = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    else:
        folder = bench.ROOT / "build" / "runs" / "block" / f"{block}_{arguments.corner}"
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text("\n".join(bench.corner_header(arguments.corner)) + "\n")
        extracted = bench.VIEWS["extracted"][block]
    missing = [str(path) for path in [extracted, *DESIGN[block]] if not Path(path).is_file()]
    if missing:
        raise SystemExit("not built: " + ", ".join(missing))

    if block == "output_stage":
        found = {view: run(folder, view, output_deck(includes), ("tz_ohm", "pole_hz"))
                 for view, includes in views(block, header, extracted).items()}
        extracted_, design = found["extracted"], found["design"]
        bench.emit(tz_kohm=extracted_["tz_ohm"] / 1e3, pole_mhz=extracted_["pole_hz"] / 1e6,
                   tz_ratio=extracted_["tz_ohm"] / design["tz_ohm"],
                   tz_pole_ratio=extracted_["tz_ohm"] * extracted_["pole_hz"]
                   / (design["tz_ohm"] * design["pole_hz"]))
        return

    found = {}
    for view, includes in views(block, header, extracted).items():
        for range_5m in (0, 1):
            found[view, range_5m] = run(folder, f"{view}_r{range_5m}",
                                        section_deck(block, includes, range_5m),
                                        ("f0_hz", "q"))
    ratio = {}
    for range_5m, suffix in ((0, "10m"), (1, "5m")):
        extracted_, design = found["extracted", range_5m], found["design", range_5m]
        ratio[f"f0_mhz_{suffix}"] = extracted_["f0_hz"] / 1e6
        ratio[f"q_{suffix}"] = extracted_["q"]
        ratio[f"f0_ratio_{suffix}"] = extracted_["f0_hz"] / design["f0_hz"]
        ratio[f"q_ratio_{suffix}"] = extracted_["q"] / design["q"]
    span = {view: found[view, 1]["f0_hz"] / found[view, 0]["f0_hz"] for view in ("extracted", "design")}
    bench.emit(**ratio, range_ratio=span["extracted"] / span["design"])


if __name__ == "__main__":
    main()
