Design failures
===============

Each entry is a failure met while the design was brought up, with its cause and the fix.
Figures name the run that showed them.

Sections 2 and 3 came out with low Q
------------------------------------

The first cut of the three sections, simulated one at a time on ideal rails at tt
(code 16, 1.13 V), gave Q = 2.026 for section 2 and 0.615 for section 3 against 2.224
and 0.703, while section 1 came out at 9.77 against 9.51.
The mapping had left out the output conductance of the input mirror, which loads node 1
with 16 unit outputs in sections 2 and 3 (about 1.35 uS each, 15% of their damping).
Section 1, with a Q of 9.5, is dominated instead by the excess phase of the inverter
integrators, which raises its Q.
Each section's C1 was scaled by the ratio of target to simulated Q and C2 by its inverse,
which keeps f0 (``Q_CORRECTION`` in palm/synthesis.py). These first-cut figures came from
development decks that are not kept. ``python3 scripts/section_q.py`` makes the same run on
the committed sections and gives Q = 9.647, 2.224 and 0.699 at tt (runs/review/section_q_tt.md).
It also shows section 3's f0 0.7% below that of sections 1 and 2 (0.9857 of target against
0.9927 and 0.9932), outside the 0.5% matching budget. That is still open and listed.

xschem leaves parameter defaults off a top-level subcircuit
-----------------------------------------------------------

Netlisted on its own with ``top_is_subckt``, a schematic's ``template`` does not reach
the ``.subckt`` line, so the parameterised current mirror and inverter stage could not
be instantiated with ``nin``, ``n1``, ``n2`` or ``n``.
The Makefile appends the defaults from the schematic (scripts/subckt_defaults.py).

Cold operating points of the whole core take twenty seconds
-----------------------------------------------------------

With both regulators in place, gmin and source stepping fail on the core and ngspice falls
back to a transient operating point. The latches of the level shifters are the likely
cause. Each AC run of the trim then took 30 to 95 seconds and a trim over ten minutes.
Every AC run of a bench now writes its operating point and the next one starts from it as
a nodeset, so Newton converges directly (0.74 s against 19 s for a nine-code step in
q_code, tt, in a development run). The first run of each bench still takes the slow path.

The control logic started its sequence on reset values
------------------------------------------------------

With rst_n and en released together, the code pipeline's reset values agreed with each
other, so the first word counted as settled before any pin had been sampled and cycle 0
came with both codes at 0. The Icarus cases ``clear_rst_n`` and
``ready_within_2us_from_reset`` caught it. A two-stage fill register now lets the word
settle only once the sample stage holds values taken from the pins, at a cost of two
cycles in that case (ready 1.91 to 1.94 us after enable).

The trim finds no q_code for section 1 at ff_hot
------------------------------------------------

At ff_hot the q figure stays near -2 dB up to the top of the q window (q_code 20 with
gm_code 12), so every trimmed bench stops there with TrimError. Section 1 alone on ideal
rails at code 16 gives Q = 6.8 at ff_hot, 9.8 at tt and about 14 at ss_cold, and q_code
moves it by 0.48%, 1.82% and 5.51% per step (bench qslope, CI run). The DC output conductances of
the cells on node 1 account for about a third of that spread. Mirror devices at L 2u
(attempt 1) moved ff_hot from 6.7 to 6.9. Cells at L 0.5u and a wider cross pair were
tried on section 1 alone and widened the spread, so neither was taken. This failure is
still open and is listed in signoff/pending.

Ripple at ss_cold
-----------------

At ss_cold one q_code step moves section 1's Q by 5.7%, and the trimmed response in the
10 MHz range shows 1.13 dB of ripple against the 1.0 dB limit (response bench, ss_cold). It
is still open.

The Q figure was read off the coarse sweep
-------------------------------------------

The trim reads the gain at fp scaled by the measured cutoff. Far from the target (ss_cold,
gm_code 16, cutoff 7.46 MHz) that point fell outside the fine sweep of 0.9 to 1.2 fp and
was interpolated on 20 points a decade, so the Q figure jumped by a dB between neighbouring
gm codes and the first ss_cold trim stopped. The fine sweep now covers 0.6 to 1.3 fp with
141 points, and the ss_cold trims converge.

Full-scale input was 1.8 times too large
----------------------------------------

The synthesis puts full scale at 1.95 uA into the mirror, about 2.3 uA from the Norton
source. The function run at tt gave 90.7 mV at 1 MHz from half that, so the circuit's gain
is about 1.8 times the synthesised one, and the wakeup and power benches drove the output
well past 200 mV peak-to-peak. The cause of the extra gain is not found yet. The benches now
use 1.27 uA, taken from that run, and hd3 and the R1 run scale their input to 100 mV
themselves.

Operating points of the loop and rail-peak benches
--------------------------------------------------

With the 1 GH break inductors and 1 F injection capacitors in place, the regloop operating
point fell back to a transient one that held the sense node near 0 V, and the rail came out
at 0 V with 13 mA from vddh. The bench now solves the closed loop first, with a 1 pH break
and a 1 fF injection capacitor, and starts the open loop from that point. The railpeak bench,
which starts with enable low, failed its transient operating point at ss_cold at a thermal
node of a string resistor; it now sets the rails to vss and the open taps to vref as nodesets.
