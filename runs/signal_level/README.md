# Signal level

This record is written by scripts/signal_level.py (make signal-level).

The filter takes a differential Norton current at inp and inn (20 kohm per side) and gives a
differential voltage at outp and outn. Its passband gain is the product of six stages: the
division of the Norton current between the source resistors and section 1's four-unit mirror
input, the current gain of each section into the next section's mirror input (section 3 into the
diode load), the diode load, which turns current into voltage, and the inverter stage (k_u = -1,
into 2 pF per side). Currents are those of one side, which is the value of the Norton source,
and voltages are differential, so the load turns one side's current into twice one side's
voltage.

## Stages

Every measured figure comes from transistors with the drawn blocks extracted, in run
build/runs/signal_level/tt_r0 (make signal-level). The run takes tt, the 10 MHz range and the CI
run's trimmed codes (gm_code 14, q_code 14), and simulates one ac point at 1 MHz on a copy of
palm_core with 0 V probes between the stages. The rails sat at vdd 1.0263 V and vddq 0.9790 V.

The synthesis column takes the mapped biquads of palm/synthesis.py at 0.1 fp with ideal cells of
74.6 uS (`G_NETLISTED`), and the device sizes for the mirror input, the load and the stage. The
cells column replaces the ideal cells by single cells simulated in the same run on the same
rails and at the filter's node voltages (`cell_model` in palm/signal_level.py). The unit gm came
out at 61.8 uS (0.828 of `G_NETLISTED`), the transconductor's differential output conductance at
-7.2% of gm, a mirror unit's input at 98.3% and its output at 1.48% of gm, and the mirror ratio
at 0.9835 of its unit count. The phase column carries the inversion of the mirrors and of the
stage.

| Stage | Unit | Synthesis | Cells | Measured | Measured / synthesis | Measured / cells | Phase (deg) |
|---|---|---|---|---|---|---|---|
| input | A/A | 0.8565 | 0.8294 | 0.8296 | 0.9686 | 1.0003 | 0.4 |
| section1 | A/A | 3.5532 | 3.6196 | 3.6237 | 1.0198 | 1.0011 | 176.0 |
| section2 | A/A | 1.4169 | 1.5081 | 1.5157 | 1.0697 | 1.0050 | 175.5 |
| section3 | A/A | 2.9336 | 3.5640 | 3.6170 | 1.2330 | 1.0149 | 162.4 |
| load | kohm | 3.35 | 4.26 | 4.26 | 1.2707 | 1.0000 | -0.2 |
| stage | V/V | 0.9996 | 1.0090 | 1.0090 | 1.0094 | 1.0000 | 177.7 |
| total | kohm | 42.38 | 69.32 | 70.81 | 1.6710 | 1.0214 | -28.2 |

## Full-scale input

Full scale is 100 mV peak differential output (200 mV peak-to-peak). The measured stage product
at 1 MHz puts it at 1.412 uA peak of Norton current, +4.9% from the 1.346 uA of
`FULL_SCALE_INPUT` in palm/bench.py, which takes its value from this record (it was 0.79 uA,
fitted from a function run, before this record existed). The cells model gives 1.442 uA and the
ideal synthesis 2.360 uA.

The ac point is small-signal, so the figure holds for a 1 MHz tone well below compression. The
HD3 bench scales its input to 100 mV itself and does not depend on it.

## Where the gain comes from

The cells model follows the measurement within 2.1%, so three effects of the cells explain the
difference from the synthesis. Each factor below is taken against the synthesis with the other
two left out.

| Section | Mirror ratio | Node losses | Output division | Cells, all three | Measured |
|---|---|---|---|---|---|
| section1 | 0.9835 | 1.0213 | 1.0142 | 1.0187 | 1.0198 |
| section2 | 0.9835 | 1.0711 | 1.0103 | 1.0643 | 1.0697 |
| section3 | 0.9835 | 1.1671 | 1.0585 | 1.2149 | 1.2330 |

Every transconductor output has a negative differential conductance (-7.2% of gm at these
rails), because the cross pair is 14.25% wider than the diode pair, and the synthesis leaves it
out. On node 2 of a section it is the only loss, so it lifts the node's low-frequency voltage
and with it the c2 current, most where gQ is large beside gA (section 3). At a section's output
the current divides between the receiving input and the section's own c1, c2 and mirror outputs,
whose net conductance is negative, so more than the whole current goes on. This stays small
against the 24-unit and 33-unit mirror inputs of sections 2 and 3, but section 3 drives its 6
output cells into a load of only 8 units. The mirror ratio was measured with the outputs held at
the filter's node voltages. The input division, the load and the stage follow from the unit
conductance and stay within half a percent of the synthesis.

The synthesis works on the half circuit. Read as differential quantities, its `FULL_SCALE` is
the pin table's 100 mV peak and its currents are differential currents, twice the value of the
Norton source, which enters inp and leaves inn. Its 2.05 uA peak into the mirror (at
`G_NETLISTED`) is therefore 1.02 uA in the terms of this table, while its node swings compare
directly with differential node voltages at full scale. doc/failures.rst ("Full-scale input was
1.8 times too large") took the synthesis's current as a Norton value. By the figures there (90.7
mV from 1.15 uA), its factor 1.8 was the factor 2 of the current definition with the cells of
that time 9% below the synthesis. At these codes the circuit has 1.67 times the synthesis's
gain, and the factors above account for all of it.
