# Section 1 extracted against its schematic

Section 1 is drawn by layout/section1.py and extracted by signoff (capacitance only). The
runs below compare the extracted section with the section as designed: the schematic with
the synthesis' unit counts and its 20 fF wire estimate on each node side
(build/cells/section1_design.spice).

## Differential node capacitance (design review R11, R12)

`python3 scripts/node_capacitance.py --corners tt ss_cold ff_hot` drives each node pair with
a differential ac current at fp (10 MHz range, bank_en low) or 5 MHz (bank_en high), with the
other pair at ac ground, vdd at code 16 and vddq at code 12. C = Im(2 I / Vd) / w, so p-to-n
coupling counts twice, as the filter's signal sees it.

First extraction, with the design's counts (175, 221, 29 and 70 units a side):

| range | node | design fF | extracted fF | change |
|---|---|---|---|---|
| 10 MHz | n1 | 11225.8 | 11716.1 | +4.37% |
| 10 MHz | n2 | 3437.1 | 3641.7 | +5.96% |
| 5 MHz | n1 | 22219.7 | 22763.0 | +2.45% |
| 5 MHz | n2 | 6915.9 | 7134.2 | +3.16% |

The extracted wiring adds about 490 fF to node 1 and 205 fF to node 2 in the 10 MHz range,
about 100 fF of each through the floating bank's bottom plate. The mains were then set in the
10 MHz range and the banks in the 5 MHz range, each by drawing, extracting and measuring a
small grid of unit changes, because a changed count also changes the drawn wiring (a single
step from the linear estimate overshot to -0.39% on C1 C2). Mains -11 units on node 1 and -4
on node 2, banks -2 on node 1 and none on node 2, are the choices that hold C1 C2 within 0.1%
with the least change of C1/C2 (``SECTION1_LAYOUT_UNITS`` in palm/synthesis.py).

| main n1, n2 | C1 C2 residual, 10 MHz |
|---|---|
| -10, -4 | +0.336% |
| -11, -4 | -0.098% |
| -12, -4 | -0.531% |
| -13, -3 | +0.053% (C1/C2 -3.2%) |

| bank n1, n2 (mains -11, -4) | C1 C2 residual, 5 MHz |
|---|---|
| -2, 0 | -0.054% |
| -1, 0 | +0.166% |
| 0, 0 | +0.385% |

After the resize (runs/review/r12_node_capacitance.json):

| corner | range | n1 change | n2 change | C1 C2 residual |
|---|---|---|---|---|
| tt | 10 MHz | -0.369% | +0.272% | -0.098% |
| tt | 5 MHz | -0.385% | +0.333% | -0.054% |
| ss_cold | 10 MHz | -0.760% | -0.225% | -0.984% |
| ss_cold | 5 MHz | -0.604% | +0.077% | -0.528% |
| ff_hot | 10 MHz | +0.081% | +0.796% | +0.878% |
| ff_hot | 5 MHz | -0.125% | +0.625% | +0.499% |

The resize holds at tt only. The MIM units follow the cap corner (54.89 fF at ss_cold, 45.09 fF
at ff_hot) while the extracted wiring does not, so the units taken out for the wiring weigh
10% more or less there. The residual moves section 1's f0 by about +0.49% at ss_cold and
-0.44% at ff_hot against its design. Sections 2 and 3 hold estimated wiring that scales the
same way, so this is the part of the 0.5% matching budget that the corners take up.

## Section poles inside the filter (pending key section_matching, review R10 and R11)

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
