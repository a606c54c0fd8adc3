Trimmed codes at tt: gm_code 17, q_code 14.

| tone | node | peak (mV) | design swing (mV) | ratio |
|---|---|---|---|---|
| 0.5 fp | section1 node 1 | 3.0 | 67.6 | 0.04 |
| 0.5 fp | section1 node 2 | 8.3 | 92.7 | 0.09 |
| 0.5 fp | section2 node 1 | 9.2 | 122.1 | 0.08 |
| 0.5 fp | section2 node 2 | 24.4 | 151.7 | 0.16 |
| 0.5 fp | section3 node 1 | 39.0 | 108.3 | 0.36 |
| 0.5 fp | section3 node 2 | 58.3 | 73.1 | 0.80 |
| 0.5 fp | output | 100.0 | 100.0 | HD3 -68.5 dBc |
| 0.9 fp | section1 node 1 | 16.4 | 67.6 | 0.24 |
| 0.9 fp | section1 node 2 | 25.5 | 92.7 | 0.28 |
| 0.9 fp | section2 node 1 | 50.3 | 122.1 | 0.41 |
| 0.9 fp | section2 node 2 | 75.6 | 151.7 | 0.50 |
| 0.9 fp | section3 node 1 | 75.6 | 108.3 | 0.70 |
| 0.9 fp | section3 node 2 | 63.1 | 73.1 | 0.86 |
| 0.9 fp | output | 100.0 | 100.0 | HD3 -68.6 dBc |
