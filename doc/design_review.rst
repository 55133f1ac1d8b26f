..
   ----------------------------------------------------------------------------
   design_review.rst: findings against the plan and what covers them
   ----------------------------------------------------------------------------

=============
Design review
=============

1. Plan review
==============

The plan's design review hunted three kinds of failure: ordinary operation,
limits and mode changes, and budgets. Its findings are listed below with
the failing case, the severity, the fix taken into the plan and the test or
run that covers the fix now. A finding whose part is not built yet says so, and
its cell, row or fault stays on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 16 22 6 22 30

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Clock spine tracks break Metal3 spacing
     - Tracks 0.30 um wide at y = 1.68 and 2.10 um leave 0.12 um, and the
       kit deck reports M3.b (0.21 um) on every tile.
     - high
     - Tracks 0.20 um wide on the same centres (0.22 um gap), hops 0.20 um.
     - ``drc`` of ``evs_latch_tg_x2``, ``evs_latch_c2mos_x2`` and
       ``evs_latch_dynamic_x2`` in ``signoff run signoff/evslice.toml``: two
       abutted tiles each, with the 0.20 um spine tracks, hops and vias.
       ``tests/test_template.py::test_latch_leaves_metal3_free`` keeps each
       slice's Metal3 empty and ``tests/test_array.py`` checks that the
       spine runs the whole array.
   * - R2
     - Clean 16-slice array misses the 2% match bound
     - The source drives instance 1 through a pass gate, so it is 36% fast
       and pulls the mean; single-edge delays alternate by about 4%.
     - high
     - Two driver tiles and one load tile; stage delay is the mean of both
       input edges; hop nets labelled on Metal3.
     - Not run yet. The arrays and the ``match`` bench are not built.
   * - R3
     - Continuous spines short a divider chain's clocks
     - Tile n's CK segment abuts tile n+1's and joins the buffer output to
       every Q.
     - high
     - Chain tiles end their clock segments 0.21 um short of the tile edges;
       Q and QB hops carry the outputs.
     - Not run yet. The chains are not built.
   * - R4
     - Per-chain supplies are shorted by the I/O ring
     - ``sg13g2_IOPadVdd`` is the vdd net itself and its bus runs through
       every filler and corner.
     - high
     - Each chain supply through its own ``sg13g2_IOPadAnalog``, chain rows
       on an island, separate nets in the die schematic.
     - Not run yet. The die is not built.
   * - R5
     - Swapped-clock fault escapes ``logic`` with a weak keeper
     - With a keeper of 0.5/0.75 um the faulty divider still divides at
       6 ns steps; only a 40 us hold at ss and 125 C shows the lost state.
     - medium
     - ``step_ns = 20000`` for ``evs_div2_tg``; the fault is caught at ss.
     - ``[[fault]]`` ``swapped_clock`` (``tests/faults/swapped_clock.patch``,
       layout and CDL) with ``step_ns = 20000`` for ``evs_div2_tg``: the
       ``faults`` check of ``signoff run signoff/evslice.toml`` catches it
       in ``logic``. The keeper is drawn at 0.74/1.12 um, above the
       0.6/0.9 um bound (``doc/sizing.rst``).
   * - R6
     - Divider margin judged with ideal clocks
     - 60 ps of CK to CKB skew takes the T-gate divider from 3.90 to
       3.40 GHz at tt.
     - medium
     - CK and CKB travel identical paths; ``div_fmax`` clocks through the
       extracted clock path.
     - ``div_fmax`` measures each extracted divider's fmax with ideal
       clocks (``doc/results.rst``); the margin rows through the clock path
       stay open until the ring, muxes and buffers are drawn.
   * - R7
     - Locked margin leaves about 5% for the C2MOS divider
     - C2MOS divides to 3.5 GHz at tt and 2.2 GHz at ss; against a 2.85 GHz
       ring the margin is 1.23 before extraction.
     - medium
     - The ring is sized for the slowest divider's fmax over 1.4.
     - Not run yet. The ring and the dividers are not built.
   * - R8
     - Tapered buffer benched on a load no structure presents
     - In the chain each buffer drives about 5 fF, so n = 0.3.
     - medium
     - CL is one spine track of the 16-stage shift register (about 87 fF);
       every other taper drives an equal dummy spine.
     - Not run yet. The buffer is not built.
   * - R9
     - Planted Metal2 jog may be too short to fail the match
     - One hop needs about 7 um of Metal2 to move 2%; a 1 um jog moves
       0.3%.
     - medium
     - Detour at least twice the length that gives 2%; the one-track jog
       stays as a listed miss.
     - Not run yet. The array and the fault are not built.
   * - R10
     - Transient noise from an operating-point gm is near zero
     - At the buffer's operating point gm is 4.2e-10 S, so jitter reads
       about 0 fs.
     - medium
     - Noise current follows the device's state through a gm table; the
       hand check uses ``.noise`` at the switching threshold.
     - Not run yet. The jitter bench is not written.
   * - R11
     - CI budget rests on half the measured DRC time
     - 65 s per layout for about 25 layouts and 80 core-minutes of
       characterisation exceed 60 minutes on 2 cores.
     - medium
     - Budget in core-minutes (100 in all), 5 by 5 tables, stage times
       printed, a stage over budget listed as a miss.
     - ``.ci/run`` prints each stage's wall time, core-minutes and budget,
       and marks a stage over its budget. Characterisation uses 5 by 5
       delay tables and 3 by 3 constraint tables and took 7.3 core-minutes
       (``doc/characterisation.rst``); the block has a stage of its own.

2. Second review
================

A second reading of the plan raised three cases. Each holds for the plan as
written, and each part is not built yet, so the rule is stated below and the
case stands on ``signoff/pending`` under ``miss:review2:``.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - case
     - failing case
     - rule for the part
   * - 1, array readout
     - Hop nets are labelled only for the simulator. On silicon the tester
       sees one end-to-end delay of 19 stages in series with pad delays, so
       a 2 ps deviation of one stage cannot be separated.
     - ``evs_array16_*`` puts an identical readout tap on every hop, with a
       selectable loop through each tap to a divided pad output. The
       ``match`` bench includes the taps.
   * - 2, dynamic chain slow test
     - A 100 MHz external clock takes the fourth and fifth dynamic
       dividers to 12.5 and 6.25 MHz, below a lowest frequency that the
       20 MHz row still passes.
     - ``evs_chain_dynamic`` keeps the dynamic divider under test and builds
       the divide-by-2^k chain after it from static T-gate dividers.
   * - 3, ring phase loads
     - Three chains cannot load the I/IB and Q/QB pairs equally. A 12% longer
       I-side latch delay gives 84.9 degrees, past the 5 degree limit, while
       the unloaded extracted ring reads near zero error.
     - ``evs_ring_sr`` buffers all four phases identically, the die loads
       both pairs equally with dummy muxes and wiring, and the ``ring``
       bench runs with the extracted die loads.
