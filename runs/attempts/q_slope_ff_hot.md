# q_slope at ff_hot (and the trim at ff_hot)

Row: q_slope, at least 0.5% rise of section 1's Q per q_code step. At ff_hot the trim also
cannot reach section 1's Q: with gm_code at 11 the q figure stays near -2 dB up to
q_code 19, the top of its window, and the bench stops with TrimError.

| attempt | change | figure at ff_hot | run |
|---|---|---|---|
| 0 | first cut: unit inverters L 1u, cross pair 7.5% wide, mirror L 1u | Q 6.48 at q_code 12 and 6.71 at 20, 0.44% per code | `signoff sim signoff/palm.toml qslope --corner ff_hot` |
| 1 | mirror devices at L 2u and twice the width, halving the mirror's share of node 1's loss at tt | Q 6.70 and 6.96, 0.49% per code | same bench after the change |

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
