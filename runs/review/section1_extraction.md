# Section 1 extracted against its schematic

Section 1 is drawn by layout/section1.py and extracted by signoff (capacitance only). The
runs below compare the extracted section with the section as designed: the schematic with
the synthesis' unit counts and its 20 fF wire estimate on each node side
(build/cells/section1_design.spice).

## Differential node capacitance (design review R11, R12)

`python3 scripts/node_capacitance.py --corners C ...` drives each node pair with a
differential ac current at fp (10 MHz range, bank_en low) or 5 MHz (bank_en high), with the
other pair at ac ground, vdd at code 16 and vddq at code 12. C = Im(2 I / Vd) / w, so p-to-n
coupling counts twice, as the filter's signal sees it. The design column is the schematic
design (build/cells/section1_design.spice) measured the same way, and the extracted column is
build/extracted/section1.spice from `make build/extracted/section1.spice`.

The arrays are sized for WINDOW_SCALE = 0.78 of the unit gm (palm/synthesis.py). The
schematic design then has 125 and 175 units a side on node 1 (main, bank) and 14 and 54 on
node 2. The layout offsets carried over from the unscaled arrays (main -11, bank -2 on node 1,
main -4 on node 2) left both nodes low at tt:

| range | node | design fF | extracted fF | change |
|---|---|---|---|---|
| 10 MHz | n1 | 8673.7 | 8551.7 | -1.406% |
| 10 MHz | n2 | 2653.0 | 2603.2 | -1.875% |
| 5 MHz | n1 | 17369.0 | 17193.7 | -1.009% |
| 5 MHz | n2 | 5332.0 | 5291.4 | -0.762% |

C1 C2 was 3.26% low in the 10 MHz range and 1.76% low in the 5 MHz range. The smaller arrays
carry less wiring than the offsets took out.

### Resize

Each point below was drawn, extracted and measured at tt, because a changed count can change
an array's shape and with it the drawn wiring. The linear step that the script proposes from
the first extraction (mains -15 and -1) added 169 fF to node 2 where its three units
were expected to add 150 fF, because the quadrants grew by a row.
A node 2 unit is 1.9% of node 2 and a node 1 unit 0.58% of node 1, so in the 10 MHz range only
one point near the design holds C1 C2 within 0.1%: node 2 stays one unit low and node 1 takes
up the step, at the cost of C1/C2.

| main n1, n2 (banks -2, 0) | C1 C2, 10 MHz | C1/C2, 10 MHz |
|---|---|---|
| -11, -4 | -3.255% | +0.48% |
| -15, -1 | +0.148% | -8.25% |
| -12, -2 | -0.215% | -3.69% |
| -9, -3 | -0.329% | -0.24% |
| -8, -3 | +0.231% | +0.32% |
| -5, -4 | +0.044% | +3.90% |
| -2, -5 | -0.203% | +7.62% |

| bank n1, n2 (mains -5, -4) | C1 C2, 5 MHz | C1/C2, 5 MHz |
|---|---|---|
| -2, 0 | -0.097% | +1.44% |
| -3, 0 | -0.374% | +1.16% |
| -4, +1 | +0.260% | -0.04% |
| -5, +1 | -0.020% | -0.32% |
| -6, +1 | -0.469% | -0.74% |

The chosen offsets are main -5 and bank -5 on node 1, main -4 and bank +1 on node 2
(``SECTION1_LAYOUT_UNITS``), which draw 120, 170, 10 and 55 units a side. The 10 MHz point
raises section 1's C1/C2 by 3.9%, about 2% of Q, which q_code takes up together with the other
sections. The -8, -3 point keeps C1/C2 within 0.4% but leaves C1 C2 0.23% high.

### After the resize

`python3 scripts/node_capacitance.py --corners tt ss_cold ff_hot ss_hot ff_cold --output
runs/review/r12_node_capacitance.json`:

| corner | range | n1 change | n2 change | C1 C2 residual |
|---|---|---|---|---|
| tt | 10 MHz | +1.955% | -1.875% | +0.044% |
| tt | 5 MHz | -0.170% | +0.150% | -0.020% |
| ss_cold | 10 MHz | +1.638% | -2.546% | -0.949% |
| ss_cold | 5 MHz | -0.396% | -0.076% | -0.472% |
| ff_hot | 10 MHz | +2.325% | -1.218% | +1.079% |
| ff_hot | 5 MHz | +0.098% | +0.405% | +0.503% |
| ss_hot | 10 MHz | +1.663% | -2.522% | -0.901% |
| ss_hot | 5 MHz | -0.386% | -0.055% | -0.441% |
| ff_cold | 10 MHz | +2.272% | -1.261% | +0.982% |
| ff_cold | 5 MHz | +0.080% | +0.367% | +0.448% |

The resize holds at tt only. The MIM units follow the cap corner (54.89 fF at ss_cold and
ss_hot, 45.09 fF at ff_hot and ff_cold) while the extracted wiring does not, so the units
taken out for the wiring weigh about 10% more or less there. The residual moves section 1's f0
by about +0.47% at the slow corners and -0.5% at the fast ones in the 10 MHz range, and by
half that in the 5 MHz range.

### Layout checks

On the resized layout (347.3 um by 275.6 um, 95717 um²), `signoff run signoff/section1.toml`
passes DRC, LVS (954 devices and 10 ports) and extraction (1773 fF of wiring), and `make test`
passes the rule check (LU.b worst distance 11.2 um, no wide-metal violation). Each quadrant of
a main array is at least three units wide, so that both of its TopMetal2 lines land on it,
and each bank reaches out under its p line. Node 2 main arrays of 4 to 30 units, with node 1
arrays from 60 to 180 units and banks from 3 to 260, were drawn in a copy of the tree and pass
DRC and LVS, with no Metal5 of another net within 1 um of a bank plate.

The same run fails its q_slope row, and so cannot judge the transconductor_quad_swapped
fault, while section1_mirrored_drains is caught by LVS. With the smaller arrays section 1's
peak at ff_cold lies at 16.6 MHz (code 12), above the end of benches/qslope.sp's 4 to 16 MHz
sweep, so its f2 measure finds nothing. The ff_cold deck that signoff wrote, swept to 24 MHz
and run alone with ngspice, gives 11.19% per code. Figures of the run, extracted section 1,
benches/qslope.sp on the rails of spice/rails.spice:

| corner | Q at code 12 | Q at code 20 | Q rise per code |
|---|---|---|---|
| tt | 9.93 | 26.85 | 21.28% |
| ss_cold | 11.87 | 112.6 | 106.1% |
| ff_hot | 7.67 | 11.77 | 6.67% |
| ss_hot | 11.02 | 50.31 | 44.59% |
| ff_cold | no value | no value | no value (11.19% swept to 24 MHz) |

## Section poles inside the filter (pending key section_matching, review R10 and R11)

The figures in this section and the next come from the arrays before WINDOW_SCALE was
applied and have not been run again on the present ones.

`python3 scripts/section_poles.py --view V --range-5m R --output ...` trims the whole
filter at tt and fits each section's V(n2)/V(in) with four poles and two zeros, which
separates the section's pole pair from its input mirror's pole. The design view is run at the
extracted view's trimmed codes, so only section 1's drawing differs
(runs/review/section_poles/).

| range | codes gm/q | view | section 1 f0/fp | section 2 | section 3 |
|---|---|---|---|---|---|
| 10 MHz | 17/14 | design | 1.02688 | 0.85234 | 0.50091 |
| 10 MHz | 17/14 | extracted | 1.02751 | 0.85234 | 0.50091 |
| 5 MHz | 18/18 | design | 1.03312 | 0.84972 | 0.48590 |
| 5 MHz | 18/18 | extracted | 1.03349 | 0.84972 | 0.48590 |

Extraction moves section 1's pole by +0.061% in the 10 MHz range and +0.036% in the 5 MHz
range against sections 2 and 3, inside the 0.5% budget. The fit's worst error is 2.3e-4.
Against the prototype, sections 2 and 3 sit 0.68% and 4.6% above section 1 in the 10 MHz
range and -0.21% and +0.89% in the 5 MHz range; this placement is the design's, fitted so that
the output pole leaves the passband equiripple.

## The filter with extracted section 1

`signoff sim signoff/palm.toml response --corner C --samples 0`, extracted section 1 in
place (the tt run before the trim's ripple choice, the other two after it):

| corner | cutoff over synthesised, 10 / 5 MHz | ripple dB, 10 / 5 MHz | codes gm/q, 10 / 5 MHz |
|---|---|---|---|
| tt | 1.0159 / 1.0156 | 0.50 / 0.70 | 17/14, 18/19 |
| ss_cold | 1.0077 / 1.0090 | 0.79 / 0.89 | 22/15, 24/21 |
| ff_hot | 1.0189 / 1.0168 | 0.63 / 0.62 | 14/17, 13/19 |

With the design schematic the CI run of commit 52461ab gave ripple 0.66 / 0.72 dB at tt.
