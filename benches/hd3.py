#!/usr/bin/env python3
"""Third harmonic of a 1 MHz tone at 200 mV peak-to-peak differential output."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from palm import bench, measure, transient  # noqa: E402

TONE = 1e6
OUTPUT_PEAK = 0.1
RECORD = 8e-6
PERIODS = 4


def run(s, gm_code, q_code, amplitude, name):
    body = "\n".join([
        bench.core_static(s, gm_code, q_code),
        bench.start_point(s, gm_code, q_code),
        transient.tones((TONE, amplitude)),
    ])
    time, (output,), _ = transient.record(s, name, body, RECORD, 2e-9)
    window = time >= RECORD - PERIODS / TONE - 5e-9
    return time[window], output[window]


def main():
    s, gm_code, q_code = bench.bench_codes("hd3", 0, __doc__)

    # the passband gain at 1 MHz scales the input once, so the output sits at full scale
    amplitude = bench.FULL_SCALE_INPUT
    time, output = run(s, gm_code, q_code, amplitude, "hd3_probe")
    level = measure.tone_amplitude(time, output, TONE, periods=PERIODS)
    amplitude *= OUTPUT_PEAK / level
    time, output = run(s, gm_code, q_code, amplitude, "hd3")
    bench.emit(hd3_dbc=measure.hd3(time, output, TONE, periods=PERIODS),
               output_peak_mv=1e3 * measure.tone_amplitude(time, output, TONE, periods=PERIODS),
               input_peak_ua=1e6 * amplitude, gm_code=gm_code, q_code=q_code)


if __name__ == "__main__":
    main()
