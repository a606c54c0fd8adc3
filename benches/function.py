#!/usr/bin/env python3
"""Whole circuit with palm_control acting: a 1 MHz tone against a 15 MHz tone."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from palm import bench, measure, transient  # noqa: E402

PASS_TONE = 1e6
STOP_TONE = 15e6
SETTLED_FROM = 2.5e-6
PERIODS = 4


def main():
    s, gm_code, q_code = bench.bench_codes("function", 0, __doc__)

    # equal tones, each half of full scale, so their sum stays inside the input range
    amplitude = bench.FULL_SCALE_INPUT / 2
    body = "\n".join([
        bench.supplies(s),
        transient.clock_and_control(s, gm_code=gm_code, q_code=q_code),
        transient.channel(s),
        transient.tones((PASS_TONE, amplitude), (STOP_TONE, amplitude)),
    ])
    stop = SETTLED_FROM + PERIODS / PASS_TONE
    time, (output,), _ = transient.record(s, "function", body, stop, 1e-9)
    window = time >= SETTLED_FROM - 5e-9

    # a dead or unreleased filter gives a ratio of two noise floors, so the passband tone
    # must stand at least at half its expected level first
    passed = measure.tone_amplitude(time[window], output[window], PASS_TONE, periods=PERIODS)
    expected = 0.1 * amplitude / bench.FULL_SCALE_INPUT
    if passed < 0.5 * expected:
        raise SystemExit(f"passband tone {1e3 * passed:.2f} mV, expected about {1e3 * expected:.1f} mV")
    rejection = measure.rejection_db(time[window], output[window], PASS_TONE, STOP_TONE,
                                     periods=PERIODS)
    bench.emit(rejection_db=rejection, gm_code=gm_code, q_code=q_code,
               pass_tone_mv=1e3 * measure.tone_amplitude(time[window], output[window], PASS_TONE,
                                                          periods=PERIODS))


if __name__ == "__main__":
    main()
