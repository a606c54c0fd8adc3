Sections alone at tt, vdd 1.1419 V, vddq 1.1194 V, schematic.

| section | f0 (MHz) | f0 / target | Q | target Q |
|---|---|---|---|---|
| section1 | 10.2593 | 1.0164 | 10.325 | 9.512 |
| section2 | 8.5053 | 1.0226 | 2.232 | 2.224 |
| section3 | 4.7538 | 1.0106 | 0.711 | 0.703 |
