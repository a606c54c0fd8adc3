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
string DACs and the logic as schematic or RTL, at the five corners of the locked limits: tt,
ss_cold, ff_hot, and the two that bound the tuning window, ss_hot (ss, 85 C, 3.0 V,
worst-case passives) and ff_cold (ff, -20 C, 3.6 V, best-case passives). The figures come from
the project's benches in the CI run of commit 8fdca0a (`.ci/run` on a fresh clone with an
empty HOME, 8 cores, exit 0 in 3932 s; signoff/palm.toml, section1.toml, section2.toml and
output_stage.toml SIGNOFF PASS, section3.toml SIGNOFF OPEN on its two listed rows). Its
tables are kept in runs/ci/. Each trimmed bench runs its own trim at its corner and range.
doc/datasheet.rst gives the same figures as a reference manual, with the model, noise and
area.

| Row | Limit | tt | ss_cold | ff_hot | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|---|---|
| function, 1 MHz over 15 MHz | at least 40 dB | 61.4 | 62.0 | 59.6 | 62.7 | 61.5 | function |
| function_5m, 1 MHz over 7.5 MHz | at least 40 dB | 65.3 | 64.6 | 64.6 | 66.2 | 64.8 | function_5m |
| function_5m_edge, 5 MHz against 1 MHz | -1.0 to 1.0 dB | -0.22 | -0.24 | -0.08 | -0.09 | -0.38 | function_5m |
| trimmed codes gm / q, 10 MHz | printed | 14 / 13 | 19 / 15 | 11 / 16 | 26 / 22 | 4 / 5 | response |
| trimmed codes gm / q, 5 MHz | printed | 14 / 13 | 21 / 19 | 9 / 10 | 28 / 26 | 3 / 2 | response |
| code room, 10 / 5 MHz | at least 2 | 13 / 13 | 12 / 10 | 11 / 9 | 5 / 3 | 4 / 2 | response |
| cutoff step at the trimmed code, 10 / 5 MHz (%) | printed, taps graded for 4 | 4.0 / 3.6 | 3.4 / 3.4 | 3.9 / 3.8 | 3.5 / 3.6 | 3.8 / 3.6 | response |
| cutoff over synthesised, 10 / 5 MHz | 0.94 to 1.06 | 1.025 / 1.015 | 1.002 / 1.008 | 1.038 / 1.024 | 1.024 / 1.028 | 1.010 / 1.011 | response |
| cutoff before trim (codes 16/16), 10 / 5 MHz | printed | 1.085 / 1.077 | 0.889 / 0.850 | 1.175 / 1.228 | 0.771 / 0.735 | 1.519 / 1.587 | response |
| ripple, 10 / 5 MHz | at most 1.0 dB | 0.71 / 0.57 | 0.96 / 0.90 | 0.84 / 0.60 | 0.82 / 0.79 | 0.99 / 0.55 | response |
| ripple one q_code below / above, 10 MHz | printed | 0.73 / 1.16 | 0.98 / 1.09 | 0.96 / 1.09 | 0.97 / 0.95 | 1.01 / 1.33 | response |
| ripple one q_code below / above, 5 MHz | printed | 0.69 / 0.66 | 1.01 / 1.04 | 0.70 / 0.87 | 0.99 / 0.91 | 0.81 / 0.65 | response |
| stopband 1.5 to 10 fp, 10 / 5 MHz | at least 40 dB | 61.8 / 60.3 | 62.0 / 60.5 | 59.8 / 60.1 | 61.8 / 60.4 | 61.9 / 60.3 | response |
| HD3, 1 MHz at 200 mV pp | at most -35 dBc | -69.4 | -74.5 | -55.0 | -72.7 | -62.7 | hd3 |
| wake-up | at most 2.0 us | 1.50 | 1.54 | 1.40 | 1.34 | 1.74 | wakeup |
| rails within 16 mV | at most 1.0 us | 0.54 | 0.71 | 0.42 | 0.77 | 0.36 | wakeup |
| phase margin, vdd / vddq, worst of codes 0, 16, 31 | at least 50 deg | 94.2 / 94.7 | 86.8 / 84.5 | 95.8 / 96.5 | 90.3 / 90.5 | 97.1 / 97.8 | regloop |
| power, 10 MHz range | at most 12 mW at tt | 7.08 |  | 10.66 (not a row) |  |  | power |
| current with enable low (stretch) | at most 2 uA at ff_hot | 0.42 |  | 0.66 |  |  | power |
| sg13_hv gate voltage, largest, wake-up | at most 3.3 V (kit) | 2.83 | 2.89 | 3.11 | 2.79 | 3.04 | wakeup |
| sg13_hv drain-source voltage, largest, wake-up | at least 5.3 V breakdown (kit) | 2.83 | 2.89 | 3.15 | 2.79 | 3.07 | wakeup |
| sg13_hv voltage between any two terminals, largest, wake-up | at least 12 V junction breakdown (kit) | 3.30 | 3.00 | 3.60 | 3.00 | 3.60 | wakeup |
| sg13_hv gate voltage, largest, four pairs of supply ends | at most 3.3 V (kit) | 3.05 | 3.04 | 3.12 | 3.07 | 3.04 | supplies |
| sg13_hv drain-source voltage, largest, four pairs of supply ends | at least 5.3 V breakdown (kit) | 3.17 | 3.23 | 3.15 | 3.28 | 3.13 | supplies |
| sg13_hv voltage between any two terminals, four pairs of supply ends | at least 12 V (kit) | 3.60 | 3.60 | 3.60 | 3.60 | 3.60 | supplies |
| rail peak at code 29 | at most 1.30 V | 1.2483 | 1.2485 | 1.2478 | 1.2483 | 1.2479 | railpeak |
| rail settled error at code 29 | at most 0.02 V | 0.0040 | 0.0040 | 0.0045 | 0.0041 | 0.0044 | railpeak |
| model against transistors, cutoff, 10 / 5 MHz (%) | at most 3 | 0.12 / 0.08 | 0.18 / 0.08 | 0.12 / 0.09 | 0.20 / 0.08 | 0.12 / 0.10 | model |

The model row compares the Verilog-A model with the transistors at fixed codes, which are the
codes that the response bench trims to in this run (`CODES` in benches/model.py), both with
every drawn block extracted; the logic and flow rows run once. Every bench of the filter
trimmed to the same codes as the response bench at each corner. The nominal trims took 5 to 7
ac runs and the mismatch samples' trims 5 to 12. Under mismatch at tt the 20 samples of both
ranges trim with 10 or more codes of room, a stopband of 59.8 to 62.5 dB and a cutoff from
1.001 to 1.032 of its synthesised value (1.000 to 1.129 before trim); their trimmed ripple runs
from 0.53 to 1.14 dB (the ripple row judges the nominal runs) and their cutoff step at the
trimmed code from 3.2 to 4.7%. The bench supplies runs both regulators with their strings,
loaded like the filter, through enable low, wake-up, a code step from 0 to 31 and back and
power-down at vddh 3.0 and 3.6 V against vddd 1.08 and 1.32 V, at each corner's process and
temperature. The trimmed response at tt in doc/response_tt.png comes from `make main` on the circuit of
commit 8fdca0a, every drawn block extracted (codes 14/13 in both ranges, ripple 0.71 and
0.57 dB, as in the CI run).

The planted faults, each caught in CI:

| Fault | Configuration | Caught by |
|---|---|---|
| tests/faults/section1_unit_dropped.patch: one gA unit of section 1 deleted from its netlist, the layout not drawn again | signoff/palm.toml | model row: the model, built from the schematic, is off the extracted transistors at every corner |
| tests/faults/logic_ready_5m.patch: ready at cycle 56 in both ranges | signoff/palm.toml | logic_bench row |
| tests/faults/section1_mirrored_drains.patch: drains of the units right of the centre line swapped in the layout | signoff/section1.toml | LVS |
| tests/faults/transconductor_quad_swapped.patch: diode pair and cross pair widths exchanged, schematic and layout alike | signoff/section1.toml | q_slope row |
| tests/faults/section2_bank_unit_dropped.patch: one unit of section 2's node 2 bank left out of the generated arrays, so netlist and layout lose it alike and LVS matches | signoff/section2.toml | range_match row |
| tests/faults/section3_trim_dropped.patch: the layout script looks up each main array's trim capacitor under the bank, so the main trims are drawn at the bank trims' size | signoff/section3.toml | LVS |

CI's time by bench in the run of commit 8fdca0a (wall time of each run folder, summed over
corners and samples, eight runs at a time):

| Bench | Runs | Sum (s) | Longest (s) |
|---|---|---|---|
| response | 30 | 6785 | 367 |
| function_5m | 5 | 3830 | 856 |
| wakeup | 5 | 3569 | 766 |
| hd3 | 5 | 2967 | 658 |
| function | 5 | 2498 | 526 |
| regloop | 5 | 2140 | 956 |
| power | 2 | 1250 | 637 |
| model | 10 | 1086 | 149 |
| railpeak | 5 | 465 | 100 |
| supplies | 5 | 388 | 79 |
| flow | 1 | 95 | 95 |
| logic | 1 | 6 | 6 |

The whole run took 3932 s, of which signoff/palm.toml 3721 s (its planted faults 287 s) and
the four block configurations 173 s, against 3097 s and run folders of 20464 s in the CI run
of commit a1a1af0. The response bench fell from 8728 to 6785 s with the trim's single sweep
and the exact string segments, but every transient bench and the regulator loop took longer:
regloop's operating point at ss_cold fell back to gmin and source stepping and then a transient
operating point (956 s), and the transients of wakeup, hd3, function and function_5m ran 40 to
60% longer. The cause is not isolated yet. The CI run of commit c9d69f7 (exit 0 in 4798 s)
ran the same circuit with signoff/crossings.toml added (293 s) and gave the same tables in
every other configuration, yet palm's run folders took 29719 s: the same decks vary by 3 to
57% between runs on this machine (runs/attempts/ci_time.md). The 30-minute aim and the 12000 core-second budget
are missed (runs/attempts/ci_time.md, signoff/pending). The kit's ratings in the table are
those of its process specification (IHP, "SG13G2 Process Specification", Rev. 1.2, sections
2.4 and 2.5); the gate rating holds for nmos of L 0.6 um and longer, and the regulators' 13
nmos of L 0.5 um take their gates from the vddd domain. These ratings hold with vddh and vddd
up, as in every run of the table. A power-up ramp of vddh and vddd together from 0 V takes the
gates of xlsl1 and xssi in each regulator above the 3.3 V rating: that case fails, and no row
covers it.

At the crossings of the specification's ranges (runs/crossings/README.md, outside CI, run
before the strings' segments became single devices) every trim landed eight or more codes
inside both ends and every row of the response bench held. On the present strings the
crossing ss, -20 C, 3.0 V with best-case passives trims with a cutoff step of 4.47% and 4.46%
(plain runs of benches/response.py, runs/dac/README.md, before the sections' resize on both
nodes); the other three crossings were not run again, except that the crossing ff, 85 C,
3.0 V with best-case passives is judged in the 10 MHz range in every CI run
(signoff/crossings.toml: rows cutoff, ripple and code_room, every drawn block extracted). In
the CI run of commit c9d69f7 it trimmed to 11/16 with a cutoff ratio of 1.038 and 0.84 dB of ripple (runs/ci/crossings/,
runs/crossings/README.md).

## Open items

The margin aims of the section tracking are not met: the trimmed ripple is above 0.7 dB at
ss_cold, ff_hot, ss_hot and ff_cold and at tt in the 10 MHz range (up to 0.99 dB at ff_cold in
the 10 MHz range, 0.007 dB inside the ripple row), and one q_code either side reaches up to
1.33 dB (runs/attempts/q_resolution.md, nine attempts). Section 3 moves by 1.1 to 1.2% in f0
against its design at the four outer corners, beyond its own 1% row, because its drawn wiring
does not follow the cap corner while its MIM does. Fitted inside the trimmed filter, sections 2
and 3 move against section 1 by up to 2.06% in f0 and 24.4% in Q from their tt ratios, against
aims of 0.5% and 3%, mostly from section 1's own Q, which runs from 8.66 to 11.46 over the
corners (runs/review/section_poles_corners.md); a Q trim of section 1's own is the mend that
the run points to, and it is not built. The dynamic range at full scale is 30.4 dB (noise with
every block extracted, runs/review/full_scale.md): an output load of twice the units meets the
HD3 rule that was set for it but takes the trimmed ripple to 1.02 and 1.04 dB at ss_cold and
ss_hot, so it waits for the sections to be placed again against its output pole. CI takes
3932 s against its 30-minute aim.
signoff/pending lists each of these.

## Pins

| Pin | Direction | Description |
|---|---|---|
| inp, inn | in | differential signal current into the four-unit input diode of section 1's mirror, fed from a Norton source of 20 kohm per side whose two resistors return to a common point that carries no dc current (the inputs set their own common mode) |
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
series with its arrays, p and n within 0.3 ohm. The output stage is one row of 34 unit columns, p and n halves
mirrored about the middle, with a dummy at each end and full-length substrate and well ties.

![section 2](doc/section2_layout.png)

![section 3](doc/section3_layout.png)

![output stage](doc/output_stage_layout.png)

| Block | Size (um) | Area (um²) | Extracted wiring | Own rows, five corners, extracted |
|---|---|---|---|---|
| section1 | 347.3 x 315.5 | 109581 | 2046 fF | q_slope 4.2 to 20.8% per code; against its design f0 0.994 to 1.007 (10 MHz) and 0.996 to 1.003 (5 MHz), Q 0.992 to 1.011 and 0.994 to 1.001, range ratio 0.997 to 1.003 |
| section2 | 418.9 x 266.3 | 111548 | 1880 fF | f0 at code 16 6.53 to 12.98 MHz (5.45 to 13.74); against its design f0 0.991 to 1.009 and 0.995 to 1.004, Q 0.991 to 0.999 and 0.996 to 0.999, range ratio 0.996 to 1.004 |
| section3 | 406.1 x 209.5 | 85053 | 1397 fF | f0 at code 16 3.81 to 7.46 MHz (3.36 to 8.46); against its design f0 0.988 to 1.012 (10 MHz, listed) and 0.994 to 1.006, Q 1.000 to 1.005 and 1.000 to 1.001, range ratio 0.994 to 1.006 (listed) |
| output_stage | 75.8 x 9.0 | 680 | 62 fF | transimpedance at 1 MHz 5.41 to 11.19 kohm (5 to 12); against its schematic 1.000, and 0.985 times the pole |

The drawn signal path takes 0.307 mm². The regulators, the string DACs and the logic are
not drawn, and their areas in doc/datasheet.rst are estimates. The figures in the table come
from the CI run of commit 8fdca0a, in which each block's configuration (DRC, LVS, extraction of
capacitance, the block's own rows and its planted faults) ends SIGNOFF PASS, except section 3's,
which ends SIGNOFF OPEN on its two listed rows. The rows against the design run the block alone
on its own rails at codes 16 as extracted and as designed (benches/block.py) and take the
ratio, in both ranges. layout/rulecheck.py measures two of
the kit's rules again on every GDS in `make test`: LU.b (worst distance from N+ to a substrate
tie 10.9, 11.8, 13.8 and 1.4 um, limit 20 um) and the wide-metal spacing of Metal1 to Metal5
and TopMetal2, with no violation.

Each section's arrays were resized on its extracted differential capacitance, measured by ac
against the schematic as designed (`python3 scripts/node_capacitance.py --section N`): mains
from the 10 MHz range and banks from the 5 MHz range, both nodes in each, with whole units and
a trim capacitor of 0.3 to 1.3 units on every array (`LAYOUT_UNITS` in palm/synthesis.py). At tt
sections 2 and 3 hold C1 C2 within 0.003% and C1/C2 within 0.005% of their design in both ranges
(drawing of commit bb08d3e, runs/review/section_resize.md), and section 1, redesigned at the
C1/C2 that sections 2 and 3 were placed against and resized again, within 0.011% and 0.003%
(commit b9263bc, same record). At the other corners the MIM units follow the cap corner and the
wiring does not, which leaves C1 C2 1.2 to 2.4% off in the 10 MHz range, with C1/C2 still
within 0.41% (bb08d3e). Inside the trimmed filter at tt, on the drawing of bb08d3e before
section 1's redesign, extraction moved section 1's pole against sections 2 and 3 by +0.013% and
+0.114% in the 10 MHz range and +0.012% and +0.044% in the 5 MHz range, inside the 0.5% matching
budget (`python3 scripts/section_poles.py`, runs/review/section_poles_resized/). Over the five
corners at the CI run's codes the sections' spread is in runs/review/section_poles_corners.md.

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
| signal-level | passband gain stage by stage and the full-scale input | transistors, extracted section 1 (before sections 2 and 3 and the output stage were drawn) | runs/signal_level/ |
| noise | integrated output noise from .noise, both ranges, by block | transistors, extracted section 1 (as signal-level); again with every drawn block extracted on the circuit of commit 8fdca0a, 2.14 and 1.46 mV rms | runs/noise/, doc/noise_tt.png; runs/review/full_scale/four_units/ |
| dynamic-range | HD3 against output level and the dynamic range at the HD3 limit | transistors, extracted section 1 (as signal-level) | runs/dynamic_range/ |
| datasheet-plots | the wake-up transient and the controller's timing diagram | transistors with the RTL; RTL alone | doc/wakeup_tt.png, doc/wakeup_sequence.png |
| flow | palm_control through the stock OpenROAD flow, the bench flow alone | layout of the logic | build/flow/, runs/flow/README.md |

## Sign-off

The project's sign-off is the machine's `signoff` command, a tool this project needs but
does not contain. `.ci/run` runs `signoff run` on each drawn block's configuration
(signoff/section1.toml, section2.toml, section3.toml and output_stage.toml: DRC, LVS,
extraction, the block's own rows, extracted against the block as designed, and its planted
faults) and on signoff/palm.toml (the whole
filter with every drawn block extracted, the model, the logic bench and flow, and two planted
faults) and signoff/crossings.toml (the response bench's rows at the crossing ff, 85 C, 3.0 V
in the 10 MHz range) after the tests, and prints each configuration's and each bench's time. Only a run
whose last line is SIGNOFF PASS is signed off. Every row that is not met yet, and every
part of the specification not built yet, is listed in signoff/pending, which CI prints. Of the
specification's later work, neither the automatic master-slave tuning loop nor the complex
band-pass form for low-IF reception is built (automatic_tuning, complex_bandpass): every bench
trims by a search at its own corner and range.
