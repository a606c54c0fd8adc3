#!/usr/bin/env python3
import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from palm.spice import SimulationError, run  # noqa: E402

HEADERS = Path(os.environ.get("PALM_HEADERS", "/tmp/palm_dev"))
CORNERS = {
    "tt": ("header_tt.spice", 27, 3.3, 1.2),
    "ss_cold": ("header_ss.spice", -20, 3.0, 1.08),
    "ff_hot": ("header_ff.spice", 85, 3.6, 1.32),
}
CODES = (0, 16, 31)
LOADS = (120, 400)


def deck(bench, corner, **params):
    header, temp, vddh, vddd = CORNERS[corner]
    text = (ROOT / "benches" / "dev" / bench).read_text()
    text = re.sub(r"^\.include \S*header_\w+\.spice", f".include {HEADERS / header}", text, flags=re.M)
    text = re.sub(r"^\.temp .*", f".temp {temp}", text, flags=re.M)
    text = text.replace("../../spice/", f"{ROOT / 'spice'}/")
    supplies = {"vddh_value": vddh, "vddd_value": vddd}
    for name, value in {**supplies, **params}.items():
        text, count = re.subn(rf"^\.param {name} = .*", f".param {name} = {value}", text, flags=re.M)
        if not count and name not in supplies:
            raise KeyError(f"{bench} has no parameter {name}")
    return text


def stress_list():
    ports = dict(zip("vddh vddd vss vref set en rail sense".split(), "vddh vddd 0 vref tap en rail rail".split()))
    core = re.search(r"^\.subckt regulator .*?^\.ends", (ROOT / "spice" / "regulator.spice").read_text(),
                     flags=re.M | re.S).group(0)
    lines = []
    for line in core.splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[5].startswith("sg13_hv_"):
            nodes = ["0" if node == "vss" else f"v({ports.get(node, 'xreg.xcore.' + node)})"
                     for node in fields[1:5]]
            lines.append(f"let stress_dgs_v = worst(stress_dgs_v, dgs({', '.join(nodes[:3])}))")
            lines.append(f"let stress_bulk_v = worst(stress_bulk_v, bulk({', '.join(nodes)}))")
    return lines


def refresh_stress_list(write=True):
    path = ROOT / "benches" / "dev" / "regulator_step.sp"
    text = path.read_text()
    begin = text.index("* begin stress list")
    begin = text.index("\n", begin) + 1
    end = text.index("* end stress list")
    fresh = text[:begin] + "\n".join(stress_list()) + "\n" + text[end:]
    if write:
        path.write_text(fresh)
    return fresh == text


def simulate(job):
    bench, corner, params, folder = job
    name = "_".join([Path(bench).stem, corner] + [f"{key}{value}" for key, value in params.items()])
    try:
        values = run(deck(bench, corner, **params), folder, name)
    except SimulationError as error:
        return job, {"error": str(error)}
    # print inside a loop prefixes the plot name (tran32.worst_mv)
    return job, {key.rsplit(".", 1)[-1]: value for key, value in values.items()}


def table(rows, columns):
    widths = [max(len(column), *(len(row[index]) for row in rows)) for index, column in enumerate(columns)]
    lines = ["  ".join(column.ljust(width) for column, width in zip(columns, widths))]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)) for row in rows]
    return "\n".join(lines)


def number(values, key, scale=1.0, digits=1):
    value = values.get(key)
    return "fail" if value is None else f"{value * scale:.{digits}f}"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--codes", nargs="+", type=int, default=list(CODES))
    parser.add_argument("--loads", nargs="+", type=int, default=list(LOADS))
    parser.add_argument("--benches", nargs="+", default=["loop", "step", "dac"])
    parser.add_argument("--folder", type=Path, default=Path("/tmp/palm_rails/runs"))
    parser.add_argument("--decap-per-unit", help="decap per unit inverter, for example 0.1p")
    parser.add_argument("--stress-list", action="store_true")
    arguments = parser.parse_args()
    if arguments.stress_list:
        refresh_stress_list()
        return
    os.environ.setdefault("SPICE_USERINIT_DIR", str(HEADERS))
    if not refresh_stress_list(write=False):
        print("regulator_step.sp: stress list is out of date, run with --stress-list")

    jobs = []
    for corner in arguments.corners:
        if "dac" in arguments.benches:
            jobs.append(("string_dac.sp", corner, {}, arguments.folder))
        for code in arguments.codes:
            for load in arguments.loads:
                for bench in ("loop", "step"):
                    if bench in arguments.benches:
                        params = {"code": code, "load": load}
                        if arguments.decap_per_unit:
                            params["decap_per_unit"] = arguments.decap_per_unit
                        jobs.append((f"regulator_{bench}.sp", corner, params, arguments.folder))
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(simulate, jobs))

    regulator = {}
    dac = []
    for (bench, corner, params, _), values in results:
        if "error" in values:
            print(f"{bench} {corner} {params}: {values['error']}")
        if bench == "string_dac.sp":
            dac.append([corner, number(values, "worst_mv", digits=2), number(values, "worst_code", digits=0),
                        number(values, "worst_settle_ns", digits=0), number(values, "iref_ua", digits=2)])
        else:
            regulator.setdefault((corner, params["code"], params["load"]), {}).update(values)

    if regulator:
        rows = []
        for (corner, code, load), values in regulator.items():
            rows.append([corner, str(code), str(load), number(values, "rail_v", digits=4),
                         number(values, "rail_error_mv", digits=2), number(values, "pm"),
                         number(values, "ugf_mhz", digits=2), number(values, "gain_margin_db"),
                         number(values, "dc_gain_db"),
                         number(values, "settle_ns", digits=0), number(values, "peak_v", digits=4),
                         number(values, "overshoot_mv"), number(values, "vref_ua", digits=2),
                         number(values, "stress_dgs_v", digits=2), number(values, "stress_bulk_v", digits=2),
                         number(values, "off_vddh_na"), number(values, "off_vref_na"),
                         number(values, "off_rail_mv")])
        print(table(rows, ["corner", "code", "load", "rail_v", "err_mv", "pm_deg", "ugf_mhz", "gm_db", "gain_db",
                           "settle_ns", "peak_v", "over_mv", "vref_ua", "hv_dgs_v", "hv_bulk_v",
                           "off_vddh_na", "off_vref_na", "off_rail_mv"]))
    if dac:
        print()
        print(table(dac, ["corner", "dac_err_mv", "at_code", "settle_ns", "vref_ua"]))


if __name__ == "__main__":
    main()
