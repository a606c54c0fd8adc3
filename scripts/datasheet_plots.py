#!/usr/bin/env python3
"""Datasheet plots: the wake-up transient at tt with the drawn blocks extracted, and palm_control's
wake-up sequence from Icarus in both ranges."""
import argparse
import importlib.util
import json
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from palm import bench, measure, spice, transient  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"
CORNER = "tt"
RANGE_5M = 0
GM_CODE, Q_CODE = bench.TRIM_START[(CORNER, RANGE_5M)]
SIGNALS = ("clk", "rst_n", "en", "reg_en", "int_rst", "ready", "bank_en")
SHOWN = ("clk", "en", "reg_en", "int_rst", "ready")
SIZE = (6.4, 3.6)


def wakeup_bench():
    spec = importlib.util.spec_from_file_location("wakeup_bench", ROOT / "benches" / "wakeup.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def edge(time_axis, signal, level, rising, after=0.0):
    """First crossing of level after a time, by linear interpolation."""
    above = signal >= level
    steps = np.flatnonzero((above[1:] != above[:-1]) & (above[1:] == rising)
                           & (time_axis[1:] > after))
    if steps.size == 0:
        raise SystemExit(f"no {'rising' if rising else 'falling'} crossing of {level:g} V")
    k = steps[0]
    return float(time_axis[k] + (level - signal[k]) * (time_axis[k + 1] - time_axis[k])
                 / (signal[k + 1] - signal[k]))


def wakeup_transient():
    wakeup = wakeup_bench()
    s = bench.setup("datasheet_plots", CORNER, RANGE_5M)
    body = "\n".join([
        bench.supplies(s),
        transient.clock_and_control(s, enable_at=wakeup.ENABLE_AT, gm_code=GM_CODE, q_code=Q_CODE),
        transient.channel(s),
        transient.tones((wakeup.TONE, bench.FULL_SCALE_INPUT)),
    ])
    started = time.time()
    probes = ["v(outp)-v(outn)", "v(xdut.xcore.vdd)", "v(xdut.xcore.vddq)", "v(en)",
              "v(xdut.int_rst)", "v(ready)"]
    time_axis, signals, _ = transient.record(s, "wakeup", body, wakeup.RECORD, 1e-9, probes=probes)
    seconds = time.time() - started
    output, vdd, vddq, enable, reset, ready = signals

    half = s.vddd / 2
    marks = {"enable": edge(time_axis, enable, half, True),
             "int_rst release": edge(time_axis, reset, half, False, after=wakeup.ENABLE_AT),
             "ready": edge(time_axis, ready, half, True, after=wakeup.ENABLE_AT)}
    settled = time_axis >= wakeup.RECORD - wakeup.REFERENCE - 5e-9
    reference = measure.tone_amplitude(time_axis[settled], output[settled], wakeup.TONE,
                                       periods=round(wakeup.REFERENCE * wakeup.TONE))
    wakeup_time = measure.wakeup_time(time_axis, output, wakeup.TONE, reference, 0.06,
                                      t_enable=wakeup.ENABLE_AT)
    run = f"{s.folder.relative_to(ROOT)}/wakeup"
    plot_wakeup(time_axis, output, vdd, vddq, marks, wakeup.TONE, wakeup_time, run)
    return {"run": run, "view": "transistors, drawn blocks extracted",
            "marks_us": {key: value * 1e6 for key, value in marks.items()},
            "wakeup_us": wakeup_time * 1e6, "reference_mv": reference * 1e3,
            "seconds": round(seconds, 1)}


def plot_wakeup(time_axis, output, vdd, vddq, marks, tone, wakeup_time, run):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=SIZE, dpi=100,
                                         gridspec_kw={"height_ratios": [3, 2]})
    micro = time_axis * 1e6
    top.plot(micro, output * 1e3, linewidth=0.5, color="tab:blue")
    top.set_ylabel("output (mV)")
    bottom.plot(micro, vdd, label="vdd (gm rail)", color="tab:green")
    bottom.plot(micro, vddq, label="vddq (Q rail)", color="tab:purple")
    bottom.set_ylabel("rail (V)")
    bottom.set_xlabel("time (us)")
    bottom.legend(fontsize=7, loc="lower right")
    colors = ("black", "tab:red", "tab:orange")
    for row, ((label, moment), color) in enumerate(zip(marks.items(), colors)):
        for axis in (top, bottom):
            axis.axvline(moment * 1e6, color=color, linestyle="--", linewidth=0.8)
        bottom.annotate(f"{label} {moment * 1e6:.2f} us", (moment * 1e6, 0.55 - 0.2 * row),
                        xycoords=("data", "axes fraction"), xytext=(3, 0),
                        textcoords="offset points", fontsize=7, color=color,
                        bbox={"facecolor": "white", "edgecolor": "none", "pad": 0.5})
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
    top.set_title(f"Wake-up at tt, 10 MHz range, codes {GM_CODE}/{Q_CODE}, "
                  f"{tone / 1e6:g} MHz tone, transistors with the drawn blocks extracted\n"
                  f"run {run}, output within 6% {wakeup_time * 1e6:.2f} us after enable",
                  fontsize=8)
    figure.tight_layout()
    figure.savefig(DOC / "wakeup_tt.png")
    plt.close(figure)


def sequence_run(folder, image, range_5m):
    result = subprocess.run(["vvp", "-n", str(image), f"+range_5m={range_5m}"], cwd=folder,
                            capture_output=True, text=True, timeout=120)
    (folder / f"wakeup_sequence_r{range_5m}.log").write_text(result.stdout + result.stderr)
    lines = result.stdout.splitlines()
    if result.returncode != 0 or "END" not in lines:
        raise SystemExit(f"Icarus run of range {range_5m} failed (exit {result.returncode})")
    rows = []
    for line in lines:
        if line == "END" or line.startswith(("VCD", "wakeup_sequence_tb")) or "$finish" in line:
            continue
        words = line.split()
        if len(words) != 1 + len(SIGNALS) or not all(set(word) <= set("01") for word in words[1:]):
            raise SystemExit(f"unparsed Icarus line: {line!r}")
        rows.append([float(words[0])] + [int(word) for word in words[1:]])
    table = np.array(rows)
    return {name: (table[:, 0], table[:, index + 1]) for index, name in enumerate(SIGNALS)}


def first_change(trace, value, after=0.0):
    moments, levels = trace
    hits = np.flatnonzero((levels == value) & (moments > after))
    if hits.size == 0:
        raise SystemExit(f"the trace never reaches {value}")
    return float(moments[hits[0]])


def wakeup_sequence():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SystemExit(f"{tool} is not on PATH")
    folder = ROOT / "build" / "runs" / "datasheet_plots" / "sequence"
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "wakeup_sequence.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(ROOT / "rtl" / "palm_control.sv"),
                    str(ROOT / "scripts" / "wakeup_sequence_tb.sv")], check=True)

    figure, axes = plt.subplots(1, 2, sharey=True, figsize=SIZE, dpi=100)
    figures = {}
    for range_5m, axis in zip((0, 1), axes):
        traces = sequence_run(folder, image, range_5m)
        enable = first_change(traces["en"], 1)
        release = first_change(traces["int_rst"], 0, after=enable)
        ready = first_change(traces["ready"], 1, after=enable)
        figures[range_5m] = {"enable_ns": enable, "reg_en_ns": first_change(traces["reg_en"], 1),
                             "int_rst_release_ns": release, "ready_ns": ready,
                             "ready_after_enable_us": (ready - enable) / 1e3,
                             "bank_en": int(traces["bank_en"][1][-1])}
        end = max(trace[0][-1] for trace in traces.values())
        for row, name in enumerate(reversed(SHOWN)):
            moments, levels = traces[name]
            axis.step(np.append(moments, end) / 1e3, row * 1.5 + 0.9 * np.append(levels, levels[-1]),
                      where="post", linewidth=0.6 if name == "clk" else 1.0, color="black")
        for moment, color in ((enable, "tab:blue"), (release, "tab:red"), (ready, "tab:orange")):
            axis.axvline(moment / 1e3, color=color, linestyle="--", linewidth=0.7)
        axis.set_title(f"{'5' if range_5m else '10'} MHz range: ready {(ready - enable) / 1e3:.2f} us "
                       f"after en", fontsize=8)
        axis.set_xlabel("time (us)")
        axis.set_xlim(0, end / 1e3)
    axes[0].set_yticks([row * 1.5 + 0.45 for row in range(len(SHOWN))], list(reversed(SHOWN)))
    figure.suptitle("palm_control wake-up sequence: rtl/palm_control.sv under Icarus, "
                    "make datasheet-plots", fontsize=8)
    figure.tight_layout()
    figure.savefig(DOC / "wakeup_sequence.png")
    plt.close(figure)
    return {"run": str(folder.relative_to(ROOT)), "view": "rtl under Icarus", "ranges": figures}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--only", choices=("transient", "sequence"))
    arguments = parser.parse_args()
    record = {}
    if arguments.only != "transient":
        record["sequence"] = wakeup_sequence()
        for range_5m, item in record["sequence"]["ranges"].items():
            print(f"range_5m {range_5m}: int_rst released {item['int_rst_release_ns']:.1f} ns, "
                  f"ready {item['ready_after_enable_us']:.3f} us after en")
    if arguments.only != "sequence":
        try:
            record["transient"] = wakeup_transient()
        except spice.SimulationError as error:
            raise SystemExit(f"wake-up transient failed: {error}")
        bench.emit(wakeup_us=record["transient"]["wakeup_us"],
                   seconds=record["transient"]["seconds"])
    folder = ROOT / "build" / "runs" / "datasheet_plots"
    (folder / "datasheet_plots.json").write_text(json.dumps(record, indent=1) + "\n")


if __name__ == "__main__":
    main()
