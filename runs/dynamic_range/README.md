# Dynamic range

This record is written by scripts/dynamic_range.py (make dynamic-range).

The dynamic range of the filter is the rms output of a 1 MHz tone over the integrated output
noise of the 10 MHz range (10 kHz to 10 MHz), taken at two levels: where HD3 reaches the
specification's -35 dBc, and at full scale (100 mV peak differential, 200 mV peak-to-peak).
Every figure comes from transistors with extracted section 1, at tt, 10 MHz range, gm_code 14
and q_code 14.

## HD3 against level

The sweep runs the HD3 bench's transient (benches/hd3.py: 8 us at 2 ns, the last four periods of
the tone) at a few input amplitudes, scaled from the full-scale input of
runs/signal_level/README.md (0.673 uA peak), two at a time in run folder
build/runs/dynamic_range/tt_r0 (make dynamic-range). It stops at the crossing, at 1 dB of
compression against the small-signal gain, or after 5 amplitudes.

| Input (x full scale) | Input peak (uA) | Output peak (mV) | HD3 (dBc) | Compression (dB) | Run | Time (s) |
|---|---|---|---|---|---|---|
| 3.000 | 2.020 | 292.3 | -40.5 | 0.23 | build/runs/dynamic_range/tt_r0/hd3_x3p000 | 115 |
| 3.330 | 2.242 | 320.9 | -36.8 | 0.32 | build/runs/dynamic_range/tt_r0/hd3_x3p330 | 107 |
| 3.933 | 2.648 | 368.2 | -31.1 | 0.57 | build/runs/dynamic_range/tt_r0/hd3_x3p933 | 105 |
| 6.000 | 4.040 | 475.8 | -20.2 | 2.02 | build/runs/dynamic_range/tt_r0/hd3_x6p000 | 119 |

HD3 reaches -35 dBc at 335 mV peak differential output (237 mV rms, +10.5 dB against full
scale), interpolated in dB between the two amplitudes that bracket it.

## Dynamic range

The noise is the 10 MHz range's figure of runs/noise/README.md, a small-signal .noise estimate.

| Level | Output (mV rms) | Noise (uV rms) | Dynamic range (dB) |
|---|---|---|---|
| HD3 at -35 dBc | 237.1 | 2078 | 41.1 |
| full scale, 200 mV peak-to-peak | 70.7 | 2078 | 30.6 |

The sweep took 229 s.
