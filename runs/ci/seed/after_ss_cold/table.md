| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -3 dB frequency over its synthesised value, after trim, with extracted section 1 in place | at least 0.94, at most 1.06 | 1.0289 |  | ss_cold range_5m=0 | 1.0263 | 1.0289 | met |
| -3 dB frequency over its synthesised value at the middle codes, before trim (printed) | no limit | 0.88242 |  | ss_cold range_5m=0 | 0.8451 | 0.88242 | measured (stretch) |
| passband ripple after trim | at most 1 | 0.87872 | dB | ss_cold range_5m=0 | 0.71727 | 0.87872 | met |
| codes left between the trimmed gm_code and q_code and the nearer end of their range | at least 2 | 10 |  | ss_cold range_5m=1 | 10 | 12 | met |
| cutoff step from one gm_code below the trimmed code to it (printed; the DAC's taps are graded for 4%) | at most 4 | 3.1046 | % | ss_cold range_5m=0 | 2.951 | 3.1046 | met (stretch) |
