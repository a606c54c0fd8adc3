# Sections resized on both nodes

Every drawn section now holds both of its nodes to the schematic's in each range, C1 C2 within
0.1% and C1/C2 within 0.5% (design review R21 and R32). Whole 50 fF units cannot, since one unit
is 2 to 4% of node 2, so every main array and every bank carries one trim capacitor of 0.3 to
1.3 units beside its whole units (`LAYOUT_UNITS` in palm/synthesis.py, "trim" and
"bank_trim"). A main trim sits above the array's dummy ring on a tongue of its plate, the p trim
under the left p line and the n trim under the right n line, as section 3's node 1 had it. A bank
trim takes the slot after the bank's last unit, under the bank's own TopMetal1 sheet, and is
switched with the bank. spice/capacitors.spice (scripts/gen_capacitors.py) carries the same
trims, and with it build/cells/sectionN.spice, so LVS compares them.

## Method

`python3 scripts/node_capacitance.py --section N --corners tt` measures each node by
differential ac against the section as designed (build/cells/sectionN_design.spice), mains from
the 10 MHz range and banks from the 5 MHz range. For each array it proposes the whole units and
trim that bring the node back, the banks after the mains' change, which the 5 MHz nodes carry
too. Each step was `python3 scripts/gen_capacitors.py`, `make cells layout`, `make
build/extracted/section1.spice build/extracted/section2.spice build/extracted/section3.spice`
and the script for each section, with the proposals written into `LAYOUT_UNITS`. A change of a
trim's size moves its plate's own wiring, so the proposals were drawn again until both figures
held. The layout moved twice on the way (node tracks from 1.8 to 1.0 um, and the risers to each
node's own centroid, runs/review/node_resistance.md), and two more steps followed each move.

## Result

Extracted against schematic at tt. Before is the layout of commit 21d67f3, after is the final
drawing of this record's commit (runs/review/section_resize.json).

| Section, range | C1 C2 before | C1/C2 before | C1 C2 after | C1/C2 after |
|---|---|---|---|---|
| 1, 10 MHz | -0.022% | +8.208% | -0.000% | +0.002% |
| 1, 5 MHz | +0.106% | +2.066% | -0.000% | +0.001% |
| 2, 10 MHz | +0.031% | +0.930% | +0.000% | -0.002% |
| 2, 5 MHz | +0.004% | +0.170% | +0.002% | -0.003% |
| 3, 10 MHz | -0.004% | -0.184% | +0.001% | -0.005% |
| 3, 5 MHz | +0.031% | -3.812% | +0.003% | -0.003% |

The arrays as drawn, units a side and the trim in units, against the schematic design:

| Node | Main | Bank | Design main, bank |
|---|---|---|---|
| section 1 node 1 | 121 + 0.6974 | 207 + 1.0840 | 132, 209 |
| section 1 node 2 | 10 + 1.2319 | 47 + 0.8430 | 16, 48 |
| section 2 node 1 | 65 + 0.6281 | 112 + 0.3290 | 74, 113 |
| section 2 node 2 | 7 + 1.2611 | 40 + 0.8846 | 13, 41 |
| section 3 node 1 | 27 + 0.5687 | 49 + 0.6917 | 33 + 0.4133, 50 |
| section 3 node 2 | 3 + 0.5176 | 28 + 0.9356 | 7, 29 |

Each node lost one to two more units than before to the wider wiring of the node buses and
risers and to the trims' own plates. Node 2 of section 3 is down to 3.5 units of MIM in a
1.24 pF node.

## Other corners

`python3 scripts/node_capacitance.py --section N --corners tt ss_cold ff_hot ss_hot ff_cold`
on the same drawing:

| Section | Range | ss_cold | ff_hot | ss_hot | ff_cold |
|---|---|---|---|---|---|
| 1 | 10 MHz | -1.235% / +0.296% | +1.314% / -0.221% | -1.188% / +0.277% | +1.202% / -0.189% |
| 1 | 5 MHz | -0.639% / +0.167% | +0.733% / -0.162% | -0.618% / +0.156% | +0.680% / -0.141% |
| 2 | 10 MHz | -1.714% / +0.407% | +1.815% / -0.326% | -1.661% / +0.402% | +1.691% / -0.302% |
| 2 | 5 MHz | -0.855% / +0.170% | +0.986% / -0.173% | -0.833% / +0.168% | +0.930% / -0.162% |
| 3 | 10 MHz | -2.278% / +0.350% | +2.396% / -0.241% | -2.128% / +0.281% | +2.185% / -0.171% |
| 3 | 5 MHz | -1.104% / +0.087% | +1.264% / -0.069% | -1.043% / +0.061% | +1.175% / -0.047% |

Each cell gives C1 C2 and C1/C2 against the schematic at that corner. C1/C2 stays within 0.5%
everywhere. C1 C2 does not, because the MIM units follow the cap corner and the wiring does not,
and the drawn nodes now hold more wiring and fewer units than the schematic's: section 3's
10 MHz f0 moves by about -1.2% against its schematic at ff_hot and +1.1% at ss_cold, section 1's
by -0.65% and +0.6%, so section 3 moves about 0.5% against section 1 at the outer corners,
against about 0.2% before the resize (runs/review/section23_extraction.md). This is the
corner tracking that design review R22 names, and the MIM shares were not changed here.

## Section poles

`python3 scripts/section_poles.py --view extracted --range-5m R --output ...` trims the whole
filter at tt with every drawn block extracted; the design view was run at the same codes (`--codes
14 15`). Both ranges trimmed to gm_code 14 and q_code 15 (runs/review/section_poles_resized/).
Each cell gives f0/fp and Q.

| Range | View | Section 1 | Section 2 | Section 3 |
|---|---|---|---|---|
| 10 MHz | design | 1.02981, 9.757 | 0.85578, 2.382 | 0.50210, 0.735 |
| 10 MHz | extracted | 1.02973, 9.968 | 0.85560, 2.386 | 0.50149, 0.740 |
| 5 MHz | design | 1.02306, 9.127 | 0.84313, 2.265 | 0.48684, 0.689 |
| 5 MHz | extracted | 1.02309, 9.211 | 0.84305, 2.267 | 0.48664, 0.691 |

From the design view to the extracted one, section 1's pole moves against section 2's by
+0.013% and against section 3's by +0.114% in the 10 MHz range, and by +0.012% and +0.044% in
the 5 MHz range. Section 1's Q is 2.2% above the design view's in the 10 MHz range and 0.9% in
the 5 MHz range, against 15% (10.19 against 8.86) and 3.1% before the resize. The fit's worst
error is 8.1e-4.

## Q correction

`Q_CORRECTION` in palm/synthesis.py raises sections 2 and 3 against section 1 and was fitted
while section 1 sat at Q 10.19. With the resize, the extracted sections' Q over section 1's is
0.2394 and 0.0742 in the 10 MHz range, against 0.2338 and 0.0739 for the prototype (Q 9.512,
2.224, 0.703): section 2 sits 2.4% and section 3 0.4% above the prototype's place. A fit to the
prototype would set `Q_CORRECTION` to about (1, 1.079, 1.054) from (1, 1.1052, 1.0581). Both are
inside the 3% aim of the architecture's section "Section tracking". The fit was tried on the
transistors all the same (runs/attempts/q_resolution.md, attempt 6): with section 2 resized to
it, the trimmed ripple in the 10 MHz range fell from 1.12 to 0.94 dB at ss_hot and rose from
0.76 to 0.97 dB at tt and from 0.82 to 1.14 dB at ff_hot, so the correction was kept as it was
and the arrays are those above. In the 5 MHz range the same ratios are 0.2461 and 0.0750,
5.3% and 1.5% above the prototype; section 2's place there is set by `BANK_Q_CORRECTION`, which
this resize did not change.

## The filter after the resize

`signoff sim signoff/palm.toml response --corner C --samples 0`, every drawn block extracted,
both ranges, on the drawing of commit bb08d3e (plain runs, not CI). Before is the CI run of
commit a1a1af0 (README).

| Corner | Range | Codes gm / q | Cutoff | Ripple (dB) | One q_code below / above (dB) | Stopband (dB) | Code room | Ripple before (dB) |
|---|---|---|---|---|---|---|---|---|
| tt | 10 MHz | 14 / 15 | 1.0145 | 0.76 | 0.95 / 1.35 | 62.0 | 14 | 0.67 |
| tt | 5 MHz | 14 / 15 | 1.0102 | 0.68 | 0.78 / 1.35 | 60.5 | 14 | 0.61 |
| ss_hot | 10 MHz | 26 / 23 | 1.0213 | 1.12 | 1.01 / 1.23 | 62.0 | 5 | 0.96 |
| ss_hot | 5 MHz | 27 / 27 | 1.0071 | 0.90 | 0.87 / 1.44 | 60.5 | 4 | 0.77 |
| ff_hot | 10 MHz | 11 / 17 | 1.0275 | 0.82 | 1.03 / 1.17 | 60.7 | 11 | 0.89 |
| ff_hot | 5 MHz | 8 / 12 | 1.0014 | 0.59 | 0.83 / 1.08 | 60.2 | 8 | 0.92 |

The ripple row's 1.0 dB is missed at ss_hot in the 10 MHz range, where no q_code reaches it
(1.01 dB one code below). Every other row holds at the three corners. ff_hot gained 0.07 and
0.33 dB, and tt and ss_hot lost 0.07 to 0.16 dB. The sections' places against each other moved
with the resize (section 1's C1/C2 was 8.2% high before, and `Q_CORRECTION` was fitted with
it), and at ss_hot they leave more ripple than one vddq can take out. ss_cold and ff_cold were
not run.

## Drawn areas

`signoff run -j 2 signoff/sectionN.toml` on the drawing of commit bb08d3e, each SIGNOFF PASS
(DRC, LVS, extraction, the block's own row and its planted faults):

| Section | Size (um) | Area (um²) | Before (um²) |
|---|---|---|---|
| 1 | 347.3 x 314.9 | 109365 | 98124 |
| 2 | 418.9 x 266.3 | 111548 | 98093 |
| 3 | 406.1 x 209.5 | 85053 | 75421 |

The node buses add 25 um of height to every section, and the trims and the larger banks the
rest.

## Section 1 designed at its earlier C1/C2

The resize above, to the earlier design, left 1.12 dB of trimmed ripple at ss_hot, and refitting
sections 2 and 3 moved the miss to ff_hot (runs/attempts/q_resolution.md, attempt 8). Section 1's
design now carries the C1/C2 that its drawing had when sections 2 and 3 were placed against it:
`Q_CORRECTION` 1.0402 and `BANK_Q_CORRECTION` 1.0489 for section 1 (8.2% and 2.1% above the
earlier design's C1/C2 in the 10 and 5 MHz ranges), and the drawing was resized to it in two
steps (commit b9263bc). `python3 scripts/node_capacitance.py --section 1 --corners tt` then
gives:

| Range | n1 design / extracted (fF) | n2 design / extracted (fF) | C1 C2 | C1/C2 |
|---|---|---|---|---|
| 10 MHz | 9283.3 / 9283.7 | 2618.7 / 2618.8 | +0.011% | -0.003% |
| 5 MHz | 19532.4 / 19532.8 | 5054.4 / 5054.5 | +0.003% | +0.001% |

LAYOUT_UNITS for section 1: node 1 main -11 with a 0.8887-unit trim, bank -2 with 1.0009; node 2
main -6 with 1.1755, bank -1 with 0.8705. Sections 2 and 3 are unchanged.
