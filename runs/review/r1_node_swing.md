Trimmed codes at tt: gm_code 18, q_code 22.

| tone | node | peak (mV) | design swing (mV) | ratio |
|---|---|---|---|---|
| 0.5 fp | section1 node 1 | 5.5 | 67.6 | 0.08 |
| 0.5 fp | section1 node 2 | 14.7 | 92.7 | 0.16 |
| 0.5 fp | section2 node 1 | 15.3 | 122.1 | 0.13 |
| 0.5 fp | section2 node 2 | 40.6 | 151.7 | 0.27 |
| 0.5 fp | section3 node 1 | 50.3 | 108.3 | 0.46 |
| 0.5 fp | section3 node 2 | 74.5 | 73.1 | 1.02 |
| 0.5 fp | output | 100.0 | 100.0 | HD3 -59.8 dBc |
| 0.9 fp | section1 node 1 | 34.2 | 67.6 | 0.51 |
| 0.9 fp | section1 node 2 | 50.6 | 92.7 | 0.55 |
| 0.9 fp | section2 node 1 | 88.7 | 122.1 | 0.73 |
| 0.9 fp | section2 node 2 | 130.4 | 151.7 | 0.86 |
| 0.9 fp | section3 node 1 | 95.3 | 108.3 | 0.88 |
| 0.9 fp | section3 node 2 | 78.5 | 73.1 | 1.07 |
| 0.9 fp | output | 99.7 | 100.0 | HD3 -61.0 dBc |
