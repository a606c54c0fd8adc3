#!/usr/bin/env python3
"""Copy a sign-off run's tables from a clone's build/signoff into runs/ci/, with its commit."""
import argparse
import csv
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+) = (\S+)$")
# the response bench's figures that the trim starts need, which its rows do not carry
RESPONSE_FIGURES = ("gm_code", "q_code", "untrimmed_cutoff_ratio", "cutoff_ratio", "trim_calls")
RUN_FOLDER = re.compile(r"^(?P<corner>\w+?)_range_5m_(?P<range>[01])(?:_sample_(?P<sample>\d+))?$")


def commit_of(clone):
    top = subprocess.run(["git", "-C", str(clone), "rev-parse", "--show-toplevel"],
                         capture_output=True, text=True)
    if top.returncode != 0 or Path(top.stdout.strip()).resolve() != clone.resolve():
        sys.exit(f"{clone}: not the root of a git clone (give --commit for a copy)")
    dirty = subprocess.run(["git", "-C", str(clone), "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True).stdout.strip()
    if dirty:
        sys.exit(f"{clone}: tracked files differ from the commit")
    result = subprocess.run(["git", "-C", str(clone), "log", "-1", "--format=%H %cI"],
                            capture_output=True, text=True)
    return result.stdout.strip()


def response_codes(spec, partial=False):
    rows = []
    for folder in sorted((spec / "response").glob("*")):
        match = RUN_FOLDER.match(folder.name)
        log = folder / "command.log"
        if not match or not log.is_file():
            continue
        values = {}
        for line in log.read_text().splitlines():
            figure = FIGURE.match(line.strip())
            if figure and figure.group(1) in RESPONSE_FIGURES:
                values[figure.group(1)] = figure.group(2)
        missing = [name for name in RESPONSE_FIGURES if name not in values]
        if missing and partial and not values:
            continue
        if missing:
            sys.exit(f"{log}: no {', '.join(missing)} printed")
        rows.append(dict(corner=match.group("corner"), range_5m=match.group("range"),
                         sample=match.group("sample") or "", **values))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("clone", type=Path, help="root of the clone that ran sign-off")
    parser.add_argument("--configs", nargs="*", help="configurations under build/signoff "
                        "(default: every one with a spec table)")
    parser.add_argument("--to", type=Path, default=ROOT / "runs" / "ci")
    parser.add_argument("--commit", help="commit that a copy without its git folder was made from")
    parser.add_argument("--no-tables", action="store_true",
                        help="a run stopped before signoff wrote its spec tables: keep the run "
                        "folders' figures alone and say so")
    arguments = parser.parse_args()

    signoff = arguments.clone / "build" / "signoff"
    names = arguments.configs or sorted(path.parent.parent.name
                                        for path in signoff.glob("*/spec/values.csv"))
    if arguments.no_tables and not arguments.configs:
        sys.exit("--no-tables needs --configs")
    if not names:
        sys.exit(f"{signoff}: no configuration with spec/values.csv")
    commit = arguments.commit or commit_of(arguments.clone)
    for name in names:
        spec = signoff / name / "spec"
        target = arguments.to / name
        target.mkdir(parents=True, exist_ok=True)
        (target / "commit").write_text(commit + "\n")
        for table in () if arguments.no_tables else ("table.md", "values.csv"):
            if not (spec / table).is_file():
                sys.exit(f"{spec / table}: missing")
            shutil.copyfile(spec / table, target / table)
        if arguments.no_tables:
            (target / "note").write_text("the run was stopped before signoff wrote its spec "
                                         "tables; only finished run folders are kept\n")
        rows = response_codes(spec, arguments.no_tables)
        if rows:
            with open(target / "response_codes.csv", "w", newline="") as stream:
                writer = csv.DictWriter(stream, fieldnames=list(rows[0]))
                writer.writeheader()
                writer.writerows(rows)
        print(f"{name}: {target.relative_to(ROOT) if target.is_relative_to(ROOT) else target}"
              f"{f', {len(rows)} response runs' if rows else ''}")


if __name__ == "__main__":
    main()
