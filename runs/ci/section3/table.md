| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| section 3's f0 at code 16, 10 MHz range, where the gm trim can still bring it to the synthesised 5.270 MHz (pole 0.4704 fp over F_CORRECTION 0.8927) with the two codes of room that code_room asks: from code 16 the slow corners, which sit below it, reach 1.57 times up (ss_hot) and the fast ones 1.61 times down (ff_hot), by the gm steps and cutoff per gm of runs/dac/README.md | at least 3.36, at most 8.46 | 3.8135 | MHz | ss_hot | 3.8135 | 7.46 | met |
| section3's f0, extracted over as designed, 10 MHz range, own rails at codes 16 | at least 0.99, at most 1.01 | 0.98803 |  | ff_hot | 0.98803 | 1.0117 | missed |
| section3's f0, extracted over as designed, 5 MHz range | at least 0.99, at most 1.01 | 0.99371 |  | ff_hot | 0.99371 | 1.0056 | met |
| section3's Q, extracted over as designed, 10 MHz range | at least 0.97, at most 1.03 | 1.0047 |  | ss_cold | 0.99985 | 1.0047 | met |
| section3's Q, extracted over as designed, 5 MHz range | at least 0.97, at most 1.03 | 1.0009 |  | ss_cold | 0.99967 | 1.0009 | met |
| section3's f0 in the 5 MHz range over its f0 in the 10 MHz range, extracted over as designed: the banks against the main arrays | at least 0.995, at most 1.005 | 0.99398 |  | ss_cold | 0.99398 | 1.0057 | missed |
