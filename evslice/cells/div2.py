# ----------------------------------------------------------------------------
# div2.py: divide-by-2 wrapper around two latch slices
# ----------------------------------------------------------------------------
#
# Master latch open while CK is high, slave latch open while CKB is high,
# loop inverter from the slave back to the master, one output inverter on
# each loop node. The latches are the slices as drawn; the slave's clock
# columns are simply tapped by the other spine track.
#
# CK and CKB join the latches on Metal3 segments on the spine tracks, which
# end short of the divider's sides so that a chain of dividers keeps each
# tile's clocks apart. The loop returns to the master on a third Metal3
# track, 0.22 um above the CKB segment.

from dataclasses import dataclass

from .. import template
from ..devices import Diffusion, Gate, Painter, stamp
from ..rules import value
from ..template import Frame
from . import Cell, Kit, Pin, SUPPLIES, clocks

SECTION   = 2880           # loop and output inverters
SPINE_GAP = 210            # Metal3 segment short of each side


@dataclass(frozen=True)
class Latch:
    module: object
    out_x: int             # output's Metal2 under the hop track
    in_x: int              # input's Metal2 reached from the hop track, or None where Metal1 joins them
    loop_x: int            # input's Metal2 under the loop track


# ---- inverter section, from its left edge ----------------------------------

E0        = 150            # QB
G1        = E0 + 365       # S, contact with the slave's output via
E1        = G1 + 265       # VSS and VDD
G2        = E1 + 255       # S
E2        = G2 + 340       # L, loop inverter output
E3        = E2 + 510       # VSS and VDD, past the break
G3        = E3 + 255       # L
E4        = G3 + 340       # Q


def width(latch):
    return 2 * latch.module.SLICE + SECTION


def draw(layout, cell, latch):
    body = latch.module.SLICE
    total = width(latch)
    paint = Painter(layout, cell)
    template.draw_frame(layout, cell, Frame(total))
    m1, m2 = value("M1.a"), value("Mn.a")
    hop, loop = template.HOP_Q, template.LOOP_TRACK
    track_n, track_p = template.GATE_TRACK_N, template.GATE_TRACK_P

    # master and slave
    stamp(layout, cell, latch.module.draw, 0)
    stamp(layout, cell, latch.module.draw, body)

    # master output to slave input
    if latch.in_x is None:
        paint.wire("Metal1", m1, (latch.out_x, track_n), (body + latch.module.C1, track_n))
    else:
        paint.wire("Metal2", m2, (latch.out_x, hop), (body + latch.in_x, hop))

    # inverter section
    x0 = 2 * body
    n_bottom, p_top = template.NMOS_ROW[0], template.PMOS_ROW[1]
    for kind_, bottom, size, rail in (("n", n_bottom, latch.module.WIDTH_N, "VSS"),
                                      ("p", p_top - latch.module.WIDTH_P, latch.module.WIDTH_P, "VDD")):
        paint.mos_row(kind_, bottom, size, [
            Diffusion(x0 + E0, "QB"), Gate(x0 + G1, "S"), Diffusion(x0 + E1, rail), Gate(x0 + G2, "S"),
            Diffusion(x0 + E2, "L")], rail, "M" + kind_.upper())
        paint.mos_row(kind_, bottom, size, [
            Diffusion(x0 + E3, rail), Gate(x0 + G3, "L"), Diffusion(x0 + E4, "Q")], rail, "M" + kind_.upper())
    cap = value("Gat.c")
    for x in (G1, G2, G3):
        paint.poly(x0 + x, n_bottom - cap, p_top + cap)
    paint.poly_contact(x0 + G1, track_p, via=True)
    paint.poly_contact(x0 + G2, track_p)
    paint.poly_contact(x0 + G3, track_n)
    for x in (E1, E3):
        paint.rail_stubs(x0 + x)
    for x in (E0, E2, E4):
        paint.drain_strip(x0 + x)

    # S: slave output to both inverters on S
    paint.wire("Metal2", m2, (body + latch.out_x, hop), (x0 + G1, hop), (x0 + G1, track_p))
    paint.wire("Metal1", m1, (x0 + G1, track_p), (x0 + G2, track_p))

    # L: loop inverter to the Q inverter, and back on Metal3 to the master's input
    paint.wire("Metal1", m1, (x0 + E2, track_n), (x0 + G3, track_n))
    paint.landing(x0 + E2, loop)
    paint.via2(x0 + E2, loop)
    paint.via2(latch.loop_x, loop)
    paint.wire("Metal3", template.TRACK_WIDTH, (latch.loop_x, loop), (x0 + E2, loop))

    # clocks: the slave's CK column is the divider's CKB and the reverse
    half = template.TRACK_WIDTH // 2
    for y in (template.SPINE_CK, template.SPINE_CKB):
        paint.box("Metal3", SPINE_GAP, y - half, total - SPINE_GAP, y + half)
    paint.via2(latch.module.CK_X, template.SPINE_CK)
    paint.via2(latch.module.CKB_X, template.SPINE_CKB)
    paint.via2(body + latch.module.CK_X, template.SPINE_CKB)
    paint.via2(body + latch.module.CKB_X, template.SPINE_CK)

    # pins
    paint.pin("Metal3", "CK", SPINE_GAP, template.SPINE_CK - half, SPINE_GAP + 2 * half, template.SPINE_CK + half)
    paint.pin("Metal3", "CKB", SPINE_GAP, template.SPINE_CKB - half, SPINE_GAP + 2 * half, template.SPINE_CKB + half)
    # Q and QB widen outward, clear of the gate landings on their inner side, to hold a router's Via1
    land = value("V1.a") + 2 * value("V1.c")
    low, high = template.PIN_FULL
    q = (x0 + E4 - m1 // 2, low, x0 + E4 - m1 // 2 + land, high)
    qb = (x0 + E0 + m1 // 2 - land, low, x0 + E0 + m1 // 2, high)
    paint.box("Metal1", *q)
    paint.box("Metal1", *qb)
    paint.pin("Metal1", "Q", *q)
    paint.pin("Metal1", "QB", *qb)
    return paint


def describe(name, latch):
    """The divider built around latch, with its drawing."""
    def draw_divider(layout, cell):
        return draw(layout, cell, latch)

    return Cell(
        name     = name,
        kind     = "flip-flop",
        pins     = (*clocks(), Pin("Q", "output", "output"), Pin("QB", "output", "output"), *SUPPLIES),
        function = {"Q": "IQ", "QB": "IQN"},
        state    = {"group": "ff", "clocked_on": "!CK", "next_state": "IQN"},
        kit      = (Kit("sg13g2_dfrbp_1", "CLK", "rising_edge", "Q"),),
        draw     = draw_divider,
        width    = width(latch),
        parts    = (latch.module.CELL,),
        family   = latch.module.CELL.family,
        dynamic  = latch.module.CELL.dynamic,
    )
