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
present q DAC reaches 0.8 dB there.

Section 3's trim capacitor (doc/failures.rst, "Section 3's arrays left f0 0.34% high") then
moved the trimmed figures to 0.54 / 0.62 dB at tt, 0.80 / 0.88 dB at ss_cold and 0.67 / 0.61 dB
at ff_hot, at the same codes (plain runs of `python3 benches/response.py --corner C --range-5m R`
with extracted section 1). It was not aimed at this margin and is not counted as an attempt.

| attempt | change | ripple dB, ss_cold 5 MHz | run |
|---|---|---|---|
| 2 | a trim that also tries gm_code one either side and q_code two either side of its pair, taking the least ripple with the cutoff within 2% | best pair 24 / 21, the trimmed one: 0.870 on the model, 0.877 on the transistors; 25 / 22 gives 0.875 and 0.873 on the model | `python3 studies/trim_neighbours.py --corner ss_cold --range-5m 1` (trim_neighbours_ss_cold_r1.json) |
| 3 | section 2 placed 1% lower (its F_CORRECTION times 0.99, arrays regenerated), trims on the model at the three corners | ss_cold 0.80 / 0.72 dB, tt 0.48 / 0.60 dB, ff_hot 0.90 / 0.98 dB (10 / 5 MHz) | `python3 studies/capacitor_scale_study.py --factors 1.0 --placement 1.0 0.99 1.0 --corners tt ss_cold ff_hot` (placement_section2_0.99.json) |

Attempt 2 shows that the remaining ripple at ss_cold in the 5 MHz range is not a matter of
code steps. Over the 15 pairs the model's ripple falls to 0.87 dB at best and no pair of either
DAC reaches 0.8 dB, so the half-size q steps that attempt 1 proposed would gain at most a few
hundredths of a dB (between q_code 21 and 22 the model gives 0.870 and 1.019 dB). At gm_code
23 the cutoff falls to 0.98 of its target and the band edge itself takes the ripple above
1.9 dB. The excess over the prototype's 0.5 dB comes from where the sections sit against each
other in the 5 MHz range at ss_cold, which the bank sizes set (``BANK_CORRECTION`` in
palm/synthesis.py, fitted at tt).

The trimmed response at ss_cold (CI run of commit 40b62f7) peaks at 0.77 fp, near section 2's
pole, and sits 0.8 dB lower at the band edge and at the lowest frequencies, while at tt the
same peak is within 0.1 dB of the rest. Attempt 3 moves section 2 down to take that peak out:
the 5 MHz range at ss_cold comes to 0.72 dB, but the same move takes ff_hot to 0.90 and
0.98 dB, at the ripple row's limit. Section 2's place against section 1
moves between the corners, so no one placement holds every corner within 0.8 dB, and a finer
q DAC cannot help either (attempt 2). With the present cells the aim is out of reach at
ss_cold; the ripple row's 1.0 dB is met at every corner. A mend would make section 2's Q track
section 1's over the corners, for example by its damping, which is a change to the section's
mapping that has not been tried.


## On the tuning window

The graded taps, the arrays at 0.81 of the unit gm and the corners ss_hot and ff_cold changed
every trimmed code, so the aim was taken up again. The 5 MHz range needed two to seven more q
codes than the 10 MHz range at the same corner and lost Q at every corner.
`python3 studies/bank_loss.py` (section 1 alone on its own rails, design view, five corners,
runs/review/bank_loss.md) puts 89 to 94% of that Q loss on the integrators' excess phase,
which halves with the frequency, and 6 to 11% on the bank switches' series resistance.

| attempt | change | ripple dB, trimmed, and one q_code below / above | run |
|---|---|---|---|
| 4 | section 1's node 1 bank 8% larger in C1/C2 against node 2's (`BANK_Q_CORRECTION`), switches at 8 um per pF of the new banks, the mend that the bank-loss study decides | section 1 alone at q_code 12: the 5 MHz range's Q deficit falls from 3.1 to 4.0 codes to -0.8 to +1.1 codes over the five corners. On the whole filter the 10 MHz range then showed 1.08 dB at tt, 1.15 dB at ff_hot and 1.08 dB at ff_cold, above the ripple row, from the rescaled arrays (doc/failures.rst) | `python3 studies/bank_loss.py --cases a --mend 8 1.08`; plain runs of `python3 benches/response.py --corner C --range-5m R`, not kept |
| 5 | sections 2 and 3 raised in Q by half of their deficit against section 1 in the trimmed filter (`Q_CORRECTION`), section 3 giving most of it back in the 5 MHz range | 10 / 5 MHz: tt 0.69 (0.78 / 1.41) and 0.59 (0.88 / 0.75); ss_cold 0.95 (1.15 / 1.16) and 0.93 (0.86 / 1.13); ff_hot 0.72 (0.79 / 1.40) and 0.57 (0.71 / 1.00); ss_hot 0.97 (0.89 / 1.08) and 0.84 (1.01 / 0.88); ff_cold 0.66 (0.83 / 0.93) and 0.59 (0.52 / 0.86). The trimmed ripple meets the row everywhere and the 0.8 dB aim at tt, ff_hot and ff_cold; one q_code either side reaches up to 1.41 dB | plain runs of `python3 benches/response.py --corner C --range-5m R` with extracted section 1 (`python3 scripts/section_poles.py --view extracted --range-5m R --output FILE` at tt for the deficit) |
| 6 | the q pass takes the least ripple over the crossing's codes from two below to one above, each on the trim's 643-point sweep, where it compared the two codes about the crossing on the coarse sweep (design review R23); whole signal path extracted | 10 / 5 MHz, codes gm/q: tt 14/14 0.67 (0.82 / 1.36) and 14/14 0.61 (0.85 / 0.75), as before; ss_cold 19/15 0.88 (1.21 / 1.05) and 21/18 0.72 (0.96 / 0.83), was 21/19 0.83 (0.72 / 1.09); ff_hot 11/16 0.85 (0.89 / 1.48), was 10/14 0.89 (1.10 / 1.11), and 8/11 0.68 (0.93 / 0.92), was 8/12 0.92 (0.68 / 1.49); ss_hot 26/21 0.96 (0.99 / 1.07), as before, and 27/26 0.69 (0.85 / 0.77), was 27/27 0.77 (0.69 / 1.56); ff_cold 4/6 0.84 (1.01 / 1.16), as before, and 3/4 0.59 (0.66 / 0.80), was 3/5 0.80 (0.59 / 1.27). Where the code moved, the trimmed ripple fell by 0.08 to 0.24 dB and the worse neighbour by 0.13 to 0.71 dB, except ff_hot in the 10 MHz range, which moved gm too (doc/failures.rst) | `signoff sim -j 2 --out build/signoff/after_tt signoff/palm.toml response --corner tt --samples 2` and `signoff sim -j 1 --out build/signoff/FOLDER signoff/palm.toml response --corner C --samples 0` at the other corners, ff_hot from codes 16/16 and stopped after its two runs (FOLDER and commit of each in runs/ci/seed/); the earlier figures are the CI run of a1a1af0 |

After attempt 5 the q codes of the two ranges at one corner are at most four apart. The
remaining excess at the slow corners comes from the sections' places against each other, which
the cap corner moves (MIM against device capacitance), and a finer q step would not remove it.
The aim stays listed with these figures; the CI run's figures are in the README.

## On the exact strings

| attempt | change | ripple dB, trimmed, and one q_code below / above | run |
|---|---|---|---|
| 7 | the q string graded from section 1's Q per volt of vddq (at most 6% of Q per q code within 10 mV of each corner's landing), every segment of both strings one device of its exact length, the gm taps regraded (runs/dac/README.md) | 10 / 5 MHz: tt 0.67 (0.84 / 0.73) and 0.72 (0.64 / 0.98); ss_hot 0.97 (0.95 / 1.11) and 0.76 (0.68 / 0.88); ff_cold 0.85 (1.01 / 0.97) and 0.80 (0.59 / 1.22). Against the CI run of commit a1a1af0 the worst neighbour falls from 1.56 to 1.22 dB and tt's from 1.36 to 0.98 dB; the trimmed ripple moves by -0.01 to +0.11 dB | `signoff sim signoff/palm.toml response --corner C --samples 0` at tt, ss_hot and ff_cold, every drawn block extracted, commit f62ba8c |

With the q step near 6% of Q at every landing the neighbours no longer differ by the step
alone. At ss_hot in the 10 MHz range the code below the trimmed one reads less ripple (0.95
against 0.97 dB), which the trim's comparison of two codes about the crossing does not see,
and at ff_cold in the 5 MHz range the code above reads 1.22 dB after a step of 6% in Q. The
trimmed ripple above 0.7 dB at ss_hot and ff_cold is set by the sections' places against each
other (architecture, section Section tracking), which the q string does not move.

## After the resize on both nodes

The resize of every drawn section on both nodes (runs/review/section_resize.md) brought section
1's Q in the trimmed filter at tt to 2.2% above the design view's, from 15% above it, and moved
the trimmed ripple at tt from 0.67 / 0.61 dB (CI run of commit a1a1af0) to 0.76 / 0.68 dB in the
10 / 5 MHz ranges (`signoff sim signoff/palm.toml response --corner tt --samples 0`, every drawn
block extracted). It was not aimed at this margin and is not counted as an attempt.

| attempt | change | ripple dB at tt, trimmed, and one q_code below / above | run |
|---|---|---|---|
| 8 | `Q_CORRECTION` fitted again on the resized sections, from (1, 1.1052, 1.0581) to (1, 1.0795, 1.0534), which puts section 2 on the prototype's Q against section 1 (section 3's whole counts did not change); section 2's arrays resized again to 0.006% | tt: 10 MHz 0.97 (1.28 / 1.04), 5 MHz 0.57 (0.91 / 1.10), against 0.76 (0.95 / 1.35) and 0.68 (0.78 / 1.35) without it. ss_hot: 0.94 (0.96 / 1.05) and 0.65 (0.83 / 1.18), against 1.12 and 0.90. ff_hot: 1.14 (1.35 / 1.23) and 0.78 (0.98 / 0.93), against 0.82 and 0.59 | `signoff sim signoff/palm.toml response --corner C --samples 0`, every drawn block extracted |

Attempt 8 was taken back. It brings ss_hot's 10 MHz range under the ripple row, but takes
ff_hot's above it (1.14 dB) and tt's to 0.97 dB, so section 2's place trades the slow hot
corner against the fast one and tt, and no one `Q_CORRECTION` holds all three under 1.0 dB with
the resized sections. In the 5 MHz range it gains at tt and ss_hot and loses at ff_hot. The
resized sections without it miss the row at ss_hot only (runs/review/section_resize.md).

| attempt | change | ripple dB, trimmed, and one q_code below / above | run |
|---|---|---|---|
| 9 | section 1 designed at the C1/C2 that its drawing had when sections 2 and 3 were placed against it (`Q_CORRECTION` 1.0402 and `BANK_Q_CORRECTION` 1.0489 for section 1, which give 8.2% and 2.1% above the earlier design in the 10 and 5 MHz ranges) and resized to it on both nodes, with attempts 6 and 7 in place | 10 / 5 MHz, codes gm/q: tt 14/13 0.71 (0.73 / 1.16) and 14/13 0.57 (0.69 / 0.66); ss_cold 19/15 0.96 (0.98 / 1.09) and 21/19 0.90 (1.01 / 1.04); ff_hot 11/16 0.84 (0.96 / 1.09) and 9/10 0.60 (0.70 / 0.87); ss_hot 26/22 0.82 (0.97 / 0.95) and 28/26 0.79 (0.99 / 0.91); ff_cold 4/5 0.99 (1.01 / 1.33) and 3/2 0.55 (0.81 / 0.65) | `signoff sim -j 8 --out build/signoff/v5 signoff/palm.toml response --corner tt,ss_cold,ff_hot,ss_hot,ff_cold --samples 0`, every drawn block extracted, commit afc49c3 (runs/ci/seed/v5) |

Attempt 9 is what the product carries. Every trimmed ripple meets the 1.0 dB row, with 0.007 dB
to spare at ff_cold in the 10 MHz range, and the 0.7 dB aim is met in the 5 MHz range at tt,
ff_hot and ff_cold only. Against the resized sections of attempt 8's base it gains 0.30 dB at
ss_hot and loses at ss_cold and ff_cold, where section 3, whose node 2 keeps 3.5 units of MIM
beside its wiring, moves by about 1.1% in f0 against its design (benches/block.py). The next
mend is the MIM share of section 3's node 2, which the node scaling sets.
