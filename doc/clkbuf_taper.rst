..
   ----------------------------------------------------------------------------
   clkbuf_taper.rst: datasheet of the tapered clock buffer
   ----------------------------------------------------------------------------

================
evs_clkbuf_taper
================

1. Circuit and sizing
=====================

``evs_clkbuf_taper`` is a chain of three inverters, each three times as wide
as the one before, so Y = !A. It follows Figure 2(a) of "Fifty Applications
of the CMOS Inverter, Part 1" (section The Tapered Buffer). The cell is a row
cell of 15.36 x 3.78 um. Every device is ``sg13_lv_nmos`` or
``sg13_lv_pmos`` with L = 0.13 um, in fingers of 0.70 um (N) and 1.05 um
(P), so each PMOS is 1.5 times its NMOS, the ratio that centres the
switching threshold (``doc/sizing.rst``). Its ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - port
     - direction
     - function
   * - A
     - input
     - clock in
   * - Y
     - output
     - inverted clock, to one clock track
   * - VDD, VSS
     - supply
     - core supply and ground

The stages are listed below with their inner nets.

.. list-table::
   :header-rows: 1
   :widths: 16 16 17 17 17 17

   * - stage
     - input to output
     - NMOS W (um)
     - PMOS W (um)
     - fingers
     - wire on output (fF)
   * - 1
     - A to N1
     - 1.4
     - 2.1
     - 2
     - 3.42
   * - 2
     - N1 to N2
     - 4.2
     - 6.3
     - 6
     - 10.00
   * - 3
     - N2 to Y
     - 12.6
     - 18.9
     - 18
     - 7.85

The wire capacitance is the sum of the extracted capacitors that touch a
piece of the net, coupling capacitors included, read from
``build/extracted/evs_clkbuf_taper.spice`` (``signoff extract
signoff/evslice.toml``, 2026-12-20). A carries 0.56 fF.

The buffer's load is one clock track of the T-gate shift register,
``evs_latch_tg_x32``: 32 tiles of ``evs_latch_tg`` whose odd tiles take CK
and CKB swapped, so each spine track carries 16 CK and 16 CKB pins. In the
shift register one buffer drives each track from complementary clocks.

2. Bench
========

``benches/taper.py`` is a command bench of ``signoff/evslice.toml``. It runs
on the extracted netlists of ``evs_clkbuf_taper`` and ``evs_latch_tg_x32``
at each corner, one ngspice thread a run. Two buffers drive the CK and CKB
tracks of the array, as in the shift register, from ideal complementary
1 GHz inputs with linear edges of 30 ps (0 to 100%). The array's D is held
low. The buffer on CK has a supply source of its own, so its power is read
alone. The figures are measured as listed below.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - figure
     - measurement
   * - ``cin_ff``
     - charge that A's source delivers over each half period from its edge,
       over VDD, mean of the rising and falling edges, while the buffer
       drives the track
   * - ``cl_ff``
     - the same at the CK track of the array alone, driven by an ideal ramp
       of 30 ps with CKB moving the other way
   * - ``stages_ideal``, ``taper_ratio``
     - ln(CL/Cin) and (CL/Cin)^(1/3)
   * - ``delay_ps``
     - A 50% to Y 50% in the fourth period, mean of ``delay_rise_ps`` (Y
       rising) and ``delay_fall_ps``
   * - ``power_sim_uw``
     - mean power of the measured buffer's supply over the third and
       fourth periods
   * - ``power_eq4_uw``, ``power_ratio``
     - equation (4) of the article, f (e CL - Cin) / (e - 1) VDD^2, with
       f = 1 GHz and the corner's VDD, and the simulated power over it
   * - ``delay_hand_ps``, ``delay_hand_ratio``
     - the hand estimate of section 8 and its ratio to ``delay_ps``
   * - ``cl_held_ff``, ``cl_with_ff``, ``coupling_ff``, ``cl_linearity``
     - the track with CKB held low and with CKB moving with CK, their
       difference, and CL less ``cl_held_ff`` over that difference
       (section 3)

The bench exits with an error, and prints no figure, when ngspice fails, a
wave or a printed row is missing or unreadable, an environment variable is
missing, Y does not reach within 10% of each rail, a delay exceeds half a
period, an edge's charge has the wrong sign or the three track figures do
not fall in order. It prints its figures and then exits with an error when
the hand estimate lies outside 0.71 to 1.41 of the simulated delay, or
``cl_linearity`` outside 0.71 to 1.41.

3. Input capacitance, load and stage count
==========================================

The figures below come from ``signoff sim signoff/evslice.toml taper
--corner tt --out build/sim_tt`` and ``--corner ss --out build/sim_ss``, as
``make taper-sweep`` ran them in the clean-clone CI run of 2026-12-20. The
``signoff run`` of that CI run printed the same figures.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - corner
     - Cin (fF)
     - CL (fF)
     - n = ln(CL/Cin)
     - (CL/Cin)^(1/3)
   * - tt
     - 5.74
     - 148.3
     - 3.25
     - 2.96
   * - ss
     - 5.51
     - 147.5
     - 3.29
     - 2.99

The locked row ``taper_stage_count`` holds n between 2.5 and 3.5 at both
corners, and it is met. CL is larger than the plan's estimate of about
110 fF. The first stage of 1.4 um (N) is sized from the extracted track.

CL counts the coupling between the CK and CKB tracks twice, since CKB moves
against CK. The bench also drives the track with CKB held low, where the
coupling counts once, and with CKB moving with CK, where it does not count.
The three must step down by equal amounts, and the bench fails when the
upper step is outside 0.71 to 1.41 times the lower. The figures of
``signoff sim signoff/evslice.toml taper`` on 2026-12-20, after that check
was added, are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - corner
     - CL (fF)
     - CKB held (fF)
     - CKB with CK (fF)
     - coupling (fF)
     - upper over lower step
   * - tt
     - 148.3
     - 111.1
     - 71.0
     - 40.0
     - 0.93
   * - ss
     - 147.5
     - 109.0
     - 68.9
     - 40.1
     - 0.96

As a hand check, 16 CK pins and 16 CKB pins of ``evs_latch_tg`` at the tt
Liberty's 2.41 and 2.28 fF make 75.0 fF, 6% above the 71.0 fF of the track
with CKB moving with CK. With CKB held the track reads 111 fF, the plan's
113 fF.

4. Choice of taper
==================

Without drain capacitance a taper of e gives the least delay and the stages
contribute equal delays, as the article states. Each stage's drain
capacitance adds to the load that it drives, which favours fewer, larger
steps, so the best taper lies above e (section 5). With three stages the
stage-count row allows tapers from exp(2.5/3) = 2.30 to exp(3.5/3) = 3.21.
The cell is drawn with a taper of 3, and the extracted cell and track give an
effective taper of 2.96 at tt and 2.99 at ss. It lies above e, below the
optimum that the measured drain capacitance predicts, and inside the row.

5. Drain capacitance and the optimum taper
==========================================

Cd/Cg is measured on ``evs_clkbuf_taper_inv``, a one-stage buffer of
2.2 um (N) and 3.3 um (P) extracted by ``make taper-cells``. Cg is the charge
at A over the swing, mean of both edges, with Y free. Cd is the charge at Y
over the swing with A held at each rail, mean of both rails. Because the
device that A turns on conducts while Y is forced away from its rail, Y is
ramped in 0.5 and 1 ps and the charge is taken to zero ramp time (twice the
first less the second). The wires on A and Y are included. With
t(k) proportional to k + Cd/Cg, the delay per e-fold (k + Cd/Cg) / ln k is
least where k (ln k - 1) = Cd/Cg. The figures below come from
``make taper-sweep`` on 2026-12-20.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - corner
     - Cg (fF)
     - Cd (fF)
     - Cd/Cg
     - optimum k
   * - tt
     - 9.49
     - 4.91
     - 0.518
     - 3.20
   * - ss
     - 9.13
     - 5.00
     - 0.547
     - 3.22

The article gives "around three to four" with drain capacitance. Cd is taken
with A held, so the gate-to-drain capacitance of the stage counts once,
while in a switching stage A and Y move in opposite directions. The sweep of
section 6 measures the delay itself.

6. Taper sweep
==============

``benches/taper_sweep.py`` (``make taper-sweep``) drives seven extracted
three-stage buffers of first stage 0.5 um (N) and tapers 2 to 6, drawn by
``python -m evslice.taper_sweep`` and extracted with
``signoff/taper_sweep.toml``. Each is driven at A by the bench's 1 GHz input
and loaded at Y by k times the gate capacitance of its last stage, scaled by
width from the inverter's Cg. The second stage, N1 50% to N2 50%, mean of
both edges, has a real input slope and a real load of taper k, and gives the
stage delay t(k). The delay per e-fold is tau(k) = t(k) / ln k, and the
delay into the row cell's load from its input is ln(CL/Cin) tau(k), with
ln(CL/Cin) from section 3. The results of ``make taper-sweep`` on
2026-12-20 are listed below (``build/taper/sweep_tt.csv`` and
``sweep_ss.csv``).

.. list-table::
   :header-rows: 1
   :widths: 10 15 15 15 15 15 15

   * - k
     - t(k), tt (ps)
     - tau(k), tt (ps)
     - into CL, tt (ps)
     - t(k), ss (ps)
     - tau(k), ss (ps)
     - into CL, ss (ps)
   * - 2
     - 39.8
     - 57.4
     - 186.7
     - 63.8
     - 92.1
     - 302.5
   * - 2.5
     - 44.3
     - 48.3
     - 157.2
     - 70.5
     - 77.0
     - 252.9
   * - 3
     - 52.3
     - 47.6
     - 154.8
     - 83.5
     - 76.0
     - 249.7
   * - 3.5
     - 56.7
     - 45.2
     - 147.1
     - 90.0
     - 71.9
     - 236.2
   * - 4
     - 61.4
     - 44.3
     - 144.1
     - 97.3
     - 70.2
     - 230.7
   * - 5
     - 72.9
     - 45.3
     - 147.4
     - 114.5
     - 71.1
     - 233.8
   * - 6
     - 86.2
     - 48.1
     - 156.4
     - 132.3
     - 73.8
     - 242.6

The plot below shows the delay into CL against k at both corners, with the
optimum of section 5 and the row's largest taper. The file
``doc/clkbuf_taper_sweep.svg`` is ``build/taper/sweep.svg`` as
``make taper-sweep`` wrote it on 2026-12-20.

.. figure:: clkbuf_taper_sweep.svg

   Delay into the row cell's CL against taper, extracted buffers.

tau(k) does not fall smoothly from point to point, and the point at k = 3
lies above a line through its neighbours at both corners. The buffers differ
in finger count and finger width (0.50 to 0.74 um of NMOS) as well as in
taper, and the sweep does not separate these.

7. Cost of the row's limit
==========================

At both corners the sweep's least delay into CL lies at k = 4, above the
row's largest taper of 3.21. The delay into CL at k = 3.21, interpolated
between the points at 3 and 3.5, is 151.5 ps at tt and 244.0 ps at ss,
against 144.1 and 230.7 ps at k = 4. The row's limit thus costs 7.4 ps (5.1%)
at tt and 13.3 ps (5.8%) at ss against the sweep's optimum, as
``make taper-sweep`` printed on 2026-12-20. From the table of section 6, a
taper of 3, the cell's, costs 10.7 ps (7.4%) and 19.0 ps (8.2%). The optimum
predicted from
Cd/Cg (3.20 at tt, 3.22 at ss) lies at the row's limit, below the sweep's.
The sweep has no point between 3.5 and 5, so its optimum is known to lie in
that range only.

8. Delay and its hand check
===========================

The delays below come from the runs of section 3.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - corner
     - Y rising (ps)
     - Y falling (ps)
     - mean (ps)
     - hand, rising (ps)
     - hand, falling (ps)
     - hand / simulated
   * - tt
     - 142.4
     - 130.9
     - 136.7
     - 160.5
     - 147.1
     - 1.13
   * - ss
     - 220.3
     - 205.6
     - 212.9
     - 253.8
     - 236.1
     - 1.15

The delay is a stretch row (``taper_delay``) and gates nothing. The hand
estimate sums R C over the stages. R = VDD / (2 Ieff), where Ieff of 1 um of
each device is the mean of its current with the gate at the rail and the
drain half way and with the gate half way and the drain at the far rail,
from a DC run at the corner. Ieff is 188 uA/um (N) and 95.0 uA/um (P) at tt,
and 101 and 54.0 uA/um at ss. C is the next stage's gate, scaled by width
from the measured Cin less the wire on A (1.48 fF/um at tt), this stage's
drain, scaled from the last stage's charge at Y with A held (0.287 fF/um at
tt, 0.330 at ss), and the wire on the stage's output. The last stage drives
CL. The loads at tt are 20.0, 59.6 and 165.2 fF. Y falls through the NMOS of
stages 1 and 3 and the PMOS of stage 2, and rises through the others. The
hand estimate orders the edges as the simulation does, with Y rising more
slowly at both corners. The bench refuses a ratio outside
0.71 to 1.41, which any passing ratio leaves when either delay is off by a
factor of 2 (``tests/test_taper_bench.py``).

9. Power against equation (4)
=============================

The power below comes from the runs of section 3.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - corner
     - simulated (uW)
     - equation (4) (uW)
     - ratio
   * - tt
     - 404.1
     - 333.0
     - 1.21
   * - ss
     - 323.0
     - 268.4
     - 1.20

The locked row ``taper_power_ratio`` holds the ratio between 0.9 and 2.0,
and it is met. Equation (4) sums a geometric series of stage inputs with
ratio e, from Cin up to CL, and counts Cin, which A's source charges and the
buffer's supply does not. It leaves out the drain capacitance, the wires on
N1, N2 and Y, and the current that flows through both devices of a stage
while its input crosses. At tt the capacitance that the buffer's supply
charges, from the figures above, is 62.2 fF of gate on N1 and N2, 13.1 fF of
drain, 21.3 fF of wire and 148.3 fF of CL, 244.8 fF in all, which gives
352.5 uW at 1 GHz and 1.2 V. The remaining 51.5 uW (13% of the simulated
power) is crossing current and what the charge-over-swing figures miss. The
article's own example is 740 uW simulated against 700 uW from equation (4),
and it names the crossing current as the difference.
