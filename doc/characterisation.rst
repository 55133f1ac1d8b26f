..
   ----------------------------------------------------------------------------
   characterisation.rst: how the Liberty of the slices is measured
   ----------------------------------------------------------------------------

================
Characterisation
================

1. Method
=========

``evslice/characterise.py`` runs ngspice on the netlists that
``signoff extract`` writes (``build/extracted/CELL.spice``), at the corners
of the locked limits (tt: 1.20 V, 25 C; ss: 1.08 V, 125 C), with the kit's
device models. The ss corner selects the slow device models and the kit's
worst-case resistor and capacitor models, but the wires' R and C are those
of the one extraction, the same at both corners.

The cells are characterised and checked at these two corners alone. No
supply above 1.2 V, no temperature below 25 C and no fast corner is
covered. ``evs_div2_dynamic`` fails to divide with clock slews at its
``max_transition`` (0.6 ns) with fast devices (the ff models, best-case R
and C) at 125 C, at 1.20 V and at 1.32 V, and with typical devices at
1.32 V and 125 C. With the ss corner's models at 1.08 V and -40 C,
``evs_div2_tg`` and ``evs_div2_dynamic`` fail at their highest frequencies
of the ss corner (``doc/results.rst``, section 2), so they are slower there
than at the ss corner. These cases come from decks run apart from the
benches on the extracted dividers on 2026-12-21, with 5 fF on Q and QB, at
50 MHz for the first and at those highest frequencies for the second,
40 cycles each and judged as in ``benches/div_fmax.py``.

Every input edge is a straight ramp whose 50% point is the event. Delays
run from 50% to 50% and slews from 20% to 80%, the same thresholds that
the sign-off's ``arcs`` check uses. Each run has a folder of its own and
one ngspice thread, and the runs are spread over the cores.
The points of a table, and the trials of one search step, are transients
one after another on one copy of the cell in one run. The sources and
loads are altered between the transients rather than set by ``alterparam``
and ``reset``, which reads the deck and the kit's models again. The
latches' clock energy is the one exception (section 4).

What is measured follows the kind that each cell's description in
``evslice/cells/`` states, never its name. The characteriser knows four of
the plan's kinds: combinational (the tapered buffer and the clock mux),
latch, flip-flop (the dividers) and clock gate. A cell of another kind is
refused with an error until its plan is written. A description marked as a
clock driver is characterised into the drive load grid, which reaches past
one spine track.

A combinational cell is timed from every input to its output. Its Liberty
function is read from the description, and each input edge is run at every
level of the other inputs that lets it move the output (its side states).
Every table point takes the largest delay, slew and energy of those runs,
so each arc carries its slowest side state, as the sign-off's ``arcs``
check asks of an arc with no ``when``. The sense is the function's: A0 and
A1 of ``evs_clkmux2`` are ``negative_unate`` and S is ``non_unate``. At the
sign-off's point the S to X rise spanned 42.1 to 64.4 ps over its side
states in the characterisation of the a41f30b drawing, and the table keeps
the slower. A clock gate's CK to GCK arc is run
with EN taken while CK was low for the rise, and from the held state, with
EN at either level, for the fall.

The tables are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 34 36

   * - table
     - index
     - cells
   * - delay, slew, output internal energy
     - slew 0.01 to 0.6 ns in 8 steps, load 0.5 to 40 fF in 7 steps, each
       step about 1.8 and 2.1 times the last
     - the latches and dividers, D and CK to the latch output, CK to Q and QB
   * - delay, slew, output internal energy of a clock driver
     - slew as above, load 2, 6, 15, 35, 70, 120 and 200 fF
     - the tapered buffer, A to Y
   * - setup and hold of D
     - CK and D slews 0.02, 0.1 and 0.4 ns, 3 by 3
     - the latches, against the falling edge of CK
   * - setup and hold of EN
     - CK and EN slews 0.02, 0.1 and 0.4 ns, 3 by 3
     - the clock gate, against the rising edge of CK
   * - ``min_pulse_width`` of CK, high
     - CK slew 0.02, 0.1 and 0.4 ns
     - the latches and the clock gate
   * - ``min_pulse_width`` of CK, low
     - CK slew 0.02, 0.1 and 0.4 ns
     - the clock gate
   * - ``min_period`` attribute of CK
     - one value
     - the dividers
   * - clock internal energy of CK and CKB
     - slew, as the delay tables
     - the latches and dividers
   * - pin capacitance
     - charge over swing of a 50 ps edge
     - D, CK and CKB; A of the buffer, the larger of its rising and falling
       edges with the least load on Y
   * - leakage
     - each resting state
     - every cell

In the characterisation CK and CKB always move together, since the
sign-off configuration declares them a complementary pair
(``legal = "CK ^ CKB"``).

Every delay, constraint and ``min_period`` in the Liberty, and every
Verilog model, therefore assumes that CK and CKB switch at the same instant.
CK and CKB are to be made through the same stages from complementary
sources, as the routed block does with one mux and one taper for each
phase, and not by an inverter from CK. A skew between them delays the
output edge that the later phase gates and lengthens the least period
("Kit and tool notes", section 6, gives each divider's highest frequency
with CKB 60 ps late), and neither STA nor the models show it. Decks run
apart from the characteriser on the extracted cells on 2026-12-21, with
ideal 20 ps clock slews and 3 fF on each output, show the size. With CKB
rising 40 ps after CK falls at 500 MHz, Q of ``evs_div2_tg`` rose 33 ps
later at tt and 31 ps later at ss, and its fall moved by less than 5 ps.
With CKB falling 40 ps after CK rises, one output edge of each latch came
32 to 53 ps later at tt and ss, and the other moved by at most 5 ps.

2. Setup, hold and pulse width
==============================

Setup and hold are found by bisection over the gap between the D and CK
edges, eleven halvings of a bracket from -1 ns to +1 ns (0.98 ps), for
every grid point at once. The answer is the passing end of the last
bracket. An end of the first bracket is run only where the answer rests on
it, after the halvings, and must then work or fail as that end should. At
the second corner each point's bracket is 125 ps either side of its value
at the first corner, halved eight times to the same step of 0.98 ps. If
any of those brackets misses, every point is searched again over the full
bracket. The load is the table's least, as in the sign-off's own constraint
runs.

Setup follows the usual push-out criterion. A run first measures the delay
from D to the output with a long margin, D moving while the latch is open.
A setup trial works when the output has passed half the swing by 1.10 times
that delay after D's edge, and ends within 10% of VDD of its new level.

The closing edge of a latch moves no output, so hold has no delay to push
out. A hold trial works when the output that must stand moves less than 10%
of VDD toward the other rail and ends at its level, the glitch counterpart
of the same 10% criterion.

The least high pulse on CK is found in the same way, over pulse widths from
0 to 1 ns measured between the 50% points, with eleven halvings (0.49 ps)
at both corners. D changes while the latch is
closed, and a trial works when the output has passed half the swing by 1.10
times the delay from CK with a long pulse, and ends at the new level. The
table holds the larger of the two data levels. A pulse narrower than its
own edge is clipped to a triangle, so that its 50% points stay where they
are asked to be.

A clock gate's setup and hold of EN are searched the same way against the
rise of CK. A trial whose GCK must rise with CK works when GCK has passed
half the swing by 1.10 times its delay from CK with EN taken long before,
and ends within 10% of VDD. A trial whose GCK must stay low works when it
moves less than 10% of VDD and ends low. The high pulse of CK is the least
that GCK passes whole: past half the swing by the same push-out, within
10% of VDD at its top, and back within 10% of 0. The low pulse is the least
in which the closed latch takes a new EN, the larger of the two levels.
The sign-off simulates the low pulse but finds no input sequence for the
high one, so ``tests/test_gate_pulse.py`` simulates it again in a deck of
its own: 2% wider it passes and 10% narrower it fails, at tt (108.4 ps)
and ss (142.1 ps) with a 0.1 ns slew.

The change from bare capture is shown below for ``evs_latch_tg`` at tt with
both slews at 0.1 ns. The earlier figures come from the Liberty of a3ab8fa,
the later from the characterisation of 2026-12-20 in ``lib/``.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - figure
     - bare capture (ps)
     - push-out and glitch (ps)
   * - setup, larger of D rising and falling
     - 100.6
     - 117.2
   * - hold, larger of D rising and falling
     - -98.6
     - -85.9
   * - D to QN at the tabled setup
     - 117, against 78 with a long margin
     - at most 87, 1.10 times 79 with a long margin

The sign-off's ``arcs`` check simulates the cell again at one setup, hold
and pulse-width point of each table, finds it working 5% past the tabled
value and disturbed 30% short of it.

3. Pin capacitance
==================

Each input's capacitance is the charge over swing of the edge that loads it
most, taken from a run that moves D while the latch is open and while it
holds, and moves CK at each level of D. For D that is the latch open, with
its T-gate passing D on (``evs_latch_tg`` at tt: 8.76 fF open, 2.58 fF
closed). A CK edge that moves the output adds or takes the Miller charge of
the nodes that switch, by about as much each way (0.83 and 3.96 fF for CK
of ``evs_latch_tg`` at tt, against 2.38 and 2.41 fF for the edges that
leave the output as it is), so only clock edges that leave the outputs as
they are count. The Liberty states the method in a comment on each pin.
The clock mux's data inputs count every edge and S only edges that leave X
as it is; the clock gate's EN counts every edge and CK only edges with GCK
still. Their inputs move on a walk over every edge of the input cube both
ways (24 edges for the mux, 8 for the clock gate).

``tests/test_capacitance.py`` measures D of ``evs_latch_tg`` at tt a second
way. D is charged through 100 kOhm from a 1 ps step with the latch open,
and C is the time to half the swing over R ln 2. That gives 8.41 fF rising
and 8.49 fF falling, against 8.76 fF in the Liberty, and 2.56 and 2.59 fF
with the latch closed. The test bounds the Liberty's figure to 20% of the
RC figure, and the same method finds a plain 2.6 fF and 8.8 fF capacitor
within 0.5%.

4. Clock power
==============

CK and CKB carry an ``internal_power`` group with the supply energy of
clock edges that leave the outputs as they are, so clock power counts while
data is idle. A latch is closed and opened with D equal to what it stores,
at both levels of D. A divider's rise of CK opens its master only. Its fall
always moves Q and QB, whose own groups hold that energy, so the divider's
CK fall and CKB rise entries are 0. CK and CKB move together, and each takes
half of the pair's energy. The clock gate's CK has no complementary pin, so
its group holds the whole energy of CK edges with EN held low, 1.66 fJ
rising and 9.32 fJ falling at a 32 ps slew at tt (1.41 and 7.50 fJ at ss).
The figures of the other cells at a 32 ps clock slew are listed below, from
the characterisation of 2026-12-20.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - cell
     - rise of CK, tt (fJ)
     - rise of CK, ss (fJ)
   * - ``evs_div2_tg``
     - 16.6
     - 13.7
   * - ``evs_div2_c2mos``
     - 15.6
     - 12.6
   * - ``evs_div2_dynamic``
     - 8.6
     - 7.1

A latch's clock edges draw almost nothing from the supply (between -0.19
and +0.65 fJ at tt), since its clock gates couple charge back as much as
they take. The sign-off simulates a latch's clock energy again. It finds no
legal sequence that shows a divider's, so ``tests/test_clock_energy.py``
clocks each extracted divider at 1 GHz at tt for 20 counted cycles and
compares the supply energy per cycle with the sum that the Liberty gives
(the clock pins, the mean output event, and the rising output's C V2). The
two agree within 0.2% (47.69 against 47.65 fJ for ``evs_div2_tg``), and the
test's bound of 4% tells a clock figure twice or half as large.

A divider's clock energy is measured with the eight slews one after
another on one copy, as the other tables are. A latch's keeps the eight
slews as copies side by side in one transient. Its energy is a small
difference of charges, and in a run of its own each slew's figure moves by
up to 2% with the time step: at ss, the rise of ``evs_latch_c2mos`` at a
104 ps slew reads -93.7 aJ with a largest step of 100 ps, -92.9 aJ with
10 ps and -91.5 aJ with 1 and 2 ps, against -91.7 aJ side by side. Side by
side, each copy also takes the time steps of the others' edges.

5. Leakage
==========

Leakage is the power of every source (VDD and the inputs held high) in
each resting state. The DC operating point from nodesets is taken wherever
it keeps every output within 10% of VDD of the level that the state's
``when`` names, because the sign-off takes leakage from DC points the same
way (finding R14 of the plan's review). A state that the DC point loses,
with a floating node settling between the rails, is held for 100 ns from
its initial condition instead, its outputs are checked at the end, and its
power is the mean of the last 50 ns. A state whose outputs leave their
levels even so is refused with an error and nothing is written. Each
``leakage_power`` group of the Liberty says in a comment which figure it
holds.

The dynamic cells' states are listed below with the figure each carries,
from the characterisation of 2026-12-20. The static cells keep every state
at its DC point, among them the clock mux's eight and the clock gate's six
(CK low with EN taken, CK high with either level held and either EN).

.. list-table::
   :header-rows: 1
   :widths: 30 16 18 18 18

   * - cell
     - state
     - figure
     - tt (pW)
     - ss (pW)
   * - ``evs_latch_dynamic``
     - ``!CK&D&QN``
     - held
     - 53.7
     - 372
   * - ``evs_latch_dynamic``
     - ``!CK&!D&!QN``
     - held
     - 93.5
     - 815
   * - ``evs_latch_dynamic``
     - ``!CK&!D&QN``
     - DC
     - 57,700
     - 2,657,000
   * - ``evs_div2_dynamic``
     - ``!CK&!Q``, ``CK&!Q``, ``CK&Q``
     - held
     - 304 to 344
     - 1,590 to 2,036
   * - ``evs_div2_dynamic``
     - ``!CK&Q``
     - DC
     - 58,430,000
     - 16,820,000

Two DC figures keep their outputs while a floating node inside sits
between the rails and the inverter behind it conducts: ``!CK&!D&QN`` of
``evs_latch_dynamic`` and ``!CK&Q`` of ``evs_div2_dynamic``. The sign-off
re-simulates those states at the same DC point, so they are written as it
finds them. They describe a cell left unclocked long enough for its
floating node to settle, not one clocked above its lowest frequency, and
they stand on ``signoff/pending`` as ``miss:dynamic_leakage_midrail``.

``tests/test_held_leakage.py`` checks one held figure a second way. For
``evs_div2_dynamic`` in ``!CK&!Q`` at tt, the closed master's stored node is
pinned at its level by a source of its own, left out of the sum, and the
DC point of the rest gives 362 pW against 304 pW held. The test bounds the
ratio to 1.5 either way.

6. Highest dividing frequency
=============================

Each divider's ``min_period`` on CK is the period of its highest dividing
frequency at that corner. It is a pin attribute rather than a
``minimum_period`` timing group, which OpenSTA 3.1.0 reads as 0.00 ns
(``doc/results.rst``, section 3.2). The frequency is found by eight halvings
on a log scale of 1.5 to 8 GHz (0.65% apart). The ends of that range are
run only where the answer rests on them. Each search first spans a
narrower bracket, halved to a step no coarser, and falls back to the full
range if the answer rests on an end of it that does not hold. At the first
corner the bracket is 1.15 to 1.65 times the divider's slowest CK to Q or
QB delay at a 32 ps slew and 4.47 fF, in six halvings (0.56% apart); the
period is 1.21 to 1.48 times that delay for the three dividers at both
corners. At the second corner it spans 0.58 to 0.66 of the first corner's
frequency in five halvings (0.40% apart); the ratio is 0.61 to 0.62 for
the three dividers at ss against tt. Each run is a 40-cycle run with
complementary ideal clocks, edges a tenth of the period and at most 30 ps,
and 5 fF on Q and QB. ``evslice/dividing.py`` judges a run. It divides when,
over the last 30 cycles, Q and QB each toggle once per input cycle, reach
below 10% and above 90% of VDD in every half period, and stay complementary
apart from crossings paired less than half a period apart. The period is
the last frequency found to divide. The figures are listed below, from the
characterisation of 2026-12-20.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - divider
     - tt (ps)
     - ss (ps)
   * - ``evs_div2_tg``
     - 275.0
     - 446.2
   * - ``evs_div2_c2mos``
     - 303.4
     - 488.4
   * - ``evs_div2_dynamic``
     - 192.4
     - 314.7

The sign-off does not simulate the period. ``tests/test_min_period.py``
reads each divider's period from ``lib/`` and simulates the extracted
divider at exactly that period in a deck written apart from the
characteriser, from the power-up nets of ``signoff/evslice.toml``, and the
same judge must find that it divides, at tt and ss.

7. Grids and points between them
================================

The delay grid was 5 by 5 (slews 0.01, 0.04, 0.1, 0.25 and 0.6 ns). At ss,
``evs_latch_tg`` D to QN at 0.1498 ns and 0.575 fF read a rise transition of
45.8 ps in the Liberty against 43.4 ps simulated (+5.7%), and a fall of 43.5
against 41.0 ps (+6.1%), past the sign-off's 5% or 2 ps. The grid is now 8
by 7, with its steps denser where the output slew bends against the input
slew. ``tests/test_offgrid.py`` simulates seven points between grid points
at tt and ss in decks of its own (``evslice/offgrid.py``) and compares each
delay and slew with the Liberty's bilinear value. The worst rows are listed
below, from its run on the Liberty of 2026-12-20.

.. list-table::
   :header-rows: 1
   :widths: 36 14 14 18 18

   * - point
     - corner
     - figure
     - 5 by 5 grid
     - 8 by 7 grid
   * - ``evs_latch_tg`` D to QN, 0.1498 ns, 0.575 fF
     - ss
     - rise slew
     - +5.65%
     - +3.38%
   * - ``evs_latch_tg`` D to QN, 0.1498 ns, 0.575 fF
     - ss
     - fall slew
     - +6.09%
     - +3.42%
   * - ``evs_latch_tg`` D to QN, 0.0777 ns, 0.721 fF (a cell's middle)
     - tt
     - fall slew
     - not run
     - +3.45%
   * - ``evs_latch_tg`` D to QN, 0.25 ns, 3.1 fF (a cell's middle)
     - ss
     - fall delay
     - not run
     - -2.51 ps, -1.39%

Every other row lies within 1.5%.

Each pin carries ``max_transition``, the slew past which its tables are
extrapolated. An input takes the largest slew that all of its tables
reach. The latches' constraint and pulse-width tables stop at 0.4 ns while
their delay tables reach 0.6 ns, and CKB moves with CK, so every latch
input carries 0.4 ns, and the dividers' and the taper's inputs 0.6 ns. An
output carries the largest slew that its transition tables hold, for
example 0.264 ns for QN of ``evs_latch_tg`` and 0.0637 ns for Y of
``evs_clkbuf_taper`` at tt (``lib/evslice_tt.lib``). The routed block's
slews are judged against these limits (``doc/results.rst``, section 3.1).

8. Checks of the characteriser
==============================

``tests/test_characterise.py`` tests the characteriser's own functions,
mostly without ngspice. Three tests run decks: a table point of the altered
grid run against a deck of its own written in the test (within 0.1%), the
statics run against the committed Liberty, and a made-up latch whose D
drives Q through a pass gate, whose D must not read the load of the
largest table point. The judges of a trial are tested just past each
limit (half the swing at the push-out time, 10% of VDD at the end and in a
glitch), at each limit exactly, at both levels, and on garbled rows. A held
output that a clock edge kicks past its own rail is judged by its move
toward the other rail only. The table reader refuses a missing or extra
point, a point out of order and a delay, slew or energy that is garbled or
not finite. The trial reader refuses missing, extra and misnumbered trials.
The leakage of a state is taken at its DC point where the outputs keep
their levels and held from its initial condition where they do not. A
state that loses its levels in both, or that draws a power below zero or
not finite, is refused. These leakage cases run on printed rows made up in
the tests, without ngspice. Every state of each latch and divider is tested
against the relations of its schematic, and each divider's power-up state
in ``signoff/evslice.toml`` is one of its states. A run that prints error
text fails even where ngspice exits 0. The bisection is tested on edges
given in both orders, on an edge just past its bracket, with a bracket and
a count of halvings of each item's own, and on garbled results; an end is
run only where the answer rests on it. The period search at a later corner
is tested with a made-up judge inside its bracket, outside it (falling back
to the full range) and below the full range. The largest charge over swing is
tested in both orders, with a clock edge that moves an output and one just
short of it. The level check of a leakage state is tested just inside and
outside 10% of VDD, with the outputs in both orders.

The Liberty writer refuses a missing table, a corner that is not locked,
results whose corner, supply or temperature is just off the locked
corner's, cells that differ in any of these or in their grids (in either
order), a cell with no arcs and leakage without its method, and writes
nothing. ``tests/test_liberty.py`` checks the output energy it writes
against the load's C times VDD squared taken out by hand.
``tests/test_mutants.py`` applies each planted bug in ``tests/mutants`` to
a copy of the tree, and the tests that its header names must fail on it.

9. Cost of a characterisation
=============================

``make lib`` ends with a ledger of the characteriser's ngspice runs
(``evslice/ledger.py``), for each cell and corner split among delay
tables, constraints (setup and hold with their long-margin delays), pulse
width, period, power (clock energy) and statics (pin capacitance and
leakage). Each run's log holds its wall time, its own CPU time (the run's
process, reaped with ``os.wait4``) and the transient time its deck asks
for. ``tests/test_ledger.py`` checks the CPU time of one run against the
children's time of the test process, and the simulated time of a deck
against a hand count.

The two runs below were made on this machine on 2026-12-20 with
``python -m evslice.characterise --jobs 8``: the characteriser of 4a24a6c
with only the ledger added, and today's. The figures are ngspice's
core-seconds.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - stage
     - runs before
     - simulated ns before
     - core-s before
     - runs now
     - simulated ns now
     - core-s now
   * - delay tables
     - 40
     - 11,984
     - 675.6
     - 40
     - 11,312
     - 433.4
   * - constraints
     - 318
     - 1,010
     - 549.5
     - 63
     - 6,872
     - 166.1
   * - pulse width
     - 156
     - 744
     - 120.6
     - 66
     - 1,888
     - 65.9
   * - period
     - 60
     - 865
     - 519.1
     - 33
     - 448
     - 315.7
   * - power
     - 12
     - 112
     - 118.0
     - 12
     - 473
     - 52.9
   * - statics
     - 32
     - 588
     - 33.5
     - 32
     - 588
     - 31.6
   * - all
     - 618
     - 15,303
     - 2016.4 (33.6 core-minutes)
     - 246
     - 21,581
     - 1065.6 (17.8 core-minutes)

The machine's core-seconds vary from run to run by about a fifth. The
clean-clone ``.ci/run`` runs of 2026-12-20 timed the whole characterisation
stage (``make lib verilog compare``) as listed below, against its budget
of 25 core-minutes. The first commit's searches differed from today's
only in the first corner's period bracket.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - commit
     - wall s
     - stage core-minutes
     - of it ngspice
     - runs
   * - 4a24a6c (bisection)
     - 363.8
     - 40.87
     - not counted
     - 618 in a direct run
   * - 1e403eb
     - 251.4
     - 21.20
     - 20.98
     - 252
   * - 79f38d0
     - 199.3
     - 16.40
     - 16.22
     - 246
   * - 6085467, with the clock mux and clock gate
     - 284.4
     - 26.21
     - 25.91
     - 329
   * - cb611db, the same characteriser
     - 252.3
     - 24.35
     - 24.08
     - 329

The clock mux and the clock gate added 83 runs and 6.26 core-minutes of
ngspice in the run of 6085467 (``evs_clkmux2`` 46.5 and 47.6 core-seconds
at tt and ss in 14 runs each, ``evs_clkgate`` 154.6 and 127.0 in 29 and 26
runs, of which the EN setup and hold searches took 87.3 and 62.0). The seven
earlier cells' same 246 runs took 19.64 core-minutes there against 16.22
in the run of 79f38d0, so that run's machine was about a fifth slower. The
stage came to 26.21 core-minutes, over its budget of 25, and to 24.35 in
the run of cb611db, which changed nothing that the stage runs. It stands on
``signoff/pending`` as ``miss:budget:characterisation``.

Each cell and corner is listed below, from the 4a24a6c and 79f38d0 runs,
with all of its stages together. ``make lib`` prints each stage of each cell and
corner.

.. list-table::
   :header-rows: 1
   :widths: 30 10 15 15 15 15

   * - cell
     - corner
     - runs before
     - core-s before
     - runs now
     - core-s now
   * - ``evs_clkbuf_taper``
     - ss
     - 4
     - 61.5
     - 4
     - 47.6
   * - ``evs_clkbuf_taper``
     - tt
     - 4
     - 72.0
     - 4
     - 49.6
   * - ``evs_div2_c2mos``
     - ss
     - 15
     - 222.1
     - 10
     - 126.7
   * - ``evs_div2_c2mos``
     - tt
     - 15
     - 251.8
     - 11
     - 139.1
   * - ``evs_div2_dynamic``
     - ss
     - 16
     - 97.9
     - 11
     - 54.2
   * - ``evs_div2_dynamic``
     - tt
     - 16
     - 110.6
     - 12
     - 69.8
   * - ``evs_div2_tg``
     - ss
     - 15
     - 179.3
     - 10
     - 85.3
   * - ``evs_div2_tg``
     - tt
     - 15
     - 171.7
     - 11
     - 115.9
   * - ``evs_latch_c2mos``
     - ss
     - 86
     - 194.7
     - 27
     - 83.1
   * - ``evs_latch_c2mos``
     - tt
     - 86
     - 205.5
     - 30
     - 108.2
   * - ``evs_latch_dynamic``
     - ss
     - 87
     - 78.5
     - 28
     - 26.5
   * - ``evs_latch_dynamic``
     - tt
     - 87
     - 81.5
     - 31
     - 35.5
   * - ``evs_latch_tg``
     - ss
     - 86
     - 142.8
     - 27
     - 55.0
   * - ``evs_latch_tg``
     - tt
     - 86
     - 146.4
     - 30
     - 69.2

Before the change the time went as follows.

- A table point was set by ``alterparam`` and ``reset``, and ``reset``
  reads the deck and the kit's models again. Twenty ``reset`` and ``op``
  pairs took 1.3 to 1.7 s more than twenty ``op`` alone, about 0.075 s a
  point, against 0.35 s for the transient of one divider point.
- The trials of a search step were copies of the cell side by side in one
  transient, and every copy took the time steps of all the others' edges.
  A setup step of nine copies of ``evs_latch_c2mos`` at ss took 494 time
  points, and one of those trials alone took 206.
- Every search ran both ends of its bracket before halving it: 2 of the 13
  runs of a constraint search and 2 of the 10 of a period search.
- A divider's Q fall was timed after three clock edges. The first of them
  took 161 of a point's 372 time points.

The remedies are listed below. No grid is smaller, no judge and no
transient's judged span has changed, and every search keeps a step no
coarser than before.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - remedy
     - where
   * - sources and loads altered between transients, no ``reset``
     - every table and search step; the deck and models are read once a run
   * - one transient a trial on one copy, one after another
     - setup, hold, pulse width and the dividers' clock energy; the
       latches' clock energy keeps its copies side by side (section 4)
   * - an end of a bracket run only where the answer rests on it
     - constraint and period searches, and the ``div_fmax`` bench
   * - the second corner searched near the first corner's figure
     - setup and hold within 125 ps, 8 halvings; period within 0.58 to 0.66
       of the first corner's frequency, 5 halvings; a bracket that misses
       falls back to the full one
   * - the first corner's period searched near its delay
     - 1.15 to 1.65 times the slowest CK to Q or QB delay, 6 halvings, with
       the same fallback
   * - a divider's Q fall from a held state with Q high
     - one rising clock edge before the event, as Q's rise had
   * - stamps on the drawing and the extraction
     - ``make lib`` no longer draws and extracts again after CI's earlier
       stages

An interpolating search was tried in place of the halvings. It placed a
pair of trials one step apart where a straight line through the two ends'
margins (the output's distance from half the swing at the push-out time,
or from the glitch limit) crossed zero, and halved the bracket after any
step that did not. On ``evs_latch_c2mos`` at ss it took 517 trials where
the halvings take 396, because the margin saturates at the rails away from
the edge, so it is not used.

The rebuilt Liberty agrees with that of 4a24a6c, kept as
``tests/cases/liberty_bisection/``. ``tests/test_libdiff.py`` reads both
with ``libread`` and prints the worst entry of each kind, listed below.
Constraints, pulse widths and periods are counted in search steps of
0.98 ps (2 ns halved 11 times) and 0.65% (1.5 to 8 GHz halved 8 times on a
log scale), with 1% of a step for the Liberty's six printed digits.

.. list-table::
   :header-rows: 1
   :widths: 16 42 42

   * - kind
     - tt
     - ss
   * - delay
     - 0.013% (``evs_div2_tg`` CK to Q fall)
     - 0.012% (``evs_div2_c2mos`` CK to Q rise)
   * - slew
     - 0.161% (``evs_div2_tg`` Q fall)
     - 0.132% (``evs_div2_tg`` Q fall)
   * - capacitance
     - 0
     - 0
   * - energy
     - 0.286% (``evs_div2_dynamic`` Q fall)
     - 0.308% (``evs_div2_dynamic`` Q fall)
   * - leakage
     - 0
     - 0
   * - setup and hold
     - one step (``evs_latch_tg`` hold)
     - one step (``evs_latch_tg`` setup)
   * - pulse width
     - 0
     - half a step (``evs_latch_tg``, 0.49 ps)
   * - period
     - 0.45 of a step (``evs_div2_tg``, 275.8 to 275.0 ps)
     - 0.60 of a step (``evs_div2_c2mos``, 490.3 to 488.4 ps)
