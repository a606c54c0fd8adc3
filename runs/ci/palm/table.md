| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole circuit with logic: 1 MHz tone over a 15 MHz tone of equal input, 10 MHz range, after trim | at least 40 | 61.412 | dB | tt | 61.412 | 61.412 | met |
| whole circuit with logic: 1 MHz tone over a 15 MHz tone of equal input, 10 MHz range, after trim | at least 40 | 59.564 | dB | ff_hot | 59.564 | 62.743 | met |
| -3 dB frequency over its synthesised value, after trim, with extracted section 1 in place | at least 0.94, at most 1.06 | 1.0384 |  | ff_hot range_5m=0 | 1.0023 | 1.0384 | met |
| -3 dB frequency over its synthesised value at the middle codes, before trim (printed) | no limit | 1.0847 |  | tt range_5m=0 | 0.73501 | 1.5868 | measured (stretch) |
| passband ripple after trim | at most 1 | 0.99303 | dB | ff_cold range_5m=0 | 0.55065 | 0.99303 | met |
| least attenuation from 1.5 to 10 times the passband edge under mismatch, after trim | at least 40 | 59.775 | dB | tt range_5m=1 sample 5 | 59.775 | 62.543 | met |
| stretch: least attenuation from 1.5 to 10 times the passband edge under mismatch | at least 55 | 59.775 | dB | tt range_5m=1 sample 5 | 59.775 | 62.543 | met (stretch) |
| third harmonic of a 1 MHz tone at 200 mV peak-to-peak differential output, after trim | at most -35 | -55.016 | dBc | ff_hot | -74.49 | -55.016 | met |
| from enable until the output stays within 6% of a settled run's tone amplitude | at most 2 | 1.7391 | us | ff_cold | 1.3391 | 1.7391 | met |
| start-up: from enable until both rails stay within 16 mV of their settled values | at most 1 | 0.77299 | us | ss_hot | 0.36147 | 0.77299 | met |
| phase margin of the Vdd regulator loop, worst over gm codes 0, 16 and 31 | at least 50 | 86.839 | deg | ss_cold | 86.839 | 97.144 | met |
| phase margin of the Vddq regulator loop, worst over Q codes 0, 16 and 31 | at least 50 | 84.469 | deg | ss_cold | 84.469 | 97.769 | met |
| all supplies and the reference, 10 MHz range, after trim, from a transient | at most 12 | 7.0835 | mW | tt | 7.0835 | 7.0835 | met |
| stretch: current from all supplies and the reference with enable low | at most 2 | 0.65534 | uA | ff_hot | 0.65534 | 0.65534 | met (stretch) |
| Verilog-A model's cutoff against the transistors' at the same corner and codes, magnitude | at most 3 | 0.20288 | % | ss_hot range_5m=0 | 0.07868 | 0.20288 | met |
| self-checking bench around the behavioural model of the analog side, count of mismatches | at most 0 | 0 |  | tt | 0 | 0 | met |
| clock cycles whose outputs the bench compared | at least 1000 | 7099 |  | tt | 7099 | 7099 | met |
| outputs still unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| detailed-route DRC violations of the stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack over the slow and fast corners with a 5% derate | at least 0 | 23.012 | ns | tt | 23.012 | 23.012 | met |
| worst hold slack over the slow and fast corners with a 5% derate | at least 0 | 0.097784 | ns | tt | 0.097784 | 0.097784 | met |
| highest rail voltage from enable onwards at gm and q code 29; no inverter may see more than 1.30 V | at most 1.3 | 1.2485 | V | ss_cold | 1.2478 | 1.2485 | met |
| larger distance of either rail from its code 29 voltage in spice/rails.spice, averaged over the last 0.2 us of the rail_peak run, so that a rail which never comes up cannot meet rail_peak | at most 0.02 | 0.004484 | V | ff_hot | 0.003957 | 0.004484 | met |
| codes left between the trimmed gm_code and q_code and the nearer end of their range | at least 2 | 2 |  | ff_cold range_5m=1 | 2 | 13 | met |
| codes left between the trimmed codes and the nearer end of their range, under mismatch | at least 2 | 10 |  | tt range_5m=0 sample 7 | 10 | 15 | met |
| cutoff step from one gm_code below the trimmed code to it (printed; the DAC's taps are graded for 4%) | at most 4 | 3.9642 | % | tt range_5m=0 | 3.4396 | 3.9642 | met (stretch) |
| 5 MHz range through palm_control's range pin: 1 MHz tone over a 7.5 MHz tone of equal input | at least 40 | 64.564 | dB | ss_cold | 64.564 | 66.213 | met |
| 5 MHz range through palm_control: a 5 MHz tone against a 1 MHz tone, within the ripple limit | at least -1, at most 1 | -0.38399 | dB | ff_cold | -0.38399 | -0.077796 | met |
| largest gate-to-drain, gate-to-source or gate-to-bulk voltage of any sg13_hv device; the kit rates the gate at 3.3 V | at most 3.3 | 3.1136 | V | ff_hot | 2.7869 | 3.1136 | met |
| largest drain-source voltage of any sg13_hv device, against the kit's least drain-source breakdown | at most 5.3 | 3.1457 | V | ff_hot | 2.7869 | 3.1457 | met |
| largest voltage between any two terminals of any sg13_hv device (a drain-to-bulk junction), against the kit's least junction breakdown | at most 12 | 3.6011 | V | ff_hot | 3.0002 | 3.6011 | met |
| largest gate-to-drain, gate-to-source or gate-to-bulk voltage of any sg13_hv device of both regulators and string DACs, over the four pairs of supply ends at the corner's process and temperature | at most 3.3 | 3.1179 | V | ff_hot | 3.0391 | 3.1179 | met |
| largest drain-source voltage of any sg13_hv device of the rail blocks over the four pairs of supply ends | at most 5.3 | 3.277 | V | ss_hot | 3.1287 | 3.277 | met |
| largest voltage between any two terminals of any sg13_hv device of the rail blocks over the four pairs of supply ends | at most 12 | 3.6014 | V | ff_cold | 3.6009 | 3.6014 | met |
