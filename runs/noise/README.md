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
| 10 MHz range | 14/14 | 10 kHz to 10 MHz | 1028.9 | 70.8 | 14.53 | 326.6 | 4.61 | build/runs/noise/tt_r0 |
| 5 MHz range | 14/14 | 10 kHz to 5 MHz | 689.0 | 72.3 | 9.53 | 329.9 | 4.56 | build/runs/noise/tt_r1 |

The source resistors alone, a floating 40 kohm across the input, give a Norton noise current of
0.64 pA/sqrt(Hz) at tt.

## Contributions by block

Each block's figure is the root sum of squares of its devices' totals in ngspice's noise output,
and the share is its part of the output noise power. The bench pins are the 1 kohm resistors of
the code, enable and vref sources, which belong to the testbench.

| Block | 10 MHz range (uV rms) | 5 MHz range (uV rms) | 10 MHz range share | 5 MHz range share |
|---|---|---|---|---|
| section 1 | 716.3 | 448.8 | 48.5% | 42.4% |
| section 2 | 573.3 | 402.6 | 31.0% | 34.1% |
| section 3 | 434.0 | 314.2 | 17.8% | 20.8% |
| source resistors | 154.9 | 98.6 | 2.3% | 2.0% |
| bench pins (code, enable and vref resistors) | 66.9 | 52.2 | 0.4% | 0.6% |
| regulators and DACs | 2.3 | 0.7 | 0.0% | 0.0% |

The largest single devices:

| Range | Device | Block | uV rms | Share |
|---|---|---|---|---|
| 10 MHz range | xdut.xsection1.x3.nsg13_lv_pmos | section 1 | 112.66 | 1.2% |
| 10 MHz range | xdut.xsection1.x116.nsg13_lv_pmos | section 1 | 112.66 | 1.2% |
| 10 MHz range | xdut.xsection1.x402.nsg13_lv_pmos | section 1 | 112.66 | 1.2% |
| 10 MHz range | xdut.xsection1.x831.nsg13_lv_pmos | section 1 | 112.66 | 1.2% |
| 10 MHz range | xdut.xsection1.x540.nsg13_lv_pmos | section 1 | 112.48 | 1.2% |
| 5 MHz range | xdut.xsection1.x3.nsg13_lv_pmos | section 1 | 74.07 | 1.2% |
| 5 MHz range | xdut.xsection1.x116.nsg13_lv_pmos | section 1 | 74.07 | 1.2% |
| 5 MHz range | xdut.xsection1.x402.nsg13_lv_pmos | section 1 | 74.07 | 1.2% |
| 5 MHz range | xdut.xsection1.x831.nsg13_lv_pmos | section 1 | 74.07 | 1.2% |
| 5 MHz range | xdut.xsection1.x540.nsg13_lv_pmos | section 1 | 74.02 | 1.2% |

By kind of generator, the channel thermal noise of the inverters dominates. Flicker noise raises
the density below about 1 MHz (doc/noise_tt.png), and the PSP model's induced gate noise takes a
similar share. ngspice adds every generator's power, so a correlation between the channel and
induced gate noise is not represented.

| Generator | 10 MHz range share | 5 MHz range share |
|---|---|---|
| MOS channel thermal | 69.98% | 61.85% |
| MOS induced gate | 16.56% | 14.71% |
| MOS flicker | 11.18% | 21.38% |
| resistor thermal | 2.27% | 2.05% |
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
| 10 MHz range | rppd | 73 | 0 | 1.115 | 5.57e-09 | 0.401 |
| 10 MHz range | mos | 1378 | 64 | 1017.154 | 2.03e-15 | 112.663 |
| 5 MHz range | rppd | 73 | 0 | 0.404 | 6.15e-10 | 0.157 |
| 5 MHz range | mos | 1378 | 64 | 681.938 | 7.73e-17 | 74.066 |

The rppd contributions to the differential output are small, because the DACs and regulators
reach it only through the common mode of the rails. A single string unit (w 0.5u, l 16u) was
therefore run alone first: its density of 11.705 nV/sqrt(Hz) is 1.0000 of 4kTR for its 8.27
kohm, so the kit's r3_cmc model makes thermal noise in .noise.

The two ranges took 69 s together on one core (make noise), which also writes doc/noise_tt.png,
the output density of both ranges from 10 kHz to 5 fp.
