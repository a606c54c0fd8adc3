Design review
=============

The plan was reviewed before design by reviewers who had only the specification and the
plan, and a second review added four cases. Each finding below names the test or run that
covers it. Figures come from the schematic (transistors, no layout) unless a row says
otherwise, and each names the run that made it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - high
     - Nodes scaled for a 1 MHz and a 15 MHz tone only; band-pass nodes peak inside the
       passband and a 5 MHz tone at full output would overdrive section 2's node 1.
     - Every node is scaled to its largest swing over DC to fp and over 1.5 to 10 fp
       (palm/synthesis.py, ``design``), for 200 mV peak-to-peak output anywhere in the
       passband.
     - ``python3 studies/review_r1.py`` (trim at tt to codes 14/13, every drawn block
       extracted, then an ac sweep of every node up to 1.1 fp for 100 mV peak at the output,
       and a transient at full output at the worst node's frequency): up to fp every node
       stays below its design swing, each peaking at the band edge (largest ratio 0.91,
       section 3 node 2; section 1's nodes 0.49 and 0.53), and the transient at 0.999 fp
       gives 0.92 with HD3 of -68.0 dBc (runs/review/r1_node_swing.md). Past fp section 1's
       nodes rise above their design swings for the same output (1.19 at 1.1 fp), where the
       input needed exceeds full scale. The internal nodes run below their design swings
       because the circuit's gain to the output is higher than the synthesised one
       (doc/failures.rst).
   * - R2
     - medium
     - Two 40 uA DAC strings and the OTA bias dropped 40 mV in the 1 kohm reference source,
       so code 31 gave 1.26 V.
     - Strings of 0.96 Mohm, OTA bias of 0.65 uA mirrored up from the reference.
     - ``python3 studies/review_rails.py r2`` (rails at codes 0 and 31 with the 1 kohm
       source, tt, ss_cold, ff_hot): code 31 gives 1.2955 V at tt, 1.2959 V at ss_cold and 1.2949 V at ff_hot, with 4.16, 3.69 and 4.73 uA drawn from the reference pin (runs/review/r2_rails.md).
       These come from operating points; the power bench's transient gives the same
       4.16 uA at tt and 4.73 uA at ff_hot (CI run of commit 25166d9).
   * - R3
     - medium
     - A span from 0.80 V left the low codes near threshold, with steps of 5 to 18% of gm.
     - First a span of 0.95 to 1.30 V in 31 steps of 11.3 mV. The tuning window (R18) then
       took graded taps from 0.853 V, fine at the bottom where gm rises steeply with vdd.
     - ``python3 studies/review_r3.py`` on the first span (unit gm against Vdd, three
       corners): 1.67 to 3.42% per code at tt, 2.19 to 5.36% at ss_cold and 1.29 to 2.33% at
       ff_hot (runs/review/r3_unit_gm.md). On the graded taps ``python3
       scripts/gen_string_dac.py --steps`` prints the unit gm step at every code and corner
       (runs/dac/README.md), and the response bench prints the cutoff step at each trimmed
       code: 3.0 to 3.7% at the five corners in both ranges (CI run of commit 568ebe0).
   * - R4
     - medium
     - With q_code far below gm_code the quad's common-mode conductance falls under that of
       the drivers and the common-mode loop latches.
     - Every transconductor carries its own full-size quad (common-mode loop gain about
       1/4); the trim keeps q_code within 8 codes of gm_code and rejects a code whose
       section 1 common mode leaves Vddq/2 +- 50 mV.
     - ``python3 studies/review_rails.py r4`` (q_code 0 to 31 at gm_code 16, tt):
       section 1 common mode less Vddq/2 runs from +41.6 mV at q_code 0 to -25.0 mV at
       q_code 31, inside the window at every code, with no latch (runs/review/r4_q_sweep.md);
       tests/test_trim.py rejects a code outside the window. On the graded taps
       ``python3 studies/window_common_mode.py`` (operating points at ss_cold and ff_cold, at
       the trimmed codes of that time, 18/15 and 3/4, and at gm_code 2 and 29 with q_code 8
       codes either side) keeps section 1's common mode within -38.6 to +48.7 mV of
       Vddq/2 (runs/review/r4_window.md).
   * - R5
     - high
     - A Q trim bisecting on ripple walks to an end of the span.
     - q_code is searched on the gain near fp less the gain at DC, a figure that rises with
       Q. The fp point follows the measured cutoff, so a response left up to one gm step
       high does not read as extra Q.
     - tests/test_trim.py, section 1's Q at 0.8 and 1.2 times nominal from both sides.
   * - R6
     - high
     - The rail pole fell below the crossover at code 0, ss_cold, for about 28 degrees of
       phase margin.
     - A 100 uA bleed on each rail, decoupling of 0.1 pF per unit load (38 pF on vdd,
       17 pF on vddq), and a nulling resistor in the Miller path.
     - regloop at codes 0, 16 and 31, every corner, in CI: worst phase margin 91.7 degrees on vdd and 93.5 degrees on vddq (ss_cold),
       crossovers 1.4 to 4.0 MHz, vddh current 0.93 to 6.25 mA from code 0 to 31 (regloop, all
       corners, CI run of commit 25166d9; the currents are read at the loop's operating
       point, and the power bench's transient gives 3.20 mA at tt, gm_code 17). A step of gm_code from 0 to 1 at ss_cold moves vdd by 11.27 mV with no overshoot (``python3 studies/review_r6_step.py``, runs/review/r6_code_step.md). On the graded taps, with code 0 at 0.853 V and the decks of benches/regloop.sp, which break
       each loop with a 0 V source carrying only the ac drive while the other rail stays
       regulated, ``signoff sim signoff/palm.toml regloop --corner tt`` gives
       94.7 degrees on vdd and 94.5 degrees on vddq; a helper's runs of the first graded taps gave
       89.5 to 97.7 and 91.4 to 99.4 degrees at tt, ss_cold, ss_hot and ff_cold, with the
       lowest rail pole 9.2 MHz at ss_cold, code 0, against a 2.6 MHz crossover. CI judges
       every corner.
   * - R7
     - medium
     - Pass device, OTA second stage and level shifter saw 3.6 V at vddh = 3.6 V.
     - Every node that swings from vss to vddh is split across two stacked sg13_hv devices.
     - The power and wakeup benches print the largest voltage between any two terminals of
       every sg13_hv device in both rails (palm/stress.py): 3.30 V at tt, 3.00 V at ss_cold
       and 3.60 V at ff_hot, each across the drain-to-bulk junction of an nmos cascode
       (xlsc2 or xbmc) while disabled (CI run of commit 25166d9). Before the level
       shifter's node hon had a leaker (doc/failures.rst) the ff_hot runs also put 3.60 V
       from hon to vddh across the gate of xlsl1. The regulator's own enable transient at
       ff_hot (studies/dev_rails.py, a development script outside CI) gave 3.15 V between
       gate, drain and source. The kit's process specification (IHP, "SG13G2 Process
       Specification", Rev. 1.2, sections 2.4 and 2.5) rates the sg13_hv devices at 3.3 V
       gate-source at most (nmos of L 0.6 um and longer, pmos of 0.5 um and longer), a
       drain-source breakdown of at least 5.3 V and a junction breakdown of at least 12 V.
       The benches now print each of the three apart: at ff_hot the largest gate voltage is
       3.11 V (xta, a pmos of L 1 um, gate to drain), the largest drain-source 3.15 V and the
       largest drain-to-bulk 3.60 V (CI run of commit 4cdbc2c, power and wakeup benches;
       the other corners in the README). The 13 nmos of L 0.5 um take their gates from
       en, enb or vddd, so their gate-source voltage stays at vddd or below. The junction
       case is closed against the 12 V junction rating, and rows ``hv_gate``,
       ``hv_drain_source`` and ``hv_junction`` hold the wakeup bench's figures to the three
       ratings at every corner. With the lower rails of the tuning window the largest gate
       voltage rose to 3.25 V at tt and ff_cold, 0.05 V under the rating, the drain-source
       voltage to 3.29 V and the drain-to-bulk voltage stays 3.60 V (CI run of commit
       568ebe0, five corners).
   * - R8
     - medium
     - Codes registered one flop per bit could read as a mixture, and ready came at
       2.03 to 2.09 us.
     - Two flops per bit, a word taken only when two samples agree; ready at cycle 56.
     - tests/rtl/palm_control_tb.sv (17 cases: skewed bits for 15 to 16, 16 to 15, 0 to 31
       and 31 to 0 on both codes, ready at most 2.0 us after enable), all pass.
   * - R9
     - high
     - A gm trim aimed at the cutoff with half a step either way leaves a third of the cases
       above 1.0 dB of ripple.
     - The final gm pass takes the lowest code whose cutoff is not below the synthesised
       value.
     - tests/test_trim.py on synthetic responses bracketing the target in both directions;
       the response bench prints cutoff ratio and ripple together.
   * - R10
     - medium
     - Extraction adds capacitance on section 1 that the schematic sections only estimate.
     - Bottom plates on vss; section 1's arrays are resized after extraction so that each
       node's differential capacitance returns to the design's.
     - ``python3 scripts/node_capacitance.py``: the first extraction added 4.37% to node 1
       and 5.96% to node 2 in the 10 MHz range; after the resize C1 C2 is within 0.098%
       (10 MHz) and 0.054% (5 MHz) of the design at tt. The response bench with extracted
       section 1 gives ripple 0.50 and 0.61 dB at tt in the CI run of commit 45fae40,
       against 0.66 and 0.72 dB on the design schematic in the CI run of commit 52461ab,
       whose trim still took the code nearest a flat edge rather than the less rippling one
       (runs/review/section1_extraction.md). Sections 2 and 3 are drawn and resized the same
       way (``python3 scripts/node_capacitance.py --section N``): C1 C2 within 0.031% and
       0.032% at tt in both ranges, and inside the trimmed filter with every drawn block
       extracted section 1's pole moves by at most 0.059% against the others
       (runs/review/section23_extraction.md). Section 1 itself measures +0.106% in the 5 MHz
       range by that script's present method (signoff/pending).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - Case
     - Failing case
     - Fix
     - Test or run
   * - 1
     - The rails could overshoot 1.30 V at every wake-up, at the highest usable code.
     - The regulator's set point follows a current ramp on a third input device, so the
       rail approaches its target from below.
     - Row ``rail_peak`` (bench railpeak, code 29 on both rails from enable, every corner,
       at most 1.30 V): peak 1.2734 V at tt, 1.2736 V at ss_cold and 1.2736 V at ff_hot, met (CI run of
       commit 25166d9). The regulator alone reaches its final value with no overshoot at codes 0, 16 and 31 on every corner (studies/dev_rails.py).
   * - 2
     - With the planned skew of 2.5%, a higher Vddq made the integrators lossier. A run
       of the cell with no skew confirmed it (differential output loss from 0.046 to
       0.074 of gm as Vddq rose from 0.95 to 1.30 V, tt).
     - A skew of 7.5% still left q_code with 0.48% per step at ff_hot. The cells are now
       at L 2u with the cross pair 14.25% wider than the diode pair, and diode-connected
       inverters on vdd across node 1 give back the damping, sized from section 1's loss
       against vddq at every corner (runs/review/section1_q_study.md).
     - Row ``q_slope`` (bench qslope, section 1's Q at vddq codes 12 and 20 with vdd at code
       16, every corner, at least 0.5% per code): 11.7% per code at tt, 53.5% at ss_cold
       and 4.85% at ff_hot, met at every corner (CI run of commit 25166d9); the attempts are in
       runs/attempts/q_slope_ff_hot.md.
   * - 3
     - No transistor run checked that range_5m reaches the capacitor banks through
       palm_control.
     - A whole-circuit run in the 5 MHz range with the range pin applied through
       palm_control.
     - Rows ``function_5m`` (1 MHz over 7.5 MHz, at least 40 dB) and ``function_5m_edge``
       (5 MHz against 1 MHz within 1.0 dB): 65.4 dB and +0.25 dB at tt, 64.9 dB and -0.15 dB
       at ss_cold, 62.9 dB and -0.38 dB at ff_hot (CI run of commit 25166d9).
   * - 4
     - In the 5 MHz range ready rose 0.7 us before section 1 had rung down.
     - Ready at cycle 88 when range_5m is high.
     - tests/rtl/palm_control_tb.sv case ``ready_88_5m``, which passes.

Review of the layout and model plan
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R11
     - high
     - Bank units interleaved with main units float in the 10 MHz range with their coupling
       in series onto the node, 4 to 11% of a node, which a resize in one range cannot
       hold in the other.
     - Each bank is a block of its own below its main array, its bottom plates on one
       continuous Metal5 plate between the p and n switches, with no vss plate or other node
       within 1 um. Mains are sized in the 10 MHz range and banks in the 5 MHz range.
     - ``python3 scripts/node_capacitance.py --corners tt ss_cold ff_hot ss_hot ff_cold`` with
       bank_en low and high, on the arrays scaled for the tuning window: after the resize C1 C2
       is within -0.036% and +0.100% of the design at tt, -1.16% and -0.38% at ss_cold,
       -1.14% and -0.35% at ss_hot, +1.12% and +0.65% at ff_hot and +1.05% and +0.60% at
       ff_cold, where the MIM units move with the cap corner and the wiring does not
       (runs/review/section1_extraction.md). Before the window, at tt: -0.098% and
       -0.054%. ``scripts/section_poles.py`` in both
       ranges at tt: extraction moves section 1's pole by +0.061% and +0.036% against
       sections 2 and 3 (runs/review/section1_extraction.md).
   * - R12
     - high
     - p and n units interleaved put hundreds of p-to-n plate edges on node 1, which a
       differential signal sees twice, and 50 fF units cannot hold one node within 0.3%.
     - p and n arrays in quadrants about a common centre. The resize restores each node's
       differential capacitance, measured by ac in each range, holding C1 C2 within 0.1% and
       letting Q move, which q_code takes up.
     - ``python3 scripts/node_capacitance.py`` prints design against extracted capacitance per
       node and range and the residual of C1 C2. The drawn section has 80 fF between n1p and
       n1n and 49 fF between n2p and n2n (before the window). On the scaled arrays mains -2
       and -5 units, banks -4 and +1 units (``SECTION1_LAYOUT_UNITS`` in palm/synthesis.py)
       hold C1 C2 and leave C1/C2 about 3.5% above the design, a Q change of about 1.7%
       that q_code takes up, because one unit of node 2 is 1.9% of that node.
   * - R13
     - high
     - A model gm taken from a block biased at Vdd/2 or Vddq/2 puts the model's cutoff 2 to
       3.3% off.
     - Every transconductor group of each section (by the nodes it joins) and each section's
       mirror is simulated alone at the common mode that the filter's operating point gives
       its input and output nodes, on the filter's rails at the same codes. The section 1
       blocks take the devices as extraction writes them (pre_layout=0).
     - Bench ``model``, every corner and both ranges, extracted section 1: cutoff within
       0.02 to 0.07% of the transistors' (plain runs of benches/model.py; CI figures in the
       README). It prints section 1's gA gm with its input common mode 10 mV either side of
       the bias, -1.19/+1.20% at tt, so the node common modes, which spread over 16 to 38 mV
       between corners, each matter. ``studies/review_r13.py`` biases every block at Vdd/2
       and at Vddq/2 instead: -2.31 and -0.03% at tt, -5.50 and +0.22% at ss_cold, +3.17 and
       +1.36% at ff_hot in the 10 MHz range (runs/review/r13_model_bias.json).
   * - R14
     - medium
     - A linear model would report only the distortion of the transistors left around it.
     - The model records only linear figures. Distortion stays with the transistors (bench
       ``hd3``, and ``make dynamic-range``).
     - ``make model-codes`` (cutoff over every gm_code at three corners, both ranges) and
       ``make model-temperature`` (cutoff from -20 to 85 C at tt's trimmed codes) say in
       mk/model.mk which figures they record and from which view; each checks the model
       against the transistors' ac at a few points (runs/model/README.md).
   * - R15
     - medium
     - CI took 1998 s on the schematic alone, and the plan adds a configuration, model runs
       and the flow.
     - Each trim starts at the codes that the CI run found at its corner and range
       (``TRIM_START`` in palm/bench.py), so a trim takes 3 to 6 ac runs instead of up to 13;
       corners and rows are unchanged. The model bench runs the transistors at those codes
       with no trim of its own.
     - .ci/run prints each configuration's time and each bench's, and the whole run's: 1420 s
       on a fresh clone of commit 45fae40 with an empty HOME, of which signoff/palm.toml took
       1387 s and signoff/section1.toml 11 s, with extracted section 1 in every bench of the
       filter. The response bench's 26 runs took 5482 s of the benches' 9527 s. The run of
       commit 81474c1, with every trim starting at those codes, took 1331 s. With the model,
       logic and flow benches and four planted faults, the run of commit 40b62f7 took 1409 s:
       the model's 6 runs 273 s, the flow 56 s, the logic 3 s and palm's faults check 68 s,
       while every nominal trim took 3 ac runs. The run of commit 4cdbc2c took 1517 s with
       the same figures.

Review of the tuning window and automatic tuning
------------------------------------------------

The tuning window, the automatic tuning and the drawn signal path were added to the plan once
every row stood met at tt, ss_cold and ff_hot. One reviewer read them by hand and with short
fits of the recorded model sweeps. R18 and R20 belong to the tuning window, which is built.
R16, R17 and R19 belong to the automatic master-slave tuning, which is not built yet, and are
covered by its logic bench and calibration rows when it is.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R16
     - high
     - Automatic tuning that moves gm_code against a fixed q_code leaves the common-mode
       window of R4 at once.
     - In auto mode q_code is the trial gm_code plus a signed offset from the q pins,
       clamped to within 8 codes of it in every count window.
     - Not built. The automatic tuning's logic bench checks both codes in every window for
       offsets of -8 to +8 near both ends of the codes, and the cutoff and ripple rows run at
       the calibrated codes.
   * - R17
     - high
     - A 256-cycle count window and an undrawn, undamped master leave little of the 6%
       cutoff row for the master's own spread.
     - A 1024-cycle window, a target one count high, master nodes loaded like section 1's
       node 1, the master drawn and extracted.
     - Not built. The ratio of the master's frequency to section 1's f0 at every corner in
       both ranges, spread at most 0.5% per range.
   * - R18
     - high
     - Taps graded for 2.7% per step at tt cannot reach ff_cold, and an equal-ratio span down
       to 0.80 V gives up to 5.6% per step at ss_hot's top codes.
     - Lower taps from ff_cold's gm sweep, upper taps from ss_hot's, no cutoff step over 4% at
       any code where some corner's trim lands, every step a whole number of rppd units.
     - ``python3 scripts/gen_string_dac.py --steps`` prints the unit gm step at every code and
       corner on the generated taps (runs/dac/README.md). The response bench prints both
       trimmed codes, their room to the nearer end (row ``code_room``, at least 2, every
       corner and range, and ``code_room_mismatch`` over the 20 mismatch samples) and the
       cutoff step from one gm_code below (``gm_step``, printed). Figures in the README.
   * - R19
     - high
     - A calibration at every wake-up takes about 56 us against the 2 us wake-up row.
     - The calibrated code and its valid bit are cleared by rst_n only; a wake-up with a valid
       register keeps ready at cycle 56.
     - Not built. The logic bench toggles enable with a valid register, and the wake-up row
       runs in auto mode with a held code at every corner.
   * - R20
     - medium
     - Two more corners add about 1780 core-seconds to CI, and a transistor calibration
       about 970 s more.
     - Cuts inside the benches, never corners, rows or samples: each trim starts at its
       corner's codes (``TRIM_START``), and at the slow corners a bench's first operating
       point starts from the end of a wake-up transient, where Newton from the rail nodeset
       had wandered for minutes before it failed. The string DACs' legs are longer devices
       rather than units, and an operating point at a new code starts from the last point
       moved to the new codes (``moved_start``), which Newton solves at once.
     - .ci/run prints each bench's time and the whole run's (README); the attempts are in
       runs/attempts/ci_time.md.

Review of the drawn signal path and the tuning records
-----------------------------------------------------

Once the whole signal path was drawn and every row stood met at five corners, the drawn
path, the string DACs, the trim and the CI records were read again with the same aim of
breaking them. R27 to R31 belong to the complex band-pass form, which is not built yet. R33 was
found afterwards, with the project's own wakeup bench at supply pairs that no corner sets, and
R34 and R35 later still.
Figures come from transistors with every drawn block extracted unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R21
     - high
     - Section 1 was resized on C1 C2 alone, leaving its C1/C2 8.2% high in the 10 MHz range
       and 2.1% in the 5 MHz range, so its Q in the trimmed filter rose from 8.86 to 10.19.
     - Every drawn section resized on both nodes in each range, with a fractional trim
       capacitor on every main array and bank. Sections 2 and 3 had been placed against
       section 1 at its drawn C1/C2, and the resize to the earlier design put 1.12 dB of
       ripple at ss_hot, so section 1's design now carries that C1/C2 (``Q_CORRECTION`` and
       ``BANK_Q_CORRECTION`` in palm/synthesis.py) and the drawing is resized to it.
     - ``python3 scripts/node_capacitance.py --section N --corners tt``: C1 C2 within 0.011%
       and C1/C2 within 0.005% of the design in both ranges for every section
       (runs/review/section_resize.md). The block rows ``q_match_10m`` and ``q_match_5m``
       hold each section's Q to its design within 3% at every corner (section 1 0.992 to
       1.011). Ripple at five corners in signoff/pending (``q_resolution_margin``).
   * - R22
     - high
     - Node 2 of every section is mostly device and wire capacitance, so the sections' f0
       and Q move against each other between the cap corners.
     - The sections' poles fitted at five corners in both ranges decide the next mend
       (closer MIM shares, or a fine Q trim of section 1).
     - ``scripts/section_poles.py`` at five corners in both ranges at the CI run's codes
       (runs/review/section_poles_corners.md): sections 2 and 3 move against section 1 by up
       to 2.06% in f0 and 24.4% in Q from their tt ratios, mostly section 1's own Q (8.66 to
       11.46). The run points to a Q trim of section 1's own, not built
       (``section_pole_spread`` in signoff/pending). The block rows ``f0_match_10m`` and
       ``range_match`` show section 3 moving 1.1 to 1.2% against its design at the outer
       corners, also listed.
   * - R23
     - high
     - The q trim compared two codes about the crossing on the coarse sweep, and the q
       string copied the gm string's grading, so one q_code either side reached 1.56 dB.
     - The q pass takes the least ripple over the crossing's codes -2 to +1 inside the
       common-mode window, each on one 643-point sweep (palm/trim.py, ``least_ripple``). The
       q string is graded from section 1's Q per volt of vddq (studies/q_per_volt.py).
     - tests/test_trim.py covers the choice on synthetic responses in both orders and with a
       lost run. Section 1 moves by 5.3 to 6.0% of Q per q_code at every corner's trimmed
       code (runs/dac/README.md). The response bench prints the ripple one q_code either
       side at five corners in both ranges.
   * - R24
     - high
     - Between the corners' bands the gm string stepped by up to 8.9% in cutoff, so a
       one-sided trim at a crossing could land 8.9% high.
     - Each segment and leg of both strings is one rppd device of its exact length (32
       and 33 devices, from 361), graded for the crossings too.
     - ``python3 scripts/gen_string_dac.py --steps`` prints the step at every code and
       corner. The crossing ss, -20 C, 3.0 V with best-case passives trims with a cutoff
       step of 4.47 and 4.46% (runs/dac/README.md); the other crossings were not run again.
   * - R25
     - medium
     - Each node reached its array through a single-cut via and thin tracks, about 26 ohm
       on section 1's n1p against 7 ohm on n1n, which capacitance-only extraction does not
       see.
     - Risers at each node's centroid, p and n mirrored about it, on via arrays, Metal3
       tracks of 1 um and TopMetal1 buses out to the arrays.
     - ``python3 scripts/node_resistance.py`` (runs/review/node_resistance.md): every node
       2.5 to 3.5 ohm, p and n within 0.26 ohm; section 1's Q lowered by 2.2% by the wiring.
   * - R26
     - medium
     - The drawn blocks' own rows accepted almost the whole span of the trim, so a slip that
       LVS passes passed them too.
     - Each drawn block simulated as designed and as extracted at every corner in both
       ranges (benches/block.py): f0 within 1%, Q within 3%, the 5 MHz over 10 MHz f0
       within 0.5%; the output stage's transimpedance within 2% and its product with the
       pole within 5%.
     - Rows in signoff/section1.toml to section3.toml and output_stage.toml. The planted
       fault tests/faults/section2_bank_unit_dropped.patch (one bank unit left out of
       netlist and layout alike) passes LVS and fails ``range_match``.
   * - R32
     - medium
     - Whole units cannot hold C1 C2 within 0.1% and C1/C2 within 0.5% together, since one
       unit is 1.8 to 4.1% of node 2.
     - A fractional trim capacitor on every main array and bank (``trim`` and
       ``bank_trim`` in ``LAYOUT_UNITS``), drawn beside the array and carried by the
       schematic's arrays, so LVS compares them.
     - runs/review/section_resize.md gives both figures per section and range before and
       after.
   * - R33
     - high
     - With vddh at 3.6 V and vddd at 1.08 V the regulator's soft-start mirror (xssi) saw
       3.51 V from gate to drain with enable low, and at ss, -20 C the pass device (xpass)
       3.58 V, above the kit's 3.3 V gate rating: both drains float below a pmos cascode
       whose gate is at vddd.
     - A 70 nA pmos leaker from vddh on each floating drain, gate at vddd (xssk, xpassk in
       spice/regulator.spice), holds it a threshold above vddd.
     - Bench ``supplies``: both regulators with their strings, loaded like the filter, through
       enable low, wake-up, a code step from 0 to 31 and back and power-down, at vddh 3.0
       and 3.6 V against vddd 1.08 and 1.32 V at every corner's process and temperature.
       Rows ``hv_gate_supplies`` (largest gate voltage 3.04 to 3.12 V over the five corners,
       CI run of commit 8fdca0a), ``hv_drain_source_supplies`` and ``hv_junction_supplies``.
       The power-down current at ff_hot rose from 0.34 to 0.66 uA, inside the 2 uA stretch
       row.
   * - R34
     - low
     - sg13_hv ratings hold only with supplies up; a power-up ramp from 0 V overstresses xlsl1 and xssi. The input's dc return was unnamed.
     - Documents say both.
     - None run here; no row covers the ramp, stated as failing.
   * - R35
     - medium
     - A report saw the trim stop on 1.05 dB ripple at ff, 85 C, 3.0 V, 10 MHz.
     - None: the project's own run holds the row (11/16, 0.84 dB).
     - signoff/crossings.toml judges cutoff, ripple and code_room there in CI.

Dynamic range
-------------

No row holds the dynamic range. With every drawn block extracted the integrated output noise
of the 10 MHz range is 2.14 mV rms at tt and the dynamic range at full scale (200 mV
peak-to-peak) is 30.4 dB (``make noise`` on the circuit of commit 8fdca0a,
runs/review/full_scale.md). Where HD3 reaches -35 dBc (335 mV peak) it was 41.1 dB in the
earlier run with section 1 alone extracted (``make dynamic-range``, runs/dynamic_range/README.md).

The node scaling sets this figure. Every integrating node was scaled to its largest swing over
the passband and the stopband (R1), so each node's capacitance, and with it its kT/C noise, is
fixed by the section's gm and f0, while its signal is fixed by the scaling. Section 1, the
high-Q section, has the smallest swings at its nodes (3 to 16 mV peak at 0.5 and 0.9 fp, against
58 to 63 mV on section 3's node 2, runs/review/r1_node_swing.md, unscaled arrays), yet its noise
passes the gain of the two later sections, and it gives 47% of the output noise power (42% in
the 5 MHz range). Section 2 gives 32% and section 3 19%.

A 6 dB rise needs the noise power quartered at the same full scale. Scaling every section to
four times its unit count at the same gm over C (four times the capacitance, the
transconductance and the current) does that, but multiplies the sections' supply current by
four, far above the 12 mW row. Within the power row, the swing of section 1's nodes can be
raised by moving gain from sections 2 and 3 into section 1's output transconductors, which
lowers section 1's share in proportion to the square of the gain moved: removing three
quarters of section 1's noise power lowers the total by 1.9 dB, and doing the same for
section 2 as well by 3.9 dB, still short of 6 dB and limited by the linearity of those nodes
at full scale. No change of the circuit is made here.
