#!/usr/bin/env python3
"""Each string DAC alone by op at every code, against the tap table of its generated header."""
import argparse
import json
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from palm import bench, rails  # noqa: E402

RECORD = bench.ROOT / "runs" / "dac" / "string_taps.json"
CORNERS = ("tt", "ss_hot", "ff_cold")
STRINGS = {"gm": rails.GM_RAIL, "q": rails.Q_RAIL}


def header_table(name):
    """Tap voltages printed in the generated netlist's header."""
    text = (bench.ROOT / "spice" / f"string_dac_{name}.spice").read_text()
    table = {}
    for line in text.splitlines():
        if line.startswith("*"):
            for code, volts in re.findall(r"(\d+): (\d\.\d{4})", line):
                table[int(code)] = float(volts)
    if sorted(table) != list(range(32)):
        raise SystemExit(f"string_dac_{name}.spice: header holds codes {sorted(table)}")
    return table


def taps(corner, name):
    s = bench.setup("string_taps", corner)
    deck = "\n".join([
        f"* string_dac_{name} alone at {corner}, every code",
        f".include {s.header}",
        f".include {bench.ROOT / 'spice' / f'string_dac_{name}.spice'}",
        ".param code=0",
        "vref vref 0 1.30",
        "vddd vddd 0 {vddd}",
        "ven en 0 {vddd}",
        *[f"vc{bit} code{bit} 0 {{(floor(code/{2 ** bit})-2*floor(code/{2 ** (bit + 1)}))*vddd}}"
          for bit in range(5)],
        f"xdac vref code0 code1 code2 code3 code4 en tap vddd 0 string_dac_{name}",
        ".control",
        "foreach value " + " ".join(str(code) for code in range(32)),
        "  alterparam code = $value",
        "  reset",
        "  op",
        "  echo tap_point = $value $&v(tap)",
        "end",
        ".endc", ".end", ""])
    s.run(deck, f"string_{name}")
    points = [line.split("=")[1].split() for line in (s.folder / f"string_{name}.log").read_text().splitlines()
              if line.startswith("tap_point")]
    if len(points) != 32:
        raise SystemExit(f"{corner} string_dac_{name}: {len(points)} of 32 codes")
    return [float(point[1]) for point in points]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", type=Path, default=RECORD)
    arguments = parser.parse_args()
    record = {}
    for name in STRINGS:
        table = header_table(name)
        mismatched = [code for code in range(32) if abs(table[code] - STRINGS[name][code]) > 5e-5]
        if mismatched:
            raise SystemExit(f"palm/rails.py and string_dac_{name}.spice differ at codes {mismatched}")
        for corner in CORNERS:
            measured = taps(corner, name)
            offsets = [1e3 * (measured[code] - table[code]) for code in range(32)]
            record[f"{name}_{corner}"] = {"tap_v": measured, "offset_mv": offsets}
            worst = max(range(32), key=lambda code: abs(offsets[code]))
            print(f"string_dac_{name} {corner:8s} codes 0 4 16 31: "
                  + " ".join(f"{offsets[code]:+.2f}" for code in (0, 4, 16, 31))
                  + f" mV, worst {offsets[worst]:+.2f} mV at code {worst}")
    arguments.record.write_text(json.dumps(record, indent=1) + "\n")


if __name__ == "__main__":
    main()
