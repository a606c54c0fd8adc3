# Section poles over the corners

Each section's f0 and Q are fitted inside the trimmed filter (node 2 against the section's own
input, `python3 scripts/section_poles.py --corner C --view extracted --range-5m R --codes G Q
--output runs/review/section_poles_corners/C_rR.json`) at the five corners in both ranges, at
the codes that the response bench trimmed to in the CI run of commit 8fdca0a, every drawn block
extracted, on the drawing of that commit. `python3 scripts/section_poles_spread.py
runs/review/section_poles_corners/*.json` then gives sections 2 and 3 against section 1, as the
change of each ratio from its value at tt in the same range. The aim is 0.5% in f0 and 3% in Q.

| Corner | Range | Codes gm / q | Section 1 f0 (fp), Q | Section 2 f0, Q (%) | Section 3 f0, Q (%) |
|---|---|---|---|---|---|
| ff_cold | 10 MHz | 4 / 5 | 1.0209, 11.461 | -0.29, -7.9 | -1.48, -9.2 |
| ff_cold | 5 MHz | 3 / 2 | 1.0246, 9.042 | +0.02, -3.2 | -0.47, -3.5 |
| ff_hot | 10 MHz | 11 / 16 | 1.0493, 11.419 | -0.19, -9.8 | -1.11, -10.8 |
| ff_hot | 5 MHz | 9 / 10 | 1.0351, 9.359 | -0.01, -7.0 | -0.77, -8.2 |
| ss_cold | 10 MHz | 19 / 15 | 1.0195, 9.319 | +0.55, +14.2 | +1.91, +17.0 |
| ss_cold | 5 MHz | 21 / 19 | 1.0246, 8.653 | +0.09, +4.1 | +0.60, +4.6 |
| ss_hot | 10 MHz | 26 / 22 | 1.0462, 8.660 | +0.40, +20.1 | +2.06, +24.4 |
| ss_hot | 5 MHz | 28 / 26 | 1.0456, 8.613 | -0.05, +3.8 | +0.41, +4.2 |
| tt | 10 MHz | 14 / 13 | 1.0369, 10.647 | +0.00, +0.0 | +0.00, +0.0 |
| tt | 5 MHz | 14 / 13 | 1.0299, 8.857 | +0.00, +0.0 | +0.00, +0.0 |

largest spread against tt: f0 2.06% (aim 0.5%), Q 24.4% (aim 3.0%)

Neither aim is met. The Q spread is the larger miss, and it is mostly section 1's own: at the
trimmed codes section 1's Q runs from 8.66 at ss_hot to 11.46 at ff_cold in the 10 MHz range
(10.65 at tt), while section 2's stays within 2.27 to 2.34 and section 3's within 0.70 to 0.75,
so their Q against section 1's moves by +20 to +24% at ss_hot and -8 to -11% at the fast
corners. The trim sets one vddq for the whole
filter and takes the response's edge figure to 0 dB, so at each corner it trades section 1's Q
against the others'. The 5 MHz range, where the integrators' excess phase is about half, moves
by 3 to 8%. The f0 spread is section 3's (up to 2.06% at ss_hot), whose node 2 holds 3.5 units
of MIM beside its wiring and devices, so the cap corner moves it against sections 1 and 2.

Of the two mends that the architecture names, closer MIM shares through the node scaling would
take out the cap corner's part: section 3's f0 spread and a few percent of Q, since the block
rows put each section's Q within 1.1% of its design over the corners (benches/block.py on its
own rails). The Q spread of 20% and more comes with the MOS corner and temperature at fixed
vddq, and only a Q trim of section 1's own (switchable damping units searched with q_code)
can set it apart from sections 2 and 3. That trim is the next attempt; neither mend is built.
