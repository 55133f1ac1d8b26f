..
   ----------------------------------------------------------------------------
   sizing.rst: device sizes of the slices and their reasons
   ----------------------------------------------------------------------------

============
Device sizes
============

1. Rows
=======

Every slice draws its devices in two rows between the rails. The NMOS row
holds Activ from y = 0.48 to 1.22 um and the PMOS row from 2.16 to 3.28 um,
so the widest unfolded devices are 0.74 um (N) and 1.12 um (P). The NMOS row
starts 0.30 um above the ptap's pSD (rule pSD.j of the SG13G2 Layout Rules,
section 5.10), and the PMOS row ends 0.32 um below the PMOS pSD edge
(pSD.i). All devices are ``sg13_lv_nmos`` and ``sg13_lv_pmos`` with
L = 0.13 um.

2. evs_latch_tg
===============

The T-gate static latch follows Figure 3(a) of "Fifty Applications of the
CMOS Inverter, Part 1" (section The T-Gate Static Latch). It is transparent
while CK is high and holds while CK is low. Its devices are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 30 14 14

   * - device
     - role
     - W (um)
     - L (um)
   * - MN1, MP1
     - input T-gate, D to X
     - 0.74, 1.12
     - 0.13
   * - MN2, MP2
     - feedback T-gate, F to X
     - 0.74, 1.12
     - 0.13
   * - MN3, MP3
     - keeper inverter, QN to F
     - 0.74, 1.12
     - 0.13
   * - MN4, MP4
     - output inverter, X to QN
     - 0.74, 1.12
     - 0.13

Every device takes the full row width. The P to N ratio of 1.51 centres the
switching threshold near VDD/2 (the plan's schematic inverter gives
VM = 0.606 V at tt with this pair), and the same pair is the one with which
the plan's schematic T-gate divider divided to 4 GHz at tt, so the extracted
figures can be set against those runs.

The keeper (MN2, MP2, MN3 and MP3) is drawn at full size. Finding R5 of the
design review puts the keeper width below which a writer overpowers it, with
CK and CKB swapped on the feedback T-gate, at about 0.6 um (N) and 0.9 um
(P), and this keeper is above it. In normal operation the feedback T-gate is
off while the input T-gate is on, so the keeper fights the writer only during
CK to CKB skew. How the swapped-clock fault shows on this keeper has not been
simulated; it is planted with the divider, where ``step_ns = 20000`` stays in
place as the plan asks.

The PMOS row runs the T-gate section in the reverse order of the NMOS row
(N: D, CK, X, CKB, F; P: F, CK, X, CKB, D). Each clock is then one straight
poly column, with no split gates, and D and F cross in Metal2. The slice is
4.80 um wide (10 pitches), 18.14 um2 against 30.84 um2 for
``sg13g2_dlhq_1``.

3. evs_latch_c2mos
==================

The tristate static latch follows Figure 4(a) of "Fifty Applications of the
CMOS Inverter, Part 1" (section The Tristate Static Latch). A clocked input
inverter drives X while CK is high, an output inverter drives Q, and a
clocked feedback inverter from Q holds X while CK is low, so Q follows D.
Its devices are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 30 14 14

   * - device
     - role
     - W (um)
     - L (um)
   * - MN1, MN2, MP1, MP2
     - input tristate inverter (D, then CK or CKB next to X)
     - 0.74, 1.12
     - 0.13
   * - MN3, MN4, MP3, MP4
     - feedback tristate inverter (Q, then CKB or CK next to X)
     - 0.74, 1.12
     - 0.13
   * - MN5, MP5
     - output inverter, X to Q
     - 0.74, 1.12
     - 0.13

Every device takes the full row width, as in ``evs_latch_tg``, so the three
latch types are compared at equal device widths. The stacks are not widened
to make up for their two devices in series, so each stack carries roughly
half the current of one device of its width. Both clocks are straight poly columns and the
data gates are split: the outer columns carry D on the NMOS side and Q on
the PMOS side, and the reverse. The slice is 4.32 um wide (9 pitches),
16.33 um2 against 30.84 um2 for ``sg13g2_dlhq_1``.

4. evs_latch_dynamic
====================

The dynamic latch follows Figure 6(a) of the same article (section The
Dynamic Latch): a T-gate from D to X and an inverter from X to QN. X holds
the state on its gate and junction capacitance while CK is low. Its devices
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 30 14 14

   * - device
     - role
     - W (um)
     - L (um)
   * - MN1, MP1
     - T-gate, D to X
     - 0.74, 1.12
     - 0.13
   * - MN2, MP2
     - inverter, X to QN
     - 0.74, 1.12
     - 0.13

The article sizes the T-gate PMOS at twice the NMOS, and the inverter the
same. The 1.51 ratio of the rows is kept instead, for the same threshold and
the same widths as the static latches. The T-gate's NMOS and PMOS stand in
different columns with a poly column each, so neither clock gate is split,
and D crosses over X in Metal2. The slice is 3.36 um wide (7 pitches),
12.70 um2 against 30.84 um2 for ``sg13g2_dlhq_1``.

5. Dividers
===========

``evs_div2_tg``, ``evs_div2_c2mos`` and ``evs_div2_dynamic`` wrap two
copies of their latch slice, drawn exactly as the latch PCell draws it.
The master is open while CK is high and the slave while CKB is high, and
the slave's clock columns are tapped by the other spine track. A loop
inverter drives the master's input from the slave's output S, and output
inverters give Q (the inverse of L) and QB (the inverse of S), so Q toggles
after each fall of CK. The three inverters use 0.74/1.12 um devices, the
same as the latches.

CK and CKB join the two latches on Metal3 segments on the spine tracks,
0.20 um wide at y = 1.68 and 2.10 um, which end 0.21 um short of each side
of the divider. These are the divider tile's own clock segments of the
plan (section 2 of the architecture), drawn in the row cell so that the
divider is one circuit for LVS, characterisation and routing. The loop
returns to the master on a third Metal3 track at y = 2.52 um, 0.22 um above
the CKB segment. The dividers are 12.48, 11.52 and 9.60 um wide, 47.17,
43.55 and 36.29 um2 against 52.62 um2 for ``sg13g2_dfrbp_1``.

With CK and CKB swapped on the master's feedback T-gate (the planted fault
``swapped_clock``) the keeper of section 2 fights the writer while the
master is open and floats while it should hold. In a copy with the patch
applied, ``logic`` of ``evs_div2_tg`` failed at tt and at ss
(``signoff run signoff/evslice.toml --only logic`` on 2026-12-19, with
``step_ns = 20000``), and the ``faults`` check of the whole run catches it.

6. evs_clkbuf_taper
===================

The tapered buffer is three inverters, each three times as wide as the one
before, with every PMOS 1.5 times its NMOS. The first stage is 1.4 um (N)
and 2.1 um (P), so that its input capacitance lies near CL/27 for the
extracted CK track of ``evs_latch_tg_x32``. Stages wider than the rows are
split into equal fingers of 0.70 um (N) and 1.05 um (P): 2, 6 and 18
fingers. The cell is 15.36 um wide (32 pitches), 58.06 um2. Its sizing, the
measured Cin and CL and the choice of taper are in ``doc/clkbuf_taper.rst``.

7. evs_clkmux2
==============

The clock mux is two T-gates and two inverters. S is inverted inside to SB,
the T-gate of A0 conducts while S is low and that of A1 while S is high, and
an output inverter drives X, so X = !(S ? A1 : A0). Its devices are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 14 30 14 14

   * - device
     - role
     - W (um)
     - L (um)
   * - MN1, MP1
     - select inverter, S to SB
     - 0.74, 1.12
     - 0.13
   * - MN2, MP2
     - T-gate of A0, on while S is low
     - 0.74, 1.12
     - 0.13
   * - MN3, MP3
     - T-gate of A1, on while S is high
     - 0.74, 1.12
     - 0.13
   * - MN4, MP4
     - output inverter, M to X
     - 0.74, 1.12
     - 0.13

Every device takes the full row width, the pair of the latches. The T-gates
follow the T-gate latch's drawing: the NMOS row runs A1, S, M, SB, A0 and the
PMOS row A0, S, M, SB, A1, so S and SB are straight poly columns and A0 and
A1 cross over in Metal2. The cell is 4.80 um wide (10 pitches), 18.144 um2,
the area of ``sg13g2_mux2_1``.

8. evs_clkgate
==============

The clock gate is the C2MOS latch with its clocks exchanged, so it is
transparent while CK is low, and a NOR of CKB and the latch node X, which
holds the inverse of EN. X falls only through the input stack's NMOS, which
CKB gates, so X cannot fall before CKB has risen after CK falls, and the NOR
cannot pulse while CK is low. Its devices are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 30 14 14

   * - device
     - role
     - W (um)
     - L (um)
   * - MN1, MP1
     - clock inverter, CK to CKB
     - 0.74, 0.60
     - 0.13
   * - MN2, MN3, MP2, MP3
     - input tristate inverter, EN to X, on while CK is low
     - 0.74, 1.12
     - 0.13
   * - MN4, MN5, MP4, MP5
     - feedback tristate inverter, Q to X, on while CK is high
     - 0.74, 1.12
     - 0.13
   * - MN6, MP6
     - latch inverter, X to Q
     - 0.74, 1.12
     - 0.13
   * - MN7, MN8, MP7, MP8
     - NOR of CKB and X to GCK
     - 0.74, 1.12
     - 0.13

GCK rises one inverter and the NOR's series PMOS after CK rises, and falls
one inverter and one NMOS after CK falls. With a full-width clock inverter
the glitch check (``python -m evslice.glitch`` on the extracted cell,
2026-12-20) found GCK's pulse 24.3 ps (tt) and 39.2 ps (ss) shorter than
CK's, 0.8835 and 0.8823 of CK's high time at 2.4 and 1.5 GHz. The clock
inverter's PMOS is therefore 0.60 um, which delays CKB's rise, and so GCK's
fall, by about as much. Schematic runs of the gate alone (1.5 fF on X and
1 fF on GCK for the wiring, 6 fF of load, 2026-12-20; the decks were not
kept) put the pulse at 0.850 of CK's high time with the full-width
inverter, 0.987 (tt) and 0.991 (ss) with the 0.60 um PMOS, and 0.978 with a
0.42 um NOR NMOS instead, while narrowing every NMOS of the inverter and
the NOR together left it near 0.87. The extracted cell's steady-state pulse
with the 0.60 um PMOS is given in ``doc/results.rst``.

The narrow PMOS shares its VDD column
with the NOR's full-width PMOS, so the two islands join in one L-shaped
Activ. CKB returns from the inverter to the latch in Metal3, over X's Metal2
loop, so the cell carries Metal3 where the slices keep it free; it is no
array tile. The cell is 6.72 um wide (14 pitches), 25.402 um2, against
27.216 um2 of ``sg13g2_lgcp_1``.

9. Areas
========

The areas above were measured by the ``lvs`` check of
``signoff run signoff/evslice.toml`` on 2026-12-19 (figures
``CELL.area_um2``), that of ``evs_clkbuf_taper`` by the same check in
the clean-clone CI run of 2026-12-20, and those of ``evs_clkmux2`` and
``evs_clkgate`` by the same check run on the two cells alone on
2026-12-20.
