# Runs at the crossings of the ranges

The three signoff corners pair slow transistors with cold, a low supply and worst-case passives,
and fast transistors with hot, a high supply and best-case passives. The five crossings below pair
them otherwise, inside the specification's ranges (vddh 3.0 to 3.6 V, -20 to 85 C). They are the
corners named x_* in palm/bench.py and are simulated as plain runs only.

| Crossing | Process | Temperature (C) | vddh (V) | vddd (V) | Resistors, capacitors, HBT |
|---|---|---|---|---|---|
| x_ss_cold_typ | ss | -20 | 3.0 | 1.08 | typ |
| x_ff_hot_3v0 | ff | 85 | 3.0 | 1.08 | bcs |
| x_ss_bcs | ss | -20 | 3.0 | 1.08 | bcs |
| x_ff_wcs | ff | 85 | 3.6 | 1.32 | wcs |
| x_ss_hot | ss | 85 | 3.0 | 1.08 | wcs |

Each block's shortest bench ran once at every crossing: response in both ranges, and regloop,
railpeak, wakeup, qslope and power in the 10 MHz range. The first set, in the sections up to
the trial runs, comes from the schematic, with section 1 taken from its schematic view
(PALM_SECTION1=schematic). The response bench then ran again at every crossing with section 1
extracted and the two bench mends in place, together with the cases that had failed in the
bench (the last section and runs/crossings/extracted/).

## Circuit state

The benches ran from a frozen copy of the repository in build/runs/crossings/tree, which is not
committed. It holds commit 825bf71 with palm/bench.py as it stood with the crossing corners and
the PALM_SECTION1 views, spice/section1.spice without its 20 fF wire capacitors, and the
capacitor arrays of 825bf71 (175 and 29 units in section 1's main arrays). Every record carries
the hash of the files that the benches read from that copy, and all of them give 5c9cde7934f6.

The copy was needed because the working tree changed under the first runs: section 1's arrays
were regenerated and benches/response.py changed while trims were going, and one trim that ran
across the change gave cutoffs that fell with a rising gm code. Those runs were discarded. Commit
757d169, made during the runs, takes 11 and 4 units off section 1's main arrays for the extracted
wiring, so a schematic run of 757d169 has section 1 about 5% light. The figures below are not
those of 757d169.

## Results

Value is the figure the bench printed. For regloop it is the worst of codes 0, 16 and 31, and
for response the nominal run (the stopband rows ask for ten mismatch samples, which were not
run). Power and the power-down current are rows at tt and ff_hot only, so here they are printed
and not judged. Time is the wall time of the whole case, three cases at a time on one machine.

| Crossing | Range | Bench | Figure | Value | Limit | Verdict | Section 1 | Time (s) |
|---|---|---|---|---|---|---|---|---|
| x_ss_cold_typ | 0 | response | cutoff_ratio | 1.009 | 0.94 to 1.06 | met | schematic | 376 |
| x_ss_cold_typ | 0 | response | untrimmed_cutoff_ratio | 0.8756 | printed | printed | schematic | 376 |
| x_ss_cold_typ | 0 | response | ripple_db | 0.6798 | at most 1 dB | met | schematic | 376 |
| x_ss_cold_typ | 0 | response | stopband_db | 61.31 | at least 40 dB | met | schematic | 376 |
| x_ss_cold_typ | 0 | response | stopband_db | 61.31 | at least 55 dB | met (stretch) | schematic | 376 |
| x_ff_hot_3v0 | 0 | response | cutoff_ratio | 1.005 | 0.94 to 1.06 | met | schematic | 186 |
| x_ff_hot_3v0 | 0 | response | untrimmed_cutoff_ratio | 1.063 | printed | printed | schematic | 186 |
| x_ff_hot_3v0 | 0 | response | ripple_db | 0.8848 | at most 1 dB | met | schematic | 186 |
| x_ff_hot_3v0 | 0 | response | stopband_db | 60.73 | at least 40 dB | met | schematic | 186 |
| x_ff_hot_3v0 | 0 | response | stopband_db | 60.73 | at least 55 dB | met (stretch) | schematic | 186 |
| x_ss_bcs | 0 | response | none | | | failed | schematic | 217 |
| x_ff_wcs | 0 | response | cutoff_ratio | 1.013 | 0.94 to 1.06 | met | schematic | 231 |
| x_ff_wcs | 0 | response | untrimmed_cutoff_ratio | 0.9575 | printed | printed | schematic | 231 |
| x_ff_wcs | 0 | response | ripple_db | 0.5437 | at most 1 dB | met | schematic | 231 |
| x_ff_wcs | 0 | response | stopband_db | 60.39 | at least 40 dB | met | schematic | 231 |
| x_ff_wcs | 0 | response | stopband_db | 60.39 | at least 55 dB | met (stretch) | schematic | 231 |
| x_ss_hot | 0 | response | none | | | failed | schematic | 93 |
| x_ss_cold_typ | 1 | response | none | | | failed | schematic | 925 |
| x_ff_hot_3v0 | 1 | response | cutoff_ratio | 1.016 | 0.94 to 1.06 | met | schematic | 219 |
| x_ff_hot_3v0 | 1 | response | untrimmed_cutoff_ratio | 1.079 | printed | printed | schematic | 219 |
| x_ff_hot_3v0 | 1 | response | ripple_db | 0.8891 | at most 1 dB | met | schematic | 219 |
| x_ff_hot_3v0 | 1 | response | stopband_db | 60.16 | at least 40 dB | met | schematic | 219 |
| x_ff_hot_3v0 | 1 | response | stopband_db | 60.16 | at least 55 dB | met (stretch) | schematic | 219 |
| x_ss_bcs | 1 | response | cutoff_ratio | 1.01 | 0.94 to 1.06 | met | schematic | 182 |
| x_ss_bcs | 1 | response | untrimmed_cutoff_ratio | 0.9453 | printed | printed | schematic | 182 |
| x_ss_bcs | 1 | response | ripple_db | 0.7437 | at most 1 dB | met | schematic | 182 |
| x_ss_bcs | 1 | response | stopband_db | 60.67 | at least 40 dB | met | schematic | 182 |
| x_ss_bcs | 1 | response | stopband_db | 60.67 | at least 55 dB | met (stretch) | schematic | 182 |
| x_ff_wcs | 1 | response | cutoff_ratio | 1.002 | 0.94 to 1.06 | met | schematic | 246 |
| x_ff_wcs | 1 | response | untrimmed_cutoff_ratio | 0.9293 | printed | printed | schematic | 246 |
| x_ff_wcs | 1 | response | ripple_db | 0.8119 | at most 1 dB | met | schematic | 246 |
| x_ff_wcs | 1 | response | stopband_db | 60.01 | at least 40 dB | met | schematic | 246 |
| x_ff_wcs | 1 | response | stopband_db | 60.01 | at least 55 dB | met (stretch) | schematic | 246 |
| x_ss_hot | 1 | response | none | | | failed | schematic | 90 |
| x_ss_cold_typ | 0 | regloop | pm_vdd_deg | 89.69 | at least 50 deg | met | schematic | 78 |
| x_ss_cold_typ | 0 | regloop | pm_vddq_deg | 91.28 | at least 50 deg | met | schematic | 78 |
| x_ff_hot_3v0 | 0 | regloop | pm_vdd_deg | 92.92 | at least 50 deg | met | schematic | 55 |
| x_ff_hot_3v0 | 0 | regloop | pm_vddq_deg | 94.32 | at least 50 deg | met | schematic | 55 |
| x_ss_bcs | 0 | regloop | pm_vdd_deg | 87.26 | at least 50 deg | met | schematic | 78 |
| x_ss_bcs | 0 | regloop | pm_vddq_deg | 88.58 | at least 50 deg | met | schematic | 78 |
| x_ff_wcs | 0 | regloop | pm_vdd_deg | 97.16 | at least 50 deg | met | schematic | 58 |
| x_ff_wcs | 0 | regloop | pm_vddq_deg | 98.94 | at least 50 deg | met | schematic | 58 |
| x_ss_hot | 0 | regloop | pm_vdd_deg | 90.48 | at least 50 deg | met | schematic | 79 |
| x_ss_hot | 0 | regloop | pm_vddq_deg | 92.07 | at least 50 deg | met | schematic | 79 |
| x_ss_cold_typ | 0 | railpeak | rail_peak_v | 1.273 | at most 1.3 V | met | schematic | 31 |
| x_ff_hot_3v0 | 0 | railpeak | rail_peak_v | 1.274 | at most 1.3 V | met | schematic | 25 |
| x_ss_bcs | 0 | railpeak | rail_peak_v | 1.273 | at most 1.3 V | met | schematic | 26 |
| x_ff_wcs | 0 | railpeak | rail_peak_v | 1.275 | at most 1.3 V | met | schematic | 27 |
| x_ss_hot | 0 | railpeak | none | | | failed | schematic | 43 |
| x_ss_cold_typ | 0 | wakeup | wakeup_us | 1.456 | at most 2 us | met | schematic | 472 |
| x_ss_cold_typ | 0 | wakeup | rails_settled_us | 0.6621 | at most 1 us | met | schematic | 472 |
| x_ff_hot_3v0 | 0 | wakeup | wakeup_us | 1.739 | at most 2 us | met | schematic | 290 |
| x_ff_hot_3v0 | 0 | wakeup | rails_settled_us | 0.4729 | at most 1 us | met | schematic | 290 |
| x_ss_bcs | 0 | wakeup | none | | | failed | schematic | 217 |
| x_ff_wcs | 0 | wakeup | wakeup_us | 1.631 | at most 2 us | met | schematic | 331 |
| x_ff_wcs | 0 | wakeup | rails_settled_us | 0.6497 | at most 1 us | met | schematic | 331 |
| x_ss_hot | 0 | wakeup | none | | | failed | schematic | 74 |
| x_ss_cold_typ | 0 | qslope | q_rise_pct_per_code | 45.52 | at least 0.5 % | met | schematic | 2 |
| x_ff_hot_3v0 | 0 | qslope | q_rise_pct_per_code | 4.901 | at least 0.5 % | met | schematic | 2 |
| x_ss_bcs | 0 | qslope | q_rise_pct_per_code | 37.15 | at least 0.5 % | met | schematic | 3 |
| x_ff_wcs | 0 | qslope | q_rise_pct_per_code | 5.404 | at least 0.5 % | met | schematic | 3 |
| x_ss_hot | 0 | qslope | q_rise_pct_per_code | 17.87 | at least 0.5 % | met | schematic | 3 |
| x_ss_cold_typ | 0 | power | power_mw | 7.339 | at most 12 mW | printed (tt only) | schematic | 460 |
| x_ss_cold_typ | 0 | power | pd_current_ua | 0.1131 | at most 2 uA | printed (ff_hot only) | schematic | 460 |
| x_ff_hot_3v0 | 0 | power | power_mw | 12.25 | at most 12 mW | printed (tt only) | schematic | 277 |
| x_ff_hot_3v0 | 0 | power | pd_current_ua | 0.2599 | at most 2 uA | printed (ff_hot only) | schematic | 277 |
| x_ss_bcs | 0 | power | none | | | failed | schematic | 218 |
| x_ff_wcs | 0 | power | power_mw | 17.06 | at most 12 mW | printed (tt only) | schematic | 330 |
| x_ff_wcs | 0 | power | pd_current_ua | 0.3368 | at most 2 uA | printed (ff_hot only) | schematic | 330 |
| x_ss_hot | 0 | power | none | | | failed | schematic | 72 |

Trimmed codes (gm_code / q_code) in the 10 MHz range are 20 / 15 at x_ss_cold_typ, 13 / 17 at
x_ff_hot_3v0 and 20 / 21 at x_ff_wcs, and the same in the wakeup and power runs. In the 5 MHz
range they are 13 / 20 at x_ff_hot_3v0, 18 / 16 at x_ss_bcs and 22 / 29 at x_ff_wcs, where
q_code is two steps from the end of its span. The largest sg13_hv terminal voltage (review R7)
is 3.00 V at the 3.0 V crossings and 3.60 V at x_ff_wcs. Section 1's Q in the qslope deck is
10.4 at code 12 and 48.5 at code 20 at x_ss_cold_typ, against 7.3 and 10.1 at x_ff_hot_3v0.
Power in the 10 MHz range is 17.1 mW at x_ff_wcs and 12.3 mW at x_ff_hot_3v0, against 14.75 mW
at ff_hot in CI. The 12 mW row holds at tt only.

## Failures

Nine of the 35 cases failed. They have three causes.

| Cause | Cases | Kind |
|---|---|---|
| cutoff out of the gm code range | response x_ss_hot in both ranges, wakeup and power x_ss_hot | circuit |
| no operating point from any start | response x_ss_bcs range 0, wakeup and power x_ss_bcs, response x_ss_cold_typ range 1 | bench |
| no transient operating point with enable low | railpeak x_ss_hot | bench |

### Cutoff out of the gm code range at x_ss_hot

At ss and 85 C the trim reaches gm_code 31 (vdd 1.30 V) without the cutoff target and stops with
TrimError. The gm pass of the trim logged these cutoffs over their target, at q_code 16:

| gm_code | 10 MHz range | 5 MHz range |
|---|---|---|
| 16 | 0.679 | 0.658 |
| 23 | 0.810 | 0.766 |
| 31 | 0.933 | 0.867 |

At gm_code 31 the cutoff already misses the 0.94 to 1.06 row, and cm1 is 0.617 V against
vddq/2 = 0.563 V, outside the trim's 50 mV window. A straight line through codes 23 and 31 puts
the target near gm_code 35 (vdd about 1.35 V) in the 10 MHz range and near 41 (about 1.42 V) in
the 5 MHz range, both above the 1.30 V rail peak row. This is an estimate, not a run. For the
transconductors the slow end is hot: the untrimmed cutoff at ss with wcs passives is 0.68 at
85 C here, against 0.82 at -20 C in the CI run of ss_cold. The ss_cold signoff corner therefore
does not cover the low end of the gm range, and an ss corner at 85 C would. The mend is in the
circuit (more transconductance per volt of vdd, or a wider rail span) and is not made here.
The wakeup and power benches stop in the same trim.

### No operating point at x_ss_bcs and x_ss_cold_typ

At x_ss_bcs the first operating point of response (range 0), wakeup and power fails at gm_code
16, q_code 16. With no kept operating point, the bench has only the rail nodeset as a start, and
ngspice ends with NaN at vref after gmin stepping, source stepping and the transient operating
point (build/runs/crossings/tree/build/runs/response/x_ss_bcs_r0/untrimmed_op.log). Before the
NaN the log holds 48 r3_cmc warnings that V(i,c) exceeds vmax, 36 of them from the regulators'
bias resistors (xrb) and the rest from the string DACs. Response in the 5 MHz range at
x_ss_cold_typ completed eight trim calls and then failed at gm_code 21, q_code 18 from all three
starts (the whole nodeset of the previous call, the one without the code pins and DACs, and the
rails), after 925 s in all. Its three logs hold 3,209, 907 and 1,758 such warnings, nearly all
from the string DAC resistors, so Newton steps far outside the strings' range.

A start from the end of a wake-up transient, where the enable sequence sets every latch,
converges at once. In trial runs (build/runs/crossings/dev/wake_start.py) a 2.5 us transient of
palm_core at the bench's codes, with reg_en rising at 100 ns and the integrators released at
1.5 us, took 37 s, and the operating point from its last time point then converged without
stepping in 5.6 s (x_ss_bcs, 16 / 16, range 0) and 5.7 s (x_ss_cold_typ, 21 / 18, range 1).
The mend proposed for palm/bench.py is to add that wake-up start to operating_point() as the
last start, after the three that it tries now.

### Railpeak at x_ss_hot

The railpeak transient starts with enable low, and its transient operating point fails at node
xdut.xdac_gm.b28 inside the gm string, after 1,736 vmax warnings from the resistors of both
strings. The deck does not set rshunt, which the core's ac decks set to 1 pS for the same
strings. With `.option rshunt=1e12` added to the deck, a trial run converged and gave a rail
peak of 1.2737 V (met). The change proposed for benches/railpeak.py is one line after the
Norton source, `body += "\n.option rshunt=1e12"`.

## Trial runs with the mends

The failed cases of the second and third kind ran again through scripts/crossings.py from a
second copy (build/runs/crossings/mended, not committed) that differs from the first only by the
two proposed changes: the wake-up start as the last start of operating_point() in palm/bench.py,
and rshunt in benches/railpeak.py (hash a911cd3725e2). Their record is trial_mends.csv, and they
are not part of the set above. Every one of them ran to its figures and met the rows it has. The
wake-up start was needed once in each case, at the first operating point at x_ss_bcs and at
gm_code 21, q_code 18 at x_ss_cold_typ. The cases take long because a failing start costs
minutes before the next is tried, and at x_ss_cold_typ three of them failed before the wake-up
start converged. The wake-up start could therefore come second, after the whole nodeset.

| Crossing | Range | Bench | Figure | Value | Limit | Verdict | Section 1 | Time (s) |
|---|---|---|---|---|---|---|---|---|
| x_ss_bcs | 0 | response | cutoff_ratio | 1.012 | 0.94 to 1.06 | met | schematic | 1608 |
| x_ss_bcs | 0 | response | untrimmed_cutoff_ratio | 0.931 | printed | printed | schematic | 1608 |
| x_ss_bcs | 0 | response | ripple_db | 0.7062 | at most 1 dB | met | schematic | 1608 |
| x_ss_bcs | 0 | response | stopband_db | 61.51 | at least 40 dB | met | schematic | 1608 |
| x_ss_bcs | 0 | response | stopband_db | 61.51 | at least 55 dB | met (stretch) | schematic | 1608 |
| x_ss_cold_typ | 1 | response | cutoff_ratio | 1.009 | 0.94 to 1.06 | met | schematic | 1015 |
| x_ss_cold_typ | 1 | response | untrimmed_cutoff_ratio | 0.8711 | printed | printed | schematic | 1015 |
| x_ss_cold_typ | 1 | response | ripple_db | 0.9202 | at most 1 dB | met | schematic | 1015 |
| x_ss_cold_typ | 1 | response | stopband_db | 60.65 | at least 40 dB | met | schematic | 1015 |
| x_ss_cold_typ | 1 | response | stopband_db | 60.65 | at least 55 dB | met (stretch) | schematic | 1015 |
| x_ss_hot | 0 | railpeak | rail_peak_v | 1.274 | at most 1.3 V | met | schematic | 26 |
| x_ss_bcs | 0 | wakeup | wakeup_us | 1.402 | at most 2 us | met | schematic | 1183 |
| x_ss_bcs | 0 | wakeup | rails_settled_us | 0.5581 | at most 1 us | met | schematic | 1183 |
| x_ss_bcs | 0 | power | power_mw | 6.899 | at most 12 mW | printed (tt only) | schematic | 1207 |
| x_ss_bcs | 0 | power | pd_current_ua | 0.1133 | at most 2 uA | printed (ff_hot only) | schematic | 1207 |

## With extracted section 1 and the mends

Both mends are now in the project: operating_point() in palm/bench.py tries the end of a 4 us
wake-up transient (reg_en rising at 50 ns, integrators held, uic) as its second start, and
benches/railpeak.sp sets rshunt. The trim also takes, of the two q codes about its Q figure's
crossing, the one with less ripple. `python3 scripts/crossings.py --view extracted --record
runs/crossings/extracted --bench response` ran response in both ranges at every crossing, and
railpeak at x_ss_hot and wakeup and power at x_ss_bcs ran the same way, from the working tree
of commit 45fae40 with the arrays resized for extraction (figures.csv and results.json in
runs/crossings/extracted/). Every case that failed in the bench now runs to its figures. The
long cases are those where the first start from the rails fails after minutes before the
wake-up start converges.

| Crossing | Range | Bench | Cutoff ratio | Ripple dB | Stopband dB | Codes gm/q | Time (s) |
|---|---|---|---|---|---|---|---|
| x_ss_cold_typ | 10 MHz | response | 1.007 | 0.64 | 61.1 | 20/14 | 1085 |
| x_ff_hot_3v0 | 10 MHz | response | 1.002 | 0.63 | 60.2 | 13/16 | 195 |
| x_ss_bcs | 10 MHz | response | 1.006 | 0.58 | 60.9 | 18/13 | 909 |
| x_ff_wcs | 10 MHz | response | 1.011 | 0.62 | 60.6 | 20/22 | 280 |
| x_ss_hot | 10 MHz | response | failed: 0.929 at gm_code 31 | | | | 104 |
| x_ss_cold_typ | 5 MHz | response | 1.008 | 0.88 | 60.5 | 21/18 | 785 |
| x_ff_hot_3v0 | 5 MHz | response | 1.016 | 0.60 | 59.6 | 13/19 | 305 |
| x_ss_bcs | 5 MHz | response | 1.005 | 0.81 | 60.4 | 18/16 | 310 |
| x_ff_wcs | 5 MHz | response | 1.003 | 0.62 | 59.9 | 22/29 | 322 |
| x_ss_hot | 5 MHz | response | failed: 0.864 at gm_code 31 | | | | 105 |

| Crossing | Bench | Figure | Value | Limit | Time (s) |
|---|---|---|---|---|---|
| x_ss_hot | railpeak | rail_peak_v | 1.274 V | at most 1.30 V, met | 30 |
| x_ss_bcs | wakeup | wakeup_us | 1.389 us | at most 2 us, met | 971 |
| x_ss_bcs | wakeup | rails_settled_us | 0.561 us | at most 1 us, met | 971 |
| x_ss_bcs | power | power_mw | 6.82 mW | printed (the row holds at tt) | 976 |
| x_ss_bcs | power | pd_current_ua | 0.114 uA | printed (the row holds at ff_hot) | 976 |

x_ss_hot still misses: the gm rail reaches 1.30 V, its limit, with the cutoff 7.1% and 13.6%
short. At x_ff_wcs the 5 MHz trim lands on q_code 29, two codes from the top of the span. It stays listed in signoff/pending (crossing_ss_hot). The other benches at x_ss_hot
(regloop, railpeak, qslope) and every bench at the other crossings met their rows.

## Not run

hd3, function and function_5m were not run at the crossings, and neither were the ten mismatch
samples of the stopband rows. With section 1 extracted only the cases in the last section ran;
regloop, qslope and the other railpeak, wakeup and power cases ran on the schematic only.

## Reproducing

```
make all
python3 scripts/crossings.py --list
python3 scripts/crossings.py
python3 scripts/crossings.py --table
```

These run every case from the working tree, three at a time. The frozen copy is not committed,
and --tree points the benches at such a copy, as in the runs above
(`--tree build/runs/crossings/tree`). --bench, --crossing and --range-5m pick cases. A case writes its bench's folder
(build/runs/<bench>/<crossing>_r<range>/ under the tree), its standard output and error in
build/runs/crossings/<bench>_<crossing>_r<range>/, and its record into results.json and
figures.csv here. The command of every case is in results.json. A case that exits non-zero,
prints no figure or misses one of its rows' figures is recorded as failed with its reason, and
`--collect` judges the kept logs again without running anything.

## Graded taps

With the graded string DACs, the arrays sized for 0.81 of the unit gm and the 5 MHz banks'
Q tilt (runs/dac/README.md), the response bench ran again at the four crossings in both
ranges, as plain runs of `python3 benches/response.py --corner C --range-5m R` from the working
tree with extracted section 1 (build/extracted/section1.spice), one run a process, eight at a
time. The fifth crossing, x_ss_hot, is now the signoff corner ss_hot and runs in CI. Every
trim lands at least eight codes inside both ends of gm_code and of q_code, and every row of
the response bench is met. The crossing ss at -20 C with best-case passives lands on gm_code
17, where the gm taps take one of the larger steps between the corners' bands, so its cutoff
step is 8.7% and 8.0% (signoff/pending, gap_steps).

| Crossing | Range | gm_code / q_code | Code room | Cutoff ratio | Ripple (dB) | Ripple one q_code below / above (dB) | Stopband (dB) | Cutoff step (%) |
|---|---|---|---|---|---|---|---|---|
| x_ss_cold_typ | 10 MHz | 18 / 16 | 13 | 1.030 | 0.73 | 1.13 / 0.90 | 62.0 | 3.21 |
| x_ss_cold_typ | 5 MHz | 18 / 17 | 13 | 1.004 | 0.82 | 1.11 / 1.02 | 60.6 | 3.26 |
| x_ff_hot_3v0 | 10 MHz | 10 / 14 | 10 | 1.022 | 0.72 | 0.79 / 1.40 | 61.0 | 3.14 |
| x_ff_hot_3v0 | 5 MHz | 8 / 11 | 8 | 1.010 | 0.57 | 0.75 / 0.97 | 59.8 | 3.17 |
| x_ss_bcs | 10 MHz | 17 / 17 | 14 | 1.036 | 0.66 | 0.76 / 1.54 | 60.7 | 8.75 |
| x_ss_bcs | 5 MHz | 17 / 16 | 14 | 1.050 | 0.58 | 0.90 / 0.79 | 59.7 | 7.96 |
| x_ff_wcs | 10 MHz | 12 / 14 | 12 | 1.009 | 0.63 | 0.83 / 1.03 | 61.6 | 3.89 |
| x_ff_wcs | 5 MHz | 14 / 16 | 14 | 1.025 | 0.57 | 0.69 / 0.74 | 60.2 | 2.59 |

## x_ff_hot_3v0 in the 10 MHz range as a row of CI

A report ran this crossing (ff, 85 C, vddh 3.0 V, vddd 1.08 V, best-case passives) with the
trim started at ff_hot's codes 11/16 and saw it stop at gm_code 10, q_code 14 with 1.048 dB of
ripple. signoff/crossings.toml now judges the response bench's rows cutoff, ripple and
code_room at this crossing in the 10 MHz range in every CI run. Its first run,
`signoff run signoff/crossings.toml` on the working tree of commit 4caa2cc with that file
added (no circuit, bench or trim file changed), every drawn block extracted, met all three
rows in 231 s:

| Figure | Value |
|---|---|
| gm_code / q_code | 11 / 16 (started at 16 / 16; the crossing has no entry in palm/trim_start.py) |
| Cutoff ratio | 1.0381 (row 0.94 to 1.06) |
| Ripple | 0.843 dB (row at most 1.0 dB) |
| Ripple one q_code below / above | 0.964 / 1.093 dB |
| Stopband | 59.9 dB |
| Code room | 11 |
| Trim calls | 9 |

The trim's log gives the path: the gm pass at q_code 16 found gm_code 10 0.13% short of the
target cutoff (10.263 MHz against 10.276 MHz) and took 11; the q pass at gm_code 11 compared
q_codes 14 to 17 (1.097, 0.964, 0.843 and 1.093 dB) and kept 16; the second round moved
nothing. A plain run started at ff_hot's codes 11/16, as in the report
(`PALM_VIEW=extracted python3 benches/response.py --corner x_ff_hot_3v0 --range-5m 0` with
that table entry set for the run only, on the same tree), took the same passes in one round
and 5 calls and printed the same figures (cutoff ratio 1.0381, ripple 0.843 dB, 11/16). The
reported path went through 11/15, which these runs read 0.12 dB worse than 11/16. The margins
are thin either way (gm_code 10 short by 0.13% of cutoff at q_code 16), so the row stays in CI.
