#!/usr/bin/env python3
"""Time of each bench in a signoff run, from the first and last file of each run folder."""
import sys
from pathlib import Path


def run_seconds(folder):
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    return max(times) - min(times) if times else 0.0


def main():
    root = Path(sys.argv[1])
    spec = root / "spec"
    if not spec.is_dir():
        sys.exit(f"{spec}: no bench folders (did the spec check run?)")
    print(f"{'bench':14}{'runs':>6}{'sum s':>9}{'longest s':>11}")
    total = 0.0
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [run_seconds(folder) for folder in bench.iterdir() if folder.is_dir()]
        if not runs:
            continue
        total += sum(runs)
        print(f"{bench.name:14}{len(runs):>6}{sum(runs):>9.0f}{max(runs):>11.0f}")
    print(f"{'all benches':14}{'':>6}{total:>9.0f}")


if __name__ == "__main__":
    main()
