Sections alone at tt, vdd 1.1419 V, vddq 1.1194 V, schematic.

| section | f0 (MHz) | f0 / target | Q | target Q |
|---|---|---|---|---|
| section1 | 10.2582 | 1.0163 | 10.329 | 9.512 |
| section2 | 8.5043 | 1.0225 | 2.232 | 2.224 |
| section3 | 4.9430 | 1.0508 | 0.705 | 0.703 |
