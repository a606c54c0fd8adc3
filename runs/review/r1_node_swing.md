Written by `python3 studies/review_r1.py` (transistors, every drawn block in the extracted view).

Trimmed codes at tt, 10 MHz range: gm_code 14, q_code 13; view extracted.

Swing of each node for 100 mV peak at the output, ac sweep from fp/100 to 1.1 fp:

| node | largest up to fp (mV) | at (fp) | design swing (mV) | ratio up to fp | largest up to 1.1 fp (mV) | at (fp) |
|---|---|---|---|---|---|---|
| section1 node 1 | 32.8 | 0.999 | 67.6 | 0.49 | 80.5 | 1.098 |
| section1 node 2 | 48.7 | 0.999 | 92.7 | 0.53 | 108.9 | 1.098 |
| section2 node 1 | 70.6 | 0.999 | 122.1 | 0.58 | 104.4 | 1.098 |
| section2 node 2 | 101.0 | 0.999 | 151.7 | 0.67 | 136.1 | 1.098 |
| section3 node 1 | 85.0 | 0.999 | 108.3 | 0.79 | 96.9 | 1.098 |
| section3 node 2 | 66.6 | 0.999 | 73.1 | 0.91 | 69.2 | 1.098 |

Transient at 0.999 fp (section3 node 2's largest ratio), output 100.1 mV peak, HD3 -68.0 dBc:

| node | peak (mV) | design swing (mV) | ratio |
|---|---|---|---|
| section1 node 1 | 33.2 | 67.6 | 0.49 |
| section1 node 2 | 49.6 | 92.7 | 0.54 |
| section2 node 1 | 71.3 | 122.1 | 0.58 |
| section2 node 2 | 102.4 | 151.7 | 0.67 |
| section3 node 1 | 85.9 | 108.3 | 0.79 |
| section3 node 2 | 67.1 | 73.1 | 0.92 |
