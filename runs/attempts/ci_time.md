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
