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
