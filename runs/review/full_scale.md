# Full scale of the output

The output stage turns section 3's output current into the output voltage through a
diode-connected inverter load and two inverter_stage cells (k_u = -1, 2 pF per side). With a load
of four units per side the filter carries 1.75 times the synthesised gain (148.5 kohm at 1 MHz,
runs/signal_level/README.md of commit 142b902), so the sections' noise reaches the output with
that gain while full scale stays at 100 mV peak differential. A load of eight units per side
(commit d7c3cc5, spice/output_stage.spice, drawn again by layout/output_stage.py) halves the
transimpedance, and `FULL_SCALE_INPUT` in palm/bench.py doubles to 1.346 uA. The rule for taking
it: HD3 of the hd3 bench (1 MHz at 200 mV peak-to-peak differential output, 10 MHz range) at
or below -41 dBc at all five corners.

Every figure below is from transistors with the whole signal path (sections 1 to 3 and the
output stage) extracted, capacitance only, unless its row says otherwise.

## HD3 at full scale

`signoff sim signoff/palm.toml hd3 --corner C --samples 0 -j 1`, each bench trimmed at its
corner.

| Corner | Four units (dBc) | Eight units (dBc) | Eight units, trimmed codes | Eight units, input peak (uA) |
|---|---|---|---|---|
| tt | -69.3 | -63.9 | 13 / 9 | 1.436 |
| ss_cold | -78.5 | -70.3 | 19 / 12 | 1.372 |
| ff_hot | -55.1 | -48.0 | 10 / 12 | 1.553 |
| ss_hot | -72.5 | -64.9 | 26 / 20 | 1.520 |
| ff_cold | -62.7 | -56.8 | 4 / 3 | 1.429 |

The four-unit column is the CI run of commit a1a1af0 (README.md, Results), made before the
sections were resized on both nodes. The eight-unit runs are on commit d7c3cc5.

## Signal level and noise

At tt in the 10 MHz range, codes 14/14. The four-unit design was run with `make noise` on a
copy of commit 142b902 (runs/review/full_scale/four_units/noise.md and noise.json). The
eight-unit design was run with `make signal-level noise` on commit d7c3cc5 (runs/signal_level/,
runs/noise/).

| Figure | Four units | Eight units |
|---|---|---|
| transimpedance at 1 MHz (kohm) | 151.2 | 70.8 |
| load (kohm), stage gain | | 4.26, 1.009 |
| full-scale Norton input, measured (uA peak) | | 1.412 |
| section 3's output current at full scale (uA peak per side) | | 23.3 |
| output noise, 10 MHz range (uV rms) | 2136.6 | 1028.9 |
| output noise, 5 MHz range (uV rms) | 1461.1 | 689.0 |
| input-referred noise, 10 MHz range (nA rms) | 14.13 | 14.53 |
| input-referred noise, 5 MHz range (nA rms) | 9.47 | 9.53 |

The four-unit transimpedance is the noise record's own ac figure; its signal-level record was
not made again with the whole path extracted. The measured full-scale input of the eight-unit
design is 4.9% above the doubled `FULL_SCALE_INPUT`, because the larger load takes some of the
output division of section 3 away (its current gain fell from 3.778 to 3.617). The noise
records count the extracted output stage and load under the bench pins (67 to 78 uV rms),
because the extracted devices are named X0 to Xn and no longer match the block prefixes of
scripts/noise.py.

## Dynamic range

Against the 10 MHz range's noise, full scale 100 mV peak (70.7 mV rms).

| Figure | Four units | Eight units |
|---|---|---|
| dynamic range at full scale (dB) | 30.4 | 36.7 |

The full-scale figures are 20 log10 of 70.7 mV over each design's noise above, the formula of
scripts/dynamic_range.py. The sweep of HD3 against level (`make dynamic-range`), which gives the dynamic range where HD3 reaches -35 dBc, was not run on either design with the whole path extracted, so runs/dynamic_range/README.md is still the record made with section 1 alone extracted.

## Supply current

`signoff sim signoff/palm.toml power --corner tt --samples 0 -j 1` on the eight-unit design
(commit d7c3cc5) trims to codes 13/9 and gives 6.67 mW in the 10 MHz range with a full-scale
tone, 2.020 mA from vddh, and 0.42 uA with en low. The four-unit design was not run in the same
way here. Its CI figure (7.05 mW at tt, commit a1a1af0, README.md) is from an earlier commit that
trimmed to other codes, so the two do not give the change in supply current.

## Decision

The eight-unit load is kept. Its worst HD3 is -48.0 dBc at ff_hot, 7 dB inside the -41 dBc
rule and 13 dB inside the specification's -35 dBc, and the dynamic range at full scale rises
from 30.4 to 36.7 dB. Against the four-unit column, made on an earlier commit, HD3 rose by
5.4 to 8.2 dB at the five corners, less than the 12 dB that twice the current would give in a
single cubic stage. No run separates the two commits' share of that difference. The output stage's own transimpedance row is set for the new
load in signoff/output_stage.toml (2.5 to 6 kohm), and `signoff run -j 1
signoff/output_stage.toml` ends SIGNOFF PASS: DRC, LVS (12 devices, 6 ports), extraction (78 fF
of wiring, 93.4 um by 9.0 um) and its three rows. At the five corners the block gives 3.90,
5.21, 3.36, 5.59 and 2.71 kohm (tt, ss_cold, ff_hot, ss_hot, ff_cold), with its pole at 27.9,
21.1, 32.3, 19.6 and 40.1 MHz.

## Other rows with the eight-unit load

| Row | Limit | Figure | Command |
|---|---|---|---|
| function, 1 MHz over 15 MHz, tt | at least 40 dB | 61.2 dB (pass tone 47.0 mV peak from half of `FULL_SCALE_INPUT`) | `signoff sim signoff/palm.toml function --corner tt --samples 0 -j 1` |
| wake-up, ff_hot | at most 2.0 us | 1.54 us | `signoff sim signoff/palm.toml wakeup --corner ff_hot --samples 0 -j 1` |
| rails within 16 mV, ff_hot | at most 1.0 us | 0.42 us | as above |
| sg13_hv gate, drain-source, any two terminals, ff_hot | 3.3, 5.3, 12 V | 3.11, 3.15, 3.60 V | as above |
| power, tt | at most 12 mW | 6.67 mW | `signoff sim signoff/palm.toml power --corner tt --samples 0 -j 1` |
| current with en low, tt | at most 2 uA | 0.42 uA | as above |

Each was run on commit d7c3cc5 with the whole signal path extracted, and each is met. The
response, function_5m, regloop, railpeak and model rows and the other corners of function,
wakeup and power were not run with the eight-unit load.
