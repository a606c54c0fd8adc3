# Trimmed ripple margin (q resolution)

Target: a trimmed ripple of at most 0.8 dB at every corner and in both ranges with extracted
section 1 in place. This is a margin aim below the ripple row's 1.0 dB, which stays as it is.
At ss_cold one q_code step moves section 1's Q by 39.7% (extracted, qslope bench), so the
two codes about the trim's target give very different responses.

| attempt | change | ripple dB, 10 / 5 MHz, tt | ss_cold | ff_hot | run |
|---|---|---|---|---|---|
| 0 | trim picks the code whose Q figure is nearest 0 dB; design schematic | 0.66 / 0.72 | 0.82 / 0.95 | 0.90 / 0.67 | CI run of commit 52461ab |
| 0 | the same trim, extracted section 1 | 0.50 / 0.70 | | | `signoff sim signoff/palm.toml response --corner tt --samples 0` |
| 1 | of the two codes about the Q figure's crossing, the trim takes the one with less ripple; extracted section 1 | 0.50 / 0.61 | 0.79 / 0.89 | 0.63 / 0.62 | `signoff sim signoff/palm.toml response --corner C --samples 0` at each corner |

After attempt 1 the 5 MHz range at ss_cold is left at 0.89 dB. The response bench prints the
ripple one code either side: 1.08 dB at q_code 20 and 1.04 dB at 22, so no code of the
present q DAC reaches 0.8 dB there. The next candidate is a q DAC with half-size steps over
the codes where trims land (14 to 21 at the three corners), with larger steps at the ends to
keep the range.
