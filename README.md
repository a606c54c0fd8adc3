# palm-channel

palm-channel is the channel-select filter of a duty-cycled receiver's baseband on IHP SG13G2.
It is a fully differential, current-mode, sixth-order elliptic gm-C low-pass whose passband
edge is 10 MHz or 5 MHz, selected by a pin. Every active device in the signal path is an
sg13_lv inverter in Nauta's balanced transconductor, and two regulated rails tune it: Vdd
sets the transconductance and Vddq, on the common-mode and negative-conductance inverters,
sets the integrators' quality factor (B. Nauta, "A CMOS transconductance-C filter technique
for very high frequencies", section II). A small synchronous controller wakes the filter
from power-down and holds the tuning codes.

```
             vref   gm_code[4:0]  q_code[4:0]    vddh 3.0-3.6 V
               |         |             |            |
               +---> string_dac_gm -> regulator ---> vdd  (0.841-1.300 V, graded taps)
               +---> string_dac_q --> regulator ---> vddq (0.820-1.250 V, graded taps)
                         ^             ^
   clk rst_n en ---> palm_control --reg_en, int_rst, bank_en, ready
   range_5m ------------^     |
                              v
 inp/inn ==> section1 ==> section2 ==> section3 ==> diode load ==> inverter_stage ==> outp/outn
   (current)  Q 9.51       Q 2.22       Q 0.70      (I to V)        (k_u = -1)       (2 pF each)
```

## Results

Every transistor figure below comes with the whole signal path (sections 1 to 3 and the
output stage) extracted from its drawn layout (capacitance only), and the regulators, the
string DACs and the logic as schematic or RTL, at the five corners of the specification's
ranges: the three of the locked limits and the two that bound the tuning window, ss_hot (ss,
85 C, 3.0 V, worst-case passives) and ff_cold (ff, -20 C, 3.6 V, best-case passives). The
figures come from the project's benches in the CI run of commit a1a1af0 (`.ci/run` on a fresh
clone with an empty HOME, 8 cores, exit 0, all five configurations SIGNOFF PASS). Each trimmed
bench runs its own trim at its corner and range. doc/datasheet.rst gives the same figures as a
reference manual, with the model, noise and area.

| Row | Limit | tt | ss_cold | ff_hot | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|---|---|
| function, 1 MHz over 15 MHz | at least 40 dB | 61.5 | 62.5 | 61.2 | 61.4 | 61.3 | function |
| function_5m, 1 MHz over 7.5 MHz | at least 40 dB | 65.8 | 65.6 | 64.0 | 65.0 | 64.7 | function_5m |
| function_5m_edge, 5 MHz against 1 MHz | -1.0 to 1.0 dB | -0.39 | 0.15 | -0.16 | -0.03 | 0.26 | function_5m |
| trimmed codes gm / q, 10 MHz | printed | 14 / 14 | 19 / 15 | 10 / 14 | 26 / 21 | 4 / 6 | response |
| trimmed codes gm / q, 5 MHz | printed | 14 / 14 | 21 / 19 | 8 / 12 | 27 / 27 | 3 / 5 | response |
| code room, 10 / 5 MHz | at least 2 | 14 / 14 | 12 / 10 | 10 / 8 | 5 / 4 | 4 / 3 | response |
| cutoff step at the trimmed code, 10 / 5 MHz (%) | printed, taps graded for 4 | 3.6 / 3.3 | 3.1 / 3.0 | 3.0 / 3.3 | 3.5 / 3.6 | 3.7 / 3.9 | response |
| cutoff over synthesised, 10 / 5 MHz | 0.94 to 1.06 | 1.027 / 1.016 | 1.029 / 1.024 | 1.019 / 1.003 | 1.034 / 1.008 | 1.025 / 1.021 | response |
| cutoff before trim (codes 16/16), 10 / 5 MHz | printed | 1.080 / 1.073 | 0.882 / 0.845 | 1.179 / 1.227 | 0.768 / 0.733 | 1.448 / 1.566 | response |
| ripple, 10 / 5 MHz | at most 1.0 dB | 0.67 / 0.61 | 0.88 / 0.83 | 0.89 / 0.92 | 0.96 / 0.77 | 0.84 / 0.80 | response |
| ripple one q_code below / above, 10 MHz | printed | 0.82 / 1.36 | 1.21 / 1.05 | 1.10 / 1.11 | 0.99 / 1.06 | 1.01 / 1.16 | response |
| ripple one q_code below / above, 5 MHz | printed | 0.85 / 0.75 | 0.72 / 1.09 | 0.68 / 1.49 | 0.69 / 1.56 | 0.59 / 1.27 | response |
| stopband 1.5 to 10 fp, 10 / 5 MHz | at least 40 dB | 61.8 / 60.2 | 62.1 / 60.5 | 61.5 / 60.3 | 61.9 / 60.5 | 61.4 / 60.4 | response |
| HD3, 1 MHz at 200 mV pp | at most -35 dBc | -69.3 | -78.5 | -55.1 | -72.5 | -62.7 | hd3 |
| wake-up | at most 2.0 us | 1.48 | 1.24 | 1.58 | 1.29 | 1.50 | wakeup |
| rails within 16 mV | at most 1.0 us | 0.54 | 0.72 | 0.42 | 0.78 | 0.37 | wakeup |
| phase margin, vdd / vddq, worst of codes 0, 16, 31 | at least 50 deg | 94.7 / 94.4 | 88.2 / 83.8 | 95.9 / 96.4 | 91.0 / 90.4 | 97.4 / 97.5 | regloop |
| power, 10 MHz range | at most 12 mW at tt | 7.05 |  | 10.04 (not a row) |  |  | power |
| current with enable low (stretch) | at most 2 uA at ff_hot | 0.15 |  | 0.34 |  |  | power |
| sg13_hv gate voltage, largest | at most 3.3 V (kit) | 3.25 | 3.00 | 3.12 | 2.82 | 3.25 | wakeup |
| sg13_hv drain-source voltage, largest | at least 5.3 V breakdown (kit) | 3.28 | 3.04 | 3.15 | 2.85 | 3.29 | wakeup |
| sg13_hv voltage between any two terminals, largest | at least 12 V junction breakdown (kit) | 3.30 | 3.04 | 3.60 | 3.00 | 3.60 | wakeup |
| rail peak at code 29 | at most 1.30 V | 1.2544 | 1.2546 | 1.2538 | 1.2546 | 1.2537 | railpeak |
| rail settled error at code 29 | at most 0.02 V | 0.0040 | 0.0040 | 0.0046 | 0.0040 | 0.0047 | railpeak |
| model against transistors, cutoff, 10 / 5 MHz (%) | at most 3 | 0.17 / 0.09 | 0.18 / 0.08 | 0.19 / 0.09 | 0.18 / 0.08 | 0.20 / 0.09 | model |

The model row compares the Verilog-A model with the transistors at the corner's trimmed
codes, both with every drawn block extracted; the logic and flow rows run once. The nominal
trims took 3 to 6 ac runs and the mismatch samples' trims 3 to 14. Under mismatch at tt the 20
samples of both ranges trim with 11 or more codes of room, a stopband of 59.9 to 62.6 dB and a
cutoff from 1.003 to 1.032 of its synthesised value (1.039 to 1.136 before trim); their
trimmed ripple runs from 0.45 to 0.96 dB (the ripple row judges the nominal runs). The cutoff
step at the trimmed code stays within 3.0 to 3.9% at every corner, against the 4% that the taps
are graded for (runs/dac/README.md); a mismatch sample that trims one code higher sees up to
5.3%. The trimmed response at tt in doc/response_tt.png (`make main` on commit f7e4a48) was
made with section 1 alone extracted.

The planted faults, each caught in CI:

| Fault | Configuration | Caught by |
|---|---|---|
| tests/faults/section1_unit_dropped.patch: one gA unit of section 1 deleted from its netlist, the layout not drawn again | signoff/palm.toml | model row: the model, built from the schematic, is off the extracted transistors at every corner |
| tests/faults/logic_ready_5m.patch: ready at cycle 56 in both ranges | signoff/palm.toml | logic_bench row |
| tests/faults/section1_mirrored_drains.patch: drains of the units right of the centre line swapped in the layout | signoff/section1.toml | LVS |
| tests/faults/transconductor_quad_swapped.patch: diode pair and cross pair widths exchanged, schematic and layout alike | signoff/section1.toml | q_slope row |
| tests/faults/section3_trim_dropped.patch: the layout script looks up each main array's trim capacitor under the bank, so the main trims are drawn at the bank trims' size | signoff/section3.toml | LVS |

CI's time by bench in the run of commit a1a1af0 (wall time of each run folder, summed over
corners and samples, eight runs at a time):

| Bench | Runs | Sum (s) | Longest (s) |
|---|---|---|---|
| response | 30 | 8728 | 503 |
| function_5m | 5 | 2335 | 510 |
| function | 5 | 2290 | 499 |
| wakeup | 5 | 2193 | 491 |
| hd3 | 5 | 1879 | 414 |
| regloop | 5 | 1243 | 411 |
| model | 10 | 787 | 104 |
| power | 2 | 709 | 357 |
| railpeak | 5 | 243 | 52 |
| flow | 1 | 54 | 54 |
| logic | 1 | 3 | 3 |

The whole run took 3097 s, of which signoff/palm.toml 2991 s and the four block
configurations 69 s. With section 1 alone extracted (CI run of commit f7e4a48) it took
2171 s and its run folders 14228 s against 20464 s here: the extracted sections 2 and 3 and
output stage add about 44% to every run of the filter. The 30-minute aim is missed
(runs/attempts/ci_time.md, signoff/pending). The kit's ratings in the table are those of its
process specification (IHP, "SG13G2 Process Specification", Rev. 1.2, sections 2.4 and 2.5);
the gate rating holds for nmos of L 0.6 um and longer, and the regulators' 13 nmos of L 0.5 um
take their gates from the vddd domain. With the lower rails of the window the largest sg13_hv
gate voltage rose to 3.25 V at tt and ff_cold, 0.05 V under the rating.

At the crossings of the specification's ranges (runs/crossings/README.md, outside CI, run
before the strings' legs became longer devices, which moved the taps by at most 3 mV) every
trim lands eight or more codes inside both ends and every row of the response bench holds.
The crossing ss, -20 C, 3.0 V with best-case passives lands on one of the larger steps between
the corners' bands, with a cutoff step of 8.7% and a cutoff of 1.036 and 1.050 of its target.

## Open items

The margin aims of the tuning window are not all met: with the whole signal path extracted
the trimmed ripple is above 0.8 dB at ss_cold, ff_hot, ss_hot and ff_cold (up to 0.96 dB at
ss_hot in the 10 MHz range), and one q_code either side of the trimmed code reaches up to
1.56 dB, against the aims of 0.8 and 1.0 dB (runs/attempts/q_resolution.md, five attempts).
CI takes 52 minutes against its 30-minute aim (runs/attempts/ci_time.md, six attempts).
Between the corners' bands the gm taps take steps of up to 8.7% in cutoff at slow-corner
crossings. signoff/pending lists each of these. With every section resized on both nodes
(commit bb08d3e, runs/review/section_resize.md), a plain run of the response bench at ss_hot
gives a trimmed ripple of 1.12 dB in the 10 MHz range, above the ripple row's 1.0 dB; the
README's results above predate that resize. They also predate the output stage's load of eight
units per side (runs/review/full_scale.md), with which `signoff sim signoff/palm.toml hd3
--corner C --samples 0` gives -63.9, -70.3, -48.0, -64.9 and -56.8 dBc at the five corners in
the order of the table.

## Pins

| Pin | Direction | Description |
|---|---|---|
| inp, inn | in | differential signal current into the four-unit input diode of section 1's mirror, fed from a Norton source of 20 kohm per side |
| outp, outn | out | differential output voltage, 200 mV peak-to-peak at full scale, into 2 pF per side |
| vddh | supply | 3.0 to 3.6 V, regulators and level shifters |
| vddd | supply | 1.08 to 1.32 V, control logic and switch drivers |
| vss | ground | |
| vref | in | 1.30 V reference through 1 kohm, at most 5 uA drawn |
| clk, rst_n, en | in | 32 MHz clock, logic reset, enable |
| range_5m | in | high selects the 5 MHz range |
| gm_code[4:0], q_code[4:0] | in | tuning codes; each rail follows the generated tap table of its string (palm/rails.py, runs/dac/README.md) |
| ready | out | high 56 cycles after the synchronised enable in the 10 MHz range (1.75 us), 88 cycles in the 5 MHz range (2.75 us) |

## Blocks

| Block | Source | Form |
|---|---|---|
| transconductor | cells/transconductor.sch | xschem, six unit inverters at L 2u, cross pair 14.25% wider than the diode pair; sections 1 and 2 add diode-connected inverters on vdd across node 1 for damping |
| current_mirror | cells/current_mirror.sch | xschem, k_i = -1 push-pull mirror with two scaled outputs |
| inverter_stage | cells/inverter_stage.sch | xschem, k_u = -1 inverter into a diode-connected load |
| string_dac_gm, string_dac_q | spice/string_dac_gm.spice, spice/string_dac_q.spice | generated by scripts/gen_string_dac.py, rppd strings of about 1.08 Mohm with graded taps, each segment and leg one device of its exact length (32 and 33 devices), PMOS tree; the gm taps from the unit's gm sweeps at the five corners and the crossings, the q taps from section 1's Q per volt of vddq |
| regulator | spice/regulator.spice | hand-written, two-stage Miller OTA, cascoded PMOS pass device, all sg13_hv; its sense pin is tied to the rail at the top level |
| section1..3 | spice/section1.spice .. section3.spice | hand-written, unit counts as in palm/synthesis.py; each is drawn, and scripts/section_netlist.py writes its schematic with its own arrays into build/cells/ |
| output_stage | spice/output_stage.spice | hand-written, the diode loads on section 3's outputs and the two inverter_stage cells; drawn |
| section layouts | layout/section.py, layout/drawing.py | KLayout Python script over the kit's PCells, one script for the three sections, writes build/layout/sectionN.gds |
| output stage layout | layout/output_stage.py, layout/drawing.py | KLayout Python script, writes build/layout/output_stage.gds |
| capacitor arrays | spice/capacitors.spice | generated by scripts/gen_capacitors.py, each node's main array and 5 MHz bank in 50 fF unit cap_cmim as drawn (`LAYOUT_UNITS` in palm/synthesis.py), with one trim capacitor beside the units of every main array and bank |
| palm_core, palm_channel | spice/palm_core.spice, spice/palm_channel.spice | hand-written top levels, without and with the control logic |
| palm_control | rtl/palm_control.sv | SystemVerilog, run under d_cosim with Icarus through spice/palm_logic.spice |
| model | model/transconductor.va, model/current_mirror.va | Verilog-A for OpenVAF, linear modules of the unit transconductor and the mirror; palm/model.py takes their parameters from block runs and puts them into the sections' own netlists |
| logic testbenches | tests/rtl/palm_control_bench.sv, tests/rtl/analog_side.sv, tests/rtl/palm_control_reset.sv | self-checking bench around a behavioural model of the analog side, and the reset test, both in Icarus (bench logic) |
| logic flow | flow/palm_control/, benches/flow.py | settings of the stock OpenROAD flow for palm_control and the script that runs it and times the slow and fast corners (bench flow) |

## Layout

![section 1](doc/section1_layout.png)

The signal path is drawn as four leaf cells: sections 1 to 3 by layout/section.py and the
output stage by layout/output_stage.py (`make layout`). In each section the transconductors,
mirrors and damping inverters sit in two rows of unit inverter columns at the bottom, the vdd
row above the vddq row, with each transconductor group split into halves mirrored about the
centre. Node 1's arrays are on the left and node 2's on the right: each main array has its p
and n units in quadrants about a common centre inside a ring of dummy units, and each bank is
a block of its own below it, on one continuous bottom plate between the p and n switches.
Each main array's two trim capacitors sit above its dummy ring and each bank's trim in the slot
after its last unit. Every net has its own Metal3 track per row. Each node net's track is 1 um
wide and meets a 4 um Metal4 riser at the centroid of the node's transconductors, p and n
mirrored about it, and the riser carries the node over the rows to a TopMetal1 bus into its
array; by the hand estimate of runs/review/node_resistance.md every node has 2.5 to 3.5 ohm in
series with its arrays, p and n within 0.3 ohm. The output stage is one row of 42 unit columns, p and n halves
mirrored about the middle, with a dummy at each end and full-length substrate and well ties.

![section 2](doc/section2_layout.png)

![section 3](doc/section3_layout.png)

![output stage](doc/output_stage_layout.png)

| Block | Size (um) | Area (um²) | LVS | Extracted wiring | Own row, five corners, extracted |
|---|---|---|---|---|---|
| section1 | 347.3 x 314.9 | 109365 | 1022 devices, 10 ports | 2053 fF | q_slope 5.8 to 29.7% per code |
| section2 | 418.9 x 266.3 | 111548 | 648 devices, 10 ports | 1880 fF | f0 at code 16 6.49 to 12.93 MHz (5.45 to 13.74) |
| section3 | 406.1 x 209.5 | 85053 | 362 devices, 10 ports | 1397 fF | f0 at code 16 3.79 to 7.42 MHz (3.36 to 8.46) |
| output_stage | 93.4 x 9.0 | 837 | 12 devices, 6 ports | 78 fF | transimpedance at 1 MHz 2.71 to 5.59 kohm (2.5 to 6) |

The drawn signal path takes 0.307 mm². The regulators, the string DACs and the logic are
not drawn, and their areas in doc/datasheet.rst are estimates. The sections' figures in the
table come from `signoff run -j 2 signoff/sectionN.toml` on the drawing of commit bb08d3e,
and the output stage's from `signoff run -j 1 signoff/output_stage.toml` on its load of eight
units per side (runs/review/full_scale.md); each of these configurations ends
SIGNOFF PASS: DRC, LVS, extraction of capacitance, the block's own row and its planted faults. layout/rulecheck.py measures two of
the kit's rules again on every GDS in `make test`: LU.b (worst distance from N+ to a substrate
tie 10.9, 11.8, 13.8 and 1.4 um, limit 20 um) and the wide-metal spacing of Metal1 to Metal5
and TopMetal2, with no violation.

Each section's arrays were resized on its extracted differential capacitance, measured by ac
against the schematic as designed (`python3 scripts/node_capacitance.py --section N`): mains
from the 10 MHz range and banks from the 5 MHz range, both nodes in each, with whole units and
a trim capacitor of 0.3 to 1.3 units on every array (`LAYOUT_UNITS` in palm/synthesis.py). At tt
every section holds C1 C2 within 0.003% and C1/C2 within 0.005% of its schematic in both ranges
(runs/review/section_resize.md). At the other corners the MIM units follow the cap corner and
the wiring does not, which leaves C1 C2 1.2 to 2.4% off in the 10 MHz range, with C1/C2 still
within 0.41%. Inside the trimmed filter at tt, extraction moves section 1's pole against sections
2 and 3 by +0.013% and +0.114% in the 10 MHz range and +0.012% and +0.044% in the 5 MHz range,
inside the 0.5% matching budget, and section 1's Q is 2.2% and 0.9% above the design view's
(`python3 scripts/section_poles.py`, runs/review/section_poles_resized/).

## Use

The filter is built and checked with two commands on a machine with the IHP SG13G2 PDK,
ngspice 45, xschem, Icarus Verilog, OpenVAF, KLayout with its Python module, Magic, Netgen,
and Python 3 with numpy, scipy and matplotlib:

```
make main     # whole filter at tt with every drawn block extracted, trimmed, both ranges:
              # figures and doc/response_tt.png
make test     # builds everything (cells, the four GDS files, the Verilog-A model, the
              # logic), checks LU.b and wide-metal spacing on every GDS, then the unit tests
              # of synthesis, measurement, trim, model assembly, benches, logic and the rule
              # check
```

A plain run of a bench (`python3 benches/response.py --corner tt`) takes every drawn block
extracted, from build/extracted/ (`make build/extracted/section1.spice` and the like, which run
`signoff extract`); set PALM_VIEW=schematic for the schematics, or design for the sections as
designed before layout, with their wire estimates. `python3 -m palm.synthesis` prints the prototype, the split
into sections and the mapping of the netlisted unit counts, with each node's design swing.

scripts/ holds the generators (string DACs, capacitor arrays, the sections' netlists) and the
scripts behind the make targets' records. studies/ holds one-off studies whose results are
recorded under runs/, each run by the command that its record names.

Records too long for CI are make targets. Each writes its results, failures too, under runs/:

| Target | What it records | View | Record |
|---|---|---|---|
| model-codes | cutoff over every gm_code at the five corners, both ranges, with the transistors' ac at codes 0, 16 and 31 (commit f7e4a48, graded taps) | model, extracted section 1 (before the other blocks were drawn) | runs/model/ |
| model-temperature | cutoff from -20 to 85 C at tt's trimmed codes, with the transistors' ac at both ends (made before the tuning window) | model, extracted section 1 (before the other blocks were drawn) | runs/model/ |
| signal-level | passband gain stage by stage and the full-scale input | transistors, whole signal path extracted | runs/signal_level/ |
| noise | integrated output noise from .noise, both ranges, by block | transistors, whole signal path extracted | runs/noise/, doc/noise_tt.png |
| dynamic-range | HD3 against output level and the dynamic range at the HD3 limit | transistors, whole signal path extracted | runs/dynamic_range/ |
| datasheet-plots | the wake-up transient and the controller's timing diagram | transistors with the RTL; RTL alone | doc/wakeup_tt.png, doc/wakeup_sequence.png |
| flow | palm_control through the stock OpenROAD flow, the bench flow alone | layout of the logic | build/flow/, runs/flow/README.md |

## Sign-off

The project's sign-off is the machine's `signoff` command, a tool this project needs but
does not contain. `.ci/run` runs `signoff run` on each drawn block's configuration
(signoff/section1.toml, section2.toml, section3.toml and output_stage.toml: DRC, LVS,
extraction, the block's own row and its planted faults) and on signoff/palm.toml (the whole
filter with every drawn block extracted, the model, the logic bench and flow, and two planted
faults) after the tests, and prints each configuration's and each bench's time. Only a run
whose last line is SIGNOFF PASS is signed off. Every row that is not met yet, and every
part of the specification not built yet, is listed in signoff/pending, which CI prints.
