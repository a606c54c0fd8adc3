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

An rppd of w=0.5u is 140.0 ohm of ends and 507.81 ohm per um of body at res_typ and 27 C. The
model is linear in length: at res_typ and 27 C, res_wcs and 85 C and res_bcs and -20 C,
devices of 1400 um and 5000 um came within 1 ohm of the line through 80 um and 160 um. Neither
the model card nor the kit's rppd PCell sets a largest length (the PCell has a minimum only),
and the mismatch falls with area: 100 draws each of res_typ_mismatch gave 1.28% at l=4u, 0.34%
at 85u and 0.075% at 1400u, close to the 0.071% of the 322 units of l=4u that 1400 um
replaces. These figures come from ngspice op runs of single devices in scratch decks, not
kept. A leg is therefore one device, 1383.2 um in the gm string and 1348.3 um and 82.0 um in
the q string, and the segments are 10.4 to 49.1 um. A leg that long would be drawn folded,
with the PCell's bends, whose model length adds the bends; the strings are not drawn.

The ends do not follow the res corner (132.3 ohm at res_wcs and 85 C, 146.3 ohm at res_bcs and
-20 C, while the body moves by +11.2% and -10.6%), so a segment moves against the legs by its
share of end resistance, at most 3%. An op of each string alone at every code, with vref at
1.30 V and the code pins at vddd (`python3 studies/string_taps.py`, string_taps.json,
schematic), put the taps within 0.10 mV of the header's table at tt. The offsets at the outer
corners are below.

| String | Corner | Code 0 (mV) | Code 4 | Code 16 | Code 31 | Largest |
|---|---|---|---|---|---|---|
| gm | tt | +0.05 | +0.01 | +0.05 | 0.00 | +0.09 (code 1) |
| gm | ss, 85 C, wcs (ss_hot) | +0.59 | +0.48 | +0.31 | 0.00 | +0.61 (code 1) |
| gm | ff, -20 C, bcs (ff_cold) | -0.53 | -0.48 | -0.22 | 0.00 | -0.53 (code 0) |
| q | tt | +0.06 | +0.09 | +0.06 | 0.00 | +0.10 (code 5) |
| q | ss_hot | +0.60 | +0.56 | +0.31 | 0.00 | +0.61 (code 1) |
| q | ff_cold | -0.53 | -0.42 | -0.20 | 0.00 | -0.53 (code 0) |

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
extracted; ff_cold's 5 MHz range from its response run on the taps of commit 6f71605) and the
four crossings of runs/crossings/README.md (ss or ff at the other temperature or passives,
section 1 extracted). A landing governs the steps over its gm plus and minus 4% (mismatch and
temperature), at most 3.9% in cutoff for a corner and 4.8% for a crossing. Below ff_cold's
lowest landing and above ss_hot's highest the end corner governs at 4.8%. Where no trim lands
at all, tt's cutoff step may reach 6%, although with the crossings included no such code
remains. The cutoff moves faster than the unit's gm at a fixed input common mode, because the
node common mode follows vdd, so each corner's gm step is held to its cutoff limit to the power
1/k, with k (`CUTOFF_PER_GM`) 1.08 at tt, 1.10 at the slow corners, 1.20 at ff_hot and 1.11 at
ff_cold. These are the largest ratios of cutoff step to gm step that the trims of both ranges
showed, rounded up (doc/failures.rst).

`python3 scripts/gen_string_dac.py --steps` prints the gm step per code at each corner, the
code each landing is expected to take with its cutoff step, and the same for the q string.

| Code | gm rail (V) | q rail (V) | gm step tt (%) | ss_cold | ff_hot | ss_hot | ff_cold |
|---|---|---|---|---|---|---|---|
| 0 | 0.8412 | 0.8200 | | | | | |
| 1 | 0.8529 | 0.8396 | 4.77 | 8.00 | 3.04 | 4.80 | 4.31 |
| 2 | 0.8628 | 0.8478 | 3.88 | 6.47 | 2.50 | 3.92 | 3.51 |
| 3 | 0.8730 | 0.8554 | 3.89 | 6.46 | 2.51 | 3.93 | 3.51 |
| 4 | 0.8835 | 0.8625 | 3.89 | 6.44 | 2.53 | 3.95 | 3.51 |
| 5 | 0.8943 | 0.8691 | 3.89 | 6.41 | 2.55 | 3.96 | 3.51 |
| 6 | 0.9054 | 0.8756 | 3.90 | 6.37 | 2.57 | 3.97 | 3.51 |
| 7 | 0.9229 | 0.9056 | 5.97 | 9.73 | 3.96 | 6.11 | 5.37 |
| 8 | 0.9378 | 0.9251 | 4.84 | 7.76 | 3.24 | 4.96 | 4.34 |
| 9 | 0.9531 | 0.9360 | 4.80 | 7.61 | 3.24 | 4.93 | 4.30 |
| 10 | 0.9689 | 0.9460 | 4.76 | 7.46 | 3.24 | 4.91 | 4.26 |
| 11 | 0.9853 | 0.9555 | 4.72 | 7.31 | 3.24 | 4.88 | 4.23 |
| 12 | 1.0021 | 0.9650 | 4.68 | 7.16 | 3.24 | 4.85 | 4.19 |
| 13 | 1.0157 | 0.9739 | 3.61 | 5.45 | 2.52 | 3.75 | 3.23 |
| 14 | 1.0296 | 0.9822 | 3.61 | 5.39 | 2.53 | 3.75 | 3.23 |
| 15 | 1.0441 | 0.9910 | 3.61 | 5.34 | 2.55 | 3.76 | 3.22 |
| 16 | 1.0563 | 0.9991 | 2.97 | 4.35 | 2.11 | 3.10 | 2.65 |
| 17 | 1.0690 | 1.0087 | 2.99 | 4.35 | 2.14 | 3.13 | 2.67 |
| 18 | 1.0798 | 1.0210 | 2.45 | 3.54 | 1.76 | 2.57 | 2.19 |
| 19 | 1.0908 | 1.0319 | 2.47 | 3.54 | 1.78 | 2.58 | 2.20 |
| 20 | 1.1022 | 1.0409 | 2.48 | 3.54 | 1.80 | 2.60 | 2.21 |
| 21 | 1.1139 | 1.0492 | 2.50 | 3.54 | 1.82 | 2.62 | 2.23 |
| 22 | 1.1260 | 1.0570 | 2.51 | 3.54 | 1.84 | 2.64 | 2.24 |
| 23 | 1.1385 | 1.0716 | 2.53 | 3.54 | 1.86 | 2.66 | 2.25 |
| 24 | 1.1578 | 1.0850 | 3.81 | 5.31 | 2.81 | 4.03 | 3.39 |
| 25 | 1.1755 | 1.1073 | 3.35 | 4.62 | 2.48 | 3.54 | 2.97 |
| 26 | 1.1937 | 1.1373 | 3.34 | 4.57 | 2.49 | 3.54 | 2.96 |
| 27 | 1.2125 | 1.1493 | 3.33 | 4.53 | 2.50 | 3.54 | 2.96 |
| 28 | 1.2321 | 1.1604 | 3.33 | 4.49 | 2.51 | 3.54 | 2.95 |
| 29 | 1.2523 | 1.1900 | 3.32 | 4.45 | 2.52 | 3.54 | 2.94 |
| 30 | 1.2733 | 1.2200 | 3.31 | 4.40 | 2.53 | 3.54 | 2.93 |
| 31 | 1.3000 | 1.2500 | 4.07 | 5.37 | 3.12 | 4.35 | 3.58 |

Over the 31 steps the unit's gm rises by 3.05 times at tt, 5.27 at ss_cold, 2.19 at ff_hot,
3.18 at ss_hot and 2.71 at ff_cold. The largest gm steps at the slow corners (codes 7 to 11)
lie where only ff_hot and tt land; the ss crossings' landings are at codes 16 to 19, where the
ss_cold gm step is 4.4% at most.

Expected landings on these taps, from the data above:

| Trim | gm code, 10 / 5 MHz | Cutoff step (%) |
|---|---|---|
| tt | 14 / 14 | 3.90 / 3.90 |
| ss_cold | 19 / 21 | 3.90 / 3.90 |
| ff_hot | 10 / 9 | 3.90 / 3.90 |
| ss_hot | 26 / 28 | 3.90 / 3.90 |
| ff_cold | 4 / 3 | 3.90 / 3.90 |
| x_ss_cold_typ | 18 / 19 | 3.90 / 3.90 |
| x_ff_hot_3v0 | 10 / 9 | 3.90 / 3.90 |
| x_ss_bcs | 17 / 17 | 4.80 / 4.80 |
| x_ff_wcs | 12 / 14 | 3.90 / 3.05 |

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
towards oscillation. The old q steps of 7.8 to 18.2 mV moved Q by 6.5 to 12.1% at the landings.

The new q taps are graded from 1.25 V downwards, each step the largest that moves Q by at most
6% wherever it reaches within 10 mV of a corner's landing, by at most 10% within 10 mV of a
crossing's landing, and by at most 30 mV anywhere; tap 0 is held at 0.82 V, the old string's
bottom, where regloop checked code 0. The landings (`Q_LANDINGS`) of tt, ss_hot and ff_cold are
where each trim's Q figure crossed 0 dB between its two codes in the response runs on the taps
of commit 6f71605; those of ss_cold and ff_hot are their trimmed codes of the CI run of commit
a1a1af0, and the crossings' are their trimmed codes on the graded taps, each read on the sweep
of the same process, temperature and range. The top tap leaves four codes above ss_hot's
landing in the 5 MHz range, and the bottom three below ff_cold's. vddq still follows vdd down
the window: at every expected landing the q code is within five codes of the gm code, inside
the trim's eight.

| Trim | q code, 10 / 5 MHz | Q step to the code below / above, 10 MHz (%) | 5 MHz (%) |
|---|---|---|---|
| tt | 12 / 14 | 6.00 / 6.00 | 5.26 / 6.00 |
| ss_cold | 14 / 20 | 4.51 / 5.23 | 6.00 / 6.00 |
| ff_hot | 13 / 10 | 5.17 / 5.10 | 6.00 / 6.00 |
| ss_hot | 23 / 27 | 6.00 / 6.00 | 6.00 / 6.00 |
| ff_cold | 4 / 3 | 5.72 / 5.67 | 6.00 / 6.00 |
| x_ss_cold_typ | 16 / 18 | 5.30 / 6.82 | 6.85 / 6.67 |
| x_ff_hot_3v0 | 13 / 9 | 5.17 / 5.10 | 6.00 / 6.00 |
| x_ss_bcs | 18 / 16 | 10.00 / 10.00 | 3.77 / 4.78 |
| x_ff_wcs | 13 / 16 | 5.17 / 5.10 | 7.71 / 10.00 |

The q codes are those nearest the landing voltages, and the trims can take the neighbour on
either side.

## Whole filter

`signoff sim signoff/palm.toml response --corner C --samples 0` ran each corner in both ranges
on the taps of commit f62ba8c, every drawn block extracted and the strings, regulators and logic
as schematic or RTL. The ripple one q code either side is the bench's own figure.

| Figure | tt 10 / 5 MHz | ss_hot 10 / 5 MHz | ff_cold 10 / 5 MHz | Limit or aim |
|---|---|---|---|---|
| gm code | 14 / 14 | 26 / 28 | 4 / 3 | printed |
| q code | 12 / 14 | 23 / 27 | 4 / 3 | printed |
| code room | 12 / 14 | 5 / 3 | 4 / 3 | at least 2 |
| cutoff over target | 1.028 / 1.013 | 1.016 / 1.024 | 1.016 / 1.010 | 0.94 to 1.06 |
| cutoff step (%) | 3.64 / 3.91 | 3.57 / 3.80 | 3.66 / 3.83 | at most 4 |
| ripple (dB) | 0.67 / 0.72 | 0.97 / 0.76 | 0.85 / 0.80 | at most 1.0, aim 0.7 |
| ripple one q code below / above, 10 MHz (dB) | 0.84 / 0.73 | 0.95 / 1.11 | 1.01 / 0.97 | aim 1.0 |
| ripple one q code below / above, 5 MHz (dB) | 0.64 / 0.98 | 0.68 / 0.88 | 0.59 / 1.22 | aim 1.0 |
| stopband (dB) | 61.8 / 60.4 | 62.1 / 60.5 | 61.8 / 60.4 | at least 40 |

Every row of the response bench holds at the three corners, with at least three codes of room
in both strings. On the old taps (CI run of commit a1a1af0) one q code either side reached
1.56 dB at ss_hot in the 5 MHz range and 1.36 dB at tt in the 10 MHz range; here the largest is
1.22 dB (ff_cold, 5 MHz). At the trimmed codes above, one q code moves section 1's isolated Q by
5.3 to 6.0% (tt 6.0 / 6.0% below / above in the 10 MHz range and 5.3 / 6.0% in the 5 MHz range,
ss_hot 6.0 / 6.0% in both, ff_cold 5.7 / 5.7% and 6.0 / 6.0%), against 6.5 to 12.1% on the old
taps. The trimmed ripple and its neighbours stay above the aims at ss_hot and ff_cold
(runs/attempts/q_resolution.md).

The crossing ss, -20 C, 3.0 V with best-case passives, which trimmed on the old taps with a
cutoff step of 8.7% and 8.0%, ran as plain runs of `python3 benches/response.py --corner
x_ss_bcs --range-5m R` (every drawn block extracted, commit f62ba8c):

| Range | gm / q code | Code room | Cutoff over target | Cutoff step (%) | Ripple (dB) | One q code below / above (dB) |
|---|---|---|---|---|---|---|
| 10 MHz | 17 / 17 | 14 | 1.004 | 4.47 | 0.90 | 1.10 / 1.23 |
| 5 MHz | 17 / 17 | 14 | 1.014 | 4.46 | 0.69 | 0.67 / 1.08 |

Its cutoff step is within the 5% that the grading holds wherever a crossing lands. The other
three crossings of runs/crossings/README.md were not run on these taps; their expected steps are
in the table of landings above.

The other benches that include the strings ran once on the same taps, with every drawn block
extracted:

| Bench | Corner | Figure | Limit |
|---|---|---|---|
| railpeak | tt | rail peak 1.2483 V, settled error 4.0 mV | at most 1.30 V, at most 0.02 V |
| regloop | ss_cold | phase margin 86.8 deg (vdd) and 84.4 deg (vddq), worst of codes 0, 16 and 31 | at least 50 deg |
| qslope (signoff/section1.toml) | tt, ss_cold, ff_hot, ss_hot, ff_cold | 8.7, 20.4, 4.2, 11.5 and 6.2% per code | at least 0.5% |

Each ran by `signoff sim signoff/palm.toml BENCH --corner C` (qslope by `signoff sim
signoff/section1.toml qslope --corner C`). Before the change, CI gave 88.2 and 83.8 deg at
ss_cold and a rail peak of 1.2544 V at tt.

## Run time

The strings' devices are most of the nodes that ngspice solves outside the signal path. In
the response bench at tt the ac deck ac_g14_q14 and its operating point deck took 48.4 s and
27.4 s in the 10 MHz range (44.5 s and 28.6 s in the 5 MHz range) with the strings of whole
units (commit 21d67f3), and 21.1 s and 10.4 s (20.0 s and 9.5 s) with the exact strings of
commit 3aec839, which have the device count of these, from the file times of the run folders
of `signoff sim signoff/palm.toml response --corner tt --samples 0`. Both runs shared the
machine with other benches at a load average of about 9 on 8 cores. The whole nominal run at
tt took 478 s before and 311 s after (commit 3aec839), and 336 s on the taps of commit f62ba8c,
whose trims took the same six and three ac runs.
