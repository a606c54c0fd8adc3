#!/usr/bin/env python3
"""Run the shortest bench of each block at the crossings of the specification's ranges.

Every case is a plain run in its own process and folder (build/runs/<bench>/<corner>_r<range>/),
judged against the rows of the signoff configurations and recorded in runs/crossings/. A case
without its figures has failed, whatever the reason.
"""
import argparse
import csv
import fcntl
import hashlib
import json
import os
import shutil
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from palm import bench, spice  # noqa: E402

CROSSINGS = tuple(name for name in bench.CORNERS if name.startswith("x_"))
RECORD = ROOT / "runs" / "crossings"
LOGS = ROOT / "build" / "runs" / "crossings"
VIEW = "schematic"
JOBS = 3

# the tree the benches run from; --tree points it at a frozen copy of the repository
tree = ROOT

# benches in the order they run, with the ranges each one has
BENCHES = {
    "response": (0, 1),
    "regloop": (0,),
    "railpeak": (0,),
    "wakeup": (0,),
    "qslope": (0,),
    "power": (0,),
}

# figures printed beside the rows, for the record
PRINTED = {
    "response": ("untrimmed_cutoff_ratio", "gm_code", "q_code", "trim_calls", "vdd_v", "vddq_v",
                 "cm1_v"),
    "regloop": (),
    "railpeak": ("rail_vdd_final_v", "rail_vddq_final_v"),
    "wakeup": ("rail_overshoot_mv", "rail_peak_v", "hv_terminal_max_v", "gm_code", "q_code"),
    "qslope": ("q_at_code_12", "q_at_code_20"),
    "power": ("vddh_ma", "vddd_ua", "vref_ua", "hv_terminal_max_v", "gm_code", "q_code"),
}

lock = threading.Lock()


def rows():
    """Rows of every signoff configuration, keyed by bench."""
    table = {}
    for path in sorted((ROOT / "signoff").glob("*.toml")):
        for row in tomllib.loads(path.read_text()).get("spec", []):
            bench_name, figure = row["figure"].split(".", 1)
            table.setdefault(bench_name, []).append(dict(row, key=figure, source=path.name))
    return table


def plan(benches, crossings, ranges):
    cases = []
    for name in benches:
        for range_5m in [value for value in ranges if value in BENCHES[name]]:
            for corner in crossings:
                cases.append((name, corner, range_5m))
    return cases


def folder(name, corner, range_5m):
    return tree / "build" / "runs" / name / f"{corner}_r{range_5m}"


def where(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# benches that are plain decks, run here with a corner header in place of signoff's
DECKS = ("regloop", "railpeak", "qslope")


def command(name, corner, range_5m):
    if name in DECKS:
        return ["ngspice", "-b", f"{name}.sp"]
    line = [sys.executable, f"benches/{name}.py", "--corner", corner]
    if name == "response":
        line += ["--range-5m", str(range_5m)]
    return line


def shown(name, corner, range_5m):
    """Command as a reader would type it from the repository."""
    if name in DECKS:
        line = f"python3 scripts/crossings.py --bench {name} --crossing {corner}"
        line += "" if VIEW == "schematic" else f" --view {VIEW}"
        return line if tree == ROOT else f"{line} --tree {where(tree)}"
    words = command(name, corner, range_5m)
    line = f"PALM_VIEW={VIEW} python3 " + " ".join(words[1:])
    return line if tree == ROOT else f"cd {where(tree)} && {line}"


def fingerprint():
    """Short hash of every file a bench reads from the tree, to tell circuit states apart."""
    digest = hashlib.sha256()
    patterns = ("palm/*.py", "benches/*.py", "benches/*.sp", "spice/*.spice", "build/cells/*.spice",
                "build/extracted/*.spice", "build/palm_control.vvp")
    for pattern in patterns:
        for path in sorted(tree.glob(pattern)):
            digest.update(path.relative_to(tree).as_posix().encode())
            digest.update(path.read_bytes())
    return digest.hexdigest()[:12]


def plain_deck(name, corner):
    """A deck bench as a plain run: the corner's header and the cells that signoff would
    supply, then the deck with $ROOT set to the tree."""
    place = folder(name, corner, 0)
    place.mkdir(parents=True, exist_ok=True)
    cells = [tree / "build" / "cells" / f"{cell}.spice"
             for cell in ("transconductor", "current_mirror", "inverter_stage")]
    cells.append(tree / "spice" / "regulator.spice")
    cells += [tree / path.relative_to(ROOT) for path in bench.VIEWS[VIEW].values()]
    missing = [str(path) for path in cells if not path.is_file()]
    if missing:
        raise spice.SimulationError("cells not built: " + ", ".join(missing))

    # a cell that the deck includes itself is left to the deck
    source = (tree / "benches" / f"{name}.sp").read_text().replace("$ROOT", str(tree)).splitlines()
    included = {line.split()[1] for line in source if line.lower().startswith(".include")}
    cells = [path for path in cells if str(path) not in included]
    deck = [source[0], *bench.corner_header(corner), *(f".include {path}" for path in cells),
            *source[1:], ""]
    (place / f"{name}.sp").write_text("\n".join(deck))
    spice.spiceinit(place)
    return place


def failures(text):
    return [line.strip() for line in text.splitlines() if spice.FAILURE.search(line)]


def values(text):
    """Every printed figure, with repeats kept in order."""
    found = {}
    for line in text.splitlines():
        match = spice.VALUE.match(line)
        if match:
            found.setdefault(match.group(1), []).append(float(match.group(2)))
    return found


def judge(row, samples):
    worst = min(samples) if "min" in row else max(samples)
    low, high = row.get("min"), row.get("max")
    if low is None and high is None:
        return worst, "printed"
    met = (low is None or worst >= low) and (high is None or worst <= high)
    return worst, "met" if met else "missed"


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g} {unit}"
    elif "min" in row:
        text = f"at least {row['min']:g} {unit}"
    elif "max" in row:
        text = f"at most {row['max']:g} {unit}"
    else:
        text = "printed"
    return text.strip()


def verdicts(name, corner, range_5m, found, table):
    results = []
    for row in table.get(name, []):
        ranges = row.get("at", {}).get("range_5m")
        if ranges is not None and range_5m not in ranges:
            continue
        scope = row.get("corners")
        entry = dict(row=row["name"], figure=f"{name}.{row['key']}", limit=limit_text(row),
                     stretch=bool(row.get("stretch")), source=row["source"])
        samples = found.get(row["key"])
        if not samples:
            entry.update(value=None, verdict="failed", note="figure not printed")
        else:
            value, verdict = judge(row, samples)
            entry.update(value=value, verdict=verdict)
            if scope is not None:
                # a row held at named corners only is printed here and not judged
                entry.update(verdict="printed", note=f"row holds at {', '.join(scope)} only")
            elif len(samples) > 1:
                entry["note"] = f"worst of {len(samples)}"
            if row.get("samples"):
                entry["note"] = "nominal run, no mismatch samples"
        results.append(entry)
    for key in PRINTED[name]:
        if key in found:
            results.append(dict(row="", figure=f"{name}.{key}", limit="printed",
                                value=found[key][-1], verdict="printed", stretch=False))
    return results


def run_case(case, table):
    name, corner, range_5m = case
    place = folder(name, corner, range_5m)

    # a fresh folder, because a kept operating point from an earlier run would change the start
    if place.exists():
        shutil.rmtree(place)
    logs = LOGS / f"{name}_{corner}_r{range_5m}"
    logs.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, PALM_VIEW=VIEW, OMP_NUM_THREADS="1",
                       OPENBLAS_NUM_THREADS="1", PYTHONUNBUFFERED="1")
    record = dict(bench=name, crossing=corner, range_5m=range_5m, section1=VIEW,
                  command=shown(name, corner, range_5m), folder=where(place), tree=where(tree),
                  tree_hash=fingerprint(), corner=bench.CORNERS[corner])

    start = time.monotonic()
    try:
        cwd = tree
        if name in DECKS:
            cwd = plain_deck(name, corner)
            environment["SPICE_USERINIT_DIR"] = str(cwd)
        result = subprocess.run(command(name, corner, range_5m), cwd=cwd, env=environment,
                                capture_output=True, text=True)
        code, out, err = result.returncode, result.stdout, result.stderr
    except (OSError, spice.SimulationError) as error:
        code, out, err = -1, "", f"{type(error).__name__}: {error}"
    seconds = time.monotonic() - start
    (logs / "stdout.txt").write_text(out)
    (logs / "stderr.txt").write_text(err)
    record = judged(record, code, out, err, seconds, table)
    state = record["status"] if record["message"] else summary(record)
    print(f"{name} {corner} r{range_5m}: {state} in {seconds:.0f} s"
          + (f" ({record['message']})" if record["message"] else ""), flush=True)
    return record


def judged(record, code, out, err, seconds, table):
    """Figures, verdicts and the reason of a failure, written beside the logs and merged."""
    name, corner, range_5m = record["bench"], record["crossing"], record["range_5m"]
    found = values(out)
    message = ""
    bad = failures(out + "\n" + err) if name in DECKS else []
    if code != 0:
        # the last line of a traceback or of a SystemExit holds the reason
        tail = [line.strip() for line in err.splitlines() if line.strip()]
        message = f"exit {code}: " + (tail[-1] if tail else "no message")
    elif bad:
        message = "ngspice: " + " | ".join(bad[:3])
    elif not found:
        message = "no figure printed"
    record.update(seconds=round(seconds, 1), exit=code, figures=found,
                  rows=verdicts(name, corner, range_5m, found, table))
    if not message and any(entry["verdict"] == "failed" for entry in record["rows"]):
        message = "a row's figure was not printed"
    record["status"] = "failed" if message else "ran"
    record["message"] = message
    (LOGS / f"{name}_{corner}_r{range_5m}" / "record.json").write_text(json.dumps(record, indent=1))
    save(record)
    return record


def collect(table):
    """Judge every kept case again from its logs, without running it."""
    for path in sorted(LOGS.glob("*/record.json")):
        record = json.loads(path.read_text())
        out = (path.parent / "stdout.txt").read_text()
        err = (path.parent / "stderr.txt").read_text()
        record = judged(record, record["exit"], out, err, record["seconds"], table)
        print(f"{record['bench']} {record['crossing']} r{record['range_5m']}: "
              f"{record['message'] or summary(record)}")


def summary(record):
    rated = [entry for entry in record["rows"]
             if entry["verdict"] in ("met", "missed") and not entry["stretch"]]
    missed = [entry["row"] for entry in rated if entry["verdict"] == "missed"]
    return "missed " + ", ".join(missed) if missed else f"met {len(rated)} rows"


def save(record):
    """Merge one case into the record of the whole set."""
    RECORD.mkdir(parents=True, exist_ok=True)
    path = RECORD / "results.json"

    # two invocations may run side by side, so the merge holds a file lock as well
    LOGS.mkdir(parents=True, exist_ok=True)
    with lock, open(LOGS / ".lock", "a") as guard:
        fcntl.flock(guard, fcntl.LOCK_EX)
        cases = json.loads(path.read_text()) if path.is_file() else []
        key = (record["bench"], record["crossing"], record["range_5m"])
        cases = [case for case in cases if (case["bench"], case["crossing"], case["range_5m"]) != key]
        cases.append(record)
        order = {name: index for index, name in enumerate(BENCHES)}
        cases.sort(key=lambda case: (order[case["bench"]], case["range_5m"],
                                     CROSSINGS.index(case["crossing"])))
        path.with_suffix(".tmp").write_text(json.dumps(cases, indent=1) + "\n")
        path.with_suffix(".tmp").replace(path)
        with open(RECORD / "figures.csv", "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["bench", "crossing", "range_5m", "section1", "status", "seconds",
                             "figure", "value", "limit", "verdict", "tree_hash", "command",
                             "message"])
            for case in cases:
                for entry in case["rows"] or [dict(figure="", value=None, limit="", verdict="")]:
                    value = "" if entry["value"] is None else f"{entry['value']:.6g}"
                    writer.writerow([case["bench"], case["crossing"], case["range_5m"],
                                     case["section1"], case["status"], case["seconds"],
                                     entry["figure"], value, entry["limit"], entry["verdict"],
                                     case.get("tree_hash", ""), case["command"], case["message"]])


def table_lines():
    """Markdown rows of the recorded cases: one per row of the limits, one per failed case."""
    cases = json.loads((RECORD / "results.json").read_text())
    lines = ["| Crossing | Range | Bench | Figure | Value | Limit | Verdict | Section 1 | Time (s) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for case in cases:
        head = f"| {case['crossing']} | {case['range_5m']} | {case['bench']} |"
        tail = f"| {case['section1']} | {case['seconds']:.0f} |"
        if case["status"] == "failed":
            lines.append(f"{head} none | | | failed {tail}")
            continue
        for entry in case["rows"]:
            if not entry["row"]:
                continue
            value = "" if entry["value"] is None else f"{entry['value']:.4g}"
            verdict = entry["verdict"]
            if entry.get("stretch") and verdict in ("met", "missed"):
                verdict = f"{verdict} (stretch)"
            elif entry.get("note", "").startswith("row holds"):
                verdict = f"printed ({entry['note'].removeprefix('row holds at ')})"
            figure = entry["figure"].split(".", 1)[1]
            lines.append(f"{head} {figure} | {value} | {entry['limit']} | {verdict} {tail}")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", nargs="+", choices=BENCHES, default=list(BENCHES))
    parser.add_argument("--crossing", nargs="+", choices=CROSSINGS, default=list(CROSSINGS))
    parser.add_argument("--range-5m", type=int, nargs="+", choices=(0, 1), default=[0, 1])
    parser.add_argument("--jobs", type=int, default=JOBS, choices=range(1, JOBS + 1))
    parser.add_argument("--record", type=Path, default=None,
                        help="folder for the record and logs instead of runs/crossings/ (trial runs)")
    parser.add_argument("--view", choices=sorted(bench.VIEWS), default="schematic",
                        help="the drawn blocks' view (default: schematic)")
    parser.add_argument("--tree", type=Path, default=ROOT,
                        help="repository copy to run the benches from (default: this one)")
    parser.add_argument("--list", action="store_true", help="print the plan and stop")
    parser.add_argument("--table", action="store_true", help="print the recorded cases as a table")
    parser.add_argument("--collect", action="store_true",
                        help="judge the kept logs again without running anything")
    arguments = parser.parse_args()

    global tree, RECORD, LOGS, VIEW
    tree = arguments.tree.resolve()
    VIEW = arguments.view
    if arguments.record:
        RECORD = arguments.record.resolve()
        LOGS = ROOT / "build" / "runs" / "crossings" / RECORD.name
    if arguments.table:
        print("\n".join(table_lines()))
        return 0
    if arguments.collect:
        collect(rows())
        return 0
    cases = plan(arguments.bench, arguments.crossing, arguments.range_5m)
    if arguments.list:
        for name, corner, range_5m in cases:
            print(f"{name:9} {corner:14} r{range_5m}  {shown(name, corner, range_5m)}")
        return 0

    table = rows()
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        records = list(pool.map(lambda case: run_case(case, table), cases))
    failed = [record for record in records if record["status"] == "failed"]
    print(f"{len(records)} cases, {len(failed)} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
