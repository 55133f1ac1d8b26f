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
device models. Every input edge is a straight ramp whose 50% point is the
event. Delays run from 50% to 50% and slews from 20% to 80%, the same
thresholds that the sign-off's ``arcs`` check uses. The grid of a table is
looped inside one ngspice run with ``alterparam``, each run in a folder of
its own with one thread, and the runs are spread over the cores.

The tables are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - table
     - index
     - cells
   * - delay, slew, internal energy
     - slew 0.01 to 0.6 ns, load 0.5 to 40 fF, 5 by 5
     - every cell, D and CK to the latch output, CK to Q and QB
   * - setup and hold of D
     - CK and D slews 0.02, 0.1 and 0.4 ns, 3 by 3
     - the latches, against the falling edge of CK
   * - pin capacitance
     - charge over swing of a 50 ps edge
     - D, CK and CKB
   * - leakage
     - DC operating point in each resting state
     - every cell

Setup and hold are found by bisection over the gap between the D and CK
edges, twelve halvings of a bracket from -1 ns to +1 ns for every grid point
at once, so each step is one ngspice run per edge and kind. A trial works
when the output ends within 30% of the rail it should and, for hold, when
the output that should stand swings less than half way. The load is the
table's least, as in the sign-off's own constraint runs. CK and CKB always
move together, since the sign-off configuration declares them a
complementary pair (``legal = "CK ^ CKB"``).

Internal energy is the supply's energy over the event, less the standing
current. A latch's rising output takes the load's CV2 out of its energy. A
divider's Q and QB switch together, so each takes half of what the supply
gives less the CV2 of both loads.

2. Dynamic cells
================

The dynamic latch and the dynamic divider hold their state on a floating
gate. At a DC operating point that node settles where its leakage currents
balance, which can be mid-rail, so the inverter behind it draws a crowbar
current. The leakage that the Liberty states for those hold states is that
DC figure (for example 19.4 nW mean for ``evs_latch_dynamic`` at tt), and
it does not describe a dynamic cell clocked above its lowest frequency. The
sign-off compares leakage in the states where the operating point keeps the
outputs at their levels, and notes the others.

3. Checks of the characteriser
==============================

The tests of ``tests/test_characterise.py`` hold the characteriser to hand-
built decks on the same extracted netlist of ``evs_latch_tg`` at tt. A D
rise at 0.1 ns slew into 40 fF gives the table's fall delay within 2%, and
differs from its rise delay by more than 5%. D rising 5 ps before the
tabled setup time is stored, and 5 ps after it is not. The bisection is
tested on edges given in both orders, on an edge just past the bracket and
on garbled results, and the runner on a missing netlist, an ngspice error,
an unreadable row and missing points.

The sign-off's ``arcs`` check simulates the tables again at its own grid
points and bends. Its run of ``signoff run signoff/evslice.toml`` on
2026-12-19 passed all 216 items at both corners.

4. Benchmark
============

A full characterisation of the six cells at both corners took 56 s of wall
time and 7.3 core-minutes on 8 cores (``python -m evslice.characterise
--jobs 8`` on 2026-12-19), against 25 core-minutes in the CI budget.
