# Records on the Verilog-A model

Each point of these records is the model of the whole filter with extracted section 1: the
transistors' operating point at the point's codes gives every block its bias, the blocks are
simulated alone at that bias, and the model's ac gives the cutoff (palm/model.py, the same
assembly as the bench model). At a few points the transistors' own ac runs as well, and the
record carries the model's error there. The model is linear, so these records hold cutoff
figures only.

codes.csv and codes.json (the count of points and the list of failed jobs, empty) are written
by scripts/model_sweep.py (`make model-codes JOBS=5`) from commit f7e4a48, on the graded taps
of the tuning window, at the five corners. temperature.csv and temperature.json (`make
model-temperature`) come from the commit that added section 3's trim capacitor, before the
tuning window, and have not been made again. Run folders are under build/runs/model_sweep/.

## Cutoff over gm_code

q_code stays at the corner's trimmed code of the CI run of commit f7e4a48. The cutoff is given
over its synthesised value; the last columns give the first gm_code that reaches it and the
model's error against the transistors at codes 0, 16 and 31.

| Corner | Range | q_code | code 0 | code 8 | code 16 | code 24 | code 31 | first code at 1.0 | error % at 0 / 16 / 31 |
|---|---|---|---|---|---|---|---|---|---|
| tt | 10 MHz | 14 | 0.531 | 0.785 | 1.091 | 1.310 | 1.565 | 14 | +0.29 / +0.07 / -0.03 |
| tt | 5 MHz | 14 | 0.508 | 0.778 | 1.079 | 1.300 | 1.562 | 14 | +0.06 / +0.02 / -0.02 |
| ss_cold | 10 MHz | 16 | 0.284 | 0.495 | 0.883 | 1.221 | 1.569 | 19 | -42.85 / +0.11 / -0.00 |
| ss_cold | 5 MHz | 19 | 0.270 | 0.427 | 0.821 | 1.160 | 1.453 | 21 | +239.41 / +0.05 / -0.01 |
| ff_hot | 10 MHz | 14 | 0.735 | 0.960 | 1.184 | 1.311 | 1.446 | 10 | +0.16 / +0.03 / -0.07 |
| ff_hot | 5 MHz | 11 | 0.780 | 1.010 | 1.224 | 1.382 | 1.553 | 8 | +0.05 / -0.01 / -0.03 |
| ss_hot | 10 MHz | 22 | 0.316 | 0.446 | 0.714 | 0.966 | 1.199 | 26 | -0.00 / +0.14 / +0.03 |
| ss_hot | 5 MHz | 26 | 0.282 | 0.406 | 0.658 | 0.908 | 1.143 | 27 | -0.00 / -0.01 / +0.01 |
| ff_cold | 10 MHz | 5 | 0.903 | 1.189 | 1.416 | 1.664 | 2.009 | 4 | +0.10 / -0.05 / +0.02 |
| ff_cold | 5 MHz | 4 | 0.930 | 1.224 | 1.499 | 1.779 | 2.026 | 3 | +0.05 / -0.05 / -0.01 |

The first code that reaches the cutoff is the trimmed gm_code of the CI run at every corner
and range. The code range spans a factor of 2.0 in cutoff at ff_hot and 5.5 at ss_cold. Of the
30 points that ran both, 28 agree within 0.29%. The two others are ss_cold at gm_code 0, where
vdd is 0.851 V and vddq, held at the trimmed q_code, sits 150 and 189 mV above it: there the
transistors' cutoff measure gives 0.496 and 0.080 of its target and the model 0.284 and 0.270,
an error of -42.9% and +239%. No trim lands within 19 codes of that point, and its response
was not examined further; the model row judges the trimmed codes only.

## Cutoff over temperature

tt process, 3.3 V, typical passives, at tt's trimmed codes (17/14 and 18/18).

| Temperature (C) | 10 MHz range | 5 MHz range | error % (10 / 5 MHz) |
|---|---|---|---|
| -20 | 1.146 | 1.157 | +0.10 / +0.03 |
| 0 | 1.088 | 1.094 | |
| 27 | 1.016 | 1.018 | |
| 50 | 0.962 | 0.961 | |
| 85 | 0.890 | 0.886 | +0.07 / +0.02 |

The cutoff falls by about 0.24% per kelvin at fixed codes, so the codes must be set again as
the temperature moves; the rails themselves move by about 0.1 mV over the range.
