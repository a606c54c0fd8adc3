# CI time with five corners

Target: `.ci/run` within 30 minutes on 8 cores on a clean clone (design review R20), with every
corner, row and sample kept. The run of commit 743d212, with three corners, took 1404 s.
Adding ss_hot and ff_cold adds 22 runs of the filter's benches to signoff/palm.toml's 52 and
three of section 1's qslope.

| attempt | change | figure | run |
|---|---|---|---|
| 1 | each trim starts at its corner's trimmed codes (`TRIM_START` in palm/bench.py, all ten corner and range pairs) | nominal trims take 3 to 6 ac runs, mismatch samples 3 to 10 | response bench, CI run in the README |
| 2 | at slow or cold corners every operating point starts from the end of a 4 us wake-up transient, where Newton from the rail nodeset or from a neighbouring code took one to eight minutes and often failed | at ss_cold an operating point takes under a minute, where the first from the rail nodeset took 5.5 minutes to fail and one from a neighbouring code up to 8.4 minutes | logs of plain runs of `python3 benches/response.py --corner ss_cold --range-5m 0`, not kept |
| 3 | the transient decks carry the ac decks' rshunt and start from an operating point at the trimmed codes | a 200 ns copy of hd3's transient at ff_cold from 9.7 to 1.1 minutes; hd3 at ff_cold from over 25 minutes to 5 | `signoff sim signoff/palm.toml hd3 --corner ff_cold`, doc/failures.rst |
| 4 | the string DACs' legs without a tap (328 units of the gm string, 316 and 30 of the q string) drawn as 17, 16 and 2 longer rppd devices of at most 20 units; the units between the taps stay | the nominal response run at tt in the 10 MHz range took 284 s, with every ac deck 16 s and its operating point 9 s | `signoff sim signoff/palm.toml response --corner tt`, 22 runs, beside one other ngspice run |
| 5 | an operating point at a new code starts from the last point moved to the new codes (`moved_start` in palm/bench.py), where the old start failed Newton and fell back to gmin stepping, source stepping and a transient operating point | in the run of attempt 4, 71 of 167 operating points took 30 s or more (3978 s of the 7675 s); an op at tt from the moved start took 7.5 s against 37 s; at ss_cold every operating point of the nominal runs took 6 to 8 s, and each nominal response run 163 s | scratch copy of one run folder; `signoff sim signoff/palm.toml response --corner ss_cold --samples 0` |
| 6 | each ac run took its operating point in the same deck as its sweeps when the kept point moved to the new codes converged directly, saving the separate operating point deck (tried in commit 7dffedd, then taken out) | the nominal response runs at tt took 164 and 163 s in the CI run of f7e4a48 and 165 and 166 s with the change, under a like load, so the second load of the netlist costs nothing measurable; the change was taken out again | `signoff sim signoff/palm.toml response --corner tt --samples 0` beside a model sweep of five workers |
| 7 | every trim run is one ac analysis, a linear sweep of 643 points from 0.0027 fp to 3 fp on the final sweep's edge grid, in place of two analyses of 207 points; a code that the run has already solved takes its kept operating point and skips the operating-point deck (the final sweep, the transient benches' start at the trimmed codes); the q neighbours' ripple comes from the trim's own runs; mismatch samples start where their untrimmed cutoff predicts; the q pass now compares the ripple of four codes (design review R23), which adds two runs to every trim | response at tt with two samples per range: 2310 s before, 1824 s after, same codes, cutoff, ripple and stopband in all six runs; hd3 at tt 502 s before, 463 s after, trim 156 s before and 179 s after | `signoff sim -j 2 signoff/palm.toml response --corner tt --samples 2`, `signoff sim signoff/palm.toml hd3 --corner tt`, commit 21d67f3 against 2e58e8d |
| 8 | every segment and leg of both string DACs one rppd device of its exact length: 32 and 33 devices, from 189 and 172 (design review R24) | at tt one ac deck of the filter from 48.4 to 21.1 s and its operating point deck from 27.4 to 10.4 s (10 MHz range), the nominal response run from 478 to 311 s | file times of the run folders of `signoff sim signoff/palm.toml response --corner tt --samples 0` on commits 21d67f3 and 3aec839, each beside other benches at a load average of about 9 (runs/dac/README.md) |

Before attempt 4, the run of one ac deck of the
filter at tt (ac_g14_q14 of the response bench) took 117 s with the graded strings of 500
rppd units each, and 53 s with each string's segments and bottom leg drawn as 32 single
devices, run side by side while CI ran (scratch copies, not kept). The 1000 unit resistors of
the two strings, each with its own internal nodes, more than double every run of the filter.
The mend that follows is to keep whole unit devices only where a tap needs them and draw the
bottom legs (328 and 320 of the 500 units) as fewer, longer devices of the same total
resistance. The kit's end resistance does not follow the res corner, so the taps move by up
to 3 mV at the outer corners (runs/dac/README.md).

With attempts 4 and 5 the CI run of commit e44ee67 (fresh clone, empty HOME) took 2676 s in
all and signoff/palm.toml 2625 s, with the benches' run folders summing to 18523 s against
26607 s in the run of 7f708e9; the response bench fell from 13908 s to 7883 s. That run
shared the machine with a model sweep of three workers and two layout helpers, so eight
cores ran about eleven jobs. The CI run of commit f7e4a48, with one helper on one core for
part of it, took 2171 s in all, signoff/palm.toml 2116 s and its run folders 14228 s; that is
the best figure, 371 s above the aim. The run folders' sum over eight cores is 1779 s, so the
aim would need the benches' work cut by a further fifth. Most of what is left is the transient
benches' own trims and transients, the 20 mismatch samples' trims and the regulator loop at
ss_cold. The CI run of commit 70ccb3f, with attempt 6 and about fifteen jobs on the eight
cores, took 3354 s and gave the same figures.

Drawing sections 2 and 3 and the output stage and simulating them extracted in every bench
(CI run of commit a1a1af0) raised the run folders' sum to 20464 s and the whole run to 3097 s:
each run of the filter carries about 44% more work with the extracted wiring of the whole
signal path.

## Where a trim run's time goes

An ac run of the filter is an operating-point deck and an ac deck, and every ac analysis in a
deck solves the operating point again. A scratch copy of one ac deck of the response bench at
tt (codes 14/15, 10 MHz range, from its own kept operating point) took 3.5 s to load, 11.0 s
for `op`, 12.8 s for `ac dec 100` over fp/100 to 20 fp (331 points), 12.3 s for `ac lin 151`,
11.5 s for an `ac lin` of two points and 18.2 s for `ac dec 500` (1651 points). ngspice's
`rusage` on the same deck counts 16 Newton iterations for the operating point and 13.2 s of
matrix load in its 13.4 s of analysis. An analysis therefore costs about 11 s and a point
about 4 ms, so the number of analyses sets the time and the number of points hardly does.
KLU as the solver took the operating point to 9.3 s and made the points slower; it was not
taken.

Attempt 7 follows from this. Each trim run is one linear analysis of 643 points on the
final sweep's edge grid, dense enough that its figures are the final sweep's (below), and a
second deck at a code that the run has already solved starts from that code's kept point
without a new operating-point deck. The final sweep keeps its two analyses. The q pass's
comparison of four codes (design review R23) adds two runs to a trim that starts at its
codes, so a trim takes five runs where it took three, each about 12 s shorter.

At the trimmed codes the trim sweep gives the final full sweep's figures within 0.0022% in
cutoff, 0.0022 dB in the q figure and 0.0012 dB in ripple, in all six response runs at tt
(`python3 scripts/trim_sweep_check.py build/signoff/after_tt/spec/response/tt_*`, extracted
signal path). The q neighbours' ripple read off the trim's runs is 0.815509 / 1.35628 dB in
the 10 MHz range and 0.850792 / 0.74598 dB in the 5 MHz range, against 0.815507 / 1.35509 and
0.85081 / 0.746052 dB from the 100-point-per-decade sweeps before. The gm step row moved from
3.557% to 3.551% and from 3.331% to 3.337%, because the cutoff one gm code below now comes
from the denser sweep. The cutoff before trim reads 1.08027 and 1.07343 against 1.08032 and
1.07341, because the untrimmed run takes the trim sweep too.

| Run folder (tt) | Trim runs before / after | Wall time before / after (s) |
|---|---|---|
| range_5m 0 | 3 / 5 | 353 / 269 |
| range_5m 0, sample 1 | 6 / 6 | 489 / 369 |
| range_5m 0, sample 2 | 6 / 6 | 418 / 305 |
| range_5m 1 | 3 / 5 | 351 / 259 |
| range_5m 1, sample 1 | 3 / 5 | 311 / 314 |
| range_5m 1, sample 2 | 6 / 7 | 389 / 307 |

Both runs ran two ngspice processes beside about six of other work on the eight cores, so the
wall times carry a few percent of load. The hd3 run after the change shared the machine with
one response run of its own, which shortened its transients (283 s against 327 s); its trim
took 179 s against 156 s and it no longer runs a separate operating point at the trimmed
codes (19 s before). Every transient bench's trim pays the same two extra runs, so attempt 7
saves time in the response bench only: about 80 s of each of its 30 CI runs, against about
4 s more in each of the 22 runs of the transient benches.

The runs at the other four corners (`signoff sim -j 1`, records in runs/ci/seed/) had no start
for their corner in the table and began at codes 16/16, except ss_hot, which began at the
earlier table's codes. From 16/16 a trim took 8 to 32 runs (32 for ff_cold in the 10 MHz
range), from a start at its own codes 5 or 6, so every corner must
keep its start. The nominal runs' trims at tt took 5 runs each and the mismatch samples' 5 to
7, with the samples starting at the code that their untrimmed cutoff predicted: the gm start
was the trimmed gm code in all four samples.

## CI run of commit 8fdca0a

Attempts 7 and 8 together with the sections' resize on both nodes, the regulator's leakers and
the new benches supplies and block, on a fresh clone with an empty HOME, 8 cores, nothing else
running until its last 15 minutes: exit 0 in 3932 s, signoff/palm.toml 3721 s (its two planted
faults 287 s), the four block configurations 173 s. The run folders of signoff/palm.toml sum to
25078 s, against 20464 s in the CI run of commit a1a1af0; the block configurations add about
200 s more.

| Bench | Runs | Sum (s), 8fdca0a | Sum (s), a1a1af0 | Longest (s), 8fdca0a |
|---|---|---|---|---|
| response | 30 | 6785 | 8728 | 367 |
| function_5m | 5 | 3830 | 2335 | 856 |
| wakeup | 5 | 3569 | 2193 | 766 |
| hd3 | 5 | 2967 | 1879 | 658 |
| function | 5 | 2498 | 2290 | 526 |
| regloop | 5 | 2140 | 1243 | 956 |
| power | 2 | 1250 | 709 | 637 |
| model | 10 | 1086 | 787 | 149 |
| railpeak | 5 | 465 | 243 | 100 |
| supplies | 5 | 388 | | 79 |
| flow | 1 | 95 | 54 | 95 |
| logic | 1 | 6 | 3 | 6 |

The response bench gained what attempts 7 and 8 promised, but every transient bench and the
regulator loop deck lost more. At tt the wakeup bench's trim took 202 s and its transient
503 s, against about 440 s for the whole run before; the transient's first point needed
dynamic gmin stepping, and regloop's operating point at ss_cold failed gmin and source stepping
before a transient operating point converged (956 s against 411 s). Three changes reach these
decks and were not separated: the strings' single long legs (an rppd of about 1400 um, whose
model lumps its body capacitance at its ends), the regulator's two leakers of l = 200 um
(xssk, xpassk), and the transient benches' start from the operating point kept by the trim's
last ac run at the trimmed codes instead of a separate operating point. The aim stays listed in signoff/pending.

| attempt | change | figure | run |
|---|---|---|---|
| 9 | not a cut but a separation: the wakeup bench at tt at fixed codes 14/13 without its trim, as committed, without the regulator's two leakers, and with the strings of commit 21d67f3, the three side by side | 372, 379 and 391 s, so neither the leakers nor the strings' long devices make the transient slower; the start of the transient from the trim's kept operating point and the sections' resized arrays with their trims remain to be separated | `python3 benches/wakeup.py --corner tt --codes 14 13` in three scratch worktrees of commit c2a0afa, with seven ngspice runs on the eight cores |

A measurement, not an attempt: the CI run of commit c9d69f7 (fresh clone, empty HOME, 8
cores, exit 0 in 4798 s) ran the circuit of commit 8fdca0a unchanged, apart from comments in
spice/regulator.spice and the new configuration signoff/crossings.toml (293 s). Every table of
signoff/palm.toml and the four block configurations equals the 8fdca0a run's
(values.csv byte for byte), yet palm's run folders summed 29719 s against 25078 s: response
8225, wakeup 4068, function_5m 4040, function 3916, hd3 3240, regloop 2550, power 1435, model
1159, railpeak 554, supplies 428, flow 98, logic 6. Every bench ran longer on the same decks,
by 3% (flow) to 57% (function) and 18.5% in sum, so a timing compared between two CI runs on
this machine carries a spread of that size, and a cut of under about 20% needs both sides run
in the same session.
