Written by `python3 studies/review_r1.py` (transistors, every drawn block in the extracted view).

Trimmed codes at tt, 10 MHz range: gm_code 14, q_code 13; view extracted.

Swing of each node for 100 mV peak at the output, ac sweep from fp/100 to 1.1 fp:

| node | largest up to fp (mV) | at (fp) | largest up to 1.1 fp (mV) | at (fp) | design swing (mV) | ratio up to 1.1 fp |
|---|---|---|---|---|---|---|
| section1 node 1 | 32.8 | 0.999 | 80.5 | 1.098 | 67.6 | 1.19 |
| section1 node 2 | 48.7 | 0.999 | 108.9 | 1.098 | 92.7 | 1.17 |
| section2 node 1 | 70.6 | 0.999 | 104.4 | 1.098 | 122.1 | 0.85 |
| section2 node 2 | 101.0 | 0.999 | 136.1 | 1.098 | 151.7 | 0.90 |
| section3 node 1 | 85.0 | 0.999 | 96.9 | 1.098 | 108.3 | 0.90 |
| section3 node 2 | 66.6 | 0.999 | 69.2 | 1.098 | 73.1 | 0.95 |

Transient at 1.098 fp (section1 node 1's largest ratio), output 99.3 mV peak, HD3 -66.8 dBc:

| node | peak (mV) | design swing (mV) | ratio |
|---|---|---|---|
| section1 node 1 | 81.8 | 67.6 | 1.21 |
| section1 node 2 | 110.3 | 92.7 | 1.19 |
| section2 node 1 | 105.2 | 122.1 | 0.86 |
| section2 node 2 | 136.6 | 151.7 | 0.90 |
| section3 node 1 | 97.3 | 108.3 | 0.90 |
| section3 node 2 | 69.1 | 73.1 | 0.95 |
