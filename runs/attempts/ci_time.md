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

The CI run's time is in the README, above the 30 minutes. The run of one ac deck of the
filter at tt (ac_g14_q14 of the response bench) took 117 s with the graded strings of 500
rppd units each, and 53 s with each string's segments and bottom leg drawn as 32 single
devices, run side by side while CI ran (scratch copies, not kept). The 1000 unit resistors of
the two strings, each with its own internal nodes, more than double every run of the filter.
The mend that follows is to keep whole unit devices only where a tap needs them and draw the
bottom legs (328 and 320 of the 500 units) as fewer, longer devices of the same total
resistance, which keeps the taps within about 0.1% when the kit's sheet and end resistance
move together. It changes every rail by a fraction of a millivolt and needs the corners run
again, and it has not been made.
