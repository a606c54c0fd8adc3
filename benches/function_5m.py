#!/usr/bin/env python3
"""Whole circuit in the 5 MHz range, selected through palm_control's range pin."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from palm import bench, measure, transient  # noqa: E402

PASS_TONE = 1e6
EDGE_TONE = 5e6
STOP_TONE = 7.5e6
SETTLED_FROM = 3.5e-6
PERIODS = 4


def main():
    s, gm_code, q_code = bench.bench_codes("function_5m", 1, __doc__)

    # three equal tones, a third of full scale each
    amplitude = bench.FULL_SCALE_INPUT / 3
    body = "\n".join([
        bench.supplies(s),
        transient.clock_and_control(s, gm_code=gm_code, q_code=q_code, range_5m=1),
        transient.channel(s),
        transient.tones((PASS_TONE, amplitude), (EDGE_TONE, amplitude), (STOP_TONE, amplitude)),
    ])
    time, (output,), _ = transient.record(s, "function_5m", body, SETTLED_FROM + PERIODS / PASS_TONE,
                                          1e-9)
    window = time >= SETTLED_FROM - 5e-9

    # a dead or unreleased filter gives a ratio of two noise floors, so the passband tone
    # must stand at least at half its expected level first
    passed = measure.tone_amplitude(time[window], output[window], PASS_TONE, periods=PERIODS)
    expected = 0.1 * amplitude / bench.FULL_SCALE_INPUT
    if passed < 0.5 * expected:
        raise SystemExit(f"passband tone {1e3 * passed:.2f} mV, expected about {1e3 * expected:.1f} mV")
    t, y = time[window], output[window]
    bench.emit(rejection_db=measure.rejection_db(t, y, PASS_TONE, STOP_TONE, periods=PERIODS),
               edge_db=-measure.rejection_db(t, y, PASS_TONE, EDGE_TONE, periods=PERIODS),
               gm_code=gm_code, q_code=q_code)


if __name__ == "__main__":
    main()
