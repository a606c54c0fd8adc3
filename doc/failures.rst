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
development decks that are not kept. With the L 1u cells, ``python3 scripts/section_q.py``
then gave Q = 9.647, 2.224 and 0.699 at tt, and section 3's f0 0.7% below sections 1 and 2.
With the L 2u cells the sections are placed apart on purpose against the output pole (see
"The output pole took 0.9 dB at the band edge"), and the same script at the trimmed rails of
tt (vdd 1.1419 V, vddq 1.1194 V) gives f0 1.0163, 1.0225 and 1.0508 of the bare targets and
Q 10.33, 2.232 and 0.705 (runs/review/section_q_tt.md). No run yet measures each section's
pole inside the filter against the 0.5% matching budget; that stays listed.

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

The trim found no q_code for section 1 at ff_hot
------------------------------------------------

At ff_hot the q figure stayed near -2 dB up to the top of the q window (q_code 20 with
gm_code 12), so every trimmed bench stopped there with TrimError. Section 1 alone on ideal
rails at code 16 gave Q = 6.8 at ff_hot, 9.8 at tt and about 14 at ss_cold, and q_code
moved it by 0.48%, 1.82% and 5.51% per step (bench qslope). With a cross pair 7.5% wider
than the diode pair, the quad's negative conductance grew with vddq about as fast as the
output conductance of the quad and input inverters, so q_code had almost no authority,
while the inverters' go/gm (0.0235 at ff_hot against 0.0166 at ss_cold at L 1u) spread the
node loss over the corners.
The unit inverters are now at L 2u with twice the width, the cross pair is 14.25% wider,
and diode-connected inverters on vdd across node 1 give back the lost damping. q_code then
moves section 1's Q by 4.85% per step at ff_hot and the trim converges there. The study and
the attempts are in runs/attempts/q_slope_ff_hot.md.

The output pole took 0.9 dB at the band edge
--------------------------------------------

With the L 2u cells the six output quads of section 3 put 1.3 pF on the diode load, and
together with the inverter stage into 2 pF the output path falls by 0.88 dB at 10 MHz
(a development run of the output path alone at tt). The q trim then raised section 1's Q
by 7% to hold the gain at fp, which left a dip near 0.92 fp and 1.10 dB of ripple at tt.
Fits of the whole filter's response to the section cascade with one real pole put that pole
near 2.6 fp in the 10 MHz range and near 4 fp in the 5 MHz range. Sections 2 and 3 are now
placed 0.5% and 2.5% above section 1 (``F_CORRECTION``), and about half that in the 5 MHz
range (``BANK_CORRECTION``), so that the cascade with the pole is equiripple again.

Operating points of minutes at ss_cold
--------------------------------------

With the L 2u cells, ac calls of the trim at ss_cold took 2 to 18 minutes, and wakeup runs
at ss_cold stopped at gm_code 22, q_code 16, where the operating point failed outright
(NaN at vref after gmin stepping, source stepping and the transient operating point). Each
call starts from the nodeset of the previous call's operating point, and that nodeset held
the code pins and the string DACs' nodes at the previous code's values. From the same
nodeset without those nodes the failed deck converged directly (15 s, a development run of
the deck). Without them every start at tt needed gmin stepping, though, so the operating
point now tries the whole nodeset first, then the one without the code pins and DACs, then
the rails alone, and fails only when all three fail. Each ac deck also computed three
operating points, one for the printed rails and one for each sweep; the operating point now
runs alone first, and the two sweeps start from its exact nodeset (8 s for both sweeps at
ss_cold against minutes, a development run of the same deck). The core's decks also set rshunt to 1 pS, because the first
Newton step was singular at an internal node of a string resistor.

The level shifter's low side floated while disabled
---------------------------------------------------

With the L 2u cells the wakeup bench at ss_cold gave rails settled 1.19 us after enable,
against 1.0 us (a development run of the bench). Its operating point had fallen back to a
transient one, which left node hon of the regulators' level shifter near vss. While disabled,
hon is only pulled down, by xlsq2 and only while it sits above vddd plus a threshold, so
any level below that was a valid state; from near vss the weak latch device took 0.45 us
longer to lift it at enable. hon near vss also put the full vddh across the gates of the
pmos devices it drives. A 70 nA leaker from vddh, a long pmos with its gate at vddd, now
holds hon at xlsq2's clamp while disabled.

Section 3's capacitor arrays miss their rounding bar
----------------------------------------------------

With the L 2u cells the arrays were derived again, and section 3's node 2 needs only 14
units of 50 fF, so whole units leave the product of its two main arrays 0.68% off its
target (f0 about 0.34% high) against the 0.4% that tests/test_synthesis.py allows. The bar
is kept and the case stays in as a listed miss (xfail, signoff/pending). A smaller unit for
section 3, or node 2 scaled up with gB, would mend it; neither is done yet.

Ripple at ss_cold
-----------------

At ss_cold one q_code step moved section 1's Q by 5.7%, and the trimmed response in the
10 MHz range showed 1.13 dB of ripple against the 1.0 dB limit (response bench, ss_cold,
with the L 1u cells). With the L 2u cells and the sections placed against the output pole
(above), the response bench at ss_cold gives 0.82 dB in the 10 MHz range and 0.95 dB in the
5 MHz range (a development run of the bench; the README gives the CI run's figures).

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
well past 200 mV peak-to-peak. The benches then used 1.27 uA, taken from that run. With the
L 2u cells the gain rose again (80.0 mV from 0.635 uA in the function run at tt), partly
because section 3's output quads now take more conductance from the diode load than they
give, and the benches used 0.79 uA. hd3 and the R1 run scale their input to 100 mV
themselves. The stage-by-stage record (runs/signal_level/README.md, ``make signal-level``)
later explained the whole of it. The synthesis works on the half circuit, so its currents are
differential currents, twice the Norton value that enters inp and leaves inn, and the factor
1.8 was that factor 2 with the cells of that time 9% below the synthesis. The rest is the
transconductors' negative output conductance (-8.1% of gm at tt's trimmed rails), which the
synthesis leaves out: it lifts node 2 of each section and sends more than the whole output
current on, most in section 3 (1.34 times its synthesised gain). The product of the measured
stages, 126.1 kohm, now sets the full scale at 0.793 uA (``FULL_SCALE_INPUT``).

Operating points of the loop and rail-peak benches
--------------------------------------------------

With the 1 GH break inductors and 1 F injection capacitors in place, the regloop operating
point fell back to a transient one that held the sense node near 0 V, and the rail came out
at 0 V with 13 mA from vddh. The bench now solves the closed loop first, with a 1 pH break
and a 1 fF injection capacitor, and starts the open loop from that point. The railpeak bench,
which starts with enable low, failed its transient operating point at ss_cold at a thermal
node of a string resistor; it now sets the rails to vss and the open taps to vref as nodesets.

Both benches are now plain decks (benches/regloop.sp, benches/railpeak.sp). regloop breaks
each loop with a 0 V source in the sense line that carries only the ac drive, so the closed
loop sets the operating point and the other rail stays regulated. With nodesets on the OTA's
inner nodes its operating point converges directly at tt. At ss_hot code 31 and ss_cold
codes 0 and 31 ngspice still falls back to a transient operating point, which is a real
closed-loop point here because nothing in the deck holds a charge.

The first extraction put section 1 several percent slow
-------------------------------------------------------

With the design's unit counts the extracted section 1 had 4.37% more differential
capacitance on node 1 and 5.96% more on node 2 in the 10 MHz range
(``python3 scripts/node_capacitance.py``, tt), and its band-pass peak in the qslope deck sat
about 7% lower than on the schematic. Part of it is the wiring, and about 100 fF of each
node comes through the bank's bottom plate, which floats with the switch open. The main
arrays were resized in the 10 MHz range and the banks in the 5 MHz range
(``SECTION1_LAYOUT_UNITS`` in palm/synthesis.py, runs/review/section1_extraction.md).

A resize from the linear estimate overshot
------------------------------------------

Taking the unit changes from the measured excess alone (-14 and -3 units on the mains) gave
-0.39% on C1 C2 instead of zero, because a changed count also changes the quadrants' shapes,
the dummy ring and the plate wiring that extraction finds. The counts were then chosen from
a small grid of drawn and extracted variants, each measured by the same ac run.

p-to-n coupling on node 1
-------------------------

The first track order of the core put 127 fF between n1p and n1n in the extraction. The
tracks were reordered and shortened, which brought it to 80 fF.

The filter's benches still took the schematic section 1
-------------------------------------------------------

With section 1 listed in signoff/palm.toml under a ``netlist`` key, signoff included that
file as it is, so the first bench run after the layout landed simulated the schematic. The
cell now has ``layout``, ``schematic`` and ``parasitics = "c"``, and the bench's
cells.spice holds the extracted ``section1`` (checked in build/signoff/*/spec/response/*/cells.spice).

A bank switch finger off the grid
---------------------------------

The node 2 bank switch was 27.7 um in three fingers, 9.2333 um each, which is off the 5 nm
grid, where the kit's PCell draws a broken device. It is now 27.6 um in three fingers of
9.2 um.

No operating point at two crossings
-----------------------------------

At x_ss_bcs (ss, -20 C, 3.0 V, bcs passives) the first operating point of the response,
wakeup and power benches failed from the rail nodeset, and at x_ss_cold_typ the response
bench failed at gm_code 21, q_code 18 from all three starts, with NaN at vref after gmin
stepping, source stepping and the transient fallback (schematic runs, runs/crossings/README.md).
Newton stepped far outside the string DACs' range. operating_point() in palm/bench.py now
takes the end of a 4 us wake-up transient (uic, reg_en rising at 50 ns) as its second start,
so that every latch is set by its own enable sequence; every case then ran to its figures
with extracted section 1. A start that fails still costs minutes before the next is tried.

The rail-peak transient had no operating point at ss, 85 C
----------------------------------------------------------

The railpeak deck starts with enable low, and at x_ss_hot its transient operating point
failed at a node inside the gm string. The deck now sets ``rshunt=1e12`` as the ac decks do,
and the case met its row (1.274 V).

The gm rail runs out at ss, 85 C
--------------------------------

At x_ss_hot (ss, 85 C, 3.0 V, wcs passives) the trim reached gm_code 31, vdd 1.30 V, with the
cutoff at 0.929 of its target in the 10 MHz range and 0.864 in the 5 MHz range (extracted
section 1, runs/crossings/README.md). The transconductors are slowest hot, and ss_cold did
not cover this end of the range. The rail cannot rise further because of the rail-peak limit,
and three model studies showed that no array size served both this crossing and ff at -20 C
(runs/attempts/crossing_ss_hot.md). The fix widens the window downwards: graded taps from
0.853 V (runs/dac/README.md), arrays sized for 0.81 of the unit gm (``WINDOW_SCALE``), and
ss_hot and ff_cold as signoff corners.

The 5 MHz range lost Q and cutoff against the 10 MHz range
----------------------------------------------------------

The 5 MHz range needed two to seven more q codes than the 10 MHz range, and at ss_hot 7% more
gm at the same codes. Section 1 alone showed that the bank switches' series resistance takes
6 to 11% of the Q loss and the integrators' excess phase, which halves with the frequency,
the rest (runs/review/bank_loss.md). The f0 ratio between the ranges moves with the cap corner
(0.479 at the slow corners, 0.521 at the fast ones), because the MIM banks follow it while the
device capacitance does not, and no switch size changes that. Section 1's node 1 bank was
made 8% larger in C1/C2 against node 2's (``BANK_Q_CORRECTION``), which gives back the Q in the
5 MHz range with f0 held, and the switches were resized to 8 um per pF of the new banks.

Ripple rose above 1.0 dB when the arrays were scaled
----------------------------------------------------

With every array sized for 0.81 of the unit gm, the 10 MHz range came out with 1.08 dB of
ripple at tt, 1.15 dB at ff_hot and 1.08 dB at ff_cold, a sag of 0.7 dB near 0.9 fp (plain
runs of benches/response.py, extracted section 1). The device loads are a larger part of each
node, so the sections' Q moved apart: fitted inside the trimmed filter
(``scripts/section_poles.py``), section 2's Q against section 1's was 8% below that of the
unscaled design and section 3's 6%. Raising both by the full amount overshot into a peak of
1.3 dB near 0.8 fp at tt. Raising each by half of it (``Q_CORRECTION``), with section 3 giving
most of it back in the 5 MHz range (``BANK_Q_CORRECTION``), brought the 10 MHz range to 0.69
dB at tt.

The string DAC's cell had no subcircuit of its name
---------------------------------------------------

With graded taps the gm and q strings differ, and their first netlist held both subcircuits
in spice/string_dac.spice under the cell name string_dac. signoff looks up a cell's subcircuit
by the cell's name, so every bench that listed the cell would have been refused. Each string
is now a cell of its own, string_dac_gm and string_dac_q, in a file of its own.

Small main arrays left their quadrant lines off the plates
----------------------------------------------------------

The two TopMetal2 lines that join each node's main-array quadrants sat at fixed offsets from
the centre. Node 2's main array of 10 units had quadrants of 3 columns, so the p line missed
the quadrant sheets and its vias landed partly on the dummy ring's vss plate, and LVS found two
unmatched top-plate nets. The line offsets now follow the quadrant width, every quadrant is at
least three units wide, and every bank reaches under its p line.

Transients at ff_cold spent ten minutes on their operating point
----------------------------------------------------------------

The hd3 bench at ff_cold took over 24 minutes of CPU on its first 8 us transient. A 200 ns
copy of the deck showed that the transient's own operating point failed Newton, gmin stepping
and source stepping before a transient operating point converged, 9.7 minutes in all. Two
causes added up. The transient decks lacked the 1 pS rshunt of the ac decks, which the 500-unit
strings need even more than the old ones, and the start point was the trim's last operating
point, which can belong to a neighbouring q_code (4 against 5 here). With rshunt the same copy
took 68 s. The transient decks now carry the ac decks' options, and each transient bench runs
one operating point at its trimmed codes before its transients.

At ss_cold, ss_hot and ff_cold the operating point at a new code, started from the neighbouring
code's point, took one to eight minutes and often failed, and the first one from the rail
nodeset took 5.5 minutes to fail, where the end of a 4 us wake-up transient and an operating
point from it take under a minute together. At slow or cold corners every operating point now
starts from the wake-up transient.

The first CI run on five corners left four rows without a figure
------------------------------------------------------------------

In the CI run of commit 568ebe0 the regloop and railpeak decks were refused with "string_dac_gm
has no schematic". Taking the strings off the decks' cell lists, with each deck including
them itself, passed `signoff sim` but not the next CI run (commit 8eceba8): `signoff run` asks a
deck bench for a schematic of its cells, and the generated strings and the regulator have a
netlist only. The two decks stay plain decks with their title lines and run through
benches/deck.py, a command that adds the corner's header and cells and prints the deck's
figures. The power bench stopped on its own guard, which compared vddq with the gm
table (0.9666 V against 1.0296 V at code 14); it now compares each rail with its own table.

regloop had no figure at ss_cold in the CI run of 7f708e9
----------------------------------------------------------

In the CI run of commit 7f708e9 the regloop deck stopped at ss_cold with its measures failed,
and the pm_vdd and pm_vddq rows had four figures of five. A `signoff sim` run of the deck at
ss_cold showed the cause at code 0: Newton, gmin stepping and source stepping all failed,
ngspice's transient operating point converged for the deck's first transient, and the ac
that followed in the same load failed its operating point ("AC operating point failed"). The
same ac alone, on a freshly loaded circuit, converged through the transient operating point.
The deck now loads the circuit afresh (alterparam and reset) before each of its three
analyses at each code; at ss_cold it ran in 6 minutes with phase margins of 88.3 and 83.8
degrees, and at ff_cold in 3 minutes.

Operating points at a new code fell back to a transient operating point
-----------------------------------------------------------------------

A `signoff sim` run of the response bench at tt with mismatch samples (22 runs) spent 4749 s
of its 7675 s in 167 operating points, and 71 of them took 30 s or more: each started from the
last code's point, whose code pins and DAC nodes held the old code, failed Newton, gmin
stepping and source stepping, and converged only through ngspice's transient operating point
(about 50 s), or failed after 293 and 340 s. A point reached that way is a transient's end, not
a DC solution: the floating bottom plates of the open banks sat at 0.48 V and a level
shifter's off node at 1.43 V, where Newton from the same codes gives 0 V and 0.015 V, and the
rails differed by 70 to 80 uV. The first start at a new code is now the last point moved to
the new codes (``moved_start`` in palm/bench.py): the code pins take the new levels, and each
DAC's gate drive, selection tree and tap take the values that the kept string voltages give,
which are exact because the strings carry the same current at every code. From it Newton
converged in 7.5 s where the old start took 37 s, and at ss_cold every operating point of the
nominal response runs converged in 6 to 8 s.

Section 3's bank switch shorted to its bank plate
-------------------------------------------------

The first drawing of section 3 by the shared section script placed the single-finger bank
switch of node 2 with its via stack on the centre line, where it touched the bank's bottom
plate, and LVS of signoff/section3.toml merged bank_en and vss with the plate on its first
run. The switch stacks now keep at least 3.12 um from the centre; section 1's placement did
not move.

Section 3's resized trim capacitor was off the 5 nm grid
--------------------------------------------------------

The resize on extraction set section 3's trim capacitor to 0.9531 of a unit, 5.585 um a side.
Centred on its TopMetal2 line, its plate, vias and Metal5 tongue fell half a grid step off and
signoff/section3.toml failed DRC on the grid rules. ``trim_side`` in palm/synthesis.py now
rounds the side to 10 nm (5.580 um).

The output stage's script could not import the shared layout code
-----------------------------------------------------------------

``klayout -zz -r`` does not put the script's folder on Python's import path, so a plain import
of layout/drawing.py from layout/section.py failed under KLayout 0.30.8. Both scripts add
their own folder to the path before the import.

Section 3's f0 row first failed at ss_hot
-----------------------------------------

The first limit of section 3's f0 row, 3.5 MHz at the bottom, left out the two codes of room
that the code_room row asks, and the extracted section 3 gave 3.43 MHz at ss_hot. The band is
now the span from which the gm trim still reaches the synthesised f0 with two codes of room
(3.36 to 8.46 MHz), and the row's reason says how it was set.

section 1's Q sweep ended below its peak at ff_cold
---------------------------------------------------

With the smaller arrays section 1's peak at ff_cold lies near 16.6 MHz, above the 16 MHz end of
benches/qslope.sp's sweep, so its band-edge measure found nothing and the q_slope row had no
figure. The sweep now runs from 4 to 28 MHz.

The first model drooped 2 dB at the band edge
----------------------------------------------

The first cut of the Verilog-A transconductor had gm, output conductance and one capacitance
per node. At tt in the 10 MHz range (codes 17/14, extracted section 1) its response fell 2.1 dB
below the transistors' at 10 MHz and its cutoff was 1.3% low. An ac run of one cell with every
pin held showed why: moving an input puts 33 fF worth of current into the opposite output
(the input inverter's drain charge) but only 2.8 fF comes back into the input, so the cell's
capacitance is not reciprocal and cannot be a capacitor across it. That transcapacitance acts
as a capacitive transconductance with a phase lag of about 0.027 rad at fp, which raises
section 1's Q. The model now carries cdg, cgd and the output-to-output term as separate
transcapacitances (model/transconductor.va), taken from the same ac run, and the mirror the
same for its outputs.

The model's blocks counted section 1's overlap capacitance twice
----------------------------------------------------------------

With the transcapacitances in, the model still put the cutoff 1.3% low against the
transistors with extracted section 1, while it agreed within 0.01% with the schematic section.
A transistor run of the schematic section with the extraction's wiring capacitors added gave
the model's figure, so the difference lay in the devices. Extraction writes every device with
pre_layout=0, and the kit then takes 9 nm off the overlap length and 20 nm off the charge length,
because the wiring capacitance comes from extraction instead. The section 1 blocks are now
simulated with pre_layout=0 (``drawn_cells`` in palm/model.py), and the model agrees within
0.07% at every corner and range (bench model).

The block run took four minutes
-------------------------------

The model's block deck first set abstol to 1e-15 A to resolve the output conductance, and
each 5-point DC sweep took 40 s. Every node of the block deck is held by a source, so the
currents are evaluations of the device models and no tolerance enters them. At the default
tolerances the deck takes under a second.

Flow: the clock tree drove 16 buffers from its root
---------------------------------------------------

With ``CTS_BUF_DISTANCE`` at 100 um the root buffer of palm_control's clock tree drove 16
leaf buffers, beyond the Liberty fanout limit of 8, because on a 96 um core every branch is
shorter than 100 um and no middle level was built. At 50 um the tree has 21 buffers in three
levels and no fanout violation (runs/flow/README.md).

Flow: the floorplan lost a row to rounding
------------------------------------------

The floorplan snaps the core's lower-left corner to a multiple of the 3.78 um row height
(IFP-0028), and a core height that was an exact number of rows from an unsnapped corner lost a
row. The core now starts at y = 18.9 um and is sized from there (flow/palm_control/config.mk).

Flow: OpenSTA's violation counts crashed a fresh session
--------------------------------------------------------

``sta::max_slew_violation_count`` and the capacitance and fanout counts crash openroad when
they are the first check of a session. benches/flow.py runs ``report_check_types`` first.

Flow: make -C wrote into the flow's own folder
----------------------------------------------

``make -C $FLOW_HOME`` runs every tool inside FLOW_HOME, and the final report wrote a
temporary file there. benches/flow.py runs ``make -f $FLOW_HOME/Makefile`` from its own work
folder, so nothing is written outside build/.

Section 3's arrays left f0 0.34% high
-------------------------------------

Section 3's node 2 is 14 units, so each unit is 3% of it, and the rounding that lets node 1
absorb node 2's step still left C1 C2 0.68% below its target with whole units on node 1 (43
units, f0 0.34% high), against the 0.4% that tests/test_synthesis.py allows; the case stood
as a listed miss. One unit on node 1 is 1.5% of it, so no whole count holds the product.
Node 1's main array now carries one trim capacitor of 0.44 unit (a cap_cmim of 3.765 um
square, sized by the kit's 1.5 fF/um2 and 0.04 fF/um) beside its 43 units, which puts C1 C2
within 0.001% (``trim_side`` in palm/synthesis.py). Sections 1 and 2 keep whole units. At the
CI run's codes the trimmed ripple moved by -0.02 to +0.04 dB (plain runs of
benches/response.py at the three corners).


Two regulator drains floated down while disabled
------------------------------------------------

With enable low, xssi's drain (ssm) and the pass device's drain (mid) are held by nothing but
leakage: each sits under a pmos cascode whose gate is at vddd, so once the cascode turns off the
node drifts down to where the junction leakage to the substrate and the simulator's conductance
to ground leave it. Every corner ties vddd's end to vddh's, so this was not seen until vddh and
vddd were set apart. At vddh = 3.6 V and vddd = 1.08 V the operating point with enable low put
ssm at 0.09 V under pb at 3.6 V (3.51 V across xssi's gate and drain at tt), and at ss and -20 C
mid at 0.02 V under pg (3.58 V on xpass), both above the kit's 3.3 V gate rating. A pmos leaker
of about 70 nA from vddh, with its gate at vddd like xlsk, now holds each node a threshold above
vddd through its cascode (xssk, xpassk). The first leaker had its gate on hon, so that it
would conduct only while disabled, and hon's fall at power-down pulled ssm to -0.73 V through
the leaker's 90 um2 of gate; a gate at vddd does not move. The largest gate voltage over the
four pairs of supply ends is now 3.06 to 3.12 V at the five corners' process and temperature
(`python3 benches/supplies.py --corner C`).

The first exact gm taps left tt's cutoff step at 3.98%
------------------------------------------------------

With exact segment lengths each gm step is solved for its limit instead of being rounded down to
whole units, so the ratio of cutoff step to gm step (``CUTOFF_PER_GM``) no longer had the
rounding as margin. At k = 1.05 for tt the 5 MHz range trimmed on gm_code 14 with a cutoff step
of 3.98%, against the 4% row (`signoff sim signoff/palm.toml response --corner tt --samples 0`),
because the trims at tt show k up to 1.07. k is now the largest of both ranges' trims rounded
up, 1.08 at tt and 1.11 at ff_cold, and the same command on the taps of commit 6f71605 gives
3.64% and 3.85% in the 10 and 5 MHz ranges.

Q per volt of vddq failed on the frequency of the peak
------------------------------------------------------

The first run of studies/q_per_volt.py also measured the frequency of the peak with ``meas ac
fpeak when v1=peak``. A maximum is touched and never crossed, so the measure failed at every
point, and the run stopped after six of its ten cases. The measure was dropped, since the Q
comes from the two -3 dB crossings alone, and the study was run again in full.

q taps graded for the corners alone left 25 mV steps under the ss crossings
---------------------------------------------------------------------------

A first q grading held the Q step to 5.5% only within 12 mV of the five corners' landings and
let every other step reach 25 mV. Between ss_cold's landings in the two ranges (0.985 and
1.043 V) that left two 25 mV steps, where the ss crossings trimmed on the old taps (1.004 and
1.017 V) and where one step moves section 1's Q by 14 to 26% at ss and -20 C. Holding the
crossings to 5.5% as well needed more than 31 codes with two codes of room at ff_cold and ss_hot, so the
crossings' landings are held to 10% (``WIDE_Q_STEP`` in scripts/gen_string_dac.py).

ff_cold's 5 MHz trim left one q code of room
--------------------------------------------

On the taps of commit 6f71605 ff_cold trimmed in the 5 MHz range on gm_code 2 and q_code 1,
one code from the bottom of the q string, against the two that the code_room row asks
(`signoff sim signoff/palm.toml response --corner ff_cold --samples 0`). Its cutoff reached the
target one gm code lower than the landing read from the CI run of commit a1a1af0 had
predicted, and the lower vdd moved its q landing down by about 6 mV, to 0.855 V. The same
taps left ss_hot two q codes below the top in the 5 MHz range. The q landings of tt, ss_hot
and ff_cold are now taken where each trim's Q figure crosses 0 dB in those runs, the q step is
held to 6% instead of 5.5%, and the band about each gm landing is 4% instead of 4.5% with k at
ff_hot 1.20 instead of 1.25 (the trims showed up to 1.19), which lowers gm code 0 by 11 mV and
leaves three codes below ff_cold's expected landings in both strings. On the taps of commit
f62ba8c the same command trims ff_cold on gm_code 4 and q_code 4 in the 10 MHz range and on 3
and 3 in the 5 MHz range.

A trim from codes 16/16 at ss_hot landed on another pair
--------------------------------------------------------

With no start for ss_hot in palm/trim_start.py, the response bench's trim in the 10 MHz range
began at codes 16/16 and ended at gm 25, q 20, with 1.06 dB of ripple against the 1.0 dB row
(`signoff sim -j 1 --out build/signoff/after_fast_hot signoff/palm.toml response --corner
ff_hot,ss_hot --samples 0`, commit 7656e5a, extracted signal path). The CI run of commit
a1a1af0 started at 26/22 and trimmed to 26/21 with 0.96 dB. Both pairs keep the trim's rules:
at q 20 gm 25 is the lowest code that reaches the cutoff, and at q 21 gm 25 falls 0.03% short,
so gm 26 is. Which pair the trim reaches depends on its start. At ff_hot in the 10 MHz range
the same happened in the other direction: from 16/16 the trim ended at 11/16 (gm 10 at q 16 is
0.03% short), where the CI run took 10/14. Every corner therefore keeps a start in the table,
and ss_hot's start is taken from a run that began at the earlier table's codes. A trim that
compares the ripple of both pairs where a gm code lies within a fraction of a percent of the
target at one of the compared q codes would remove the dependence; it is not built.

Small main trims failed DRC
---------------------------

The first resize with a trim on every array split each part into whole units and a trim of
0.1 to 1.1 units. Main trims of 0.13 and 0.17 units (plates of 2.04 and 2.33 um) failed
signoff/section2.toml and section3.toml on TM1.a and TV2.c: the plate's own TopMetal1 is too
narrow to hold the TopVia2 that lands on it. A trim of 0.23 units (2.73 um) passed. Trims now
run from 0.3 to 1.3 units (``TRIM_LEAST`` in scripts/node_capacitance.py). Bank trims sit
under the bank's TopMetal1 sheet and would take any size, but keep the same bounds.

A node track ended inside its riser's via array
-----------------------------------------------

Each track ran 0.5 um past its last connection, and the riser's connection was taken at its
centre line. The riser is 4 um wide, so its Via3 array reached 1.5 um past the end of section
3's row 1 n2n track and failed V3.c1 (Metal3 endcap enclosure). The track now reaches both
edges of every riser (layout/section.py).

Wide node tracks took MIM share from node 2
-------------------------------------------

The first wiring for the node resistance gave each node track 1.8 um of Metal3, 0.3 to 0.4 ohm
of each node's 2.8 to 3.5 ohm. With the arrays resized, the extracted wiring had grown by
about 100 fF on node 1 and 110 to 130 fF on node 2 (``python3 scripts/node_capacitance.py``
at tt), and node 2's main array lost one to two units in every section. Node 2 is mostly
device and wire capacitance already, so its C1/C2 follows the cap corner further (design review
R22). Tracks of 1.0 um keep every node under 3.6 ohm by the same estimate and gave back about
half a unit on each node 2.

Section 2's Q correction fitted again cost ripple
-------------------------------------------------

``Q_CORRECTION`` was fitted while section 1's Q sat 15% high in the trimmed filter. After the
resize on both nodes the poles put section 2 2.4% and section 3 0.4% above the prototype's Q
against section 1 in the 10 MHz range, and the correction was fitted again to take that out.
In the 10 MHz range the trimmed ripple fell from 1.12 to 0.94 dB at ss_hot but rose from 0.76
to 0.97 dB at tt and from 0.82 to 1.14 dB at ff_hot (`signoff sim signoff/palm.toml response
--corner C --samples 0`). Section 2's place trades the slow hot corner against the fast one, so
the correction was kept as it was (runs/attempts/q_resolution.md, attempt 6), and the miss at
ss_hot stands.

The noise record lost the output stage under extraction
-------------------------------------------------------

scripts/noise.py sorts devices into blocks by their instance names, and takes the load and the
output stage by the prefixes xdut.xoutput.xload\_ and xdut.xoutput.xstage\_. The extracted
output stage names its devices X0 to Xn, so with the whole signal path extracted (``make
noise``, runs/review/full_scale/four_units/noise.md) both fall under the bench pins, which show
67 to 78 uV rms instead of about 0.1 uV. The totals are unaffected. The prefixes must take the
whole xdut.xoutput. instance as one group before the block table can be read for the output
stage; not mended yet.

The resize to the design put ss_hot's ripple above the row
----------------------------------------------------------

Sections 2 and 3 were placed (``Q_CORRECTION``) while section 1 was drawn with its C1/C2 8.2%
above its design in the 10 MHz range and 2.1% in the 5 MHz range. Resizing section 1 to its
design took its Q down against the others, and the trim's one vddq then left 1.12 dB of ripple
at ss_hot in the 10 MHz range. Section 1's design now carries the C1/C2 that the others were
placed against, and the drawing is resized to it (runs/review/section_resize.md); the CI run of
commit 8fdca0a gives 0.82 dB there.

The eight-unit output load moved the output pole
-------------------------------------------------

A diode load of twice the units halves the output's transimpedance and met the -41 dBc HD3 rule
set for it at every corner, but it also doubles the conductance at section 3's output node, the
real pole that the sections' placement (``F_CORRECTION``) was fitted against. The trimmed ripple
rose to 1.02 dB at ss_cold and 1.04 dB at ss_hot in the 10 MHz range, above the row, so the
product keeps the four-unit load until the sections are placed again against the new pole
(runs/review/full_scale.md).
