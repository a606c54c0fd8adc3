#!/usr/bin/env python3
"""Output level where HD3 of a 1 MHz tone reaches -35 dBc, and the dynamic range against the
integrated output noise, at tt in the 10 MHz range with the drawn blocks extracted."""
import importlib.util
import json
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from palm import bench, measure, signal_level  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RECORD = ROOT / "runs" / "dynamic_range"
SIGNAL_LEVEL = ROOT / "runs" / "signal_level" / "signal_level.json"
NOISE = ROOT / "runs" / "noise" / "noise.json"
CORNER = "tt"
RANGE_5M = 0
GM_CODE, Q_CODE = bench.TRIM_START[(CORNER, RANGE_5M)]
LIMIT_DBC = -35.0
FIRST = (3.0, 6.0)
MOST = 5
WORKERS = 2

# compression of 1 dB in the fundamental counts as clipping
CLIP_DB = 1.0


def hd3_bench():
    spec = importlib.util.spec_from_file_location("hd3_bench", ROOT / "benches" / "hd3.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def load(path, what):
    if not path.is_file():
        raise SystemExit(f"{path} missing: run make {what} first")
    return json.loads(path.read_text())


def point(s, hd3, scale, full_scale, transimpedance):
    amplitude = scale * full_scale
    started = time.time()
    name = f"hd3_x{scale:.3f}".replace(".", "p")
    time_axis, output = hd3.run(s, GM_CODE, Q_CODE, amplitude, name)
    level = measure.tone_amplitude(time_axis, output, hd3.TONE, periods=hd3.PERIODS)
    return {"scale": scale, "input_peak": amplitude, "output_peak": level,
            "hd3_dbc": measure.hd3(time_axis, output, hd3.TONE, periods=hd3.PERIODS),
            "compression_db": 20 * math.log10(amplitude * transimpedance / level),
            "swing_peak": float(np.max(np.abs(output))),
            "run": f"{s.folder.relative_to(ROOT)}/{name}", "seconds": round(time.time() - started, 1)}


def crossing(points):
    """Output level at LIMIT_DBC, interpolated in dB between the bracketing points."""
    ordered = sorted((p for p in points if p["compression_db"] < CLIP_DB), key=lambda p: p["scale"])
    for low, high in zip(ordered, ordered[1:]):
        if low["hd3_dbc"] <= LIMIT_DBC <= high["hd3_dbc"]:
            x = [20 * math.log10(p["output_peak"]) for p in (low, high)]
            y = [low["hd3_dbc"], high["hd3_dbc"]]
            level = x[0] + (LIMIT_DBC - y[0]) * (x[1] - x[0]) / (y[1] - y[0])
            return 10 ** (level / 20), (low, high)
    return None, None


def next_scales(points, remaining):
    """Scales for the next round: between the bracketing points, or beyond the last one."""
    clean = sorted((p for p in points if p["compression_db"] < CLIP_DB), key=lambda p: p["scale"])
    below = [p for p in clean if p["hd3_dbc"] < LIMIT_DBC]
    above = [p for p in clean if p["hd3_dbc"] >= LIMIT_DBC]
    clipped = [p for p in points if p["compression_db"] >= CLIP_DB]
    if below and (above or clipped):
        low = below[-1]
        high = above[0] if above else min(clipped, key=lambda p: p["scale"])
        if high["hd3_dbc"] > low["hd3_dbc"]:
            # HD3 in dB is close to linear in the level in dB near the limit
            fraction = (LIMIT_DBC - low["hd3_dbc"]) / (high["hd3_dbc"] - low["hd3_dbc"])
        else:
            fraction = 0.5
        target = low["scale"] * (high["scale"] / low["scale"]) ** min(max(fraction, 0.15), 0.85)
        spread = (high["scale"] / low["scale"]) ** 0.12
        scales = [target] if remaining == 1 else [target / spread, target * spread]
    elif below:
        last = below[-1]
        # a weak cubic grows 40 dB a decade, which the clipping below only steepens
        step = 10 ** ((LIMIT_DBC - last["hd3_dbc"]) / 40)
        scales = [last["scale"] * min(step, 2.0), last["scale"] * min(step, 2.0) ** 1.5]
    else:
        first = min(clean or points, key=lambda p: p["scale"])
        scales = [first["scale"] / 2, first["scale"] / 1.4]
    return sorted(scales)[:remaining]


def sweep(s, hd3, full_scale, transimpedance):
    points = []
    scales = list(FIRST)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        while scales:
            points += list(pool.map(lambda scale: point(s, hd3, scale, full_scale, transimpedance),
                                    scales))
            for item in points[-len(scales):]:
                print(f"x{item['scale']:.3f}: {1e3 * item['output_peak']:.1f} mV peak, "
                      f"HD3 {item['hd3_dbc']:.1f} dBc, compression {item['compression_db']:.2f} dB",
                      flush=True)
            level, _ = crossing(points)
            remaining = MOST - len(points)
            if remaining <= 0 or (level is not None and len(points) >= 3):
                break
            scales = next_scales(points, remaining)
    return sorted(points, key=lambda p: p["scale"])


def readme(record):
    rows = ["| Input (x full scale) | Input peak (uA) | Output peak (mV) | HD3 (dBc) | "
            "Compression (dB) | Run | Time (s) |", "|---|---|---|---|---|---|---|"]
    for item in record["points"]:
        rows.append(f"| {item['scale']:.3f} | {1e6 * item['input_peak']:.3f} | "
                    f"{1e3 * item['output_peak']:.1f} | {item['hd3_dbc']:.1f} | "
                    f"{item['compression_db']:.2f} | {item['run']} | {item['seconds']:.0f} |")
    noise = record["noise_rms"]
    result = record["limit"]
    if result["output_peak"] is None:
        limit_text = (f"No crossing of {LIMIT_DBC:g} dBc was found inside {MOST} amplitudes or below "
                      f"{CLIP_DB:g} dB of compression, so the run records no level at the HD3 limit "
                      "and no dynamic range there.")
        table = ""
    else:
        limit_text = (f"HD3 reaches {LIMIT_DBC:g} dBc at {1e3 * result['output_peak']:.0f} mV peak "
                      f"differential output ({1e3 * result['output_rms']:.0f} mV rms, "
                      f"{result['over_full_scale_db']:+.1f} dB against full scale), interpolated in "
                      "dB between the two amplitudes that bracket it.")
        table = "\n".join([
            "| Level | Output (mV rms) | Noise (uV rms) | Dynamic range (dB) |", "|---|---|---|---|",
            f"| HD3 at {LIMIT_DBC:g} dBc | {1e3 * result['output_rms']:.1f} | {1e6 * noise:.0f} | "
            f"{result['dynamic_range_db']:.1f} |",
            f"| full scale, 200 mV peak-to-peak | {1e3 * record['full_scale']['output_rms']:.1f} | "
            f"{1e6 * noise:.0f} | {record['full_scale']['dynamic_range_db']:.1f} |"])
    return signal_level.markdown(f"""# Dynamic range

This record is written by scripts/dynamic_range.py (make dynamic-range).

The dynamic range of the filter is the rms output of a 1 MHz tone over the integrated output
noise of the 10 MHz range (10 kHz to 10 MHz), taken at two levels: where HD3 reaches the
specification's {LIMIT_DBC:g} dBc, and at full scale (100 mV peak differential, 200 mV
peak-to-peak). Every figure comes from transistors with the drawn blocks extracted, at tt,
10 MHz range, gm_code {GM_CODE} and q_code {Q_CODE}.

## HD3 against level

The sweep runs the HD3 bench's transient (benches/hd3.py: 8 us at 2 ns, the last four periods
of the tone) at a few input amplitudes, scaled from the full-scale input of
runs/signal_level/README.md ({1e6 * record['full_scale_input']:.3f} uA peak), two at a time
in run folder {record['run']} (make dynamic-range). It stops at the crossing, at
{CLIP_DB:g} dB of compression against the small-signal gain, or after {MOST} amplitudes.

{chr(10).join(rows)}

{limit_text}

## Dynamic range

The noise is the 10 MHz range's figure of runs/noise/README.md, a small-signal .noise
estimate.

{table}

The sweep took {record['seconds']:.0f} s.
""")


def main():
    started = time.time()
    levels = load(SIGNAL_LEVEL, "signal-level")
    noise = load(NOISE, "noise")
    full_scale = levels["full_scale_input"]["measured"]
    transimpedance = levels["transimpedance"]["measured"]
    noise_rms = noise["ranges"]["10 MHz range"]["output_rms"]

    s = bench.setup("dynamic_range", CORNER, RANGE_5M)
    bench.operating_point(s, GM_CODE, Q_CODE)
    hd3 = hd3_bench()
    points = sweep(s, hd3, full_scale, transimpedance)
    level, bracket = crossing(points)

    full_rms = signal_level.OUTPUT_PEAK / math.sqrt(2)
    record = {
        "view": "transistors, drawn blocks extracted", "corner": CORNER, "range_5m": RANGE_5M,
        "gm_code": GM_CODE, "q_code": Q_CODE, "tone": hd3.TONE, "limit_dbc": LIMIT_DBC,
        "run": str(s.folder.relative_to(ROOT)), "full_scale_input": full_scale,
        "noise_rms": noise_rms, "noise_run": noise["ranges"]["10 MHz range"]["run"],
        "points": points,
        "limit": {"output_peak": level,
                  "output_rms": level / math.sqrt(2) if level else None,
                  "over_full_scale_db": 20 * math.log10(level / signal_level.OUTPUT_PEAK) if level else None,
                  "dynamic_range_db": 20 * math.log10(level / math.sqrt(2) / noise_rms) if level else None,
                  "bracket": [p["scale"] for p in bracket] if bracket else None},
        "full_scale": {"output_peak": signal_level.OUTPUT_PEAK, "output_rms": full_rms,
                       "dynamic_range_db": 20 * math.log10(full_rms / noise_rms)},
        "seconds": round(time.time() - started, 1),
    }
    RECORD.mkdir(parents=True, exist_ok=True)
    (RECORD / "dynamic_range.json").write_text(json.dumps(record, indent=1) + "\n")
    (RECORD / "README.md").write_text(readme(record))
    if level is None:
        raise SystemExit(f"no {LIMIT_DBC:g} dBc crossing found in {len(points)} amplitudes")
    bench.emit(hd3_limit_mv_peak=1e3 * level, dynamic_range_db=record["limit"]["dynamic_range_db"],
               full_scale_dynamic_range_db=record["full_scale"]["dynamic_range_db"],
               seconds=record["seconds"])


if __name__ == "__main__":
    main()
