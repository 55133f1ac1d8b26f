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
       stay open until the ring is drawn. The mux and the buffer are drawn,
       and the routed block clocks its latches and first divider through
       one ``evs_clkmux2`` and one ``evs_clkbuf_taper`` for each phase. The
       ``clkmux`` bench gives two muxes fed by complementary clocks a skew
       of 3.8 ps at tt and 7.2 ps at ss (``doc/results.rst``, section 6).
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
     - The ``taper`` bench of ``signoff run signoff/evslice.toml`` drives the
       extracted ``evs_latch_tg_x32``, 32 tiles whose CK track carries 16 CK
       and 16 CKB pins, from the extracted buffer, with a second buffer on
       the CKB track. CL is 148.3 fF at tt and 147.5 fF at ss, and n is
       3.25 and 3.29 (``doc/results.rst``, section 5). The dummy spines
       come with the structures that need them.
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
       and marks a stage over its budget. Characterisation now uses 8 by 7
       delay tables (the 5 by 5 grid missed 5% between points, finding V9)
       and 3 by 3 constraint tables. It took 32.2 to 40.9 core-minutes in
       clean-clone runs of 2026-12-20 against its 25, and after the
       searches were repaired 21.20 and 16.40 in two clean-clone runs, so
       ``miss:budget:characterisation`` has left ``signoff/pending``
       (``doc/characterisation.rst``, section 9). The block has a stage of
       its own. In the two clean-clone runs with the tapered buffer the
       block took 3.16 and 4.82 core-minutes against its 3, the taper sweep
       2.56 and 3.95 against its 3, and ``signoff run`` 29.94 and 35.30
       against its 35; each stood on ``signoff/pending`` under
       ``miss:budget:``. With the tapers in the block's clock network the
       block took 2.44 and 2.25 core-minutes in two clean-clone runs of
       2026-12-20, and its row left; the taper sweep (4.10, 3.84) and
       ``signoff run`` (36.12, 33.09) stayed. In the clean-clone runs of
       1e403eb and 79f38d0 ``signoff run`` took 32.48 and 29.72, and its
       row left; the taper sweep took 4.46 and 3.91, and its row stays.

   * - R12
     - The ring's complementary outputs overlap, and an ideal-source margin
       bench cannot see it
     - I and IB are both high for 51 ps of 453 ps at tt; after the mux, the
       buffer and the entry inverter the dividers see about 50 ps with CK and
       CKB both low, which takes the C2MOS divider from 3.55 to 3.27 GHz.
     - high
     - The margin bench drives the dividers from the extracted ring through
       the mux and the buffer; the ring bench reports each pair's overlap;
       the ring is sized for the slowest divider's fmax through that path
       over 1.4.
     - Not run yet. The ring, the mux and the buffer are not built.
   * - R13
     - The taper's load is neither 87 fF nor one value, and a unit first
       stage breaks the stage-count row
     - 16 CK and 16 CKB pins and the spine give about 113 fF on the T-gate
       track; a 2.87 fF first stage gives n = 3.67, above 3.5.
     - medium
     - CL is the extracted T-gate track, the first stage is sized so that
       Cin lies between CL/33 and CL/12, and the other tracks carry dummy
       load up to it.
     - The first stage is 1.4 um (N) and 2.1 um (P), and Cin is 5.74 fF at
       tt, CL/25.8. The rows ``taper_stage_count`` and
       ``taper_power_ratio`` hold at tt and ss in ``signoff run``. CL is
       148 fF, not 113, because CKB moves against CK and the 40 fF of
       coupling between the tracks counts twice; with CKB held it is
       111.1 fF (``doc/clkbuf_taper.rst``, section 3). The C2MOS and dynamic
       tracks' dummy load comes with their shift registers.
   * - R14
     - Leakage held by an initial condition disagrees with the sign-off's
       re-simulation
     - ``evs_latch_dynamic`` in ``!CK&!D&QN`` draws 57.7 nW at its DC point
       and about 40 pW held from its initial condition, so a held figure
       fails ``arcs``.
     - medium
     - DC figures stay wherever the DC point keeps the outputs at the levels
       that ``when`` names; only states that it loses are held for a measured
       window with their outputs checked, and the Liberty says which figure
       is which.
     - ``evslice/characterise.py`` (``leakage``) with the level tests of
       ``tests/test_characterise.py``; ``arcs`` of ``signoff run
       signoff/evslice.toml`` passed every leakage item at tt and ss on
       2026-12-20, with 57.7 nW at tt in that state from its DC point
       (``doc/characterisation.rst``, section 5).
       ``tests/test_held_leakage.py`` checks a held figure of
       ``evs_div2_dynamic`` against a pinned DC point (304 against 362 pW).
   * - R15
     - The new divider sweeps alone exceed the bench budget
     - 96 transients for fmax and about 23 points a corner for the lowest
       frequency come to about 22 core-minutes against 12 for all benches.
     - medium
     - A coarse lowest-frequency grid with bisection; each sweep's run count
       stated; budgets restated from measured runs.
     - ``benches/div_fmax.py`` runs 30 transients a corner for the highest
       frequencies (8 halvings of 1.5 to 8 GHz after the two ends), 7 for
       the lowest-frequency grid (one point a decade down to 10 kHz) and 9
       in three rounds inside the failing decade, and prints the counts on
       its ``runs:`` line. The separate sweep is gone: the plot shows the
       highest-frequency runs. The bench took 8.3 and 8.9 core-minutes at
       tt and ss (``doc/results.rst``, section 2). In the clean-clone
       ``.ci/run`` of 2026-12-20 the sign-off stage took 22.29 core-minutes,
       up from 16.5 with the 16-cycle bench. The stage budgets in
       ``.ci/run`` are restated from that run: install and draw 1,
       extraction 1, block 3, benches and tests 6 and sign-off 35, each
       under twice its use; characterisation keeps the plan's 25, which it
       overran at 36.17 (``miss:budget:characterisation``); 29 of the 100
       are left for the cells still to come.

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

3. Views
========

A new user of the landed library (a3ab8fa) measured its views with ngspice
decks written apart from the characteriser, iverilog 13 with ``-gspecify``,
OpenSTA and OpenROAD. Its findings (V1 to V12), and one on the documents
of afd97ec (V13), are listed below with the case, the severity, the fix and
what covers it now. The figures after the fix come from the
characterisation of 2026-12-20 in ``lib/`` and the tests named.

.. list-table::
   :header-rows: 1
   :widths: 4 16 22 6 22 30

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - QB has no arc of its own in the Verilog
     - ``assign QB = !Q`` reads the delayed Q, so ``evs_div2_tg`` QB moved
       222 ps after CK fell, with Q, where Liberty gives 170 ps.
     - medium
     - Each output is driven from an internal state by its own assignment.
     - ``tests/test_verilog.py``: every output of every model moves at its
       Liberty middle entry, to 1 ps (QB of ``evs_div2_tg`` 158 and 167 ps,
       Q 211 and 220 ps, from the Liberty of 2026-12-20).
   * - V2
     - The models change state on CKB
     - With CKB 0.3 ns late the outputs moved at 5.300 and 10.300 ns; CKB
       from x to 1 at time 0 toggled every divider.
     - high
     - The models read CK only; a divider toggles on a real 1-to-0 edge.
     - ``tests/test_verilog.py``: a late CKB, a CKB edge alone and x to a
       level at time 0 move nothing.
   * - V3
     - ``$setuphold`` has no notifier
     - No simulator could set X on a violation.
     - medium
     - A notifier on every timing check sets the state to X; ``$width`` and
       ``$period`` come from the new Liberty groups.
     - ``tests/test_verilog.py`` (the notifier driven from the bench). No
       timing check is simulated here, since iverilog and Verilator run
       none (``doc/verilog.rst``).
   * - V4
     - Setup and hold taken at bare capture
     - At the tt setup of ``evs_latch_tg`` (100.6 ps at 0.1 ns slews) D to
       QN took 117 ps against 78 ps with a long margin.
     - high
     - Setup at 10% push-out of the D to output delay; hold where the held
       output moves less than 10% of VDD (117.2 and -85.9 ps now).
     - ``tests/test_characterise.py`` (the judges just past each limit and
       at each limit exactly); ``arcs`` of the sign-off.
   * - V5
     - A T-gate input carries the mean of its states
     - ``evs_latch_tg`` D at tt: 8.8 fF open, 2.6 fF closed, 5.67 fF in
       Liberty.
     - medium
     - The edge that loads the pin most (8.76 fF), with the method stated.
     - ``tests/test_capacitance.py``: an RC charge through 100 kOhm gives
       8.41 and 8.49 fF.
   * - V6
     - Clock pins carry no ``internal_power``
     - ``report_power`` on the routed block gave 0.00 internal power for
       ``u_div_tg`` and ``u_div_c2mos``.
     - medium
     - CK and CKB carry the energy of edges that leave the outputs as they
       are (a divider's CK rise 8.6 to 16.6 fJ at tt).
     - ``arcs`` for the latches; ``tests/test_clock_energy.py`` for the
       dividers, whose clocked energy per cycle agrees within 0.2%.
   * - V7
     - No ``min_pulse_width`` or ``minimum_period``
     - The dividers' highest frequency was invisible to STA.
     - medium
     - ``min_pulse_width`` on the latches' CK, ``min_period`` on the
       dividers' CK from the highest dividing frequency (an attribute, since
       OpenSTA 3.1.0 reads a ``minimum_period`` group as 0.00 ns).
     - ``arcs`` for the pulse widths; ``tests/test_min_period.py`` divides
       each divider at its stated period at tt and ss; ``make
       block-timing`` checks OpenSTA's least period of each divider
       against the Liberty (``doc/results.rst``, section 3.2).
   * - V8
     - The dynamic cells' leakage comes from DC points that lost the state
     - ``evs_div2_dynamic`` had one value for ``!CK&!Q`` and ``!CK&Q``; its
       tt mean (66 uW) was above its ss mean (20 uW).
     - medium
     - As R14: DC where the outputs keep their levels, else held 100 ns
       with the outputs checked, else refused.
     - As R14. Two DC states keep their outputs with a floating node
       between the rails (58.4 uW for ``evs_div2_dynamic`` ``!CK&Q`` at
       tt); they stand on ``signoff/pending`` as
       ``miss:dynamic_leakage_midrail``.
   * - V9
     - Bilinear values miss where the transition curve bends
     - ss, ``evs_latch_tg`` D to QN at 0.1498 ns and 0.575 fF: +5.7% rise
       and +6.1% fall transition.
     - medium
     - 8 by 7 grids, denser where the curves bend (+3.4% there now).
     - ``tests/test_offgrid.py``: seven points between grid points at tt
       and ss, three at the middles of grid cells, all within 5% or 2 ps.
   * - V10
     - No antenna data in the LEF
     - The kit's LEF has 200 ``ANTENNAGATEAREA`` and 85 ``ANTENNADIFFAREA``
       entries; ours had none.
     - medium
     - Areas traced from the drawn layout on every input and output, in
       the kit's style.
     - ``tests/test_antenna.py``: CK of ``evs_latch_tg`` reaches 0.2418 um2
       of gate, (0.74 + 1.12) x 0.13, and QN 0.837 um2 of drain.
   * - V11
     - Divider output pins narrower than a Via1 landing
     - Q and QB were one 0.16 um Metal1 strip; 7 of our 24 signal pins
       could not hold 0.21 x 0.29 um, against 1 of 283 kit pins.
     - medium
     - Q and QB widened to 0.21 um; pin shapes written as whole overlapping
       rectangles.
     - ``tests/test_lef.py``: every signal pin holds a Via1 landing; ``drc``,
       ``lvs`` and ``routed`` of the sign-off.
   * - V12
     - The arrays' rails have no pin shapes
     - VDD and VSS of the two-tile arrays were text only.
     - low
     - ``Metal1.pin`` over both rails along the whole width.
     - ``tests/test_array.py``.
   * - V13
     - Documents overstate the cells
     - Late CKB delays an output, the dynamic latch loses microsecond rests
       at ss, its divider fails at ff and 125 C, and dividers power up
       either way.
     - medium
     - Each limit documented.
     - No bench runs them.

4. Benches and tests
====================

A second repair of the landed project (a3ab8fa) measured the divider bench
with decks written apart from it, and changed single lines of the project's
own checks in a copy to see whether ``make test`` failed. The cases are
listed below with the severity, the fix and what covers it now.

.. list-table::
   :header-rows: 1
   :widths: 4 16 22 6 22 30

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - B1
     - The divider criterion misses slips
     - Counting Q's rises in the last 12 of 16 cycles passed 4 of 6 divider
       and corner points that lose a cycle every 9 to 11 cycles over 40
       (tt ``evs_div2_tg`` at 3.67 GHz, for one).
     - high
     - The plan's criterion, ``evslice/dividing.py``, over the last 30 of
       40 cycles: each output toggles once a cycle, reaches 10% and 90% of
       VDD in every half period, and Q and QB stay complementary.
     - ``tests/test_div_fmax.py``: a clean wave passes; slips every 9 and 11
       cycles, one slip at cycle 20, a swing that stops at 85% and a stuck
       QB fail; a swing just inside and just outside 90%.
       ``tests/test_dividing.py``: each limit just inside and outside, and
       toggles exactly on the counted span's ends. The new figures are 0.3
       to 1.4% lower (``doc/results.rst``, section 2).
   * - B2
     - The lowest frequency was read from an error message
     - The bench reported 1 MHz whenever the search's error held "divides
       at 1e+06 Hz: True", which a divider broken inside its range also
       writes.
     - high
     - ``evslice/fsearch.lowest``: one grid point a decade from the highest
       frequency down to 10 kHz, then three rounds of three points inside
       the highest failing decade; a divider that fails at the top of its
       range is an error, one that divides on the whole grid reports 10 kHz
       as a bound, said in the output.
     - ``tests/test_fsearch.py`` and ``tests/test_div_fmax.py``: made-up
       dividers broken inside the range, working everywhere and working
       nowhere, and two unequal dividers in both orders. A divider broken
       only between two grid points is not seen; its case is a strict xfail
       and stands on ``signoff/pending`` as ``miss:fmin_grid_gap``. The
       figures are 22.9 kHz at tt and 67.3 kHz at ss.
   * - B3
     - The tests did not bite
     - Thirteen one-line changes to the project's checks each left the whole
       suite passing.
     - high
     - Each change is a patch in ``tests/mutants/``, with the tests that must
       fail under it, and ``tests/test_mutants.py`` applies each to a copy
       of the tracked files and runs those tests. The hand-built decks that
       re-simulated Liberty figures are gone; the characteriser's judges,
       leakage states and table readers are tested instead.
     - ``tests/test_mutants.py``: all 36 patches are caught, eight of them
       added with the tapered buffer, its bench and the combinational
       Liberty and Verilog writers, four with the block's clock network
       (the skew's edges, the slew's edge, the master's sense and the
       Liberty's input slew limit), two with the block's period and
       antenna checks (a least period read as 0, a stale antenna row), and
       five with the characterisation repair (a greedy comment, the toggle
       before the divider judge's span, the statics load, a constraint
       bracket end, the Liberty comparison's worst entry). The fsearch
       odd-cycles guard went with the edge count it guarded; the searches'
       bracket and top-of-range guards stand in its place. The mutant tests
       found two weaknesses: ``miss:libread_comments``, closed when the
       Liberty reader took to tokens, and ``miss:lef_unlabelled_short``,
       open on ``signoff/pending``.
   * - B4
     - Two of the block's three dividers were untimed
     - With no generated clock, ``check_setup`` listed ``u_div_c2mos/CK``
       and ``u_div_dynamic/CK`` as unclocked and ``q_div`` and ``qb_div``
       as unconstrained; ``-divide_by 2`` would give 0 and 2 ns for a
       divider that toggles as CK falls.
     - medium
     - A generated clock on every divider's Q and QB, whose edges follow
       the Liberty's ``falling_edge`` arcs and the sense of the master at
       CK (finding R19); ``block/sta.tcl`` times the routed block at tt and
       ss.
     - ``make block-timing`` in CI's block stage: ``evslice/blocktiming.py``
       fails on an unclocked pin, an unconstrained endpoint, a net without
       parasitics or a cell of ours with no setup or hold path
       (``tests/test_blocktiming.py``). The worst slack through each cell
       is in ``doc/results.rst``, section 3.1. With ``q_div`` and
       ``qb_div`` constrained against the generated clocks that launch
       them, the dividers' output path meets setup by 7.689 ns at ss, where
       against ``ck`` it missed by 0.410 ns. OpenSTA checks each divider's
       least period from its ``min_period`` attribute (section 3.2 there).
   * - B5
     - The ss corner's wiring was not stated
     - The ss corner selects slow devices and the kit's worst-case resistor
       and capacitor models, but the one extraction's wire R and C are the
       same at both corners.
     - low
     - The documents say so wherever ss figures are given.
     - ``doc/results.rst``, sections 2 and 3, and
       ``doc/characterisation.rst``, section 1.

   * - B6
     - No antenna rule ran on the routed block
     - The sign-off's ``routed`` check notes that it runs no antenna rules
       on the block, and nothing else ran the kit's antenna deck.
     - medium
     - ``make block-antenna`` runs the kit's KLayout antenna deck on
       ``6_final.gds`` in CI and fails on a violation whose net
       ``signoff/pending`` does not list (``evslice/antenna.py``).
     - The block is clean in all 31 rules (``doc/results.rst``, section
       3.3). ``tests/test_antenna_deck.py``: a gate whose Metal1 is 200.4
       times its area fails and one at 199.6 passes, with the deck's ratio
       against the hand figure; missing, non-XML and garbled reports fail.
       A probe found that the deck takes the diode flag from the finished
       net, listed as ``miss:antenna_deck_diode_from_finished_net``.

5. The block's clock network
============================

A reviewer read the plan's change to the block's clock network against the
landed block, its constraints, the flow's scripts and the Liberty. Its
findings are listed below with the case, the severity, the fix and what
covers it now.

.. list-table::
   :header-rows: 1
   :widths: 4 16 22 6 22 30

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - R16
     - The flow clones our buffer on clock nets
     - ``repair_clock_inverters`` takes any one-input ``!A`` cell for a
       clock inverter and copies it to every load pin, so the netlist's
       tapers vanish.
     - high
     - Every instance of ours is ``dont_touch`` before the clock-tree step
       (``block/pre_cts.tcl``), and the step's roots are the clock ports
       alone (``CTS_ARGS``).
     - Without the guard the clock-tree step left eight tapers named
       ``u_ck_taper_5`` to ``u_ckb_taper_12`` and six kit clock buffers in
       place of the netlist's two tapers (trial run of 2026-12-20,
       ``doc/results.rst``, section 3). ``tests/test_block.py`` reads the
       routed ``6_final.odb`` and finds every instance of ours under its
       netlist name and master, and exactly two clock drivers.
   * - R17
     - Nothing bounds a clock slew
     - Our Liberty had no ``max_transition``, so a 0.5 ns edge on a latch's
       CK passed though its constraint tables stop at 0.4 ns.
     - medium
     - Every input carries ``max_transition`` at the largest slew that all
       its tables reach (0.4 ns for every latch input, 0.6 ns for the
       dividers and the taper), every output the largest slew its tables
       hold; ``evslice/blocktiming.py`` judges every pin of ours against
       it.
     - ``tests/test_liberty.py`` (the lesser and the greatest in both
       orders); ``tests/test_blocktiming.py``: a clock cell's output
       0.1 ps inside and past its limit at tt and ss, a latch CK 0.4001 ns
       on either edge. ``liberty`` and ``rebuilt`` of the sign-off.
   * - R18
     - CK to CKB skew in the block is invisible
     - A kit inverter in front of one taper puts CK about 45 ps behind CKB
       at tt.
     - medium
     - Both tapers have the same stages in front; CK against CKB arrival is
       checked at every latch and divider against 23 ps, 5% of fmax by the
       13% per 60 ps of finding R6.
     - ``make block-timing`` of 2026-12-20, with a mux and a taper in
       each phase: at most 1.3 ps at tt and 1.8 ps at ss behind them
       (8.2 and 10.8 ps behind the tapers alone); 42.8 to 75.6 ps at the
       dividers
       clocked from another divider's Q and QB, listed as
       ``miss:block_skew:u_div_c2mos`` and ``miss:block_skew:u_div_dynamic``
       (``doc/results.rst``, section 3.1). ``tests/test_blocktiming.py``:
       skews 0.1 ps inside and past the limit with CK late and early, the
       worst of unequal edges in both orders, a listed miss, an unlisted
       one and a listed one within the limit. ``tests/test_block.py``
       checks the block's divider skew against the Liberty within 15%.
   * - R19
     - A correct block fails the block checker
     - A divider behind an inverting taper uses its master's edges
       ``{1 3 5}``, while the checker found masters only at ports and Q/QB
       nets and assumed ``{2 4 6}``.
     - medium
     - ``block/sta.tcl`` writes each clock at each pin of ours with its
       sense from OpenSTA's clock tags; the master is the clock at CK and
       the edges follow its sense.
     - ``u_div_tg`` in the block is clocked through ``u_ck_taper`` with
       ``-edges {1 3 5}``. ``tests/test_blocktiming.py``: the even edges
       under an inverted master fail and the odd ones pass, and the
       reverse under an uninverted one; a rising-edge divider; a divider
       renamed; no clock at CK.
   * - R20
     - A 1 ps agreement rejects a sound faster search
     - A search good to 0.1 ps lands more than 1 ps from today's passing
       end on about 8% of 216 entries.
     - low
     - Constraint searches keep a step no coarser than today's, report the
       passing end, and agree within one step.
     - ``tests/test_libdiff.py`` sets ``lib/`` against the Liberty of the
       bisection characteriser (``tests/cases/liberty_bisection/``):
       setup and hold within one step of 0.98 ps, pulse width within half
       a step, periods within 0.60 of a step of 0.65%, every other entry
       within 0.31% (``doc/characterisation.rst``, section 9). Each kind
       is tested just inside and past its limit.

6. Clock mux and clock gate
===========================

Building the clock mux and the clock gate, and putting both in the routed
block, turned up the cases below. They are listed with the severity, the
fix and what covers it now.

.. list-table::
   :header-rows: 1
   :widths: 4 16 22 6 22 30

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - The clock gate shortens every pulse
     - With a full-width clock inverter, GCK rose 101 ps after CK and fell
       77 ps after it at tt, so its pulse was 0.8835 of CK's high time at
       2.4 GHz (0.8823 at ss, 1.5 GHz), under the 0.9 of the glitch test
       in every case.
     - high
     - The clock inverter's PMOS is 0.60 um, which delays GCK's fall by
       about as much as the NOR's series PMOS delays its rise
       (``doc/sizing.rst``, section 8).
     - ``make glitch`` of 2026-12-20: pulses with EN steady are 0.95 to
       1.03 of CK's high time at tt and ss (``doc/results.rst``,
       section 7).
   * - C2
     - An EN edge inside the setup window gives a short pulse
     - EN falling 104.2 ps before CK rises at tt leaves X at 67% of VDD as
       CK rises; the latch settles late and GCK's pulse is 0.8479 of CK's
       high time. Two of the 40 cases at tt and two at ss fail so.
     - medium
     - None in the cell: a latch that closes on a moving input resolves
       late, and the Liberty's setup keeps a timed EN out of that window.
       The cases stay failing and are listed.
     - ``signoff/pending``: ``miss:clkgate_glitch:extracted:...`` at tt
       and ss and ``miss:clkgate_glitch:schematic:...`` at tt, each with
       its EN lead, the Liberty's setup window and the pulse ratio.
       ``evslice/glitch.py`` fails on an unlisted failing case and on a
       listed row under which nothing fails.
   * - C3
     - OpenSTA counts a clock that case analysis stops at a mux
     - With an external clock pair defined on the muxes' A1 inputs and
       ``sel`` held low by ``set_case_analysis``, ``report_edges`` showed
       A1 to X disabled by the constant, yet ``check_setup`` listed CK of
       every latch and of ``u_div_tg`` as clocked by two clocks, and with
       the pair not defined as clocks it listed them as inputs without an
       input delay.
     - low
     - The block's muxes take parked levels on A1 from kit tie cells, so
       ``sel`` high stops the pair with CK low and CKB high; the external
       clock of the die's slow test is not part of the block.
     - ``make block-timing`` of 2026-12-20 passes with no ``check_setup``
       warning (``doc/results.rst``, section 3.1).
   * - C4
     - OpenSTA's power report loses the clock past a mux
     - ``report_power`` propagates the mux's output as a data net of 5.5e8
       transitions a second and gives every divider output an activity of
       0, so three dividers and the clock gate read no internal power.
     - low
     - None; the power report gates nothing, and the document says that
       it is a lower bound.
     - ``doc/results.rst``, section 3.
