# ----------------------------------------------------------------------------
# clkmux2.py: 2:1 T-gate clock mux with inverting output
# ----------------------------------------------------------------------------
#
# The T-gates take the T-gate latch's crossing: NMOS row A1 S M SB A0, PMOS
# row A0 S M SB A1, so S and SB are straight poly columns and A0 and A1
# cross over in Metal2. The select inverter and the output inverter share
# one rail column to the right.

from .. import template
from ..devices import Diffusion, Gate, Painter
from ..rules import value
from ..template import Frame
from . import Cell, Kit, Pin, SUPPLIES

WIDTH_N   = template.WIDTH_N
WIDTH_P   = template.WIDTH_P
SLICE     = 4800

# ---- column centres --------------------------------------------------------

A_JOG     = 450            # A1 leaves Metal1 here
D0        = 880            # N: A1   P: A0
G0        = D0 + 430       # S
D1        = G0 + 410       # M
G1        = D1 + 410       # SB
D2        = G1 + 410       # N: A0   P: A1
D3        = D2 + 510       # SB, select inverter's drain
G2        = D3 + 365       # S, its Via1 landing clear of the SB column
D4        = G2 + 265       # VSS and VDD, clear of G2's landing
G3        = D4 + 300       # M, off D4 for its via's landing
D5        = G3 + 365       # X

# ---- Metal2 tracks ---------------------------------------------------------

A1_OVER   = 3000           # A1 over the PMOS row
A0_UNDER  = 650            # A0 over the NMOS row
M_UNDER   = 1060           # M over the NMOS row, 210 nm above A0's landing
A0_UP     = 2500           # A0's via on the PMOS row

# ---- pins ------------------------------------------------------------------

X_WIDE    = 130            # X's column widened outward to hold a router's Via1 landing


def draw(layout, cell):
    paint = Painter(layout, cell)
    template.draw_frame(layout, cell, Frame(SLICE))
    n_bottom, p_top = template.NMOS_ROW[0], template.PMOS_ROW[1]
    track_n, track_p = template.GATE_TRACK_N, template.GATE_TRACK_P
    m1, m2 = value("M1.a"), value("Mn.a")

    # devices
    paint.mos_row("n", n_bottom, WIDTH_N, [
        Diffusion(D0, "A1"), Gate(G0, "S"), Diffusion(D1, "M"), Gate(G1, "SB"), Diffusion(D2, "A0")],
        "VSS", "MN")
    paint.mos_row("p", p_top - WIDTH_P, WIDTH_P, [
        Diffusion(D0, "A0"), Gate(G0, "S"), Diffusion(D1, "M"), Gate(G1, "SB"), Diffusion(D2, "A1")],
        "VDD", "MP")
    paint.mos_row("n", n_bottom, WIDTH_N, [
        Diffusion(D3, "SB"), Gate(G2, "S"), Diffusion(D4, "VSS"), Gate(G3, "M"), Diffusion(D5, "X")],
        "VSS", "MN")
    paint.mos_row("p", p_top - WIDTH_P, WIDTH_P, [
        Diffusion(D3, "SB"), Gate(G2, "S"), Diffusion(D4, "VDD"), Gate(G3, "M"), Diffusion(D5, "X")],
        "VDD", "MP")

    # gates
    bottom, top = n_bottom - value("Gat.c"), p_top + value("Gat.c")
    for x in (G0, G1, G2, G3):
        paint.poly(x, bottom, top)
    paint.poly_contact(G0, track_p, via=True)
    paint.poly_contact(G1, track_n)
    paint.poly_contact(G2, track_p, via=True)
    paint.poly_contact(G3, track_n, via=True)

    # rails
    paint.rail_stubs(D4)

    # gate landings grown to the least Metal1 area, S's downward clear of the PMOS contacts
    paint.gate_landing(G0, track_p)
    paint.gate_landing(G3, track_n)
    half = value("V1.a") // 2 + value("V1.c")
    top = track_p + value("V1.a") // 2 + value("V1.c1")
    paint.box("Metal1", G2 - half, top - 430, G2 + half, top)

    # A1: NMOS row up to a jog, Metal2 over to the PMOS row
    paint.wire("Metal1", m1, (D0, 1000), (D0, track_p), (A_JOG, track_p))
    paint.via1(A_JOG, track_p)
    paint.wire("Metal2", m2, (A_JOG, track_p), (A_JOG, A1_OVER), (D2, A1_OVER))
    paint.via1(D2, A1_OVER)

    # A0: NMOS row, Metal2 under to the PMOS row
    paint.via1(D2, A0_UNDER, vertical=False)
    paint.wire("Metal2", m2, (D2, A0_UNDER), (D0, A0_UNDER), (D0, A0_UP))
    paint.via1(D0, A0_UP)

    # M: both rows, then Metal2 to the output inverter's gate
    paint.drain_strip(D1)
    paint.via1(D1, M_UNDER, vertical=False)
    paint.wire("Metal2", m2, (D1, M_UNDER), (G3, M_UNDER), (G3, track_n))

    # S: both gates joined in Metal2 between the rows
    paint.wire("Metal2", m2, (G0, track_p), (G2, track_p))

    # SB: select inverter's drain to the T-gates' gate
    paint.drain_strip(D3)
    paint.wire("Metal1", m1, (G1, track_n), (D3, track_n))

    # X: output inverter
    paint.drain_strip(D5)

    # pins
    paint.pin_column("A1", D0, template.PIN_LOW)
    paint.pin_column("A0", D2, template.PIN_LOW)
    paint.pin("Metal1", "S", G2 - half, top - 430, G2 + half, top)
    paint.box("Metal1", D5 - template.PIN_HALF, template.PIN_FULL[0], D5 + X_WIDE, template.PIN_FULL[1])
    paint.pin("Metal1", "X", D5 - template.PIN_HALF, template.PIN_FULL[0], D5 + X_WIDE, template.PIN_FULL[1])
    return paint


# ---- description -----------------------------------------------------------

CELL = Cell(
    name     = "evs_clkmux2",
    kind     = "combinational",
    pins     = (Pin("A0", "input", "data"), Pin("A1", "input", "data"), Pin("S", "input", "select"),
                Pin("X", "output", "output"), *SUPPLIES),
    function = {"X": "!((S & A1) | (!S & A0))"},
    kit      = (Kit("sg13g2_mux2_1", "A0", "combinational", "X"),),
    draw     = draw,
    width    = SLICE,
)

CELLS = [CELL]
