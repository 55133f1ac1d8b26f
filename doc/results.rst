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
1.5 to 8 GHz, a step of 0.65%, after the two ends. That is 10 runs for each
divider, 30 a corner. The dynamic divider's lowest frequency is found on a
grid of its highest frequency and one point a decade from 1 GHz down to
10 kHz (7 runs). The highest grid point at which it fails and the point
above it bracket the answer, and three rounds of three points evenly spaced
on a log scale narrow it to 3.7% (9 runs). The figure is the lowest point
known to divide with no failure above it, so a divider that fails at a grid
point inside the range reports the edge above that point. A divider that
divides on the whole grid would report 10 kHz as a bound, and the bench
says so. No figure is read from an error's text. The bench ran 46 runs a
corner. The figures below come from the ``spec`` check of
``signoff run`` in the clean-clone ``.ci/run`` of 2026-12-20.
``signoff sim signoff/evslice.toml div_fmax --corner tt`` and
``--corner ss`` the same day took 4.0 and 4.3 minutes of wall time and 8.3
and 8.9 core-minutes, 3 workers each, and gave the same highest
frequencies.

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

``block/evs_block.v`` chains the three dividers from one clock and runs the
three latches in a row, with kit cells for the complementary clock and the
dividers' output buffers, and ``evs_clkbuf_taper`` driving the latch row's
output. The OpenROAD flow scripts place and route it on the
``ihp-sg13g2`` platform with the committed LEF and Liberty and the layouts
as now drawn, on a 150 by 150 um die with a 110 by 110 um core, which the
platform's power ring needs. The ``routed`` check found the block's GDS
clean in the kit's DRC deck and matched its transistors to the netlist,
929 instances with fill and taps (the clean-clone CI run of 2026-12-20).

Two rules of the slices come from routing it. Clock pins keep 430 nm from
other Metal2, so that a router's 0.21 um via on the pin clears them, and
the LEF lists the slices' own Via1 and Via2 as obstructions. Slice Metal2
keeps 385 nm from each rail's centre, clear of the power grid's via stacks
on the rails.

OpenSTA's ``report_power`` on that block at tt, with its SPEF, the
committed Liberty, the kit's typical Liberty and the generated clocks of
section 3.1, gives ``u_div_tg``, ``u_div_c2mos`` and ``u_div_dynamic``
22.5, 10.9 and 3.61 uW of internal power (``make block-timing`` on
2026-12-20, the power section of ``build/block/timing_tt.rpt``). Before the
constraints declared the dividers' outputs as generated clocks,
``u_div_c2mos`` and ``u_div_dynamic`` read 0.00 and ``u_div_tg`` 8.32 uW.
The block's leakage now reads 15.3 uW, against 0.71 uW with the earlier
constraints, and 14.6 uW of it is ``u_div_dynamic``. OpenSTA weighs each
``when`` state by its probability. With CK and Q both clocks of duty one
half, the state of that divider that carries 58.4 uW
(``doc/characterisation.rst``, section 5) now has a weight of one quarter.

3.1 Timing at tt and ss
-----------------------

The constraints in ``block/constraint.sdc`` hold one clock ``ck`` of 2 ns
on the port ``ck``, an input delay of 0.2 ns on ``d`` and an output delay
of 0.2 ns on ``q_div``, ``qb_div`` and ``q_latch``, both against ``ck``.
Each divider's Q and QB are generated clocks from the divider's CK pin,
whose master is the clock on that pin. Every divider's Q and QB toggle on
CK falling (``falling_edge`` arcs in the Liberty), so Q takes the edges 2,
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
``tests/test_blocktiming.py`` checks each generated clock's source, master
and edges against the netlist and the arcs of both Liberty files.

``make block-timing`` runs ``block/sta.tcl`` in OpenROAD at each corner on
the routed block's ``6_final.odb``, ``6_final.sdc`` and ``6_final.spef``,
with the kit's Liberty of that corner from ``PDK_ROOT``
(``sg13g2_stdcell_typ_1p20V_25C`` or ``sg13g2_stdcell_slow_1p08V_125C``)
and ours (``lib/evslice_tt.lib`` or ``lib/evslice_ss.lib``). The ss timing
uses the one extraction of the flow, made with the typical wire R and C.
Only the device Liberty changes between the corners. A path counts for a
cell when it runs through the cell's pins as data, or when its launch or
capture clock is made by the cell's CK to Q arcs. The two dividers whose
outputs only clock the next one are so timed through the clock paths that
they make. ``evslice/blocktiming.py`` reads both reports and fails, which
stops CI's block stage, on a ``check_setup`` warning, on a driver of a net
without parasitics, or on a cell of ours with no setup or no hold path.
Negative slack does not stop it.

The worst setup and hold slack through each of our cells are listed below,
in ns, from ``make block-timing`` in the clean-clone CI run of 2026-12-20.

.. list-table::
   :header-rows: 1
   :widths: 24 20 14 14 14 14

   * - cell
     - instance
     - setup tt
     - hold tt
     - setup ss
     - hold ss
   * - ``evs_div2_tg``
     - ``u_div_tg``
     - 0.004
     - 1.935
     - -0.474
     - 2.376
   * - ``evs_div2_c2mos``
     - ``u_div_c2mos``
     - 0.004
     - 1.935
     - -0.474
     - 2.376
   * - ``evs_div2_dynamic``
     - ``u_div_dynamic``
     - 0.004
     - 1.935
     - -0.474
     - 2.376
   * - ``evs_latch_tg``
     - ``u_latch_tg``
     - 0.000
     - 1.164
     - 0.000
     - 1.159
   * - ``evs_latch_c2mos``
     - ``u_latch_c2mos``
     - 0.000
     - 1.160
     - 0.000
     - 1.272
   * - ``evs_latch_dynamic``
     - ``u_latch_dynamic``
     - 0.000
     - 0.604
     - 0.000
     - 0.842
   * - ``evs_clkbuf_taper``
     - ``u_q_latch``
     - 1.088
     - 0.604
     - 0.776
     - 0.842
   * - worst of the block
     -
     - 0.000
     - 0.604
     - -0.474
     - 0.842

The three dividers share one worst setup path. It leaves Q of
``u_div_dynamic`` through the output buffer to ``q_div``, launched by
``div_dynamic_q`` on a falling edge of ``ck`` and captured by the next
rising edge, so it has half a period less the 0.2 ns output delay, 0.80 ns.
Its clock path runs from ``ck`` through the clock tree and the CK to Q arcs
of ``u_div_tg`` and ``u_div_c2mos``. The path takes 0.80 ns at tt and
meets by 4 ps. At ss it takes 1.27 ns and misses by 0.47 ns, which stands
as a finding of these constraints on the block.

The tapered buffer ``u_q_latch`` drives the port ``q_latch`` from the last
latch, and its worst paths are the latch row's own path to that port. The
buffer that makes ``ckb`` is still the kit's inverter. A buffer in the
clock network carries no data path, and ``evslice/blocktiming.py`` asks
every instance of ours for a setup and a hold path, so a clock-network
instance needs a clock-path test there first.

The latches borrow time. A path that reaches a latch's D while the latch
is open takes time from the next stage, and OpenSTA gives it a slack of
0.00 while the borrow stays within its limit. At ss the path from
``u_latch_c2mos`` to ``u_latch_dynamic`` borrows 0.37 ns of the 0.87 ns it
may, and the path from ``u_latch_tg`` to ``u_latch_c2mos`` borrows 0.16 ns
of 0.81 ns. Each cell's worst paths at each corner stand in full, clocks
expanded, in ``build/block/timing_CORNER.rpt``.

The tt figures use the kit's Liberty under ``PDK_ROOT``, revision 0.1.4,
while the flow scripts read their own copy, revision 0.1.3, so they can
differ slightly from the flow's reports. OpenSTA's ``report_check_types
-min_period`` gives each divider's least period as 0.00 ns at both
corners, although the Liberty holds it in ``minimum_period`` groups, so no
period check of the dividers' CK comes from these runs.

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
