| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -3 dB frequency over its synthesised value, after trim, with extracted section 1 in place | at least 0.94, at most 1.06 | 1.0344 |  | ss_hot range_5m=0 | 1.0103 | 1.0344 | met |
| -3 dB frequency over its synthesised value at the middle codes, before trim (printed) | no limit | 0.76799 |  | ss_hot range_5m=0 | 0.73349 | 0.76799 | measured (stretch) |
| passband ripple after trim | at most 1 | 0.958 | dB | ss_hot range_5m=0 | 0.69334 | 0.958 | met |
| codes left between the trimmed gm_code and q_code and the nearer end of their range | at least 2 | 4 |  | ss_hot range_5m=1 | 4 | 5 | met |
| cutoff step from one gm_code below the trimmed code to it (printed; the DAC's taps are graded for 4%) | at most 4 | 3.4687 | % | ss_hot range_5m=0 | 3.4395 | 3.4687 | met (stretch) |
