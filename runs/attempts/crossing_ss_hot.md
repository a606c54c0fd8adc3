# Cutoff at the ss, 85 C crossing

Target: the cutoff row (0.94 to 1.06 of the synthesised cutoff after trim) at ss, 85 C,
3.0 V with worst-case passives, a crossing of the specification's ranges beyond its three
corners. With the present design the trim reaches gm_code 31, the top of the gm rail (1.30 V,
the rail-peak limit), with the cutoff at 0.929 of its synthesised value in the 10 MHz range
and 0.864 in the 5 MHz range (transistors, extracted section 1, runs/crossings/README.md).

| attempt | change | figure | run |
|---|---|---|---|
| 1 | every integrating array sized for 0.88 of the unit gm (palm/synthesis.py's g_u), section 1's layout offsets kept; trims on the model | x_ss_hot: 10 MHz range trimmed at 28 / 21 (cutoff 1.013, ripple 0.82 dB); 5 MHz range 0.991 at gm_code 31, inside the row but below the trim's target, so the trim stops. The corners then trim at 11 / 8 and 12 / 12 (tt), 17 / 11 and 19 / 16 (ss_cold, ripple 0.88 and 0.90 dB) and 7 / 10 and 6 / 11 (ff_hot). At ff, -20 C, 3.6 V with best-case passives the trim runs out at gm_code 0 in both ranges. | `python3 studies/capacitor_scale_study.py --factors 0.88` (capacitor_scale_0.88.json) |
| 2 | none: the present arrays at ff, -20 C, 3.6 V with best-case passives, the other end of the tuning window, trimmed on the model | 10 MHz range 1 / 1 (cutoff 1.006, ripple 0.67 dB), 5 MHz range 1 / 3 (1.022, 0.56 dB): met, one gm_code above the bottom | `python3 studies/capacitor_scale_study.py --factors 1.0 --corners x_ff_cold` (capacitor_scale_1.00_ff_cold.json) |
| 3 | every array sized for 0.91 of the unit gm, the factor that splits the shortfall between the two crossings; trims on the model | x_ss_hot: 10 MHz range trimmed at 30 / 24 (cutoff 1.007, ripple 0.79 dB); 5 MHz range 0.956 at gm_code 31. ff, -20 C: the trim stops at gm_code 0 in both ranges, with the cutoff at 0.970 and 0.992 there (q_code 16). Both crossings sit at the ends of the code range, inside the cutoff row's 6% but not at the trim's target | `python3 studies/capacitor_scale_study.py --factors 0.91 --corners x_ss_hot x_ff_cold` (capacitor_scale_0.91.json) |

The two runs bound the problem. At gm_code 31 the cutoff is 1.70 of its target at the fast
cold crossing (attempt 1's 1.93 with the arrays at 0.88, since every node total scales with
g_u) and 0.864 at the slow hot one in the 5 MHz range, a spread of 1.97, while the 32 codes
of the present rail span (0.95 to 1.30 V) move the cutoff by a factor of about 1.7 at the fast
cold crossing. No scaling of the arrays serves both ends: attempt 1 moves the whole window by
about six codes and loses the fast cold end, and attempt 3, halfway, leaves both crossings on
the last code of the range. The mend is a wider rail span with a lower bottom
(the top is the 1.30 V rail-peak limit), so that smaller arrays can be taken with room left at
the fast cold end. That changes the string DACs, the regulators' range and the plan's rail
table, an architecture change that needs its own review, and it has not been tried. The ff,
-20 C crossing is not part of runs/crossings/ and has no transistor run yet.

## The wider span

The plan's section "Tuning window" took up the mend, and ss, 85 C, 3.0 V with worst-case
passives became the signoff corner ss_hot, with ff, -20 C, 3.6 V with best-case passives as
ff_cold.

| attempt | change | figure | run |
|---|---|---|---|
| 4 | graded gm and q string DACs from 0.853 and 0.822 V to 1.30 and 1.222 V (runs/dac/README.md), every array sized for 0.81 of the unit gm, section 1 redrawn and resized on its extraction | ss_hot trims on gm_code 26 and 27 in the 10 and 5 MHz ranges, with the cutoff at 1.029 and 1.008 of target and five and four codes of room; ff_cold on gm_code 3 in both ranges, three codes of room. Met | response bench at every corner, CI run in the README; plain runs of `python3 benches/response.py --corner C --range-5m R` gave the same codes |

The crossing is met and left signoff/pending. Before the arrays were scaled to 0.81 a first
try at 0.78 of the unit gm put ff_cold's 5 MHz trim on gm_code 1, which set the scale.
