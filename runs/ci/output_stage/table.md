| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| differential output over one side's input current at 1 MHz, 2 pF per side. Full scale is 100 mV peak differential, 11.5 uA peak per side from section 3 at tt's trimmed rails (runs/signal_level/README.md). At least 5 kohm keeps full scale under 20 uA peak per side, 0.7 of the 28 uA that section 3's seven output inverters per side carry at code 16 and tt. At most 12 kohm keeps the block's own pole above 18 MHz (pole times transimpedance holds at 218 kohm MHz over the corners), where it takes 1.2 dB at the 10 MHz band edge | at least 5, at most 12 | 5.412 | kohm | ff_cold | 5.412 | 11.187 | met |
| transimpedance at 1 MHz, extracted over schematic, code-16 rail, 2 pF per side | at least 0.98, at most 1.02 | 0.99996 |  | ss_hot | 0.99996 | 0.99999 | met |
| transimpedance times the -3 dB pole, extracted over schematic: the stage's own capacitance | at least 0.95, at most 1.05 | 0.98473 |  | ss_hot | 0.98473 | 0.98577 | met |
