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
               +---> string_dac -> regulator ------> vdd  (0.95-1.30 V)
               +---> string_dac -> regulator ------> vddq (0.95-1.30 V)
                         ^             ^
   clk rst_n en ---> palm_control --reg_en, int_rst, bank_en, ready
   range_5m ------------^     |
                              v
 inp/inn ==> section1 ==> section2 ==> section3 ==> diode load ==> inverter_stage ==> outp/outn
   (current)  Q 9.51       Q 2.22       Q 0.70      (I to V)        (k_u = -1)       (2 pF each)
```

## Results

Figures are from the schematic (transistors, no extracted layout) and come from the
project's benches in the CI run of `signoff run signoff/palm.toml` (`.ci/run` on a fresh
clone of commit 52461ab with an empty HOME, 1998 s on 8 cores, SIGNOFF OPEN: every row below
is met, and what stays open is listed in signoff/pending). The earlier run of commit 25166d9,
which the design review cites, gave the same figures. Each trimmed bench runs its own trim at its corner
and range.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| function, 1 MHz over 15 MHz | at least 40 dB | 61.0 | 61.5 | 60.2 | function |
| function_5m, 1 MHz over 7.5 MHz | at least 40 dB | 65.4 | 64.9 | 62.9 | function_5m |
| function_5m_edge, 5 MHz against 1 MHz | -1.0 to 1.0 dB | +0.25 | -0.15 | -0.38 | function_5m |
| cutoff over synthesised, 10 / 5 MHz | 0.94 to 1.06 | 1.016 / 1.016 | 1.005 / 1.008 | 1.002 / 1.002 | response |
| cutoff before trim, 10 / 5 MHz | printed | 0.979 / 0.977 | 0.824 / 0.806 | 1.061 / 1.079 | response |
| ripple, 10 / 5 MHz | at most 1.0 dB | 0.66 / 0.72 | 0.82 / 0.95 | 0.90 / 0.67 | response |
| stopband 1.5 to 10 fp, 10 / 5 MHz | at least 40 dB | 60.8 / 60.2 | 60.9 / 60.5 | 60.6 / 59.8 | response |
| stopband, 10 mismatch samples each range, 10 / 5 MHz | at least 40 dB (stretch 55) | 60.3 to 61.1 / 59.6 to 60.4, all 20 trimmed | | | response |
| HD3, 1 MHz at 200 mV pp | at most -35 dBc | -72.6 | -70.4 | -55.2 | hd3 |
| wake-up | at most 2.0 us | 1.58 | 1.49 | 1.75 | wakeup |
| rails within 16 mV | at most 1.0 us | 0.59 | 0.78 | 0.46 | wakeup |
| phase margin, vdd / vddq, worst of codes 0, 16, 31 | at least 50 deg | 94.0 / 95.6 | 91.7 / 93.5 | 93.8 / 95.2 | regloop |
| power, 10 MHz range | at most 12 mW at tt | 10.56 | | 14.75 (not a row) | power |
| current with enable low (stretch) | at most 2 uA at ff_hot | 0.15 | | 0.34 | power |
| largest sg13_hv terminal voltage (review R7) | 3.3 V | 3.30 | 3.00 | 3.60 | power, wakeup |
| rail peak at code 29 | at most 1.30 V | 1.2734 | 1.2736 | 1.2736 | railpeak |
| section 1 Q rise per q_code | at least 0.5% | 11.7 | 53.5 | 4.85 | qslope |

Trimmed codes (gm_code / q_code): 17 / 14 at tt, 22 / 15 at ss_cold and 13 / 17 at ff_hot
in the 10 MHz range; 18 / 19, 24 / 21 and 12 / 18 in the 5 MHz range. Under mismatch at tt
the trimmed ripple runs from 0.45 to 0.92 dB and the cutoff from 1.003 to 1.025 of its
synthesised value. The trimmed response at tt is in doc/response_tt.png (`make main`).

## Open items

The Verilog-A model, the logic bench and flow, section 1's layout (and with it the cutoff
row with extracted section 1 in place), the datasheet with its noise estimate, the runs at
the crossings of the ranges and the planted faults are not built yet. The regulators'
nmos cascodes carry the full vddh across their drain-to-bulk junctions while disabled
(3.60 V at ff_hot), which design review R7 leaves open. signoff/pending lists each of these,
and doc/failures.rst and runs/attempts/ hold what has been tried.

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
| gm_code[4:0], q_code[4:0] | in | tuning codes, rail = 0.95 V + code x 11.3 mV |
| ready | out | high 56 cycles after the synchronised enable in the 10 MHz range (1.75 us), 88 cycles in the 5 MHz range (2.75 us) |

## Blocks

| Block | Source | Form |
|---|---|---|
| transconductor | cells/transconductor.sch | xschem, six unit inverters at L 2u, cross pair 14.25% wider than the diode pair; sections 1 and 2 add diode-connected inverters on vdd across node 1 for damping |
| current_mirror | cells/current_mirror.sch | xschem, k_i = -1 push-pull mirror with two scaled outputs |
| inverter_stage | cells/inverter_stage.sch | xschem, k_u = -1 inverter into a diode-connected load |
| string_dac | spice/string_dac.spice | generated by scripts/gen_string_dac.py, 115-unit rppd string of 0.96 Mohm, PMOS tree |
| regulator | spice/regulator.spice | hand-written, two-stage Miller OTA, cascoded PMOS pass device, all sg13_hv; its sense pin is tied to the rail at the top level |
| section1..3 | spice/section1.spice .. section3.spice | hand-written, unit counts as in palm/synthesis.py; section 1 is also drawn |
| section 1 layout | layout/section1.py | KLayout Python script over the kit's PCells, writes build/layout/section1.gds |
| capacitor arrays | spice/capacitors.spice | generated by scripts/gen_capacitors.py, each node's main array and 5 MHz bank in 50 fF unit cap_cmim |
| palm_core, palm_channel | spice/palm_core.spice, spice/palm_channel.spice | hand-written top levels, without and with the control logic |
| palm_control | rtl/palm_control.sv | SystemVerilog, run under d_cosim with Icarus through spice/palm_logic.spice |

## Section 1 layout

![section 1](doc/section1_layout.png)

Section 1 is drawn by layout/section1.py (`make layout`) and takes 375.3 um by 303.6 um
(0.114 mm²). The transconductors, mirrors and damping inverters sit in two rows of unit
inverter columns at the bottom, the vdd row above the vddq row, with each transconductor
group split into halves mirrored about the centre and section 1's single gQ unit on the
centre line. Node 1's arrays are on the left and node 2's on the right: each main array has
its p and n units in quadrants about a common centre inside a ring of dummy units, and each
bank is a block of its own below it, on one continuous bottom plate between the p and n
switches. Every net has its own Metal3 track per row and Metal4 risers.

signoff/section1.toml passes DRC, LVS (1200 devices and 10 ports), extraction (2072 fF of
wiring) and the q_slope row at every corner, and its planted layout fault
(tests/faults/section1_mirrored_drains.patch, drains of the units right of the centre
swapped) is refused by LVS. layout/rulecheck.py measures two of the kit's rules again on the
GDS in `make test`: LU.b (worst distance from N+ to a substrate tie 11.2 um, limit 20 um) and
the wide-metal spacing of Metal1 to Metal5 and TopMetal2, with no violation. The arrays carry
fewer units than the schematic design (`SECTION1_LAYOUT_UNITS` in palm/synthesis.py) so
that each node's differential capacitance, measured by ac on the extracted section, returns
to the design's (runs/review/section1_extraction.md).

## Use

The filter is built and checked with two commands on a machine with the IHP SG13G2 PDK,
ngspice 45, xschem, Icarus Verilog and Python 3 with numpy, scipy and matplotlib:

```
make main     # whole filter at tt, trimmed, both ranges: figures and doc/response_tt.png
make test     # builds everything, section 1's GDS included, checks LU.b and wide-metal
              # spacing on it, then the unit tests of synthesis, measurement, trim, logic and
              # the rule check
```

KLayout with its Python module, Magic and Netgen are needed as well. A plain run of a bench
(`python3 benches/response.py --corner tt`) takes section 1 extracted, from
build/extracted/section1.spice (`signoff extract signoff/section1.toml section1`); set
PALM_SECTION1=schematic for the schematic, or design for the schematic as designed before
layout, with its wire estimates.

`python3 -m palm.synthesis` prints the prototype, the split into sections and the mapping
of the netlisted unit counts, with each node's design swing.

## Sign-off

The project's sign-off is the machine's `signoff` command, a tool this project needs but
does not contain. `.ci/run` runs `signoff run` on signoff/section1.toml (section 1 alone:
DRC, LVS, extraction, its Q slope and a planted layout fault) and on signoff/palm.toml (the
whole filter, with extracted section 1) after the tests, and prints each configuration's and
each bench's time. Only a
run whose last line is SIGNOFF PASS is signed off. Every row that is not met yet, and every
part of the specification not built yet, is listed in signoff/pending, which CI prints.
