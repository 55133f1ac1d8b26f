..
   ----------------------------------------------------------------------------
   verilog.rst: the slices' Verilog models and what they simulate
   ----------------------------------------------------------------------------

==============
Verilog models
==============

1. Source
=========

``evslice/verilog.py`` writes ``verilog/CELL.v`` for every cell of
``lib/evslice_tt.lib`` (``make verilog``, then ``make update-views`` to
copy them over the committed ones). The kind of model comes from the
cell's Liberty state group. A ``latch`` group enabled by CK from D gives a
latch model, and an ``ff`` group clocked on ``!CK`` with the next state
``IQN`` gives a divider model. A cell marked
``clock_gating_integrated_cell : "latch_posedge"``, with pins marked
``clock_gate_clock_pin``, ``clock_gate_enable_pin`` and
``clock_gate_out_pin`` and a latch enabled by the inverse of that clock from
that enable, gives a clock-gate model, and a cell with no state group and a
function on every output a combinational model (the tapered buffer and the
clock mux). An output whose function is ``IQN`` is the inverse of the
state. Every delay and limit in a ``specify`` block is the
middle entry of its Liberty table, ``values[n//2][m//2]`` of a grid,
``values[0][n//2]`` of a table along one axis and the single value of a
``scalar`` table.

The two-tile arrays ``verilog/arrays/*_x2.v`` are written by hand, since
they have no Liberty. They hold the same state rules as the latch model
and no ``specify`` block.

2. Behaviour
============

Each model keeps an internal state, and each output is driven from that
state by a continuous assignment of its own. The output's path delay is
therefore its own arc from Liberty, and no output waits for another. CKB
is taken as the complement of CK at the same instant, as in the
characterisation, and the models do not read it. A CKB edge alone changes
nothing, and a late CKB does not move the model's outputs, while the cell's
output comes later (``doc/characterisation.rst``, section 1).

The state rules are listed below.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - event
     - state
   * - latch, CK at 1
     - follows D
   * - latch, CK at 0
     - holds
   * - latch, CK at x or z
     - becomes x where D differs from it, and holds where D equals it
   * - clock gate, CK at 0
     - follows EN
   * - clock gate, CK at 1
     - holds
   * - clock gate, CK at x or z
     - becomes x where EN differs from it; GCK = CK & state, so an unknown
       CK still gives 0 while the state is 0
   * - divider, CK from 1 to 0
     - toggles
   * - divider, CK from 1 to x or z
     - becomes x, since the cell may or may not have toggled
   * - divider, CK from x or z to a level
     - holds, so that a bench setting its clock at time 0 moves nothing
   * - a failing timing check
     - becomes x through the notifier

``evs_latch_dynamic`` stores its state on a floating node. It loses the
state when CK rests low for microseconds at ss with D moved against it,
while its model holds the state for any time, so the cell is to be clocked
without pause. Its longest rest is not characterised. In a deck run apart
from the characteriser on the extracted cell on 2026-12-21, with D = 0
taken, then CK low, D raised and QN into ``sg13g2_inv_1``, QN had fallen
from 1.08 V to 0.83 V after 7 us at ss and to 0.11 V after 10 us. At tt it
stood at 1.17 V after 50 us and had flipped to 0.23 V after 100 us.

A divider's model starts in state 0 (Q at 0, QB at 1), the power-up state
that the sign-off's ``logic`` check takes from ``start`` in
``signoff/evslice.toml``. The cells have no reset and power up in either
state; the model's state 0 is a convention. The model's outputs are x until
that state has passed through the arc delay, 0.167 ns for QB's rise and
0.220 ns for Q's fall in ``verilog/evs_div2_tg.v``. A latch's model has no
power-up state, and its output is x until CK is first high. A divider whose
state became x stays x, since the cell has no reset. A latch leaves x the
next time CK is high.

3. Arcs and checks
==================

The writer turns Liberty's timing groups into the ``specify`` lines below,
where the latch output is QN (``evs_latch_c2mos`` names it Q). Every timing
check names the model's notifier.

.. list-table::
   :header-rows: 1
   :widths: 35 40 25

   * - Liberty
     - Verilog
     - value
   * - latch, ``combinational`` from D
     - ``(D => QN) = (rise, fall);``
     - ``cell_rise``, ``cell_fall``
   * - latch, ``rising_edge`` from CK
     - ``(posedge CK => (QN : D)) = (rise, fall);``
     - ``cell_rise``, ``cell_fall``
   * - divider, ``falling_edge`` from CK to Q and to QB
     - ``(negedge CK => (Q : QB))`` and ``(negedge CK => (QB : Q))``
     - ``cell_rise``, ``cell_fall`` of each output
   * - ``setup_falling`` and ``hold_falling`` on D, related to CK
     - ``$setuphold(negedge CK, posedge D, setup, hold, notifier);`` and the
       same with ``negedge D``
     - ``rise_constraint`` for the rising D, ``fall_constraint`` for the
       falling D
   * - ``min_pulse_width`` on CK
     - ``$width(posedge CK, width, 0, notifier);`` and
       ``$width(negedge CK, ...)``
     - ``rise_constraint`` for the high pulse, ``fall_constraint`` for the
       low pulse
   * - clock gate, ``combinational`` from CK to GCK
     - ``(CK => GCK) = (rise, fall);``
     - ``cell_rise``, ``cell_fall``
   * - ``setup_rising`` and ``hold_rising`` on EN, related to CK
     - ``$setuphold(posedge CK, posedge EN, setup, hold, notifier);`` and
       the same with ``negedge EN``
     - ``rise_constraint`` for the rising EN, ``fall_constraint`` for the
       falling EN
   * - ``min_period`` attribute on CK
     - ``$period(negedge CK, period, notifier);`` (``posedge`` on a latch)
     - the attribute's value

A model holds ``$width`` or ``$period`` only where its Liberty gives the
group or the attribute. A divider whose Liberty gives no ``min_period`` has
no timing check, and so no notifier. A ``minimum_period`` timing group is
refused, because OpenSTA reads it as 0.00 ns in place of the attribute. Groups that the writer does not model, such as
``internal_power``, are passed over, and a timing type that it does not
model is named in a note on standard error.

The writer refuses a Liberty file, and writes nothing, when a table or a
cell is missing, when an output lacks its arc or has an arc that its model
cannot hold, when a setup has no hold or a hold no setup, when a latch has
no setup and hold on D, and when a table is garbled or a group is not
closed.

4. Timing checks are not simulated here
=======================================

Icarus Verilog and Verilator parse ``$setuphold``, ``$width`` and
``$period`` but run no timing check. On this machine, and in the tests,
the notifier never moves, and no violation sets a state to x. The notifier
is written for simulators that run timing checks, where a violation turns
the state to x.

The hold limits of the latches are negative (-0.099 ns for the rising D of
``evs_latch_tg`` at tt). A negative hold means that the cell ignores a
change of D that comes later than that limit before CK falls. The model's
state reads D and CK themselves, so it still takes such a change, and no
check flags it, since the change lies outside the setup and hold window.
A design that moves D that close to the fall of CK sees the model differ
from the cell. The usual remedy is to clock the state from the delayed
copies of D and CK that ``$setuphold`` can name, but Icarus Verilog 12 and
other simulators leave those copies undriven, which would stop every
latch. The models therefore do not use them.

5. Tests
========

``tests/test_verilog.py`` runs the committed models with
``iverilog -gspecify`` and ``vvp``. For every latch and divider it checks
that each output moves at its Liberty middle entry to 1 ps, with CKB on
time and with CKB 0.3 ns late. It checks that a CKB edge alone moves
nothing, that inputs going from x to a level at time 0 move nothing, that
an unknown clock makes the state x, and, by setting the notifier from the
bench, that a failing check does so too. ``tests/cases/verilog_checks.lib``
gives the writer seven-by-seven grids, pulse widths along one axis, a
scalar period and clock power with no related pin. A missing ``iverilog``
fails the tests, and ``.ci/run`` installs it with ``apt-get`` where it is
missing.
