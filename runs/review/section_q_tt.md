Sections alone at tt, vdd = vddq = 1.1306 V, schematic.

| section | f0 (MHz) | f0 / target | Q | target Q |
|---|---|---|---|---|
| section1 | 10.0202 | 0.9927 | 9.647 | 9.512 |
| section2 | 8.2601 | 0.9932 | 2.224 | 2.224 |
| section3 | 4.6370 | 0.9857 | 0.699 | 0.703 |
