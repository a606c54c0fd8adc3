| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| section 1's Q must rise with vddq, so that q_code has authority over it | at least 0.5 | 4.1755 | % | ff_hot | 4.1755 | 20.76 | met |
| section1's f0, extracted over as designed, 10 MHz range, own rails at codes 16 | at least 0.99, at most 1.01 | 1.0068 |  | ss_cold | 0.99386 | 1.0068 | met |
| section1's f0, extracted over as designed, 5 MHz range | at least 0.99, at most 1.01 | 0.99648 |  | ff_hot | 0.99648 | 1.0034 | met |
| section1's Q, extracted over as designed, 10 MHz range | at least 0.97, at most 1.03 | 1.0111 |  | ss_cold | 0.99231 | 1.0111 | met |
| section1's Q, extracted over as designed, 5 MHz range | at least 0.97, at most 1.03 | 0.99437 |  | ff_cold | 0.99437 | 1.0011 | met |
| section1's f0 in the 5 MHz range over its f0 in the 10 MHz range, extracted over as designed: the banks against the main arrays | at least 0.995, at most 1.005 | 0.99664 |  | ss_cold | 0.99664 | 1.0026 | met |
