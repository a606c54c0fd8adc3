# Graded string DACs

The gm and q rails each come from a 5-bit rppd string of 1.0857 Mohm from vref (1.20 uA at
1.30 V). Every segment between two neighbouring taps is one rppd device of w=0.5u whose length
gives exactly its share of the string, and each leg without a tap is one device too: the gm
string has 32 devices (the bottom leg and 31 segments, its top tap is vref) and the q string 33
(with a top leg from tap 31 to vref), against 361 in the two strings of whole 2.17 kohm units.
scripts/gen_string_dac.py writes both strings (spice/string_dac_gm.spice,
spice/string_dac_q.spice), the code-to-rail table palm/rails.py and the plain decks' parameters
spice/rails.spice, with every tap voltage and the device count in the netlists' headers. Its
inputs are the unit transconductor's gm against its rail at the five corners (unit_gm.json,
from `python3 scripts/unit_gm_sweep.py`, schematic cell) and section 1's Q against vddq at the
five corners in both ranges (q_per_volt.json, below).

## Devices

An rppd of w=0.5u is 140.0 ohm of ends and 507.81 ohm per um of body at res_typ and 27 C (ngspice
op of single devices at l=80u and 160u). The model is linear in length: at res_typ and 27 C, res_wcs
and 85 C and res_bcs and -20 C, devices of 1400 um and 5000 um came within 1 ohm of the line
through 80 um and 160 um. Neither
the model card nor the kit's rppd PCell sets a largest length (the PCell has a minimum only),
and the mismatch falls with area: 100 draws each of res_typ_mismatch gave 1.28% at l=4u, 0.34%
at 85u and 0.075% at 1400u, about the 1.28%/sqrt(350) of 350 units in series. A leg is
therefore one device, 1400.7 um in the gm string and 1386.5 um and 180.6 um in the q string,
and the segments are 9.0 to 49.1 um. A leg that long would be drawn folded, with the PCell's
bends, whose model length adds the bends; the strings are not drawn.

The ends do not follow the res corner (132.3 ohm at res_wcs and 85 C, 146.3 ohm at res_bcs and
-20 C, while the body moves by +11.2% and -10.6%), so a segment moves against the legs by its
share of end resistance, at most 3%. An op of each string alone at every code, with vref at
1.30 V and the code pins at vddd (`python3 studies/string_taps.py`, string_taps.json,
schematic), put the taps within 0.10 mV of the header's table at tt. The offsets at the outer
corners are below.

| String | Corner | Code 0 (mV) | Code 4 | Code 16 | Code 31 | Largest |
|---|---|---|---|---|---|---|
| gm | tt | +0.03 | +0.02 | +0.06 | 0.00 | +0.09 (code 7) |
| gm | ss, 85 C, wcs (ss_hot) | +0.58 | +0.49 | +0.32 | 0.00 | +0.61 (code 1) |
| gm | ff, -20 C, bcs (ff_cold) | -0.56 | -0.49 | -0.22 | 0.00 | -0.56 (code 0) |
| q | tt | +0.09 | +0.09 | +0.03 | +0.01 | +0.10 (code 1) |
| q | ss_hot | +0.65 | +0.56 | +0.28 | -0.02 | +0.65 (code 0) |
| q | ff_cold | -0.51 | -0.42 | -0.23 | +0.05 | -0.52 (code 2) |

The strings of whole units, whose legs alone were longer devices, sat up to 2.7 mV high at
ss_hot and 3.0 mV low at ff_cold. The offsets still point towards the middle of the code range
from each corner's landing band.

## gm taps

The top tap is vref (1.30 V, the rail-peak limit) and the string is graded downwards, each step
the largest that keeps the cutoff step within its limit for every sweep whose trims can land
there. With exact lengths a step need not be a whole number of units, so each step is solved
for directly. A trim's landing is the unit gm that puts its cutoff on target (`LANDINGS`), read
on the sweep of its process and temperature from its trimmed code, its cutoff over target and
its cutoff step: the five corners from the CI run of commit a1a1af0 (every drawn block
extracted) and the four crossings of runs/crossings/README.md (ss or ff at the other
temperature or passives, section 1 extracted). A landing governs the steps over its gm plus
and minus 4.5% (mismatch and temperature), at most 3.9% in cutoff for a corner and 4.8% for a
crossing. Below ff_cold's lowest landing and above ss_hot's highest, the end corner governs at
4.8%; where no trim lands at all, tt's cutoff step may reach 6%, although with the crossings
included no such code remains. The cutoff moves faster than the unit's gm at a fixed input
common mode, because the node common mode follows vdd, so each corner's gm step is held to its
cutoff limit to the power 1/k, with k (`CUTOFF_PER_GM`) 1.08 at tt, 1.10 at the slow corners,
1.25 at ff_hot and 1.11 at ff_cold. These are the largest ratios of cutoff step to gm step
that the trims of both ranges showed, rounded up: with k = 1.05 at tt a first grading left the
5 MHz range's cutoff step at 3.98% against the 4% row.

`python3 scripts/gen_string_dac.py --steps` prints the gm step per code at each corner, the
code each landing is expected to take with its cutoff step, and the same for the q string.

| Code | gm rail (V) | q rail (V) | gm step tt (%) | ss_cold | ff_hot | ss_hot | ff_cold |
|---|---|---|---|---|---|---|---|
| 0 | 0.8519 | 0.8432 | | | | | |
| 1 | 0.8617 | 0.8505 | 3.88 | 6.48 | 2.49 | 3.92 | 3.51 |
| 2 | 0.8719 | 0.8574 | 3.89 | 6.46 | 2.51 | 3.93 | 3.51 |
| 3 | 0.8823 | 0.8638 | 3.89 | 6.44 | 2.53 | 3.94 | 3.51 |
| 4 | 0.8931 | 0.8698 | 3.89 | 6.41 | 2.55 | 3.96 | 3.51 |
| 5 | 0.9042 | 0.8755 | 3.90 | 6.37 | 2.57 | 3.97 | 3.51 |
| 6 | 0.9156 | 0.8811 | 3.90 | 6.33 | 2.59 | 3.98 | 3.51 |
| 7 | 0.9296 | 0.9111 | 4.66 | 7.51 | 3.11 | 4.77 | 4.18 |
| 8 | 0.9441 | 0.9300 | 4.62 | 7.38 | 3.11 | 4.75 | 4.15 |
| 9 | 0.9590 | 0.9397 | 4.58 | 7.24 | 3.11 | 4.72 | 4.11 |
| 10 | 0.9744 | 0.9487 | 4.55 | 7.10 | 3.11 | 4.70 | 4.08 |
| 11 | 0.9902 | 0.9572 | 4.51 | 6.96 | 3.11 | 4.67 | 4.04 |
| 12 | 1.0034 | 0.9659 | 3.61 | 5.49 | 2.50 | 3.74 | 3.23 |
| 13 | 1.0169 | 0.9741 | 3.61 | 5.44 | 2.52 | 3.75 | 3.23 |
| 14 | 1.0309 | 0.9817 | 3.61 | 5.39 | 2.54 | 3.75 | 3.23 |
| 15 | 1.0454 | 0.9888 | 3.61 | 5.34 | 2.55 | 3.76 | 3.22 |
| 16 | 1.0577 | 0.9974 | 2.97 | 4.35 | 2.11 | 3.10 | 2.65 |
| 17 | 1.0705 | 1.0061 | 2.99 | 4.35 | 2.14 | 3.13 | 2.67 |
| 18 | 1.0813 | 1.0187 | 2.45 | 3.54 | 1.76 | 2.57 | 2.19 |
| 19 | 1.0924 | 1.0299 | 2.47 | 3.54 | 1.78 | 2.59 | 2.20 |
| 20 | 1.1038 | 1.0383 | 2.48 | 3.54 | 1.80 | 2.61 | 2.22 |
| 21 | 1.1156 | 1.0462 | 2.50 | 3.54 | 1.82 | 2.63 | 2.23 |
| 22 | 1.1277 | 1.0535 | 2.51 | 3.54 | 1.84 | 2.65 | 2.24 |
| 23 | 1.1402 | 1.0603 | 2.53 | 3.54 | 1.86 | 2.67 | 2.25 |
| 24 | 1.1578 | 1.0736 | 3.46 | 4.81 | 2.55 | 3.65 | 3.07 |
| 25 | 1.1755 | 1.0858 | 3.35 | 4.62 | 2.48 | 3.54 | 2.97 |
| 26 | 1.1937 | 1.0971 | 3.34 | 4.57 | 2.49 | 3.54 | 2.96 |
| 27 | 1.2125 | 1.1271 | 3.33 | 4.53 | 2.50 | 3.54 | 2.96 |
| 28 | 1.2321 | 1.1388 | 3.33 | 4.49 | 2.51 | 3.54 | 2.95 |
| 29 | 1.2523 | 1.1498 | 3.32 | 4.45 | 2.52 | 3.54 | 2.94 |
| 30 | 1.2733 | 1.1600 | 3.31 | 4.40 | 2.53 | 3.54 | 2.93 |
| 31 | 1.3000 | 1.1900 | 4.07 | 5.37 | 3.12 | 4.35 | 3.58 |

Over the 31 steps the unit's gm rises by 2.92 times at tt, 4.91 at ss_cold, 2.13 at ff_hot,
3.05 at ss_hot and 2.61 at ff_cold. The largest gm steps, 7.5% at ss_cold and 4.8% at ss_hot
(codes 7 to 11), lie where only ff_hot and tt land; the ss crossings' landings are at codes 16
to 19, where the ss_cold step is 3.5 to 4.4%.

Expected landings on these taps, from the data above:

| Trim | gm code, 10 / 5 MHz | Cutoff step (%) |
|---|---|---|
| tt | 14 / 14 | 3.90 / 3.90 |
| ss_cold | 19 / 21 | 3.90 / 3.90 |
| ff_hot | 10 / 8 | 3.90 / 3.90 |
| ss_hot | 26 / 28 | 3.90 / 3.90 |
| ff_cold | 3 / 3 | 3.90 / 3.90 |
| x_ss_cold_typ | 18 / 19 | 3.90 / 3.90 |
| x_ff_hot_3v0 | 10 / 8 | 3.90 / 3.90 |
| x_ss_bcs | 17 / 17 | 4.80 / 4.80 |
| x_ff_wcs | 12 / 13 | 3.14 / 3.16 |

## q taps

The q string is graded from section 1's Q against vddq rather than from the gm string.
`python3 studies/q_per_volt.py` runs section 1 alone on its own rails, as the qslope bench does
(the next section's input mirrors as loads, extracted section 1 from build/extracted/), with
vdd at each corner's trimmed gm rail of the CI run of commit a1a1af0, and sweeps vddq from
0.22 V below vdd to 0.07 V above it in 4 mV steps, in both ranges (q_per_volt.json). Q is the
peak of node 1's differential voltage over its -3 dB width. At each corner's trimmed q code of
that run (`Q_LANDINGS`) the isolated Q and its slope are:

| Corner | Range | vdd (V) | vddq at the trimmed code (V) | Q | d ln Q / d vddq (1/V) |
|---|---|---|---|---|---|
| tt | 10 MHz | 1.0296 | 0.9698 | 9.91 | 6.6 |
| tt | 5 MHz | 1.0296 | 0.9698 | 8.51 | 5.8 |
| ss_cold | 10 MHz | 1.0998 | 0.9854 | 8.27 | 5.8 |
| ss_cold | 5 MHz | 1.1206 | 1.0426 | 8.82 | 6.8 |
| ff_hot | 10 MHz | 0.9698 | 0.9698 | 10.06 | 5.7 |
| ff_hot | 5 MHz | 0.9438 | 0.9438 | 9.58 | 5.9 |
| ss_hot | 10 MHz | 1.2038 | 1.0790 | 8.83 | 4.4 |
| ss_hot | 5 MHz | 1.2220 | 1.1414 | 8.99 | 4.8 |
| ff_cold | 10 MHz | 0.8892 | 0.8684 | 10.40 | 8.6 |
| ff_cold | 5 MHz | 0.8788 | 0.8606 | 9.48 | 8.3 |

Near the landings one volt of vddq moves ln Q by 4.4 to 8.6 at every corner; the steep rise of
the qslope bench (tens of percent per code at ss_cold) belongs to the codes above, where Q runs
towards the oscillation. The old q steps of 7.8 to 18.2 mV moved Q by 6.5 to 12.1% at the
landings. The new q taps are graded from 1.19 V downwards, each step the largest that moves Q
by at most 5.5% wherever it reaches within 12 mV of a corner's landing (the old step about each
trimmed code), by at most 10% within 12 mV of a crossing's landing (read on the sweep of the
same process, temperature and range), and by at most 30 mV anywhere. The top tap leaves three
codes above ss_hot's landing in the 5 MHz range. vddq still follows vdd down the window: at
every expected landing the q code is within five codes of the gm code, inside the trim's eight.

| Trim | q code, 10 / 5 MHz | Q step to the code below / above, 10 MHz (%) | 5 MHz (%) |
|---|---|---|---|
| tt | 12 / 12 | 5.50 / 5.50 | 4.89 / 4.86 |
| ss_cold | 15 / 21 | 4.16 / 5.50 | 5.50 / 5.50 |
| ff_hot | 12 / 9 | 4.78 / 4.74 | 5.50 / 5.50 |
| ss_hot | 24 / 28 | 5.50 / 5.50 | 5.50 / 5.50 |
| ff_cold | 4 / 3 | 5.22 / 5.23 | 5.50 / 5.50 |
| x_ss_cold_typ | 17 / 18 | 6.06 / 10.00 | 6.89 / 6.69 |
| x_ff_hot_3v0 | 12 / 8 | 4.78 / 4.74 | 10.00 / 5.50 |
| x_ss_bcs | 18 / 17 | 10.00 / 10.00 | 4.28 / 6.89 |
| x_ff_wcs | 12 / 17 | 4.78 / 4.74 | 8.84 / 6.18 |

The q codes are those nearest the landing voltages, and the trims can take the neighbour on
either side.

WHOLE_FILTER
