..
   ----------------------------------------------------------------------------
   results.rst: bench figures and the routed block
   ----------------------------------------------------------------------------

=======
Results
=======

The figures below come from the ``spec`` and ``routed`` checks of
``signoff run signoff/evslice.toml`` on 2026-12-20, on the extracted
netlists at tt (1.20 V, 25 C) and ss (1.08 V, 125 C).

1. Inverter transfer
====================

``benches/inverter_vtc.sp`` sweeps the input of the first stage of
``evs_clkbuf_taper`` (A to its inner net N1), which the rows name, and of the
output inverters of ``evs_latch_tg`` and ``evs_latch_dynamic``, held open so
that D reaches the gate through the T-gate. It uses the definitions of
"Digital VLSI Design, Lecture 4: The CMOS Inverter" (sections Switching
threshold and Noise margins): VM where the output equals the input, and VIL
and VIH from a straight transfer curve through VM with the gain g found
there. The taper's stage prints ``vm_ratio`` and ``nm_ratio``, which the rows
judge, and the latch inverters print theirs under their own names
(``vm_ratio_tg``, ``nm_ratio_dynamic``, ...). The results of
``signoff sim signoff/evslice.toml inverter_vtc --corner tt`` and
``--corner ss`` on 2026-12-20 are listed below; the two latch inverters give
the same figures to three places.

.. list-table::
   :header-rows: 1
   :widths: 22 12 14 12 14 13 13

   * - stage
     - corner
     - VM (V)
     - g
     - VM / VDD
     - NMH (V)
     - NML (V)
   * - taper, first stage
     - tt
     - 0.605
     - -17.3
     - 0.505
     - 0.560
     - 0.571
   * - taper, first stage
     - ss
     - 0.545
     - -16.1
     - 0.505
     - 0.501
     - 0.512
   * - latch output inverters
     - tt
     - 0.606
     - -17.3
     - 0.505
     - 0.559
     - 0.571
   * - latch output inverters
     - ss
     - 0.545
     - -16.0
     - 0.505
     - 0.501
     - 0.512

The locked rows ask 0.45 to 0.55 for VM / VDD and at least 0.30 for the
lesser margin over VDD (0.464 at ss for the taper's stage).

2. Divider frequency range
==========================

``benches/div_fmax.py`` clocks each extracted divider with ideal
complementary clocks, rail to rail, edges a tenth of the period and at most
30 ps, and a 5 fF load on Q and QB. A run lasts 40 input cycles. It divides
when, over the last 30, Q and QB each toggle once per input cycle, reach
below 10% and above 90% of VDD in every half period, and stay complementary
(``evslice/dividing.py``, the criterion of the plan's section 6).

The highest frequency is found by 8 halvings on a log scale of the bracket
1.5 to 8 GHz, a step of 0.65%. An end of the bracket is run only where the
answer rests on it, after the halvings, so a divider whose highest
frequency lies inside the bracket takes 8 runs, 24 a corner. The dynamic divider's lowest frequency is found on a
grid of its highest frequency and one point a decade from 1 GHz down to
10 kHz (7 runs). The highest grid point at which it fails and the point
above it bracket the answer, and three rounds of three points evenly spaced
on a log scale narrow it to 3.7% (9 runs). The figure is the lowest point
known to divide with no failure above it, so a divider that fails at a grid
point inside the range reports the edge above that point. A divider that
divides on the whole grid would report 10 kHz as a bound, and the bench
says so. No figure is read from an error's text. The bench ran 46 runs a
corner while it ran both ends first, and runs 40 since the ends are run
only where the answer rests on them. The figures below come from the
``spec`` check of ``signoff run`` in the clean-clone ``.ci/run`` of
2026-12-20, with both ends run first. ``signoff sim signoff/evslice.toml
div_fmax --corner tt`` and ``--corner ss`` the same day took 4.0 and 4.3
minutes of wall time and 8.3 and 8.9 core-minutes, 3 workers each, and gave
the same highest frequencies.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - divider
     - fmax tt (GHz)
     - fmax ss (GHz)
     - before, 16 cycles, tt and ss (GHz)
     - article, 28 nm (GHz)
   * - ``evs_div2_dynamic``
     - 5.196
     - 3.182
     - 5.21 and 3.21
     - 44
   * - ``evs_div2_tg``
     - 3.650
     - 2.235
     - 3.67 and 2.26
     - 30
   * - ``evs_div2_c2mos``
     - 3.288
     - 2.040
     - 3.30 and 2.07
     - 27

Every figure is lower than the 16-cycle count gave, by 0.3 to 1.4%, since
a slip every 9 to 11 cycles now fails the run. The ranking is the
article's, dynamic above T-gate above tristate. The article's figures are
printed beside ours as a comparison and judge nothing.

The dynamic divider's lowest frequency is 22.9 kHz at tt and 67.3 kHz at
ss, within the 20 MHz row. The ss run at 64.9 kHz lies on the edge: it
divided in the ``signoff sim`` run, whose deck wrote the clock's period to
six digits, and failed with nine. Below it the outputs, driven from floating
nodes, linger between the rails for part of a half period and cross VDD/2
two or more times a cycle: at 17.8 kHz, tt, Q toggles 73 times in 30
counted cycles, and a quarter cycle after each clock rise Q reads 0.34 to
0.41 V and QB 0.62 V. Decks written apart from the bench ("Kit and tool
notes", section 6) put the lowest frequency at 5 to 10 kHz at tt and 50 to 70 kHz at ss, so the plan's
criterion gives a tt figure two to four times higher than those decks'.
The margin rows, fmax over the ring's frequency through the clock path,
stay open until the ring and the clock path are drawn. Each run of the
bench plots the output frequency of every highest-frequency run against its
input frequency to ``build/plots/div_fmax_CORNER.png``.

The ss corner selects the kit's slow device models and its worst-case
resistor and capacitor models, but the wires' R and C are those of the one
extraction that ``signoff extract`` writes, the same at both corners.

3. Routed block
===============

``block/evs_block.v`` chains the three dividers and runs the three latches
in a row. The clock arrives as a complementary pair on the ports ``ck`` and
``ck_n``, as the ring gives it on the die, and each phase passes one
``evs_clkbuf_taper``. ``u_ck_taper`` inverts ``ck_n`` into the CK net of
the latches and of ``u_div_tg``, and ``u_ckb_taper`` inverts ``ck`` into
their CKB net, so CK and CKB see the same stage. No kit inverter makes
CKB. Kit buffers drive the three output ports. The OpenROAD flow scripts
place and route the block on the ``ihp-sg13g2`` platform with the
committed LEF and Liberty and the layouts as now drawn, on a 150 by 150 um
die with a 110 by 110 um core, which the platform's power ring needs. The
``routed`` check of ``signoff run signoff/evslice.toml --only routed`` on
2026-12-20 found the block's GDS clean in the kit's DRC deck and matched
its transistors to the netlist, 922 instances with fill and taps.

Two rules of the slices come from routing it. Clock pins keep 430 nm from
other Metal2, so that a router's 0.21 um via on the pin clears them, and
the LEF lists the slices' own Via1 and Via2 as obstructions. Slice Metal2
keeps 385 nm from each rail's centre, clear of the power grid's via stacks
on the rails.

The block's clock nets are listed below with their drivers and loads, as
the routed ``6_final.odb`` holds them.

.. list-table::
   :header-rows: 1
   :widths: 16 24 60

   * - net
     - driver
     - loads
   * - ``ck``
     - port ``ck``
     - ``u_ckb_taper/A``
   * - ``ck_n``
     - port ``ck_n``
     - ``u_ck_taper/A``
   * - ``ck_row``
     - ``u_ck_taper/Y``
     - CK of ``u_latch_tg``, ``u_latch_c2mos``, ``u_latch_dynamic`` and
       ``u_div_tg``
   * - ``ckb_row``
     - ``u_ckb_taper/Y``
     - CKB of the same four cells
   * - ``q_tg``, ``qb_tg``
     - ``u_div_tg/Q``, ``/QB``
     - ``u_div_c2mos/CK``, ``/CKB``
   * - ``q_c2mos``, ``qb_c2mos``
     - ``u_div_c2mos/Q``, ``/QB``
     - ``u_div_dynamic/CK``, ``/CKB``
   * - ``net2``, ``net4``
     - ``u_div_dynamic/Q``, ``/QB``
     - the kit output buffers ``output2`` and ``output4`` of ``q_div`` and
       ``qb_div``, which the flow's placement step puts in place of the
       netlist's ``u_q_div`` and ``u_qb_div``

The flow must leave the tapers as the netlist places them. Its clock-tree
step runs ``repair_clock_inverters``, which takes any one-input cell whose
function is ``!A`` for a clock inverter and copies it to every load pin,
and then buffers every clock net it finds. Without a guard, the flow's
``4_cts.odb`` held eight tapers named ``u_ck_taper_5`` to
``u_ckb_taper_12`` in place of the two of the netlist, and six kit clock
buffers on the nets they drove (a trial run of the clock-tree step on
2026-12-20 with the hook and ``CTS_ARGS`` taken out of
``block/config.mk``). ``block/pre_cts.tcl`` therefore sets ``dont_touch``
on every instance of ours before that step, and ``CTS_ARGS`` names the
clock ports as the only roots (``-clk_nets {ck ck_n}``). Each port has a
single load, so the step adds no buffer. The clock-tree step does not
honour ``dont_touch`` on a net, and stops with ODB-0370 when it tries to
buffer a net whose loads are ``dont_touch``, hence the named roots.
``tests/test_block.py`` reads the routed ``6_final.odb`` and finds every
instance of ours under its netlist name and master, the two tapers among
them.

OpenSTA's ``report_power`` on that block at tt, with its SPEF, the
committed Liberty, the kit's typical Liberty and the generated clocks of
section 3.1, gives ``u_div_tg``, ``u_div_c2mos`` and ``u_div_dynamic``
22.5, 10.8 and 3.62 uW of internal power and each taper 91 uW at the 500
MHz clock (``make block-timing`` on 2026-12-20, the power section of
``build/block/timing_tt.rpt``). Of the block's leakage, 14.6 uW is
``u_div_dynamic``. OpenSTA weighs each ``when`` state by its probability.
With CK and Q both clocks of duty one half, the state of that divider that
carries 58.4 uW (``doc/characterisation.rst``, section 5) has a weight of
one quarter.

3.1 Timing at tt and ss
-----------------------

The constraints in ``block/constraint.sdc`` hold the clock ``ck`` of 2 ns
on the port ``ck`` and its complement ``ck_n``, which rises at 1 ns, on
the port ``ck_n``. An input delay of 0.2 ns on ``d`` and an output delay of
0.2 ns on ``q_latch`` are against ``ck``. The divided outputs are timed as
a divided-clock interface, so the output delay of 0.2 ns on ``q_div`` is
against ``div_dynamic_q`` and that on ``qb_div`` against
``div_dynamic_qb``, the generated clocks that launch them.
Each divider's Q and QB are generated clocks from the divider's CK pin,
whose master is the clock on that pin. Every divider's Q and QB toggle on
CK falling (``falling_edge`` arcs in the Liberty). ``u_div_tg`` takes
``ck_n`` through one inverting taper, so its CK falls as ``ck_n`` rises,
and Q takes the edges 1, 3 and 5 of ``ck_n`` and QB the edges 3, 5 and 7.
The later dividers take their CK straight from Q, so Q takes the edges 2,
4 and 6 of its master and QB the edges 4, 6 and 8. OpenSTA takes no
``-invert`` with ``-edges``, hence QB's own list. The clocks are listed
below with the waveforms that OpenSTA derives from them, in ns.

.. list-table::
   :header-rows: 1
   :widths: 20 20 16 12 10 10 10

   * - clock
     - source
     - master
     - edges
     - period
     - rises
     - falls
   * - ``ck``
     - port ``ck``
     -
     -
     - 2
     - 0
     - 1
   * - ``ck_n``
     - port ``ck_n``
     -
     -
     - 2
     - 1
     - 2
   * - ``div_tg_q``
     - ``u_div_tg/Q``
     - ``ck_n``
     - 1 3 5
     - 4
     - 1
     - 3
   * - ``div_tg_qb``
     - ``u_div_tg/QB``
     - ``ck_n``
     - 3 5 7
     - 4
     - 3
     - 5
   * - ``div_c2mos_q``
     - ``u_div_c2mos/Q``
     - ``div_tg_q``
     - 2 4 6
     - 8
     - 3
     - 7
   * - ``div_c2mos_qb``
     - ``u_div_c2mos/QB``
     - ``div_tg_q``
     - 4 6 8
     - 8
     - 7
     - 11
   * - ``div_dynamic_q``
     - ``u_div_dynamic/Q``
     - ``div_c2mos_q``
     - 2 4 6
     - 16
     - 7
     - 15
   * - ``div_dynamic_qb``
     - ``u_div_dynamic/QB``
     - ``div_c2mos_q``
     - 4 6 8
     - 16
     - 15
     - 23

Without these clocks, ``check_setup`` found ``u_div_c2mos/CK`` and
``u_div_dynamic/CK`` unclocked and ``q_div`` and ``qb_div`` unconstrained,
and no path at all ran through ``u_div_tg``, whose outputs reach only clock
pins. With them, the flow's own ``check_setup`` and the reports at both
corners hold no unclocked pin and no unconstrained endpoint.

``make block-timing`` runs ``block/sta.tcl`` in OpenROAD at each corner on
the routed block's ``6_final.odb``, ``6_final.sdc`` and ``6_final.spef``,
with the kit's Liberty of that corner from ``PDK_ROOT``
(``sg13g2_stdcell_typ_1p20V_25C`` or ``sg13g2_stdcell_slow_1p08V_125C``)
and ours (``lib/evslice_tt.lib`` or ``lib/evslice_ss.lib``). The ss timing
uses the one extraction of the flow, made with the typical wire R and C.
Only the device Liberty changes between the corners. For each pin of our
cells the report lists every clock that reaches it, with its sense against
the clock's source and the latest arrival and slew of each edge, read from
OpenSTA's propagated clock tags. ``evslice/blocktiming.py`` reads both
reports and judges them as follows.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - judge
     - fails on
   * - constraints
     - a ``check_setup`` warning, or a driver of a net without parasitics
   * - divider clocks
     - a generated clock whose master is not the clock that OpenSTA finds
       at the divider's CK, or whose edges do not follow the Liberty's arc
       type and that clock's sense at CK
   * - slews
     - a slew at any pin of ours past that pin's ``max_transition`` in our
       Liberty of the corner
   * - paths
     - a cell of ours with no setup or no hold path, unless it is a clock
       cell, one whose Liberty holds no flip-flop, latch or clock-gating
       group and whose input a clock reaches
   * - CK against CKB
     - a skew past 23 ps at a latch or divider, unless ``signoff/pending``
       lists the instance as ``miss:block_skew:INSTANCE``, and a listed
       instance whose skew is within the limit
   * - least period
     - a clock pin with a ``min_period`` in our Liberty that OpenSTA does
       not check, whose least period it reads otherwise, or whose clock is
       faster (section 3.2)

A path counts for a cell when it runs through the cell's pins as data, or
when its launch or capture clock is made by the cell's CK to Q arcs. The
two dividers whose outputs only clock the next one are so timed through
the clock paths that they make. Negative slack does not stop the block
stage. The worst setup and hold slack through each of our cells are listed
below, in ns, from ``make block-timing`` on 2026-12-20.

.. list-table::
   :header-rows: 1
   :widths: 24 20 14 14 14 14

   * - cell
     - instance
     - setup tt
     - hold tt
     - setup ss
     - hold ss
   * - ``evs_clkbuf_taper``
     - ``u_ck_taper``, ``u_ckb_taper``
     - clock cell
     - clock cell
     - clock cell
     - clock cell
   * - ``evs_div2_tg``
     - ``u_div_tg``
     - 7.730
     - 0.258
     - 7.689
     - 0.294
   * - ``evs_div2_c2mos``
     - ``u_div_c2mos``
     - 7.730
     - 0.258
     - 7.689
     - 0.294
   * - ``evs_div2_dynamic``
     - ``u_div_dynamic``
     - 7.730
     - 0.258
     - 7.689
     - 0.294
   * - ``evs_latch_tg``
     - ``u_latch_tg``
     - 0.000
     - 1.140
     - 0.000
     - 1.197
   * - ``evs_latch_c2mos``
     - ``u_latch_c2mos``
     - 0.000
     - 1.140
     - 0.000
     - 1.228
   * - ``evs_latch_dynamic``
     - ``u_latch_dynamic``
     - 0.000
     - 0.422
     - 0.000
     - 0.553
   * - worst of the block
     -
     - 0.000
     - 0.258
     - 0.000
     - 0.294

The three dividers share one worst path at each check. It leaves Q of
``u_div_dynamic`` through the output buffer to ``q_div``, launched by the
falling edge of ``div_dynamic_q`` and captured by its next rising edge,
half its 16 ns period later. Launch and capture both run from ``ck_n``
through ``u_ck_taper`` and the CK to Q arcs of ``u_div_tg`` and
``u_div_c2mos``, so the 0.859 ns that this clock path takes at ss cancels.
By hand at ss, from the path in ``build/block/timing_ss.rpt``: 8 ns, less
the launch's CK to Q fall of 0.254 ns and the output buffer's 0.097 ns,
plus the capture's CK to Q rise of 0.240 ns, less the output delay of
0.2 ns, is 7.689 ns, which OpenSTA reports. The path meets at both
corners, where against ``ck`` it missed by 0.410 ns at ss. The hold check
of the same path, launched and captured by one edge, meets by 0.258 ns at
tt and 0.294 ns at ss, about the output buffer's delay and the 0.2 ns of
output delay.

The tapers drive the clocks below, with the latency from the source edge,
the delay through the taper, the slew at its output and the Liberty's
``max_transition`` of Y, in ps (``make block-timing`` on 2026-12-20). A
taper drives four CK or four CKB pins.

.. list-table::
   :header-rows: 1
   :widths: 10 18 12 12 12 12 12 12

   * - corner
     - instance
     - latency rise
     - latency fall
     - delay rise
     - delay fall
     - slew rise, fall
     - max_transition
   * - tt
     - ``u_ck_taper``
     - 109.9
     - 102.5
     - 109.6
     - 102.2
     - 22.4, 22.6
     - 63.7
   * - tt
     - ``u_ckb_taper``
     - 110.1
     - 102.7
     - 109.8
     - 102.4
     - 22.6, 22.8
     - 63.7
   * - ss
     - ``u_ck_taper``
     - 173.3
     - 163.5
     - 173.0
     - 163.2
     - 34.8, 35.4
     - 96.2
   * - ss
     - ``u_ckb_taper``
     - 173.7
     - 163.9
     - 173.4
     - 163.6
     - 35.2, 35.7
     - 96.2

The Liberty of ``evs_clkbuf_taper`` into the four CK pins alone, 17.9 fF
at tt and 17.5 fF at ss without wire, gives a rise and fall delay of 108.9
and 101.5 ps at tt and 171.9 and 162.0 ps at ss, within 1% of the delays
above. ``tests/test_block.py`` checks them within 10%.

The limit on CK against CKB comes from finding R6 of the plan's review,
where 60 ps of skew took 13% of the T-gate divider's highest frequency. At
most 5% may go to skew, so the limit is 60 ps x 5/13 = 23 ps. A skew is
CK's arrival less that of CKB's opposite edge, folded into one period, so
a positive skew means CK is late. The worst skew of each cell of ours with
a clock pair is listed below in ps, as CK rises and as CK falls
(``make block-timing`` on 2026-12-20).

.. list-table::
   :header-rows: 1
   :widths: 22 22 14 14 14 14

   * - instance
     - CK, CKB
     - tt rises
     - tt falls
     - ss rises
     - ss falls
   * - ``u_latch_tg``
     - ``ck_n``, ``ck``
     - 6.9
     - -7.9
     - 9.1
     - -10.5
   * - ``u_latch_c2mos``
     - ``ck_n``, ``ck``
     - 7.3
     - -7.4
     - 9.6
     - -10.0
   * - ``u_latch_dynamic``
     - ``ck_n``, ``ck``
     - 6.6
     - -8.2
     - 8.8
     - -10.8
   * - ``u_div_tg``
     - ``ck_n``, ``ck``
     - 6.6
     - -8.1
     - 8.8
     - -10.8
   * - ``u_div_c2mos``
     - Q, QB of ``u_div_tg``
     - 45.4
     - 42.1
     - 73.3
     - 70.8
   * - ``u_div_dynamic``
     - Q, QB of ``u_div_c2mos``
     - 49.4
     - 48.9
     - 78.7
     - 79.0

Behind the tapers the skew stays under 11 ps. It comes from the taper's
rise being about 7 ps slower than its fall, since CK rises as CKB falls.
The dividers clocked from another divider miss the limit, because QB
leaves a divider one inverter ahead of Q. The Liberty of ``evs_div2_tg``
alone, at the slew of its CK and the pin loads of ``u_div_c2mos`` without
wire, gives Q's rise less QB's fall as 46.4 ps at tt and 75.0 ps at ss,
against 45.4 and 73.3 ps in the block, which ``tests/test_block.py``
checks within 15%. Both stand on ``signoff/pending`` as
``miss:block_skew:u_div_c2mos`` and ``miss:block_skew:u_div_dynamic``.

The latches borrow time. A path that reaches a latch's D while the latch
is open takes time from the next stage, and OpenSTA gives it a slack of
0.00 while the borrow stays within its limit. Each cell's worst paths at
each corner stand in full, clocks expanded, in
``build/block/timing_CORNER.rpt``.

The tt figures use the kit's Liberty under ``PDK_ROOT``, revision 0.1.4,
while the flow scripts read their own copy, revision 0.1.3, so they can
differ slightly from the flow's reports.

3.2 Least period of the dividers
--------------------------------

OpenSTA 3.1.0 takes a pin's least period from three places, in order: an
SDF period annotation, the delay of a ``minimum_period`` timing arc, and
the pin's ``min_period`` attribute (``GraphDelayCalc::minPeriod`` in its
source, read through the search tool's code corpus). The Liberty reader
turns a ``minimum_period`` group into a CK to CK arc of role ``period``,
which ``report_edges`` lists with a delay of 0.00 in both directions,
because the delay calculator never computes it. That arc stands ahead of
the attribute. With the period in a ``minimum_period`` group, scalar or as
a table over the constrained pin's slew, ``report_check_types -min_period``
reads 0.00 ns, and with the group and the attribute together it still
reads 0.00 ns. With the ``min_period`` attribute alone it reads the
Liberty's figure. The Liberty therefore carries each divider's period as
``min_period`` on CK, with no ``minimum_period`` group, and ``libread``
refuses a clock pin that has both. The kit's own Liberty has neither form.

``block/sta.tcl`` writes OpenSTA's min-period check of every clock pin into
the ``[periods]`` section of its report. ``evslice/blocktiming.py`` fails
when OpenSTA reports no check at a pin whose Liberty gives a
``min_period``, when it reads a least period that differs from the
Liberty's by more than 0.5 ps, or when the pin is clocked faster than its
least period. The checks from ``make block-timing`` on 2026-12-20, with
the Liberty of the characteriser of section 9 of
``doc/characterisation.rst``, are listed below, in ns.

.. list-table::
   :header-rows: 1
   :widths: 12 24 16 16 16

   * - corner
     - pin
     - clock period
     - least period
     - slack
   * - tt
     - ``u_div_tg/CK``
     - 2.000
     - 0.2750
     - 1.7250
   * - tt
     - ``u_div_c2mos/CK``
     - 4.000
     - 0.3034
     - 3.6966
   * - tt
     - ``u_div_dynamic/CK``
     - 8.000
     - 0.1924
     - 7.8076
   * - ss
     - ``u_div_tg/CK``
     - 2.000
     - 0.4462
     - 1.5538
   * - ss
     - ``u_div_c2mos/CK``
     - 4.000
     - 0.4884
     - 3.5116
   * - ss
     - ``u_div_dynamic/CK``
     - 8.000
     - 0.3147
     - 7.6853

3.3 Antenna rules
-----------------

``make block-antenna`` runs the kit's KLayout antenna deck, the
``--antenna_only`` option of ``run_drc.py`` under ``PDK_ROOT``, on the
routed ``6_final.gds`` on one thread, and ``evslice/antenna.py`` reads its
report. The report must hold the deck's 31 rules with the limits of the
kit's ``sg13g2_tech_default.json``, and the runner's verdict must agree
with the report's items. Each violation is named by its net, from the net
names that the flow writes on top-level routing shapes, and fails unless
``signoff/pending`` lists it as ``miss:block_antenna:NET``. The rules and
their limits are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - rules
     - ratio to the connected gate area
     - limit
   * - Ant.a
     - GatPoly on field oxide
     - 200
   * - Ant.c
     - Cont
     - 20
   * - Ant.b, Ant.e (Metal1 to TopMetal2)
     - metal, summed up to the layer, without and with a diode
     - 200 and 20000
   * - Ant.d, Ant.f (Via1 to TopVia2)
     - via, summed up to the layer, without and with a diode
     - 20 and 500
   * - Ant.g, Ant.h, Ant.i
     - diode size and the diode's well
     - 0.16 um2, none, none

The routed block has no violation in any of the 31 rules (``make
block-antenna`` on 2026-12-20). The run took 11.0 s of wall time and
0.18 core-minutes, as CI's ``block antenna`` stage prints for each run.
The flow's own antenna check, from the kit's LEF antenna models, also
found 0 net and 0 pin violations after global and detailed routing
(``5_1_grt.log`` and ``5_2_route.log``).

The deck counts any source or drain diffusion of more than 0.16 um2 on a
net as a diode, so every net that a cell drives is held to the limits of
Ant.e and Ant.f. It takes that flag from the net as finished on every
layer, while it sums each layer's ratio over the net as connected up to
that layer. A Metal1 antenna whose diode joins only through Metal2 is
therefore held to 20000 where 200 applies while Metal1 is etched. A probe
layout with a ratio of 210 passes the deck, and that case stands as a
strict xfail in ``tests/test_antenna_deck.py`` and on ``signoff/pending``
as ``miss:antenna_deck_diode_from_finished_net``.

4. Abstracts
============

Every signal pin in the LEF carries the kit's antenna entries, traced from
the drawn layout, where before no pin had any. The 13 pins that reach a
gate have ``ANTENNAMODEL OXIDE1`` with ``ANTENNAGATEAREA``, and the 11 that
reach diffusion have ``ANTENNADIFFAREA``, one entry for each metal of the
pin's port. The CK pin of ``evs_latch_tg`` reaches (0.74 + 1.12) x 0.13 =
0.2418 um2 of gate and its QN output 0.45 x 1.86 = 0.837 um2 of drain, as
``tests/test_antenna.py`` checks. OpenROAD reads every abstract after the
kit's LEF with no warning (``tests/test_lef.py``).

Counted by LEF rectangle, 7 of the 24 signal pins could not hold a
0.21 x 0.29 um Via1 landing, against 1 of 283 kit pins. The dividers' Q and
QB are now 0.21 um wide and pin shapes are written as whole overlapping
rectangles, which also mends D of ``evs_latch_c2mos``, so every signal pin
holds one (``tests/test_lef.py``). The two-tile arrays carry ``Metal1.pin``
shapes over both rails.

5. Tapered buffer
=================

``evs_clkbuf_taper`` drives one clock track of the T-gate shift register,
``evs_latch_tg_x32``, whose CK track carries 16 CK and 16 CKB pins. Its
sizing, the taper sweep and the hand checks are in
``doc/clkbuf_taper.rst``. The ``taper`` bench of ``signoff run`` measures
the extracted buffer driving the extracted track at 1 GHz, with a second
buffer on the CKB track as in the shift register. Its figures from the
``signoff run`` of the clean-clone CI run of 2026-12-20 are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - tt
     - ss
     - row
   * - Cin (fF)
     - 5.74
     - 5.52
     -
   * - CL (fF)
     - 148.3
     - 147.5
     -
   * - n = ln(CL/Cin)
     - 3.25
     - 3.29
     - 2.5 to 3.5
   * - taper (CL/Cin)^(1/3)
     - 2.96
     - 2.99
     -
   * - delay A to Y, mean of both edges (ps)
     - 136.7
     - 212.9
     - stretch
   * - supply power at 1 GHz (uW)
     - 404.1
     - 323.0
     -
   * - equation (4) (uW)
     - 333.0
     - 268.4
     -
   * - power ratio
     - 1.21
     - 1.20
     - 0.9 to 2.0

CL is charge over swing of the CK track with CKB moving the other way, so
the 40 fF of CK to CKB coupling in the extracted array counts twice. With
CKB held the same track reads 111.1 fF at tt, near the plan's estimate, and
n would be 2.96 (``doc/clkbuf_taper.rst``, section 3). The cell is drawn with a taper of 3 from a first stage of
1.4 um (N), and the extracted cell and track give an effective taper of
2.96 at tt.

``doc/kit_comparison.md`` sets the buffer against ``sg13g2_inv_8`` and
``sg13g2_buf_8`` at 147 fF and a 0.1 ns input slew. At tt it is 3.2 and 2.5
times their area and 70 and 20 ps slower, and it loads its driver with
5.74 fF against 22.45 and 8.57 fF. Its internal energy per edge, 93.4 fJ
against 11.7 and 38.1 fJ, includes the gates of its first two stages,
which its own supply charges, while the kit inverter's 22.45 fF input is
charged by whatever drives it. The buffer is sized for the least delay from
a small input into the track, so a driver that can present 22 fF to the
clock source favours the kit's inverter.
