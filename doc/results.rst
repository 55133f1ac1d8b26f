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
``evs_clkmux2`` and one ``evs_clkbuf_taper``, the clock path that the plan
gives every chain. ``u_ck_mux`` and ``u_ck_taper`` make ``ck`` into the CK
net of the latches and of ``u_div_tg``, and ``u_ckb_mux`` and
``u_ckb_taper`` make ``ck_n`` into their CKB net, so CK and CKB see the
same stages. Both cells invert, so the pair keeps its sense. The port
``sel`` selects each mux's A1 input, tied low for CK and high for CKB, so
that a high ``sel`` parks the pair with CK low and the latches closed. The
last divider's Q clocks ``evs_clkgate``, whose EN comes from the port
``en`` and whose GCK clocks a kit flip-flop (``sg13g2_dfrbpq_1``) from
``d`` to the port ``q_gated``. No kit inverter makes CKB. Kit buffers
drive the output ports. The OpenROAD flow scripts place and route the
block on the ``ihp-sg13g2`` platform with the committed LEF and Liberty
and the layouts as now drawn, on a 150 by 150 um die with a 110 by 110 um
core, which the platform's power ring needs. The routed block holds 925
instances with fill and taps, 11 of them ours, and 573 um of signal wire,
and the router ended with no DRC violation (``make block`` on 2026-12-20).
The ``routed`` check of ``signoff run signoff/evslice.toml`` on 2026-12-20
found the block's GDS clean in the kit's DRC deck and matched its
transistors to the netlist.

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
   * - ``ck``, ``ck_n``
     - ports ``ck``, ``ck_n``
     - ``u_ck_mux/A0``, ``u_ckb_mux/A0``
   * - ``ck_mux``, ``ckb_mux``
     - ``u_ck_mux/X``, ``u_ckb_mux/X``
     - ``u_ck_taper/A``, ``u_ckb_taper/A``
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
   * - ``net5``, ``net8``
     - ``u_div_dynamic/Q``, ``/QB``
     - ``u_clkgate/CK`` and the kit output buffer of ``q_div``; the kit
       output buffer of ``qb_div``. The flow's placement step puts its own
       buffers in place of the netlist's ``u_q_div`` and ``u_qb_div``
   * - ``gck``
     - ``u_clkgate/GCK``
     - ``u_flop/CLK``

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

OpenSTA's ``report_power`` on that block at tt (``make block-timing`` on
2026-12-20, the power section of ``build/block/timing_tt.rpt``) no longer
sees the clock past the muxes. It gives the clock on ``u_ck_mux/A0`` an
activity of 1e9 transitions a second but propagates X as a data net of
5.5e8, and it gives every divider output and the clock gate an activity of
0, so ``u_div_c2mos``, ``u_div_dynamic`` and ``u_clkgate`` read no internal
power and the tapers 58 uW each. With the tapers on the clock ports, as
before the muxes, the same report gave the dividers 22.5, 10.8 and 3.62 uW
and each taper 91 uW at the 500 MHz clock. The power report is therefore a
lower bound on this block and gates nothing.

3.1 Timing at tt and ss
-----------------------

The constraints in ``block/constraint.sdc`` hold the clock ``ck`` of 2 ns
on the port ``ck`` and its complement ``ck_n``, which rises at 1 ns, on
the port ``ck_n``. ``sel`` is held low by case analysis, the running clock
being the mode timed. An input delay of 0.2 ns on ``d`` and an output delay
of 0.2 ns on ``q_latch`` are against ``ck``. The divided outputs are timed
as a divided-clock interface, so the output delay of 0.2 ns on ``q_div``
is against ``div_dynamic_q`` and that on ``qb_div`` against
``div_dynamic_qb``, the generated clocks that launch them. ``en`` and
``q_gated`` have 0.2 ns against ``div_dynamic_q``, the clock that the gate
passes. Each divider's Q and QB are generated clocks from the divider's CK
pin, whose master is the clock on that pin. Every divider's Q and QB toggle
on CK falling (``falling_edge`` arcs in the Liberty). ``u_div_tg`` takes
``ck`` through a mux and a taper, both inverting, so its CK falls as ``ck``
falls, and Q takes the edges 2, 4 and 6 of ``ck`` and QB the edges 4, 6
and 8. The later dividers take their CK straight from Q, at the same edges
of their master. OpenSTA takes no ``-invert`` with ``-edges``, hence QB's
own list. The clocks are listed below with the waveforms that OpenSTA
derives from them, in ns.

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
     - ``ck``
     - 2 4 6
     - 4
     - 1
     - 3
   * - ``div_tg_qb``
     - ``u_div_tg/QB``
     - ``ck``
     - 4 6 8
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
the clock paths that they make. The clock gate is a clock-gating cell, so
it is timed by the setup and hold of EN against CK, not as a clock cell.
Negative slack does not stop the block stage. The worst setup and hold
slack through each of our cells are listed below, in ns, from
``make block-timing`` on 2026-12-20.

.. list-table::
   :header-rows: 1
   :widths: 24 20 14 14 14 14

   * - cell
     - instance
     - setup tt
     - hold tt
     - setup ss
     - hold ss
   * - ``evs_clkmux2``
     - ``u_ck_mux``, ``u_ckb_mux``
     - clock cell
     - clock cell
     - clock cell
     - clock cell
   * - ``evs_clkbuf_taper``
     - ``u_ck_taper``, ``u_ckb_taper``
     - clock cell
     - clock cell
     - clock cell
     - clock cell
   * - ``evs_clkgate``
     - ``u_clkgate``
     - 15.629
     - 0.308
     - 15.533
     - 0.370
   * - ``evs_div2_tg``
     - ``u_div_tg``
     - 1.398
     - 0.270
     - 1.751
     - 0.076
   * - ``evs_div2_c2mos``
     - ``u_div_c2mos``
     - 1.398
     - 0.270
     - 1.751
     - 0.076
   * - ``evs_div2_dynamic``
     - ``u_div_dynamic``
     - 1.398
     - 0.270
     - 1.751
     - 0.076
   * - ``evs_latch_tg``
     - ``u_latch_tg``
     - 0.000
     - 1.130
     - 0.000
     - 1.110
   * - ``evs_latch_c2mos``
     - ``u_latch_c2mos``
     - 0.000
     - 1.130
     - 0.000
     - 1.213
   * - ``evs_latch_dynamic``
     - ``u_latch_dynamic``
     - 0.000
     - 0.473
     - 0.000
     - 0.636
   * - worst of the block
     - 
     - 0.000
     - 0.270
     - 0.000
     - 0.076

The three dividers share one worst path at each check, into the kit
flip-flop that the clock gate clocks. The setup path leaves ``d`` 0.2 ns
after a rise of ``ck`` and reaches ``u_flop/D`` through two kit buffers,
and it is captured by the next rise of ``div_dynamic_q``, 1 ns later,
through the muxes, the taper, the three dividers' CK to Q arcs and the
clock gate. By hand at ss, from the path in ``build/block/timing_ss.rpt``:
the capture clock's 1 ns plus its latency of 1.4108 ns (0.0825 ns through
``u_ck_mux``, 0.1860 through ``u_ck_taper``, 0.3327, 0.3668 and 0.2735
through the dividers, 0.1665 through ``u_clkgate`` and 0.0028 of wire),
less the flip-flop's setup of 0.197 ns and the data's 0.4631 ns after the
launch, is 1.7507 ns, which OpenSTA reports. The hold check of the same
endpoint meets by 0.270 ns at tt and 0.076 ns at ss. The clock gate's EN
meets its setup by 15.6 ns, since ``en`` is set up to the rise of a 16 ns
clock, and its hold by 0.31 and 0.37 ns.

The muxes and tapers drive the clocks below, with the latency from the
source edge, the delay through the cell, the slew at its output and the
Liberty's ``max_transition`` of the output, in ps (``make block-timing`` on
2026-12-20). A mux drives one taper and a taper four CK or four CKB pins.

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
     - ``u_ck_mux``
     - 50.9
     - 46.7
     - 50.6
     - 46.4
     - 34.2, 28.7
     - 251.9
   * - tt
     - ``u_ck_taper``
     - 168.0
     - 167.9
     - 120.8
     - 116.6
     - 22.3, 22.5
     - 63.7
   * - tt
     - ``u_ckb_mux``
     - 50.5
     - 46.5
     - 50.2
     - 46.2
     - 33.7, 28.4
     - 251.9
   * - tt
     - ``u_ckb_taper``
     - 168.2
     - 167.9
     - 121.3
     - 116.9
     - 22.7, 22.8
     - 63.7
   * - ss
     - ``u_ck_mux``
     - 82.5
     - 76.8
     - 82.2
     - 76.5
     - 52.0, 45.9
     - 303.5
   * - ss
     - ``u_ck_taper``
     - 269.4
     - 268.8
     - 192.1
     - 185.8
     - 34.7, 35.3
     - 96.2
   * - ss
     - ``u_ckb_mux``
     - 81.9
     - 76.3
     - 81.6
     - 76.0
     - 51.3, 45.3
     - 303.5
   * - ss
     - ``u_ckb_taper``
     - 269.6
     - 268.8
     - 192.8
     - 186.4
     - 35.2, 35.8
     - 96.2

The mux's rise is 4 ps slower than its fall at tt and 6 ps at ss, and the
taper's rise 4 ps and 6 ps slower than its fall. Each edge at the latches
passes one rise and one fall, so the latency of each phase differs by 0.1
to 0.6 ps between its rise and fall. The taper's delay is 11 to 14 ps
longer than with the port driving it, since the mux's edge of 29 to 34 ps
is slower than the port's.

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
     - ``ck``, ``ck_n``
     - 0.4
     - 0.0
     - 0.9
     - -0.5
   * - ``u_latch_c2mos``
     - ``ck``, ``ck_n``
     - 0.8
     - 0.4
     - 1.4
     - -0.1
   * - ``u_latch_dynamic``
     - ``ck``, ``ck_n``
     - 1.3
     - 0.9
     - 1.8
     - 0.4
   * - ``u_div_tg``
     - ``ck``, ``ck_n``
     - 0.7
     - 0.3
     - 1.3
     - -0.2
   * - ``u_div_c2mos``
     - Q, QB of ``u_div_tg``
     - 42.8
     - 38.2
     - 68.8
     - 65.0
   * - ``u_div_dynamic``
     - Q, QB of ``u_div_c2mos``
     - 47.2
     - 46.6
     - 75.4
     - 75.6

Behind the muxes and tapers the skew stays under 2 ps, where with the
tapers alone it reached 11 ps, because the mux's slower rise now pairs
with the taper's faster fall in each phase. The dividers clocked from another divider miss the limit, because
QB leaves a divider one inverter ahead of Q. The Liberty of
``evs_div2_tg`` alone, at the slew of its CK and the pin loads of
``u_div_c2mos`` without wire, gives Q's rise less QB's fall as 46.4 ps at
tt and 75.0 ps at ss, against 42.8 and 68.8 ps in the block, which
``tests/test_block.py`` checks within 15%. Both stand on
``signoff/pending`` as ``miss:block_skew:u_div_c2mos`` and
``miss:block_skew:u_div_dynamic``.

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

6. Clock mux
============

``evs_clkmux2`` passes the ring's clock, or the external clock of a slow
test, to one tapered buffer. The ``clkmux`` bench (``benches/clkmux.py``)
clocks the extracted mux through A0 (S low) and through A1 (S high), the
other data input low, from a rail-to-rail source with linear edges of a
tenth of the period but never over 30 ps, the rule of ``div_fmax``. X
drives an extracted ``evs_clkbuf_taper`` whose Y carries 148 fF, the
buffer's design load of section 5. The highest frequency is searched on a
log scale from 2 to 20 GHz in 7 halvings (1.8% steps). A run passes when,
in each of its last 8 of 12 cycles, X crosses VDD/2 exactly twice and each
half period reaches below 10% and above 90% of VDD. The duty error is X's
high time over its period less 50%, signed, at the ring's planned
frequency (2.4 GHz at tt, 1.5 GHz at ss). The skew sets a mux fed by CK
against one fed by CKB, alike in load: it is the gap between one X's
crossing and the other's opposite crossing, which ideally coincide, worst
over both edges. The figures of ``signoff sim`` on 2026-12-20, the worse of
the two paths, are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - figure
     - tt
     - ss
   * - highest frequency, A0 / A1 (GHz)
     - 7.848 / 8.902
     - 5.006 / 5.477
   * - duty error at the ring's frequency, A1 / A0 (%)
     - +0.919 / -0.477
     - +1.081 / -0.502
   * - CK to CKB skew of two muxes, A1 / A0 (ps)
     - 3.829 / 1.989
     - 7.206 / 3.349
   * - A0 to X rise / fall (ps)
     - 48.82 / 46.83
     - 75.95 / 72.60
   * - A1 to X rise / fall (ps)
     - 46.21 / 50.04
     - 71.02 / 78.23

The mux passes 7.85 GHz at tt and 5.01 GHz at ss, 3.3 times the ring's
planned frequency at both corners. The duty error and the skew both come
from the difference of X's rise and fall delays. The bench checks them
against a separate slow-pulse run of the same cell in each corner: each
delay, the duty error times the period against the fall less the rise, and
each edge's skew against the delays, agree within 0.5 ps (0.06 ps or less
in these runs), so a factor of 2 or a swapped edge fails the bench. Since
both phases pass one mux each, the mux takes 3.8 ps at tt and 7.2 ps at
ss of the 23 ps that ``evslice/blocktiming.py`` allows between CK and CKB
(finding R6).

``doc/kit_comparison.md`` sets the mux against ``sg13g2_mux2_1`` at a 0.1 ns
input slew and 6 fF. The kit's X follows the selected input and ours
inverts it. Ours has the kit's area and is faster from every input (A0 and
A1 to X 88 against 147 ps, S to X 115 against 188 ps at tt, the slower
edge), with 1.73 against 8.52 fJ of internal energy per data edge. Our
T-gates pass the input's own charge to the output inverter's gate, so the
source that drives A0 or A1 pays for that node, not the cell's supply.

7. Clock gate
=============

``evs_clkgate`` passes CK's high pulses to GCK while EN, taken while CK is
low, is high. The glitch check (``evslice/glitch.py``, ``make glitch``)
sweeps EN's edge over one CK period on the extracted cell: CK runs at the
ring's planned frequency (2.4 GHz at tt, 1.5 GHz at ss) with 30 ps ramps,
GCK drives 6 fF (about one tapered buffer's input, 5.74 fF), and EN rises
or falls at each of 20 evenly spaced points of the period, 40 cases a
corner. Each case shows a cycle before the change, the cycle of the change
and the two after it. Every GCK pulse must start while CK is high, be at
least 0.9 of that CK pulse's high time between the 50% points and end
before the next CK rise. GCK must not rise while CK is low, and an
excursion above 10% of VDD that is no such pulse is a glitch. A CK pulse
whose EN was steady from the previous CK fall to an eighth of a period
after its rise must pass when EN is high and be blocked when low. A
failing case fails the check unless ``signoff/pending`` lists it, and a
listed row under which nothing fails fails too. The run of 2026-12-20
(68.6 core-seconds, two ngspice runs) gave the results below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - figure
     - tt
     - ss
   * - CK frequency, high time (GHz, ps)
     - 2.4, 208.3
     - 1.5, 333.3
   * - cases passed
     - 38 of 40
     - 38 of 40
   * - GCK pulses with EN steady, over CK's high time
     - 0.95 to 1.03
     - 0.95 to 1.03
   * - narrowest pulse, over CK's high time
     - 0.8479 (step 15, EN falling 104.2 ps before CK rises)
     - 0.7612 (step 15, EN falling 166.7 ps before CK rises)
   * - pulses while CK is low
     - none
     - none

The four failing cases are EN edges 83 to 167 ps before CK rises, where X
is still between the rails when CK rises (37 to 73% of VDD in a separate
run that saved X, on the extraction before the pins were widened). The
latch then settles late and GCK starts late, so the pulse is short. All
four lie inside the setup window of the cell's own Liberty at 20 ps slews,
which the check prints beside each case, so an EN that meets the
Liberty's setup and hold does not reach them. They stand in
``signoff/pending`` as ``miss:clkgate_glitch:extracted:...``. The schematic
gives the same picture at tt with three failing cases, two inside the
window and one 0.7 ps past its close, which are listed too. The check's pulse width agrees with ngspice's own ``meas``
in a separate deck (184.057 of 208.333 ps, 0.8835, for step 5 with the
full-width clock inverter, against 0.88350 from the judge).

A gate without its latch, ``tests/faults/clkgate_no_latch.patch`` (the
input stage always on and the feedback always off, so X follows EN), fails
the check in schematic mode at tt with 20 unlisted failures and prints
"while CK is low". It is the sign-off's ``[[fault]]`` ``clkgate_no_latch``
and a case of ``tests/test_glitch.py``.

``doc/kit_comparison.md`` sets the gate against ``sg13g2_lgcp_1`` at a
0.1 ns slew and 6 fF. At tt, CK to GCK takes 136.4 ps rising and 140.1 ps
falling against the kit's 121.3 and 110.8 ps, the setup of EN is 159.2 ps
against 90.8 ps and its hold -74.2 against -20.1 ps, in 25.40 against
27.22 um2. The NOR's series PMOS makes GCK's rise slow, and the clock
inverter's narrow PMOS slows its fall by as much, which keeps GCK's pulse
as wide as CK's. The fall took 108.4 ps with the full-width inverter (the
characterisation of the a41f30b drawing), so the narrow PMOS costs 32 ps
of it. The internal energy per CK edge is 15.65 fJ against 6.81 fJ and
the mean leakage 298 against 390 pW.
