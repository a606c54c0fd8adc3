| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -3 dB frequency over its synthesised value, after trim | at least 0.94, at most 1.06 | 1.0381 |  | x_ff_hot_3v0 range_5m=0 | 1.0381 | 1.0381 | met |
| passband ripple after trim | at most 1 | 0.84301 | dB | x_ff_hot_3v0 range_5m=0 | 0.84301 | 0.84301 | met |
| codes left between the trimmed gm_code and q_code and the nearer end of their range | at least 2 | 11 |  | x_ff_hot_3v0 range_5m=0 | 11 | 11 | met |
