| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -3 dB frequency over its synthesised value, after trim, with extracted section 1 in place | at least 0.94, at most 1.06 | 1.0272 |  | tt range_5m=0 | 1.0157 | 1.0272 | met |
| -3 dB frequency over its synthesised value at the middle codes, before trim (printed) | no limit | 1.0803 |  | tt range_5m=0 | 1.0734 | 1.0803 | measured (stretch) |
| passband ripple after trim | at most 1 | 0.66679 | dB | tt range_5m=0 | 0.6061 | 0.66679 | met |
| least attenuation from 1.5 to 10 times the passband edge under mismatch, after trim | at least 40 | 60.443 | dB | tt range_5m=1 sample 1 | 60.443 | 62.161 | met |
| stretch: least attenuation from 1.5 to 10 times the passband edge under mismatch | at least 55 | 60.443 | dB | tt range_5m=1 sample 1 | 60.443 | 62.161 | met (stretch) |
| codes left between the trimmed gm_code and q_code and the nearer end of their range | at least 2 | 14 |  | tt range_5m=0 | 14 | 14 | met |
| codes left between the trimmed codes and the nearer end of their range, under mismatch | at least 2 | 13 |  | tt range_5m=0 sample 1 | 13 | 14 | met |
| cutoff step from one gm_code below the trimmed code to it (printed; the DAC's taps are graded for 4%) | at most 4 | 3.5505 | % | tt range_5m=0 | 3.3367 | 3.5505 | met (stretch) |
