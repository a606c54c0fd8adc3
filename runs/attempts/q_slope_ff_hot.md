# q_slope at ff_hot (and the trim at ff_hot)

Row: q_slope, at least 0.5% rise of section 1's Q per q_code step. At ff_hot the trim also
cannot reach section 1's Q: with gm_code at 11 the q figure stays near -2 dB up to
q_code 19, the top of its window, and the bench stops with TrimError.

| attempt | change | figure at ff_hot | run |
|---|---|---|---|
| 0 | first cut: unit inverters L 1u, cross pair 7.5% wide, mirror L 1u | Q 6.48 at q_code 12 and 6.71 at 20, 0.44% per code | `signoff sim signoff/palm.toml qslope --corner ff_hot` |
| 1 | mirror devices at L 2u and twice the width, halving the mirror's share of node 1's loss at tt | Q 6.70 and 6.96, 0.49% per code | same bench after the change |
| 2 | unit inverters at L 2u and twice the width, cross pair 14.25% wider than the diode pair, diode-connected inverters on vdd across node 1 (two in section 1, one in section 2), gB of 4 in section 1 and 3 in section 2, capacitors derived again | Q 7.21 at q_code 12 and 10.00 at 20, 4.85% per code; the trim converges at ff_hot (gm_code 13, q_code 17 in the 10 MHz range) | `signoff sim signoff/palm.toml qslope --corner ff_hot`, then the response bench at ff_hot |

Analysis so far: at tt and ss_cold the same bench gives 1.85% and 5.69% per code. The
spread of section 1's Q between corners (6.8 at ff_hot, 9.8 at tt, about 14 at ss_cold, at
equal rails) is larger than the node conductances account for, which points at the
integrators' excess phase. Shorter unit inverters (L 0.5u) or a larger skew with more damping
on vdd are the next candidates.

Tried on section 1 alone and not taken (not counted as attempts at the row): cells at
L 0.5u with the same W/L gave Q 4.25, 6.28 and 9.63 at ff_hot, tt and ss_cold at equal
rails of 1.13 V, and a cross pair 10% wider gave 11.0, 22.7 and about 106, so both widen
the spread between corners.

Analysis after attempt 1 (section 1 alone, equal rails of 1.13 V): node 1's differential
conductance at 10 MHz, damping included, is 1.084, 1.197 and 0.990 units of gm at tt,
ff_hot and ss_cold, and one transconductor lags by 7.1 to 8.7 mrad at 10 MHz. With losses
G1 on node 1 and G2 on node 2, Q = rho gA / (gQ + delta (n1 + rho^2 gA)), where delta is
the net output loss of one transconductor over its gm and n1 the outputs on node 1. Node 2
carries only gB's quad but weighs rho^2 gA = 12.9 units, so the gB cell's own loss (-0.67,
+0.29 and -1.22 uS per side) explains most of the spread. The relative sensitivity is about
(2Q + 1) delta whatever rho, so the spread can only be covered by more Vddq authority. A
wider cross pair on every quad with whole extra damping units to re-centre it, or a larger
gB with a damping unit on node 2, are the candidates for attempt 2.

After attempt 1 the integrating capacitors were split into 50 fF unit arrays, a change not
aimed at this row; the CI run after it gives Q 6.63 and 6.89, 0.48% per code at ff_hot.

Study before attempt 2 (section 1 alone, studies/study_section1_q.py, tables in
runs/review/section1_q_study.md): one inverter's go/gm is 0.0235, 0.0193 and 0.0166 at
ff_hot, tt and ss_cold at L 1u and 0.0173, 0.0151 and 0.0135 at L 2u. Each transconductor
puts about three such conductances on a node, so the spread of the node loss over the corners
is set by go/gm and shrinks with L, while the cross pair's negative conductance is the same
share of gm at every corner when vddq equals vdd. A wider cross pair alone raised the
authority of q_code but left a spread of about 17 codes at L 1u, more than the window of 8
codes either side of gm_code. At L 2u the spread came to about 8 codes. Cells at L 2u with
half the width were worse again (narrow devices), and a quad at L 2u beside input inverters
at L 1u spread the corners further, because the quad's gm then no longer tracks the input
pair's.

At L 2u the gates that read node 2 of section 1 alone exceed its 0.85 pF, so gB went to 4
(node 2 of 3.46 pF) and in section 2 to 3, which also brings section 2's share of MOS
capacitance near section 1's and keeps their f0 together across the corners (section 2 sat
0.75% low at ff_hot and 0.7% high at ss_cold with gB of 2). Two diode-connected inverters on
vdd across node 1 give back the loss that the wider cross pairs take. The wider cells also
lowered the output pole to about 2.6 fp, which the section f0s now allow for
(doc/failures.rst).

q_slope after attempt 2: 11.7% per code at tt, 53.5% at ss_cold (where the bench's fixed
codes put section 1 near its stability edge; the trimmed benches use codes within the window)
and 4.85% at ff_hot, met at every corner in the CI run of commit 25166d9, where every
trimmed bench also converges at ff_hot. The row is met after attempt 2.
