# Output noise

This record is written by scripts/noise.py (make noise).

The output noise of the filter is estimated by small-signal .noise of palm_core at its operating
point, with the Norton source (20 kohm per side) and 2 pF per output side as in the ac benches,
the output taken as v(outp, outn). Every figure comes from transistors with the drawn blocks
extracted, at tt and at the trimmed codes of the CI run, and is integrated from 10 kHz to fp. It
is an estimate: the filter is continuous-time and settles once after wake-up, but ngspice has no
periodic noise analysis, and its transient is noiseless, so no run checks the figure against a
transient. The input-referred figure is the integrated output over the transimpedance at 1 MHz
(runs/signal_level/README.md).

## Results

| Range | Codes (gm/q) | Band | Output (uV rms) | Transimpedance at 1 MHz (kohm) | Input (nA rms) | Output at 1 MHz (nV/sqrt(Hz)) | Input at 1 MHz (pA/sqrt(Hz)) | Run |
|---|---|---|---|---|---|---|---|---|
| 10 MHz range | 14/14 | 10 kHz to 10 MHz | 2136.6 | 151.2 | 14.13 | 696.4 | 4.60 | build/runs/noise/tt_r0 |
| 5 MHz range | 14/14 | 10 kHz to 5 MHz | 1461.1 | 154.4 | 9.47 | 703.0 | 4.55 | build/runs/noise/tt_r1 |

The source resistors alone, a floating 40 kohm across the input, give a Norton noise current of
0.64 pA/sqrt(Hz) at tt.

## Contributions by block

Each block's figure is the root sum of squares of its devices' totals in ngspice's noise output,
and the share is its part of the output noise power. The bench pins are the 1 kohm resistors of
the code, enable and vref sources, which belong to the testbench.

| Block | 10 MHz range (uV rms) | 5 MHz range (uV rms) | 10 MHz range share | 5 MHz range share |
|---|---|---|---|---|
| section 1 | 1476.0 | 951.9 | 47.7% | 42.4% |
| section 2 | 1199.8 | 856.1 | 31.5% | 34.3% |
| section 3 | 915.4 | 669.6 | 18.4% | 21.0% |
| source resistors | 321.0 | 209.1 | 2.3% | 2.0% |
| bench pins (code, enable and vref resistors) | 78.1 | 61.4 | 0.1% | 0.2% |
| regulators and DACs | 4.7 | 1.6 | 0.0% | 0.0% |

The largest single devices:

| Range | Device | Block | uV rms | Share |
|---|---|---|---|---|
| 10 MHz range | xdut.xsection1.x3.nsg13_lv_pmos | section 1 | 233.80 | 1.2% |
| 10 MHz range | xdut.xsection1.x116.nsg13_lv_pmos | section 1 | 233.80 | 1.2% |
| 10 MHz range | xdut.xsection1.x402.nsg13_lv_pmos | section 1 | 233.80 | 1.2% |
| 10 MHz range | xdut.xsection1.x831.nsg13_lv_pmos | section 1 | 233.80 | 1.2% |
| 10 MHz range | xdut.xsection1.x540.nsg13_lv_pmos | section 1 | 233.44 | 1.2% |
| 5 MHz range | xdut.xsection1.x3.nsg13_lv_pmos | section 1 | 157.22 | 1.2% |
| 5 MHz range | xdut.xsection1.x116.nsg13_lv_pmos | section 1 | 157.22 | 1.2% |
| 5 MHz range | xdut.xsection1.x402.nsg13_lv_pmos | section 1 | 157.22 | 1.2% |
| 5 MHz range | xdut.xsection1.x831.nsg13_lv_pmos | section 1 | 157.22 | 1.2% |
| 5 MHz range | xdut.xsection1.x540.nsg13_lv_pmos | section 1 | 157.12 | 1.2% |

By kind of generator, the channel thermal noise of the inverters dominates. Flicker noise raises
the density below about 1 MHz (doc/noise_tt.png), and the PSP model's induced gate noise takes a
similar share. ngspice adds every generator's power, so a correlation between the channel and
induced gate noise is not represented.

| Generator | 10 MHz range share | 5 MHz range share |
|---|---|---|
| MOS channel thermal | 69.65% | 61.78% |
| MOS induced gate | 16.49% | 14.70% |
| MOS flicker | 11.59% | 21.46% |
| resistor thermal | 2.26% | 2.05% |
| MOS junction, gate leakage and terminal resistance | 0.01% | 0.01% |
| rppd thermal | 0.00% | 0.00% |
| rppd flicker | 0.00% | 0.00% |
| resistor flicker | 0.00% | 0.00% |

## Checks

The run stops on any device total or noise generator that is not finite or is negative, on an
rppd or MOS device without noise, on an rppd count in the noise output that differs from
palm_core's (73 instances), on a sum of device totals that misses onoise_total by more than
0.1%, on a trapezoid integral of the density that misses it by more than 3%, and on a log that
does not show the sparse solver (KLU breaks .noise). Devices of the extracted dummies, whose
terminals all sit on vss or vddq, are counted apart and must stay below 1e-9 of the output. The
rppd and MOS devices contributed as follows.

| Range | Kind | Devices | Dummies | Together (uV rms) | Smallest (V rms) | Largest (uV rms) |
|---|---|---|---|---|---|---|
| 10 MHz range | rppd | 73 | 0 | 2.298 | 1.13e-08 | 0.812 |
| 10 MHz range | mos | 1362 | 64 | 2112.331 | 4.06e-15 | 233.802 |
| 5 MHz range | rppd | 73 | 0 | 0.863 | 1.31e-09 | 0.335 |
| 5 MHz range | mos | 1362 | 64 | 1446.054 | 1.75e-16 | 157.218 |

The rppd contributions to the differential output are small, because the DACs and regulators
reach it only through the common mode of the rails. A single string unit (w 0.5u, l 16u) was
therefore run alone first: its density of 11.705 nV/sqrt(Hz) is 1.0000 of 4kTR for its 8.27
kohm, so the kit's r3_cmc model makes thermal noise in .noise.

The two ranges took 88 s together on one core (make noise), which also writes doc/noise_tt.png,
the output density of both ranges from 10 kHz to 5 fp.
