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

The arrays were first sized for WINDOW_SCALE = 0.78 of the unit gm and resized on a grid of
drawn and extracted points at that scale. The window's trims then moved the scale to 0.81 and
the 5 MHz banks took a Q tilt (``BANK_Q_CORRECTION``, runs/review/bank_loss.md), and the
resize was made again the same way. The schematic design at 0.81 has 132 and 209 units a side
on node 1 (main, bank) and 16 and 48 on node 2.

### Resize

Each point below was drawn, extracted and measured at tt, because a changed count can change
an array's shape and with it the drawn wiring: from the first point, the script's proposal of
node 2 main +1 added 1.03% to C1 C2 where a unit is 1.9% of node 2 and the wiring it brought
did the rest. A node 1 unit is 0.55% of node 1 in the 10 MHz range and 0.25% in the 5 MHz
range, so only a few points fall within 0.1%. Each point ran
`python3 scripts/gen_capacitors.py`, `make cells build/extracted/section1.spice` and
`python3 scripts/node_capacitance.py --corners tt` with the offsets in palm/synthesis.py.

| main n1, n2 (banks -5, +1) | C1 C2, 10 MHz | C1 C2, 5 MHz |
|---|---|---|
| -5, -4 | -0.178% | -0.134% |
| -8, -3 | +0.855% | +0.498% |
| -9, -4 | -2.300% | -1.137% |
| -7, -4 | -1.239% | -0.636% |
| -6, -4 | -0.709% | -0.385% |
| -4, -4 | +0.353% | +0.117% |
| -11, -3 | -0.779% | -0.266% |
| -10, -3 | -0.234% | -0.011% |
| -13, -3 | -1.867% | -0.774% |
| -15, -3 | -2.956% | -1.283% |
| -12, -2 | +0.424% | +0.412% |
| -13, -2 | -0.130% | +0.155% |
| -14, -2 | -0.685% | -0.102% |
| 0, -5 | +1.006% | +0.348% |
| -1, -5 | +0.485% | +0.100% |
| -2, -5 | -0.036% | -0.149% |

| bank n1, n2 (mains -2, -5) | C1 C2, 5 MHz |
|---|---|
| -5, +1 | -0.149% |
| -4, +1 | +0.100% |
| -5, +2 | +1.104% |
| -6, +2 | +0.852% |

The chosen offsets are main -2 and bank -4 on node 1, main -5 and bank +1 on node 2
(``SECTION1_LAYOUT_UNITS``), which draw 130, 205, 11 and 49 units a side. With node 2 one unit
lower and node 1 three higher than at the first point, C1/C2 of section 1 rises by about 3.5%,
about 1.7% of its Q, which q_code takes up with the other sections.

### After the resize

`python3 scripts/node_capacitance.py --corners tt ss_cold ff_hot ss_hot ff_cold --output
runs/review/r12_node_capacitance.json`:

| corner | 10 MHz C1 C2 residual | 5 MHz C1 C2 residual | unit capacitor (fF) |
|---|---|---|---|
| tt | -0.036% | +0.100% | 49.99 |
| ss_cold | -1.162% | -0.377% | 54.89 |
| ff_hot | +1.118% | +0.648% | 45.09 |
| ss_hot | -1.135% | -0.354% | 54.91 |
| ff_cold | +1.049% | +0.601% | 45.08 |

The resize holds at tt only. The MIM units follow the cap corner while the extracted wiring
does not, so the units taken out for the wiring weigh about 10% more or less there. The
residual moves section 1's f0 by about +0.57% at the slow corners and -0.55% at the fast ones
in the 10 MHz range, and by about half that in the 5 MHz range.

### Layout checks

In the CI run of commit 8eceba8 the resized layout (347.3 um by 282.5 um, 98124 um²) passes
DRC, LVS (1034 devices and 10 ports) and extraction (1835 fF of wiring) in
signoff/section1.toml, which ends SIGNOFF PASS at five corners with both planted faults caught,
and `make test` passes the rule check (LU.b worst distance 10.9 um, no wide-metal violation).
Each quadrant of a main array is at least three units wide, so that both of its TopMetal2 lines
land on it, and each bank reaches out under its p line. Node 2 main arrays of 4 to 30 units,
with node 1 arrays from 60 to 180 units and banks from 3 to 260, were drawn in a copy of the
tree and pass DRC and LVS, with no Metal5 of another net within 1 um of a bank plate.

The q_slope row (benches/qslope.sp, swept to 28 MHz, rails from spice/rails.spice), same run,
extracted section 1:

| corner | Q rise per code |
|---|---|
| tt | 15.0% |
| ss_cold | 47.0% |
| ff_hot | 6.6% |
| ss_hot | 21.1% |
| ff_cold | 10.1% |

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
