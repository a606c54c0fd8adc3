| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -3 dB frequency over its synthesised value, after trim, with extracted section 1 in place | at least 0.94, at most 1.06 | 1.0384 |  | ff_hot range_5m=0 | 1.0023 | 1.0384 | met |
| -3 dB frequency over its synthesised value at the middle codes, before trim (printed) | no limit | 1.0847 |  | tt range_5m=0 | 0.73501 | 1.5868 | measured (stretch) |
| passband ripple after trim | at most 1 | 0.99303 | dB | ff_cold range_5m=0 | 0.55065 | 0.99303 | met |
| codes left between the trimmed gm_code and q_code and the nearer end of their range | at least 2 | 2 |  | ff_cold range_5m=1 | 2 | 13 | met |
| cutoff step from one gm_code below the trimmed code to it (printed; the DAC's taps are graded for 4%) | at most 4 | 3.9642 | % | tt range_5m=0 | 3.4396 | 3.9642 | met (stretch) |
