| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| section 2's f0 at code 16, 10 MHz range, where the gm trim can still bring it to the synthesised 8.553 MHz (pole 0.8317 fp over F_CORRECTION 0.9724) with the two codes of room that code_room asks: from code 16 the slow corners, which sit below it, reach 1.57 times up (ss_hot) and the fast ones 1.61 times down (ff_hot), by the gm steps and cutoff per gm of runs/dac/README.md | at least 5.45, at most 13.74 | 12.981 | MHz | ff_cold | 6.5295 | 12.981 | met |
| section2's f0, extracted over as designed, 10 MHz range, own rails at codes 16 | at least 0.99, at most 1.01 | 1.0089 |  | ss_cold | 0.99122 | 1.0089 | met |
| section2's f0, extracted over as designed, 5 MHz range | at least 0.99, at most 1.01 | 0.99517 |  | ff_hot | 0.99517 | 1.0044 | met |
| section2's Q, extracted over as designed, 10 MHz range | at least 0.97, at most 1.03 | 0.99115 |  | ff_cold | 0.99115 | 0.99899 | met |
| section2's Q, extracted over as designed, 5 MHz range | at least 0.97, at most 1.03 | 0.99557 |  | ff_cold | 0.99557 | 0.99895 | met |
| section2's f0 in the 5 MHz range over its f0 in the 10 MHz range, extracted over as designed: the banks against the main arrays | at least 0.995, at most 1.005 | 0.99557 |  | ss_cold | 0.99557 | 1.004 | met |
