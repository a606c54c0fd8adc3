# Sign-off records

Each folder here holds the spec tables of one configuration from one sign-off run, as
`signoff run` or `signoff sim` left them in build/signoff/NAME/spec/, with the commit that was
run:

| File | Content |
|---|---|
| table.md | the row table, worst, least and greatest value of each row |
| values.csv | every value of every row, by corner, range and sample |
| response_codes.csv | the response bench's gm_code, q_code, cutoff before and after trim and trim runs of each run folder, read from its command.log |
| commit | hash and commit time of the run's tree |

The trimmed codes are printed by the response bench but are not rows, so values.csv does not
carry them, and scripts/record_ci.py reads them from each run folder's command.log. The
generator checks that the cutoff figures of response_codes.csv match the rows of values.csv.

A CI run is recorded from its clone, and the trim starts are written again from it:

```
python3 scripts/record_ci.py /path/to/clone --configs palm
python3 scripts/gen_trim_start.py runs/ci/palm
```

palm/trim_start.py names the record folders that it was written from. A stale start costs ac
runs, and where two code pairs both keep the trim's rules it can also decide which of them the
trim reaches (doc/failures.rst), so every corner keeps a start.

seed/ holds the `signoff sim` runs that the present table was written from, each with the
commit that ran it. after_fast_hot was stopped before signoff wrote its spec tables, so it is
recorded with `--no-tables` and holds the finished run folders' figures only.
