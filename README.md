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
               +---> string_dac_gm -> regulator ---> vdd  (0.853-1.300 V, graded taps)
               +---> string_dac_q --> regulator ---> vddq (0.822-1.222 V, graded taps)
                         ^             ^
   clk rst_n en ---> palm_control --reg_en, int_rst, bank_en, ready
   range_5m ------------^     |
                              v
 inp/inn ==> section1 ==> section2 ==> section3 ==> diode load ==> inverter_stage ==> outp/outn
   (current)  Q 9.51       Q 2.22       Q 0.70      (I to V)        (k_u = -1)       (2 pF each)
```

## Results

Every transistor figure below comes with section 1 extracted from its drawn layout
(capacitance only) and the rest of the filter as schematic, at the five corners of the
specification's ranges: the three of the locked limits and the two that bound the tuning
window, ss_hot (ss, 85 C, 3.0 V, worst-case passives) and ff_cold (ff, -20 C, 3.6 V,
best-case passives). The figures come from the project's benches in the CI run of commit
f7e4a48 (`.ci/run` on a fresh clone with an empty HOME, 8 cores, exit 0, both configurations
SIGNOFF PASS). Each trimmed bench runs its own trim at its corner and range.
doc/datasheet.rst gives the same figures as a reference manual, with the model, noise and area.

| Row | Limit | tt | ss_cold | ff_hot | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|---|---|
| function, 1 MHz over 15 MHz | at least 40 dB | 61.3 | 62.5 | 60.6 | 61.8 | 60.8 | function |
| function_5m, 1 MHz over 7.5 MHz | at least 40 dB | 65.8 | 65.8 | 64.5 | 65.7 | 64.7 | function_5m |
| function_5m_edge, 5 MHz against 1 MHz | -1.0 to 1.0 dB | -0.34 | 0.04 | -0.28 | -0.40 | 0.05 | function_5m |
| trimmed codes gm / q, 10 MHz | printed | 14 / 14 | 19 / 16 | 10 / 14 | 26 / 22 | 4 / 5 | response |
| trimmed codes gm / q, 5 MHz | printed | 14 / 14 | 21 / 19 | 8 / 11 | 27 / 26 | 3 / 4 | response |
| code room, 10 / 5 MHz | at least 2 | 14 / 14 | 12 / 10 | 10 / 8 | 5 / 4 | 4 / 3 | response |
| cutoff step at the trimmed code, 10 / 5 MHz (%) | printed, taps graded for 4 | 3.6 / 3.3 | 3.1 / 3.0 | 3.1 / 3.2 | 3.5 / 3.4 | 3.5 / 3.8 | response |
| cutoff over synthesised, 10 / 5 MHz | 0.94 to 1.06 | 1.028 / 1.015 | 1.021 / 1.023 | 1.021 / 1.010 | 1.030 / 1.009 | 1.030 / 1.024 | response |
| cutoff before trim (codes 16/16), 10 / 5 MHz | printed | 1.080 / 1.073 | 0.882 / 0.845 | 1.185 / 1.230 | 0.768 / 0.733 | 1.462 / 1.568 | response |
| ripple, 10 / 5 MHz | at most 1.0 dB | 0.69 / 0.59 | 0.96 / 0.93 | 0.73 / 0.57 | 0.97 / 0.82 | 0.70 / 0.59 | response |
| ripple one q_code below / above, 10 MHz | printed | 0.78 / 1.41 | 1.14 / 1.16 | 0.78 / 1.41 | 0.89 / 1.08 | 0.88 / 0.78 | response |
| ripple one q_code below / above, 5 MHz | printed | 0.88 / 0.75 | 0.86 / 1.13 | 0.72 / 1.01 | 0.99 / 0.88 | 0.51 / 0.89 | response |
| stopband 1.5 to 10 fp, 10 / 5 MHz | at least 40 dB | 61.7 / 60.3 | 62.5 / 60.8 | 61.0 / 59.8 | 62.3 / 60.7 | 60.8 / 60.0 | response |
| HD3, 1 MHz at 200 mV pp | at most -35 dBc | -69.4 | -77.4 | -55.1 | -72.5 | -62.4 | hd3 |
| wake-up | at most 2.0 us | 1.48 | 1.34 | 1.58 | 1.33 | 1.45 | wakeup |
| rails within 16 mV | at most 1.0 us | 0.54 | 0.72 | 0.42 | 0.78 | 0.37 | wakeup |
| phase margin, vdd / vddq, worst of codes 0, 16, 31 | at least 50 deg | 94.7 / 94.4 | 88.3 / 83.8 | 96.0 / 96.4 | 91.0 / 90.4 | 97.4 / 97.5 | regloop |
| power, 10 MHz range | at most 12 mW at tt | 7.05 |  | 10.04 (not a row) |  |  | power |
| current with enable low (stretch) | at most 2 uA at ff_hot | 0.15 |  | 0.34 |  |  | power |
| sg13_hv gate voltage, largest | at most 3.3 V (kit) | 3.25 | 3.00 | 3.12 | 2.82 | 3.25 | wakeup |
| sg13_hv drain-source voltage, largest | at least 5.3 V breakdown (kit) | 3.28 | 3.04 | 3.15 | 2.85 | 3.29 | wakeup |
| sg13_hv voltage between any two terminals, largest | at least 12 V junction breakdown (kit) | 3.30 | 3.04 | 3.60 | 3.00 | 3.60 | wakeup |
| rail peak at code 29 | at most 1.30 V | 1.2544 | 1.2546 | 1.2538 | 1.2546 | 1.2537 | railpeak |
| rail settled error at code 29 | at most 0.02 V | 0.0040 | 0.0040 | 0.0046 | 0.0040 | 0.0047 | railpeak |
| model against transistors, cutoff, 10 / 5 MHz (%) | at most 3 | 0.08 / 0.03 | 0.08 / 0.03 | 0.11 / 0.03 | 0.08 / 0.03 | 0.08 / 0.04 | model |

The model row compares the Verilog-A model with the transistors at the corner's trimmed
codes, both with extracted section 1; the logic and flow rows run once. Every nominal trim took
3 ac runs and the mismatch samples' trims 3 to 14. Under mismatch at tt the 20 samples of both
ranges trim with 11 or more codes of room, a stopband of 59.7 to 62.3 dB and a cutoff from
1.004 to 1.033 of its synthesised value (1.039 to 1.137 before trim); their trimmed ripple runs
from 0.48 to 0.91 dB (the ripple row judges the nominal runs). The cutoff step at the trimmed
code stays within 3.0 to 3.8% at every corner, against the 4% that the taps are graded for
(runs/dac/README.md); a mismatch sample that trims one code higher sees up to 5.1%. The
trimmed response at tt, with extracted section 1, is in doc/response_tt.png (`make main` on
commit f7e4a48).

The planted faults, each caught in CI:

| Fault | Configuration | Caught by |
|---|---|---|
| tests/faults/section1_unit_dropped.patch: one gA unit of section 1 deleted from its netlist, the layout not drawn again | signoff/palm.toml | model row: the model, built from the schematic, is off the extracted transistors at every corner |
| tests/faults/logic_ready_5m.patch: ready at cycle 56 in both ranges | signoff/palm.toml | logic_bench row |
| tests/faults/section1_mirrored_drains.patch: drains of the units right of the centre line swapped in the layout | signoff/section1.toml | LVS |
| tests/faults/transconductor_quad_swapped.patch: diode pair and cross pair widths exchanged, schematic and layout alike | signoff/section1.toml | q_slope row |

CI's time by bench in the run of commit f7e4a48 (wall time of each run folder, summed over
corners and samples, eight runs at a time):

| Bench | Runs | Sum (s) | Longest (s) |
|---|---|---|---|
| response | 30 | 5712 | 384 |
| wakeup | 5 | 1660 | 352 |
| function_5m | 5 | 1641 | 374 |
| function | 5 | 1442 | 301 |
| hd3 | 5 | 1300 | 290 |
| regloop | 5 | 1087 | 439 |
| model | 10 | 624 | 84 |
| power | 2 | 527 | 266 |
| railpeak | 5 | 178 | 37 |
| flow | 1 | 55 | 55 |
| logic | 1 | 3 | 3 |

The whole run took 2171 s, of which signoff/palm.toml 2116 s and signoff/section1.toml 32 s,
against 3891 s in the run of commit 7f708e9 before the last cuts. The 30-minute aim is still
missed by 371 s (runs/attempts/ci_time.md, signoff/pending). The kit's ratings in the table are those of its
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

The margin aims of the tuning window are not all met: the trimmed ripple is 0.96 and 0.97 dB
at ss_cold and ss_hot in the 10 MHz range, above the 0.8 dB aim, and one q_code either side of
the trimmed code reaches up to 1.41 dB, above the 1.0 dB aim (runs/attempts/q_resolution.md,
five attempts). CI takes 36 minutes against its 30-minute aim
(runs/attempts/ci_time.md, six attempts). Between the corners' bands the gm taps take steps
of up to 8.7% in cutoff at slow-corner crossings. signoff/pending lists each of these.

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
| string_dac_gm, string_dac_q | spice/string_dac_gm.spice, spice/string_dac_q.spice | generated by scripts/gen_string_dac.py from the unit's gm sweeps at the five corners, 500-unit rppd strings of 1.08 Mohm with graded taps (unit devices between the taps, the legs as longer devices of at most 20 units), PMOS tree |
| regulator | spice/regulator.spice | hand-written, two-stage Miller OTA, cascoded PMOS pass device, all sg13_hv; its sense pin is tied to the rail at the top level |
| section1..3 | spice/section1.spice .. section3.spice | hand-written, unit counts as in palm/synthesis.py; section 1 is also drawn |
| section 1 layout | layout/section1.py | KLayout Python script over the kit's PCells, writes build/layout/section1.gds |
| capacitor arrays | spice/capacitors.spice | generated by scripts/gen_capacitors.py, each node's main array and 5 MHz bank in 50 fF unit cap_cmim, with one trim capacitor on section 3's node 1 |
| palm_core, palm_channel | spice/palm_core.spice, spice/palm_channel.spice | hand-written top levels, without and with the control logic |
| palm_control | rtl/palm_control.sv | SystemVerilog, run under d_cosim with Icarus through spice/palm_logic.spice |
| model | model/transconductor.va, model/current_mirror.va | Verilog-A for OpenVAF, linear modules of the unit transconductor and the mirror; palm/model.py takes their parameters from block runs and puts them into the sections' own netlists |
| logic testbenches | tests/rtl/palm_control_bench.sv, tests/rtl/analog_side.sv, tests/rtl/palm_control_reset.sv | self-checking bench around a behavioural model of the analog side, and the reset test, both in Icarus (bench logic) |
| logic flow | flow/palm_control/, benches/flow.py | settings of the stock OpenROAD flow for palm_control and the script that runs it and times the slow and fast corners (bench flow) |

## Section 1 layout

![section 1](doc/section1_layout.png)

Section 1 is drawn by layout/section1.py (`make layout`) and takes 347.3 um by 282.5 um
(0.098 mm²) with the arrays scaled for the tuning window. The transconductors, mirrors and damping inverters sit in two rows of unit
inverter columns at the bottom, the vdd row above the vddq row, with each transconductor
group split into halves mirrored about the centre and section 1's single gQ unit on the
centre line. Node 1's arrays are on the left and node 2's on the right: each main array has
its p and n units in quadrants about a common centre inside a ring of dummy units, and each
bank is a block of its own below it, on one continuous bottom plate between the p and n
switches. The two TopMetal2 lines that join a main array's quadrants sit at offsets taken
from the quadrant's width, and every quadrant is at least three units wide, so that arrays of
any size down to node 2's 11 units a side are joined. Every net has its own Metal3 track per
row and Metal4 risers.

In the CI run of commit f7e4a48, signoff/section1.toml ends SIGNOFF PASS at five corners: DRC,
LVS (1034 devices and 10 ports), extraction (1835 fF of wiring), the q_slope row (15.0, 47.0,
6.6, 21.1 and 10.1% per code at tt, ss_cold, ff_hot, ss_hot and ff_cold, extracted), and both
of its planted faults caught. In the same run signoff/palm.toml caught both of its planted
faults. layout/rulecheck.py measures two of the kit's rules
again on the GDS in `make test`: in the same run, LU.b (worst distance from N+ to a substrate
tie 10.9 um, limit 20 um) and the wide-metal spacing of Metal1 to Metal5 and TopMetal2, with
no violation. The drawn arrays differ from the schematic design by a few units
(`SECTION1_LAYOUT_UNITS` in palm/synthesis.py: node 1 main -2 and bank -4, node 2 main -5 and
bank +1) so that C1 C2, from each node's differential capacitance measured by ac on the
extracted section, returns to the design's: -0.036% in the 10 MHz range and +0.100% in the
5 MHz range at tt (`python3 scripts/node_capacitance.py --corners tt ss_cold ff_hot ss_hot
ff_cold`, runs/review/r12_node_capacitance.json). At the other corners the MIM units follow
the cap corner and the wiring does not, so the residual is -1.16% and -0.38% at ss_cold,
-1.14% and -0.35% at ss_hot, +1.12% and +0.65% at ff_hot and +1.05% and +0.60% at ff_cold.

## Use

The filter is built and checked with two commands on a machine with the IHP SG13G2 PDK,
ngspice 45, xschem, Icarus Verilog, OpenVAF, KLayout with its Python module, Magic, Netgen,
and Python 3 with numpy, scipy and matplotlib:

```
make main     # whole filter at tt with extracted section 1, trimmed, both ranges: figures
              # and doc/response_tt.png
make test     # builds everything (cells, section 1's GDS, the Verilog-A model, the logic),
              # checks LU.b and wide-metal spacing on the GDS, then the unit tests of
              # synthesis, measurement, trim, model assembly, logic and the rule check
```

A plain run of a bench (`python3 benches/response.py --corner tt`) takes section 1 extracted,
from build/extracted/section1.spice (`signoff extract signoff/section1.toml section1`); set
PALM_SECTION1=schematic for the schematic, or design for the schematic as designed before
layout, with its wire estimates. `python3 -m palm.synthesis` prints the prototype, the split
into sections and the mapping of the netlisted unit counts, with each node's design swing.

scripts/ holds the generators (string DACs, capacitor arrays, section 1's netlist) and the
scripts behind the make targets' records. studies/ holds one-off studies whose results are
recorded under runs/, each run by the command that its record names.

Records too long for CI are make targets. Each writes its results, failures too, under runs/:

| Target | What it records | View | Record |
|---|---|---|---|
| model-codes | cutoff over every gm_code at the five corners, both ranges, with the transistors' ac at codes 0, 16 and 31 (commit f7e4a48, graded taps) | model, extracted section 1 | runs/model/ |
| model-temperature | cutoff from -20 to 85 C at tt's trimmed codes, with the transistors' ac at both ends (made before the tuning window) | model, extracted section 1 | runs/model/ |
| signal-level | passband gain stage by stage and the full-scale input | transistors, extracted section 1 | runs/signal_level/ |
| noise | integrated output noise from .noise, both ranges, by block | transistors, extracted section 1 | runs/noise/, doc/noise_tt.png |
| dynamic-range | HD3 against output level and the dynamic range at the HD3 limit | transistors, extracted section 1 | runs/dynamic_range/ |
| datasheet-plots | the wake-up transient and the controller's timing diagram | transistors with the RTL; RTL alone | doc/wakeup_tt.png, doc/wakeup_sequence.png |
| flow | palm_control through the stock OpenROAD flow, the bench flow alone | layout of the logic | build/flow/, runs/flow/README.md |

## Sign-off

The project's sign-off is the machine's `signoff` command, a tool this project needs but
does not contain. `.ci/run` runs `signoff run` on signoff/section1.toml (section 1 alone:
DRC, LVS, extraction, its Q slope and two planted faults) and on signoff/palm.toml (the whole
filter with extracted section 1, the model, the logic bench and flow, and two planted
faults) after the tests, and prints each configuration's and each bench's time. Only a run
whose last line is SIGNOFF PASS is signed off. Every row that is not met yet, and every
part of the specification not built yet, is listed in signoff/pending, which CI prints.
