#!/usr/bin/env python3
"""Run a plain deck of benches/ with the corner's header and cells, and print its figures."""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from palm import bench  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", type=Path)
    parser.add_argument("--corner", default=None)
    arguments = parser.parse_args()
    s = bench.setup(arguments.deck.stem, arguments.corner, range_5m=0)
    title, _, body = arguments.deck.read_text().partition("\n")
    body = body.replace("$ROOT", str(bench.ROOT))
    deck = "\n".join([title, f".include {s.header}", f".include {s.netlist}", body])
    values = s.run(deck, arguments.deck.stem)
    if not values:
        raise SystemExit(f"{arguments.deck}: the deck printed no figure")
    bench.emit(**values)


if __name__ == "__main__":
    main()
