# Output noise

This record is written by scripts/noise.py (make noise).

The output noise of the filter is estimated by small-signal .noise of palm_core at its operating
point, with the Norton source (20 kohm per side) and 2 pF per output side as in the ac benches,
the output taken as v(outp, outn). Every figure comes from transistors with extracted section 1,
at tt and at the trimmed codes of the CI run, and is integrated from 10 kHz to fp. It is an
estimate: the filter is continuous-time and settles once after wake-up, but ngspice has no
periodic noise analysis, and its transient is noiseless, so no run checks the figure against a
transient. The input-referred figure is the integrated output over the transimpedance at 1 MHz
(runs/signal_level/README.md).

## Results

| Range | Codes (gm/q) | Band | Output (uV rms) | Transimpedance at 1 MHz (kohm) | Input (nA rms) | Output at 1 MHz (nV/sqrt(Hz)) | Input at 1 MHz (pA/sqrt(Hz)) | Run |
|---|---|---|---|---|---|---|---|---|
| 10 MHz range | 14/14 | 10 kHz to 10 MHz | 2077.8 | 148.5 | 13.99 | 682.4 | 4.59 | build/runs/noise/tt_r0 |
| 5 MHz range | 14/14 | 10 kHz to 5 MHz | 1426.0 | 151.4 | 9.42 | 688.1 | 4.54 | build/runs/noise/tt_r1 |

The source resistors alone, a floating 40 kohm across the input, give a Norton noise current of
0.64 pA/sqrt(Hz) at tt.

## Contributions by block

Each block's figure is the root sum of squares of its devices' totals in ngspice's noise output,
and the share is its part of the output noise power. The bench pins are the 1 kohm resistors of
the code, enable and vref sources, which belong to the testbench.

| Block | 10 MHz range (uV rms) | 5 MHz range (uV rms) | 10 MHz range share | 5 MHz range share |
|---|---|---|---|---|
| section 1 | 1419.7 | 922.8 | 46.7% | 41.9% |
| section 2 | 1175.9 | 837.4 | 32.0% | 34.5% |
| section 3 | 902.7 | 659.7 | 18.9% | 21.4% |
| source resistors | 313.0 | 204.4 | 2.3% | 2.1% |
| output stage | 57.0 | 44.4 | 0.1% | 0.1% |
| load | 53.5 | 42.5 | 0.1% | 0.1% |
| regulators and DACs | 1.9 | 0.5 | 0.0% | 0.0% |
| bench pins (code, enable and vref resistors) | 0.1 | 0.0 | 0.0% | 0.0% |

The largest single devices:

| Range | Device | Block | uV rms | Share |
|---|---|---|---|---|
| 10 MHz range | xdut.xsection2.xmirror_p.xm1p.nsg13_lv_pmos | section 2 | 339.01 | 2.7% |
| 10 MHz range | xdut.xsection2.xmirror_n.xm1p.nsg13_lv_pmos | section 2 | 339.00 | 2.7% |
| 10 MHz range | xdut.xsection2.xmirror_p.xm0p.nsg13_lv_pmos | section 2 | 321.25 | 2.4% |
| 10 MHz range | xdut.xsection2.xmirror_n.xm0p.nsg13_lv_pmos | section 2 | 321.22 | 2.4% |
| 10 MHz range | xdut.xsection3.xmirror_p.xm1p.nsg13_lv_pmos | section 3 | 306.47 | 2.2% |
| 5 MHz range | xdut.xsection2.xmirror_p.xm1p.nsg13_lv_pmos | section 2 | 236.17 | 2.7% |
| 5 MHz range | xdut.xsection2.xmirror_n.xm1p.nsg13_lv_pmos | section 2 | 236.17 | 2.7% |
| 5 MHz range | xdut.xsection2.xmirror_p.xm0p.nsg13_lv_pmos | section 2 | 226.40 | 2.5% |
| 5 MHz range | xdut.xsection2.xmirror_n.xm0p.nsg13_lv_pmos | section 2 | 226.39 | 2.5% |
| 5 MHz range | xdut.xsection3.xmirror_n.xm1p.nsg13_lv_pmos | section 3 | 219.05 | 2.4% |

By kind of generator, the channel thermal noise of the inverters dominates. Flicker noise raises
the density below about 1 MHz (doc/noise_tt.png), and the PSP model's induced gate noise takes a
similar share. ngspice adds every generator's power, so a correlation between the channel and
induced gate noise is not represented.

| Generator | 10 MHz range share | 5 MHz range share |
|---|---|---|
| MOS channel thermal | 69.53% | 61.71% |
| MOS induced gate | 16.51% | 14.72% |
| MOS flicker | 11.68% | 21.50% |
| resistor thermal | 2.27% | 2.05% |
| MOS junction, gate leakage and terminal resistance | 0.01% | 0.01% |
| rppd thermal | 0.00% | 0.00% |
| rppd flicker | 0.00% | 0.00% |
| resistor flicker | 0.00% | 0.00% |

## Checks

The run stops on any device total or noise generator that is not finite or is negative, on an
rppd or MOS device without noise, on an rppd count in the noise output that differs from
palm_core's (1008 instances), on a sum of device totals that misses onoise_total by more than
0.1%, on a trapezoid integral of the density that misses it by more than 3%, and on a log that
does not show the sparse solver (KLU breaks .noise). Devices of the extracted dummies, whose
terminals all sit on vss or vddq, are counted apart and must stay below 1e-9 of the output. The
rppd and MOS devices contributed as follows.

| Range | Kind | Devices | Dummies | Together (uV rms) | Smallest (V rms) | Largest (uV rms) |
|---|---|---|---|---|---|---|
| 10 MHz range | rppd | 1008 | 0 | 0.898 | 5.05e-09 | 0.362 |
| 10 MHz range | mos | 928 | 20 | 2054.106 | 2.10e-15 | 339.007 |
| 5 MHz range | rppd | 1008 | 0 | 0.255 | 8.21e-10 | 0.103 |
| 5 MHz range | mos | 928 | 20 | 1411.310 | 8.23e-17 | 236.167 |

The rppd contributions to the differential output are small, because the DACs and regulators
reach it only through the common mode of the rails. A single string unit (w 0.5u, l 16u) was
therefore run alone first: its density of 11.705 nV/sqrt(Hz) is 1.0000 of 4kTR for its 8.27
kohm, so the kit's r3_cmc model makes thermal noise in .noise.

The two ranges took 117 s together on one core (make noise), which also writes doc/noise_tt.png,
the output density of both ranges from 10 kHz to 5 fp.
