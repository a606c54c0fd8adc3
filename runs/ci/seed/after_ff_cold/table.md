| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -3 dB frequency over its synthesised value, after trim, with extracted section 1 in place | at least 0.94, at most 1.06 | 1.0254 |  | ff_cold range_5m=0 | 1.0235 | 1.0254 | met |
| -3 dB frequency over its synthesised value at the middle codes, before trim (printed) | no limit | 1.5182 |  | ff_cold range_5m=0 | 1.5182 | 1.5828 | measured (stretch) |
| passband ripple after trim | at most 1 | 0.83775 | dB | ff_cold range_5m=0 | 0.58887 | 0.83775 | met |
| codes left between the trimmed gm_code and q_code and the nearer end of their range | at least 2 | 3 |  | ff_cold range_5m=1 | 3 | 4 | met |
| cutoff step from one gm_code below the trimmed code to it (printed; the DAC's taps are graded for 4%) | at most 4 | 3.6957 | % | ff_cold range_5m=1 | 3.6532 | 3.6957 | met (stretch) |
