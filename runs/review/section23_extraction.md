# Sections 2 and 3 extracted against their schematics

Sections 2 and 3 are drawn by layout/section.py and extracted by signoff, capacitance only
(`make build/extracted/section2.spice build/extracted/section3.spice`, which runs
`signoff extract signoff/sectionN.toml sectionN`). Every figure below was measured in the
working tree on commit 16bbb33 with the changes that this record describes, and none of them
comes from a CI run.

## Differential node capacitance

`python3 scripts/node_capacitance.py --section N --corners C ...` measures each node as for
section 1 (runs/review/section1_extraction.md): a differential ac current at fp into one node
pair, the other pair at ac ground, vdd at code 16 and vddq at code 12, and C = Im(2 I / Vd) / w.
The schematic reference is the section as designed, build/cells/sectionN_design.spice, with
the synthesis' unit counts and trim and the 20 fF wire estimate on each node side, and the
extracted view is build/extracted/sectionN.spice. Each section carries the load that it sees in
palm_core: section 2 drives section 3's input mirrors (current_mirror nin=33 n1=16 n2=1) and
section 3 drives the output stage (spice/output_stage.spice) with 2 pF on each output.

The script now measures the design netlist directly instead of subtracting the layout's unit
changes from the drawn schematic, so that a resized trim needs no estimate. For section 1 both
ways give the same figures: at tt, C1 C2 of the extracted section 1 is -0.022% off its
schematic in the 10 MHz range and +0.106% in the 5 MHz range, on the present drawing by
layout/section.py. Section 1's record gives -0.036% and +0.100% on its drawing by
layout/section1.py, before commit 16bbb33. The 5 MHz figure now lies 0.006% outside the
resize's 0.1%, and C1/C2 is +8.208% and +2.066% off the schematic; section 1's offsets were
kept as they were.

## Resize

The offsets sit in `LAYOUT_UNITS` in palm/synthesis.py, which also holds section 1's. Each
point was drawn, extracted and measured at tt with `python3 scripts/gen_capacitors.py`,
`make cells layout`, `make build/extracted/section2.spice build/extracted/section3.spice` and
`python3 scripts/node_capacitance.py --section N --corners tt`. The script proposes the next
point from the last drawing, searching both ranges together: C1 C2 within 0.1% in each range
first, then the smallest change of C1/C2. A redraw changes the arrays' shapes and with them the
wiring by 10 to 50 fF on a node, so each proposal was checked on its own drawing.

Section 2, extracted against schematic at tt (main n1, n2; bank n1, n2):

| offsets | C1 C2, 10 MHz | C1/C2, 10 MHz | C1 C2, 5 MHz | C1/C2, 5 MHz |
|---|---|---|---|---|
| 0, 0; 0, 0 | +14.966% | -1.360% | +7.693% | -0.605% |
| -10, -2; -1, 0 | -1.252% | -5.038% | -0.589% | -2.776% |
| -6, -3; -1, 0 | +0.031% | +0.930% | +0.004% | +0.170% |

Section 3 has a trim capacitor on node 1's main array, so its main was set by whole units and
the trim's fraction of a unit, and C1 C2 holds in the 10 MHz range without a change of C1/C2.
The 5 MHz banks have no trim. A node 1 bank unit is 1.0% of that node and a node 2 unit 1.9%,
so C1 C2 falls within 0.1% there only with a change of C1/C2.

| main n1 (trim), n2; bank n1, n2 | C1 C2, 10 MHz | C1/C2, 10 MHz | C1 C2, 5 MHz | C1/C2, 5 MHz |
|---|---|---|---|---|
| 0 (0.4133), 0; 0, 0 | +19.535% | -0.846% | +9.687% | +0.139% |
| -6 (0.9823), -2; -4, +2 | -1.315% | -2.539% | -0.573% | -8.787% |
| -3 (0.7793), -3; -8, +4 | -0.304% | +6.589% | -0.474% | -11.786% |
| -5 (0.8203), -2; -2, +1 | -0.259% | -0.440% | -0.102% | -3.940% |
| -5 (0.9531), -2; -2, +1 | -0.000% | -0.181% | +0.032% | -3.811% |
| -5 (0.9531), -2; 0, 0 | +0.170% | -0.095% | +0.499% | +0.129% |

The point at banks 0, 0 was predicted at +0.19% in the 5 MHz range and its wiring gave
+0.499%, so the banks went back to -2, +1.

The trim at 0.9531 of a unit first had a side of 5.585 um. layout/section.py centres the trim
on a TopMetal2 line, which put its plate, vias and Metal5 tongue half a grid step off, and
signoff/section3.toml failed DRC on the 5 nm grid rules (mim, Metal5, TopMetal1, Vmim,
TopVia2). `synthesis.trim_side` now rounds the side to 10 nm, so the trim is 5.580 um; the
design's trim keeps its 3.660 um. The final drawing below was made after that change.

The chosen offsets draw these units a side, against the schematic design's:

| node | main | bank |
|---|---|---|
| section 2 node 1 | 68 (74) | 112 (113) |
| section 2 node 2 | 10 (13) | 41 (41) |
| section 3 node 1 | 28 and a 0.9531 trim (33 and 0.4133) | 48 (50) |
| section 3 node 2 | 5 (7) | 30 (29) |

## After the resize

`python3 scripts/node_capacitance.py --section N --corners tt ss_cold ff_hot --output
runs/review/sectionN_node_capacitance.json`, on the final drawing, extracted against
schematic:

| section | corner | C1 C2, 10 MHz | C1/C2, 10 MHz | C1 C2, 5 MHz | C1/C2, 5 MHz | unit (fF) |
|---|---|---|---|---|---|---|
| 2 | tt | +0.031% | +0.930% | +0.004% | +0.170% | 49.99 |
| 2 | ss_cold | -1.074% | +1.108% | -0.554% | +0.204% | 54.89 |
| 2 | ff_hot | +1.214% | +0.816% | +0.653% | +0.148% | 45.09 |
| 3 | tt | -0.004% | -0.184% | +0.031% | -3.812% | 49.99 |
| 3 | ss_cold | -1.429% | -0.178% | -0.630% | -3.998% | 54.89 |
| 3 | ff_hot | +1.511% | -0.114% | +0.792% | -3.601% | 45.09 |

C1 C2 holds within 0.1% at tt in both ranges. As in section 1, the MIM units follow the cap
corner and the extracted wiring does not, which leaves about 1% to 1.5% at the other corners:
in the 10 MHz range section 3's f0 moves by about +0.7% at ss_cold and -0.75% at ff_hot, and
section 2's by +0.54% and -0.61%. The C1/C2 changes move Q by about half their size:
section 2 by +0.5% in the 10 MHz range, and section 3 by -1.9% in the 5 MHz range, which
q_code takes up with the other sections.

## Layout checks

`signoff run -j 1 signoff/sectionN.toml` on the final drawing, one at a time:

| configuration | verdict | layout | LVS | wiring | spec |
|---|---|---|---|---|---|
| section1 | SIGNOFF PASS | 98124 um² | 1034 devices, 10 ports | 1835 fF | q_slope 6.64% to 46.98%, both faults caught |
| section2 | SIGNOFF PASS | 98093 um² | 654 devices, 10 ports | 1573 fF | f0 6.470 to 12.966 MHz (5.45 to 13.74) |
| section3 | SIGNOFF PASS | 75421 um² | 364 devices, 10 ports | 1135 fF | f0 3.769 to 7.454 MHz (3.36 to 8.46) |

Section 2's f0 rose by about 7% with the resize, from 6.006 to 12.17 MHz in the run of the
same configuration that build/signoff held on 16bbb33 before it, and its fast cold corner now
sits 5.6% under the row's upper bound. `make test` passes: the rule check (LU.b worst distance 10.9, 11.8 and
13.8 um in sections 1 to 3, no wide-metal violation) and 239 tests.

## Section poles inside the trimmed filter

`python3 scripts/section_poles.py --view V --range-5m R --output runs/review/section_poles/V_rR.json`
trims the whole filter at tt and fits each section's V(n2)/V(in) with four poles and two zeros.
The extracted view has all four drawn blocks extracted (sections 1 to 3 and the output stage);
the design view has every section as designed, with its wire estimates, and the output stage as
schematic. The design view in the 5 MHz range was run at the extracted view's trimmed codes
(`--codes 14 14`), since its own trim landed on q_code 15; in the 10 MHz range both trims
landed on 14/14. Each cell gives f0/fp and, in brackets, Q.

| range | codes gm/q | view | section 1 | section 2 | section 3 |
|---|---|---|---|---|---|
| 10 MHz | 14/14 | design | 1.04017 (8.859) | 0.86520 (2.324) | 0.50906 (0.730) |
| 10 MHz | 14/14 | extracted | 1.04041 (10.190) | 0.86510 (2.341) | 0.50888 (0.732) |
| 5 MHz | 14/14 | design | 1.03246 (8.308) | 0.85162 (2.214) | 0.49330 (0.685) |
| 5 MHz | 14/14 | extracted | 1.03202 (8.568) | 0.85163 (2.216) | 0.49319 (0.671) |

From the design view to the extracted one, section 1's pole moves against section 2's by
+0.035% and against section 3's by +0.059% in the 10 MHz range, and by -0.045% and -0.023% in the
5 MHz range, inside the 0.5% matching budget. The fit's worst error is 4.7e-04. Section 1's Q
rises from 8.86 to 10.19 in the 10 MHz range and from 8.31 to 8.57 in the 5 MHz range: its
resize held C1 C2 but left C1/C2 +8.2% and +2.1% off the schematic (above), and a high-Q
section's Q follows its losses as well as that ratio. These are plain runs in the working tree
at commit a2aa81b, outside CI.

## Not run

The node capacitance at ss_hot and ff_cold was not run. The whole filter with every drawn block
extracted is judged by the CI run named in the README.
