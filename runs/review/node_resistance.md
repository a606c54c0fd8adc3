# Series resistance of the integrating nodes

Sign-off extracts capacitance only, so the resistance between a node's transconductors and its
capacitor arrays never reaches a bench. Design review R25 put it at about 26 ohm on section 1's
n1p against 7 ohm on n1n, with a single-cut Via3 and thin tracks, and a phase lead that lowers
section 1's Q by 7 to 14%.

## Wiring

Each node net runs on its own Metal3 track, 1.0 um wide, in both rows of unit inverters. A
Metal4 riser 4 um wide crosses both tracks with a Via3 array of 3 by 9 cuts and rises over the
core to a TopMetal1 bus 4 um wide (Via4 and TopVia1 arrays of 27 and 12 cuts). The riser sits
at the centroid of the node's transconductor drops (drains and gates), the p riser 2.5 um left
of it and the n riser 2.5 um right, so p and n are mirrored about it. Where node 2's pair would
meet node 1's (section 1), node 2's pair moves 10 um away. The buses run out to their node group
and join its TopMetal2 strips 3.5 um either side of the group's centre through three TopVia2
cuts. The bus whose join lies nearest the centre runs highest, so no join crosses a bus, and
layout/section.py stops if one would.

| Section | Node | Centroid p / n (um) | Riser p / n (um) |
|---|---|---|---|
| 1 | n1 | -13.06 / -2.69 | -10.4 / -5.4 |
| 1 | n2 | -3.27 / -3.27 | -0.4 / 4.6 |
| 2 | n1 | -12.00 / -6.08 | -11.5 / -6.5 |
| 2 | n2 | 11.63 / 11.49 | 9.1 / 14.1 |
| 3 | n1 | -1.67 / -1.31 | -4.0 / 1.0 |
| 3 | n2 | -24.03 / -24.03 | -26.5 / -21.5 |

The centroids lie off the centre line because the unit left over by an odd group and the
damping inverters sit at the ends of the rows.

## Estimate

`python3 scripts/node_resistance.py --output runs/review/node_resistance.json` reads the
drawn wiring that layout/section.py records beside each GDS (build/layout/sectionN_wiring.json,
from `make layout`) and takes the sheet and via resistances of the kit's interconnect file
(ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf, typical: Metal1 0.110, Metal2 to Metal5
0.088, TopMetal1 0.018 and TopMetal2 0.011 ohm per square, Via1 to Via4 9 ohm, TopVia1 2.2 ohm
and TopVia2 1.1 ohm per cut). The node's resistance is the mean, over every driver and reader
of the net, of the voltage that a unit current from the driver leaves at the reader against the
charge-weighted voltage of the capacitor landings, with the current split over the landings by
capacitance. The mirrors' outputs are left out, since they carry the section's input and not
its loop. The lead is w C (Rp + Rn) / 2 at fp with C per side from the schematic design, and
the Q change is 1/Q' = 1/Q + lead1 + lead2 at the section's f0. Figures are from the final
drawing of this record's commit.

| Section | Range | Node | Rp (ohm) | Rn (ohm) | Rp - Rn (ohm) | C per side (pF) | Lead at fp (mrad) |
|---|---|---|---|---|---|---|---|
| 1 | 10 MHz | n1 | 3.06 | 3.05 | 0.02 | 9.06 | 1.74 |
| 1 | 10 MHz | n2 | 3.48 | 3.31 | 0.17 | 2.80 | 0.60 |
| 1 | 5 MHz | n1 | 2.90 | 2.87 | 0.03 | 19.51 | 1.77 |
| 1 | 5 MHz | n2 | 3.31 | 3.12 | 0.19 | 5.20 | 0.53 |
| 2 | 10 MHz | n1 | 2.93 | 2.97 | -0.04 | 5.53 | 1.03 |
| 2 | 10 MHz | n2 | 3.20 | 2.95 | 0.26 | 2.06 | 0.40 |
| 2 | 5 MHz | n1 | 2.79 | 2.81 | -0.02 | 11.18 | 0.98 |
| 2 | 5 MHz | n2 | 3.05 | 2.79 | 0.26 | 4.11 | 0.38 |
| 3 | 10 MHz | n1 | 2.63 | 2.68 | -0.05 | 2.72 | 0.45 |
| 3 | 10 MHz | n2 | 3.23 | 3.11 | 0.12 | 1.23 | 0.24 |
| 3 | 5 MHz | n1 | 2.50 | 2.54 | -0.04 | 5.22 | 0.41 |
| 3 | 5 MHz | n2 | 2.90 | 2.77 | 0.12 | 2.68 | 0.24 |

| Section | Q | Q with the wiring, 10 / 5 MHz | Change |
|---|---|---|---|
| 1 | 9.512 | 9.303 / 9.307 | -2.20% / -2.15% |
| 2 | 2.224 | 2.218 / 2.218 | -0.26% / -0.25% |
| 3 | 0.703 | 0.703 / 0.703 | -0.02% / -0.02% |

Every node is under 5 ohm and p and n differ by under 1 ohm. Section 1's 2.2% is a Q change
that extraction does not see, common to both ranges and to the corners, so vddq takes it up
with the other sections' Q. The largest shares are node 1's Metal4 riser (about 0.7 ohm),
node 2's Metal3 track (0.5 to 0.8 ohm) and the TopVia2 landings (0.4 to 0.8 ohm). The estimate leaves out the spreading in each TopMetal1 sheet and the
bank switches, which the schematic carries as devices.
