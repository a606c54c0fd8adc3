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
which keeps f0. The rerun gave 9.435, 2.242 and 0.705.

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
q_code, tt). The first run of each bench still takes the slow path.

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
