# Graded string DACs

The gm and q rails each come from a 5-bit rppd string of 500 units of about 2.17 kohm
(1.08 Mohm, 1.20 uA from vref at 1.30 V). scripts/gen_string_dac.py writes both strings
(spice/string_dac_gm.spice, spice/string_dac_q.spice), the code-to-rail table palm/rails.py
and the plain decks' parameters spice/rails.spice, with every tap voltage in the netlists'
headers. Its inputs are the unit transconductor's gm against its rail at the five corners
(unit_gm.json, from `python3 scripts/unit_gm_sweep.py`, schematic cell, inputs and outputs at
half the rail, vddq on the same rail) and the gm that each corner needs for its cutoff.

Between the taps every unit is its own device (w=0.5u l=4u), so that each step keeps its
ratio. The legs without a tap, 328 units below the gm string's tap 0, and 316 below and 30
above the q string's taps, are drawn as longer rppd devices of at most 20 units each (17, and
16 plus 2 devices), each as long as its whole number of units at the typical corner: an rppd of
w=0.5u is 140.3 ohm of ends and 507.81 ohm per um of body (ngspice op at l=4u, 80u and 160u,
res_typ, 27 C). The ends do not follow the res corner, so the legs move against the units. An
op of each string at codes 0, 4, 16 and 31 gave the header's taps within 0.1 mV at tt; at ss,
85 C with worst-case passives the taps sat up to 2.7 mV higher (tap 0 of the gm string
0.8556 V), and at ff, -20 C with best-case passives up to 3.0 mV lower (0.8499 V), in each case
towards the middle of the code range from that corner's landing band. The rppd mismatch
scales with area: 60 draws each of a unit and of a 20-unit device (res_typ_mismatch) gave 1.38%
and 0.33%, against 0.31% for 20 units in series. The 1000 unit devices of the earlier strings
more than doubled each run of the filter (runs/attempts/ci_time.md).

## Grading

The top tap is vref (1.30 V, the rail-peak limit) and the string is graded downwards, one code
at a time, each step the most whole units that keep the cutoff step within 3.9% for every
corner whose trim can land there. A corner's landing band is the gm that puts its cutoff on
target in either range, plus and minus 4.5%, from `NEEDED_GM_US` scaled by `WINDOW_SCALE`.
ff_cold also governs every code below its band and ss_hot every code above it. Between the
bands, where no corner's trim lands, tt's cutoff step may reach 6%. The cutoff moves faster than
the unit's gm at a fixed input common mode, because the node common mode follows vdd, so each
corner's gm step is held to 1.039 to the power 1/k, with k (`CUTOFF_PER_GM`) 1.05 at tt, 1.10
at the slow corners, 1.09 at ff_cold and 1.25 at ff_hot, from the trims below.

`NEEDED_GM_US` and k come from whole-filter trims on the design view of section 1 with the
arrays at `WINDOW_SCALE` 0.78 and a first grading (plain runs of `python3 benches/response.py`
with PALM_SECTION1=design at each corner and range, not kept). Each needed gm is the unit gm
at the rail where the cutoff crosses its target between the two trimmed gm codes, over 0.78.
Those trims landed on gm_code 1 at ff_cold in the 5 MHz range and 28 at ss_hot, so the arrays
were scaled to `WINDOW_SCALE` 0.81 and the bands narrowed until the landing codes predicted by
the same data left three or more codes at each end.

The q string takes the same grading continued four codes further down and stops four codes
below vref, so each q code sits four gm codes lower in voltage. vddq follows vdd down the window
because the quad's common mode must stay near vddq/2, and at ff_cold the q trim lands a code
or two below the gm trim in voltage, while at ss_hot it lands several codes below.

## Taps

`python3 scripts/gen_string_dac.py --steps` prints the gm step per code at each corner on the
gm taps. The step is that of the unit's gm at a fixed input common mode; the cutoff step at
each trimmed code is printed by the response bench (response.gm_step_pct).

| code | gm rail (V) | q rail (V) | gm step tt (%) | ss_cold | ff_hot | ss_hot | ff_cold |
|---|---|---|---|---|---|---|---|
| 0 | 0.8528 | 0.8216 | | | | | |
| 1 | 0.8606 | 0.8294 | 3.06 | 5.09 | 1.97 | 3.09 | 2.77 |
| 2 | 0.8684 | 0.8372 | 2.99 | 4.97 | 1.94 | 3.03 | 2.70 |
| 3 | 0.8788 | 0.8450 | 3.91 | 6.49 | 2.54 | 3.96 | 3.53 |
| 4 | 0.8892 | 0.8528 | 3.80 | 6.27 | 2.48 | 3.86 | 3.42 |
| 5 | 0.8996 | 0.8606 | 3.69 | 6.05 | 2.43 | 3.76 | 3.33 |
| 6 | 0.9152 | 0.8684 | 5.40 | 8.82 | 3.57 | 5.51 | 4.85 |
| 7 | 0.9308 | 0.8788 | 5.18 | 8.36 | 3.45 | 5.30 | 4.65 |
| 8 | 0.9438 | 0.8892 | 4.14 | 6.59 | 2.78 | 4.25 | 3.71 |
| 9 | 0.9568 | 0.8996 | 4.00 | 6.31 | 2.71 | 4.12 | 3.59 |
| 10 | 0.9698 | 0.9152 | 3.87 | 6.04 | 2.64 | 3.99 | 3.47 |
| 11 | 0.9854 | 0.9308 | 4.50 | 6.96 | 3.09 | 4.65 | 4.03 |
| 12 | 1.0036 | 0.9438 | 5.05 | 7.74 | 3.50 | 5.24 | 4.52 |
| 13 | 1.0166 | 0.9568 | 3.45 | 5.21 | 2.41 | 3.59 | 3.09 |
| 14 | 1.0296 | 0.9698 | 3.35 | 5.00 | 2.35 | 3.48 | 3.00 |
| 15 | 1.0426 | 0.9854 | 3.25 | 4.81 | 2.30 | 3.39 | 2.90 |
| 16 | 1.0556 | 1.0036 | 3.15 | 4.63 | 2.24 | 3.29 | 2.82 |
| 17 | 1.0790 | 1.0166 | 5.51 | 8.05 | 3.94 | 5.77 | 4.92 |
| 18 | 1.0894 | 1.0296 | 2.33 | 3.34 | 1.68 | 2.44 | 2.08 |
| 19 | 1.0998 | 1.0426 | 2.27 | 3.25 | 1.65 | 2.39 | 2.03 |
| 20 | 1.1102 | 1.0556 | 2.22 | 3.16 | 1.62 | 2.34 | 1.98 |
| 21 | 1.1206 | 1.0790 | 2.18 | 3.07 | 1.59 | 2.29 | 1.94 |
| 22 | 1.1310 | 1.0894 | 2.13 | 2.99 | 1.56 | 2.24 | 1.90 |
| 23 | 1.1414 | 1.0998 | 2.08 | 2.91 | 1.53 | 2.20 | 1.86 |
| 24 | 1.1700 | 1.1102 | 5.61 | 7.81 | 4.13 | 5.93 | 4.98 |
| 25 | 1.1856 | 1.1206 | 2.89 | 3.96 | 2.15 | 3.06 | 2.57 |
| 26 | 1.2038 | 1.1310 | 3.27 | 4.46 | 2.45 | 3.47 | 2.90 |
| 27 | 1.2220 | 1.1414 | 3.15 | 4.27 | 2.37 | 3.35 | 2.80 |
| 28 | 1.2402 | 1.1700 | 3.05 | 4.09 | 2.30 | 3.24 | 2.70 |
| 29 | 1.2584 | 1.1856 | 2.94 | 3.93 | 2.24 | 3.14 | 2.60 |
| 30 | 1.2792 | 1.2038 | 3.25 | 4.31 | 2.48 | 3.48 | 2.87 |
| 31 | 1.3000 | 1.2220 | 3.13 | 4.12 | 2.41 | 3.35 | 2.76 |

Over the 31 steps the unit's gm rises by 2.91 times at tt, 4.88 at ss_cold, 2.13 at ff_hot,
3.04 at ss_hot and 2.60 at ff_cold. The gm steps of 5.1 to 5.6% at tt (codes 6, 7, 12, 17 and 24)
lie between the bands, where no corner's trim lands.
