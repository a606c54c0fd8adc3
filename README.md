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
project's benches in the CI run of `signoff run signoff/palm.toml` (`.ci/run`, 1577 s on
8 cores). Each trimmed bench runs its own trim at its corner and range. At ff_hot the trim cannot reach section 1's Q, so every trimmed bench stops there (see
Open items). A dash marks a figure that no run has made.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| function, 1 MHz over 15 MHz | at least 40 dB | 63.1 | 63.2 | - | function |
| function_5m, 1 MHz over 7.5 MHz | at least 40 dB | 64.6 | 65.4 | - | function_5m |
| function_5m_edge, 5 MHz against 1 MHz | -1.0 to 1.0 dB | +0.13 | -0.12 | - | function_5m |
| cutoff over synthesised, 10 / 5 MHz | 0.94 to 1.06 | 1.018 / 1.015 | 1.008 / 1.007 | - | response |
| cutoff before trim, 10 / 5 MHz | printed | 0.980 / 0.988 | 0.755 / 0.746 | - | response |
| ripple, 10 / 5 MHz | at most 1.0 dB | 0.87 / 0.80 | 1.13 / 0.68 | - | response |
| stopband 1.5 to 10 fp, 10 / 5 MHz | at least 40 dB | 61.2 / 60.2 | 62.4 / 60.9 | - | response |
| stopband, 10 mismatch samples each range | at least 40 dB | 59.6 to 62.2 (14 of 20 trimmed) | | | response |
| HD3, 1 MHz at 200 mV pp | at most -35 dBc | -61.8 | -67.6 | - | hd3 |
| wake-up | at most 2.0 us | 1.58 | 1.64 | - | wakeup |
| rails within 16 mV | at most 1.0 us | 0.57 | 0.79 | - | wakeup |
| phase margin, vdd / vddq | at least 50 deg | 93.6 / 95.2 | 90.5 / 92.2 | 93.7 / 95.2 | regloop |
| power, 10 MHz range | at most 12 mW | 11.15 | | | power |
| current with enable low (stretch) | at most 2 uA at ff_hot | 0.013 | | - | power |
| largest sg13_hv terminal voltage (review R7) | 3.3 V | 3.30 | 3.00 | - | power, wakeup |
| rail peak at code 29 | at most 1.30 V | 1.2735 | 1.2739 | 1.2741 | railpeak |
| section 1 Q rise per q_code | at least 0.5% | 1.82 | 5.51 | 0.48 | qslope |

Trimmed codes (gm_code / q_code) in the 10 MHz range: 19 / 24 at tt and 25 / 19 at ss_cold.
The trimmed response at tt is in doc/response_tt.png (`make main`).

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
| section1..3 | spice/section1.spice .. section3.spice | hand-written, unit counts as in palm/synthesis.py |
| capacitor arrays | spice/capacitors.spice | generated by scripts/gen_capacitors.py, each node's main array and 5 MHz bank in 50 fF unit cap_cmim |
| palm_core, palm_channel | spice/palm_core.spice, spice/palm_channel.spice | hand-written top levels, without and with the control logic |
| palm_control | rtl/palm_control.sv | SystemVerilog, run under d_cosim with Icarus through spice/palm_logic.spice |

## Use

The filter is built and checked with two commands on a machine with the IHP SG13G2 PDK,
ngspice 45, xschem, Icarus Verilog and Python 3 with numpy, scipy and matplotlib:

```
make main     # whole filter at tt, trimmed, both ranges: figures and doc/response_tt.png
make test     # builds everything, then the unit tests of synthesis, measurement, trim and logic
```

`python3 -m palm.synthesis` prints the prototype, the split into sections and the mapping
of the netlisted unit counts, with each node's design swing.

## Sign-off

The project's sign-off is the machine's `signoff` command, a tool this project needs but
does not contain. `.ci/run` runs `signoff run signoff/palm.toml` after the tests. Only a
run whose last line is SIGNOFF PASS is signed off. Every row that is not met yet, and every
part of the specification not built yet, is listed in signoff/pending, which CI prints.
