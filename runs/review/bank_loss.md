# 5 MHz bank: switch loss against excess phase

In the 5 MHz range every integrating node of the filter gets a bank of cap_cmim units in
parallel, through an sg13_lv_nmos switch (l 0.13 um) whose gate is bank_en at the vddd level.
On the whole filter the 5 MHz range trims 2 to 7 q codes above the 10 MHz range at the same
corner. Two causes can lower the 5 MHz range's Q at a given vddq: the switches' series
resistance, a loss in series with half of each node's capacitance, and the integrators' excess
phase from their parasitic poles, which raises Q in proportion to f0 and so gives half the lift
when the banks halve f0. This study separates the two on section 1 and sizes a mend.

All figures are from the schematic of section 1 as designed (build/cells/section1_design.spice
from `make cells`: the design counts of the arrays for WINDOW_SCALE 0.78, with the 20 fF wire
estimates), not from an extracted layout.

## Testbench

Section 1 runs alone as in benches/qslope.sp: ideal vdd and vddq sources, an ac current of
1 uA into the input mirror, and section 2's input mirrors (nin 24, n1 16, n2 7) as loads. f0
and Q come from the -3 dB points of the node 1 differential response (ac, 4000 points per
decade from 1 to 40 MHz). The sign of Q is taken from the phase slope at the peak. Only the
over-corrected cases t1.25 and t1.35 at q_code 14 and 16 had a pair in the right half plane,
and every case is stable at q_code 12. vdd is 1.0686 V (gm_code 16) and vddq is swept over
q_code 8, 10, 12, 14 and 16 of Q_RAIL. The tables give q_code 12 (1.014 V). Every corner is a
plain-run corner of palm/bench.py (bank_en high is that corner's vddd).

| Case | Netlist | bank_en |
|---|---|---|
| a | as is, 10 MHz range | 0 |
| b | as is, 5 MHz range | vddd |
| c | switches 10 times wider (w and ng) | vddd |
| d | banks wired straight to vss, switches removed | 0 |

(b) against (d) is the switches' share, since (d) has the same capacitance with no switch.
(d) against (a) is the share of the frequency change itself. A loss conductance gives a 1/Q
of G / (w0 C), which does not change when C doubles and w0 halves, so this share is the excess
phase. At the ss and ff corners it also holds a small C1/C2 shift from the capacitor corner
(below), about 1% of Q.

## Results

"Codes" is the q_code rise that the case needs to reach case a's Q at q_code 12, linear in 1/Q
between the swept codes.

| Corner | Case | f0 (MHz) | f0 / f0 of a | Q | 1/Q less that of a | Codes |
|---|---|---|---|---|---|---|
| tt | a | 11.689 | 1 | 9.355 | 0 | 0 |
| tt | b | 5.831 | 0.4988 | 7.132 | 0.0333 | 3.78 |
| tt | c | 5.831 | 0.4989 | 7.232 | 0.0314 | 3.58 |
| tt | d | 5.831 | 0.4989 | 7.244 | 0.0312 | 3.56 |
| ss_hot | a | 8.270 | 1 | 10.217 | 0 | 0 |
| ss_hot | b | 3.960 | 0.4789 | 7.331 | 0.0385 | 3.97 |
| ss_hot | c | 3.960 | 0.4789 | 7.443 | 0.0365 | 3.78 |
| ss_hot | d | 3.960 | 0.4789 | 7.456 | 0.0362 | 3.76 |
| ss_cold | a | 9.643 | 1 | 10.945 | 0 | 0 |
| ss_cold | b | 4.631 | 0.4802 | 7.690 | 0.0387 | 3.10 |
| ss_cold | c | 4.631 | 0.4803 | 7.811 | 0.0367 | 2.96 |
| ss_cold | d | 4.631 | 0.4803 | 7.825 | 0.0364 | 2.94 |
| ff_cold | a | 16.622 | 1 | 8.453 | 0 | 0 |
| ff_cold | b | 8.661 | 0.5210 | 6.832 | 0.0281 | 3.73 |
| ff_cold | c | 8.661 | 0.5211 | 6.930 | 0.0260 | 3.48 |
| ff_cold | d | 8.661 | 0.5211 | 6.942 | 0.0258 | 3.45 |
| ff_hot | a | 12.972 | 1 | 7.359 | 0 | 0 |
| ff_hot | b | 6.717 | 0.5178 | 6.339 | 0.0219 | 3.43 |
| ff_hot | c | 6.718 | 0.5179 | 6.421 | 0.0199 | 3.14 |
| ff_hot | d | 6.718 | 0.5179 | 6.430 | 0.0196 | 3.11 |

Split of the 5 MHz range's Q deficit at q_code 12:

| Corner | Switches, b less d (1/Q, codes) | Excess phase, d less a (1/Q, codes) | Switch share |
|---|---|---|---|
| tt | 0.0021, 0.22 | 0.0312, 3.56 | 6% |
| ss_hot | 0.0023, 0.21 | 0.0362, 3.76 | 6% |
| ss_cold | 0.0023, 0.16 | 0.0364, 2.94 | 6% |
| ff_cold | 0.0023, 0.28 | 0.0258, 3.45 | 8% |
| ff_hot | 0.0023, 0.32 | 0.0196, 3.11 | 11% |

The switches' share agrees with the series-RC estimate w0 (R1 Cb1² / C1 + R2 Cb2² / C2) from
the on-resistance below, 0.0021 at tt. The netlisted widths (89.5 um on node 1, 27.6 um on
node 2) were set at 8 um per pF of the arrays before WINDOW_SCALE and are 10.2 um per pF of the
present banks.

The f0 ratio is the same in cases b, c and d, so the switches do not move it. It falls to 0.479
at the ss corners and rises to 0.521 at the ff corners because cap_wcs and cap_bcs scale
cap_cmim by 1.1 and 0.9 while the device capacitance does not follow. Each bank is all MIM but
stands for the whole node, which is about a quarter device capacitance on node 1 and three
quarters on node 2. At ss_hot this accounts for 4.2% of the 5 MHz range's cutoff shortfall at
equal codes, and the lower Q at equal codes accounts for the rest.

## Switch on-resistance

Node 1's switch as netlisted (w 89.5 um, ng 9) with vgs at the corner's vddd and 10 mV across
it, and the real part of the bank branch's impedance at 5 MHz:

| Corner | vddd (V) | R dc (ohm) | R at 5 MHz (ohm) | R W (ohm um) |
|---|---|---|---|---|
| tt | 1.20 | 6.71 | 6.67 | 601 |
| ss_hot | 1.08 | 9.20 | 9.12 | 824 |
| ss_cold | 1.08 | 7.72 | 7.63 | 691 |
| ff_cold | 1.32 | 5.63 | 5.60 | 504 |
| ff_hot | 1.32 | 6.97 | 6.94 | 624 |

Node 2's switch (27.6 um) has 89.5 / 27.6 times these values, 21.8 ohm at tt and 29.9 ohm at
ss_hot. The series time constant with its bank is 59 ps at tt and 81 ps at ss_hot on both nodes.

## Decision

The excess phase accounts for 89 to 94% of the deficit at every corner. The switches account
for 0.16 to 0.32 codes. At ss_hot the on-resistance is 37% above tt, but f0 at the fixed rails
is lower, so the share in 1/Q is 0.0023 against 0.0021. At the trimmed codes, where f0 is near
5 MHz at every corner, it would scale with the on-resistance to about 0.003 at ss_hot. Wider switches would recover at most that fraction of a code
and add junction load to every node in the 10 MHz range, so the switches stay at 8 um per pF.

The lost lift is intrinsic to the L 2u integrators, but it need not be taken by the q DAC,
which at the fast hot corner with worst-case passives trims the 5 MHz range at code 29 of 31.
The bank counts of section 1 can restore Q at the same code: a larger node 1 bank and a smaller
node 2 bank raise C1/C2 in the 5 MHz range only, with C1 C2 and so f0 held. That is
BANK_Q_CORRECTION in palm/synthesis.py, which is 1.0 for section 1 today.

| Case | Section 1's BANK_Q_CORRECTION | Switch widths, node 1 / node 2 (um) | Node 1 bank (units) | Node 2 bank (units) |
|---|---|---|---|---|
| b | 1.0 | 89.5 / 27.6 (netlist) | 175 | 54 |
| w8 | 1.0 | 70.0 / 21.6 (8 um per pF) | 175 | 54 |
| t1.07 | 1.07 | 89.5 / 27.6 (netlist) | 199 | 47 |
| mend | 1.08 | 80.8 / 18.4 (8 um per pF) | 202 | 46 |
| t1.09 | 1.09 | 89.5 / 27.6 (netlist) | 206 | 45 |
| t1.15, t1.25, t1.35 | 1.15, 1.25, 1.35 | 89.5 / 27.6 (netlist) | 233, 264, 308 | 42, 32, 27 |

Codes needed over case a at q_code 12:

| Corner | b | w8 | t1.07 | mend | t1.09 | t1.15 |
|---|---|---|---|---|---|---|
| tt | 3.78 | 3.85 | 0.98 | 0.65 | 0.13 | -2.13 |
| ss_hot | 3.97 | over 4 | 1.37 | 1.06 | 0.57 | -1.61 |
| ss_cold | 3.10 | 3.15 | 1.07 | 0.83 | 0.45 | -1.22 |
| ff_cold | 3.73 | 3.81 | 0.54 | 0.18 | -0.41 | -2.78 |
| ff_hot | 3.43 | 3.52 | -0.39 | -0.82 | -1.52 | below -4 |

Q of section 1 alone with the mend at q_code 12 (10 MHz range in brackets): 8.90 (9.36) at tt,
9.29 (10.22) at ss_hot, 9.86 (10.95) at ss_cold, 8.36 (8.45) at ff_cold and 7.64 (7.36) at
ff_hot. The f0 ratio moves by at most 0.0016 from case b, toward 0.5 at the ss corners. The excess phase varies over
the corners (0.020 to 0.036 in 1/Q), so one correction leaves 1.06 codes at ss_hot against
-0.82 at ff_hot. 1.08 balances the two ends, where 1.09 would leave -1.52 codes at ff_hot.

## Whole filter at tt

One whole-filter trim was run at tt in the 5 MHz range on each netlist, section 1 as designed
(PALM_SECTION1=design), through palm.bench.trimmed. Without the mend it trimmed to gm_code 13,
q_code 12, cutoff 1.020 of its target and ripple 0.60 dB after 16 ac runs. The mended trim
stopped at its 21st ac run (round 3, gm_code 12, q_code 9) because spice/string_dac.spice was
taken out of the working tree during the run, so it gives no trimmed figure. Its round 2 had reached q_code 10 at gm_code 13 (q figure -0.12 dB, against
+0.69 dB at q_code 11). At the codes that both trims measured, the mend raised the trim's Q
figure (gain at the band edge over the gain at fp/100) by 2.1 to 2.9 dB:

| gm_code, q_code | Q figure without / with the mend (dB) | Cutoff without / with (MHz) |
|---|---|---|
| 14, 13 | -0.41 / 1.67 | 5.398 / 5.436 |
| 14, 15 | 1.01 / 3.93 | 5.340 / 5.346 |
| 13, 12 | -0.42 / 1.64 | 5.241 / 5.280 |
| 12, 12 | 0.17 / 2.72 | 5.067 / 5.080 |

The 10 MHz range was not trimmed on these arrays. The other corners were not run on the
whole filter, and sections 2 and 3 were not studied alone, although their integrators carry the
same excess phase.

## Commands

| Figures | Command |
|---|---|
| cases a to d, on-resistance | `python3 studies/bank_loss.py` |
| t1.15, t1.25, t1.35 | `python3 studies/bank_loss.py --cases a b --q-tilt 1.15 1.25 1.35` |
| w8, t1.07, t1.09 | `python3 studies/bank_loss.py --cases a b --q-tilt 1.07 1.09 --mend 8 1.09 --width 8` |
| mend | `python3 studies/bank_loss.py --cases a --mend 8 1.08` |
| whole filter, tt, 5 MHz range | `python3 studies/bank_loss.py --corners tt --filter 1`, and with `--mend 8 1.08` |

Each section run takes 1 to 2.5 minutes on two ngspice processes, and each whole-filter ac run
about 50 s. The study's netlists, decks and data are kept under build/studies/bank_loss/ and
the whole-filter runs under build/runs/bank_loss_filter*/.
