# ----------------------------------------------------------------------------
# latch_tg.py: T-gate static latch slice
# ----------------------------------------------------------------------------
#
# The PMOS row runs in the reverse order of the NMOS row in the T-gate
# section (N: D CK X CKB F, P: F CK X CKB D), so each clock is one straight
# poly column and no gate is split. D and F cross over in Metal2 instead.

from .. import template
from ..rules import value
from ..devices import Diffusion, Gate, Painter
from ..template import Frame
from . import Cell, Kit, Pin, SUPPLIES, Tiling, clocks

WIDTH_N   = template.WIDTH_N
WIDTH_P   = template.WIDTH_P
SLICE     = 4800

# ---- column centres --------------------------------------------------------

D0        = 880            # N: D   P: F
C1        = D0 + 430       # CK; 430 nm keeps a router's via on the pin clear of F
D1        = C1 + 410       # X
C2        = D1 + 410       # CKB
D2        = C2 + 410       # N: F   P: D
D2B       = D2 + 510       # F, past the break in the PMOS row
C3        = D2B + 340      # QN, keeper inverter
D3        = C3 + 255       # VSS and VDD
C4        = D3 + 300       # X, output inverter; off D3 for its via's landing
D4        = C4 + 365       # QN

# ---- crossings -------------------------------------------------------------

D_JOG     = D0 - 430       # D leaves Metal1 here
D_OVER    = 3000           # D's Metal2 over the PMOS row
F_UNDER   = 650            # F's Metal2 over the NMOS row
X_UNDER   = 1060           # X's Metal2 over the NMOS row, 210 nm above F's
F_UP      = 2500           # F's via on the PMOS row

# ---- landings of the array's spine and hop vias ---------------------------

CK_X      = C1
CKB_X     = C2
HOP_IN    = D_JOG
HOP_OUT   = D4


def draw(layout, cell):
    paint = Painter(layout, cell)
    template.draw_frame(layout, cell, Frame(SLICE))
    n_bottom, p_top = template.NMOS_ROW[0], template.PMOS_ROW[1]
    track_n, track_p = template.GATE_TRACK_N, template.GATE_TRACK_P
    m1, m2 = value("M1.a"), value("Mn.a")

    # devices
    paint.mos_row("n", n_bottom, WIDTH_N, [
        Diffusion(D0, "D"), Gate(C1, "CK"), Diffusion(D1, "X"), Gate(C2, "CKB"), Diffusion(D2, "F"),
        Diffusion(D2B, "F"), Gate(C3, "QN"), Diffusion(D3, "VSS"), Gate(C4, "X"), Diffusion(D4, "QN")],
        "VSS", "MN")
    paint.mos_row("p", p_top - WIDTH_P, WIDTH_P, [
        Diffusion(D0, "F"), Gate(C1, "CK"), Diffusion(D1, "X"), Gate(C2, "CKB"), Diffusion(D2, "D")],
        "VDD", "MP")
    paint.mos_row("p", p_top - WIDTH_P, WIDTH_P, [
        Diffusion(D2B, "F"), Gate(C3, "QN"), Diffusion(D3, "VDD"), Gate(C4, "X"), Diffusion(D4, "QN")],
        "VDD", "MP")

    # gates
    bottom, top = n_bottom - value("Gat.c"), p_top + value("Gat.c")
    for x in (C1, C2, C3, C4):
        paint.poly(x, bottom, top)
    paint.poly_contact(C1, track_p, via=True)
    paint.poly_contact(C2, track_p, via=True)
    paint.poly_contact(C3, track_p)
    paint.poly_contact(C4, track_n, via=True)

    # rails
    paint.rail_stubs(D3)

    # gate landings grown to the least Metal1 area
    paint.gate_landing(C1, track_p)
    paint.gate_landing(C2, track_p)
    paint.box("Metal1", C4 - 220, track_n - 110, C4 - 105, track_n + 145)

    # D: NMOS row up to a jog, Metal2 over to the PMOS row
    paint.wire("Metal1", m1, (D0, 1000), (D0, track_p), (D_JOG, track_p))
    paint.via1(D_JOG, track_p)
    paint.wire("Metal2", m2, (D_JOG, track_p), (D_JOG, D_OVER), (D2, D_OVER))
    paint.via1(D2, D_OVER)

    # X: both rows, then Metal2 to the output inverter's gate
    paint.drain_strip(D1)
    paint.via1(D1, X_UNDER, vertical=False)
    paint.wire("Metal2", m2, (D1, X_UNDER), (C4, X_UNDER), (C4, track_n))

    # F: keeper output to both feedback devices
    paint.box("Metal1", D2 - m1 // 2, 550, D2B + m1 // 2, 1150)
    paint.drain_strip(D2B)
    paint.via1(D2, F_UNDER, vertical=False)
    paint.wire("Metal2", m2, (D2, F_UNDER), (D0, F_UNDER), (D0, F_UP))
    paint.via1(D0, F_UP)

    # QN: output to the keeper's gate, and a Metal2 landing under the hop
    paint.drain_strip(D4)
    paint.wire("Metal1", m1, (C3, track_p), (D4, track_p))
    paint.landing(D4, template.HOP_Q)

    # clock pins, under both spine tracks
    ck = paint.clock_stub(C1)
    ckb = paint.clock_stub(C2)

    # pins
    paint.pin_column("D", D0, template.PIN_LOW)
    paint.pin_column("QN", D4, template.PIN_FULL)
    paint.pin("Metal2", "CK", *ck)
    paint.pin("Metal2", "CKB", *ckb)
    return paint


# ---- description -----------------------------------------------------------

CELL = Cell(
    name     = "evs_latch_tg",
    kind     = "latch",
    pins     = (Pin("D", "input", "data"), *clocks(), Pin("QN", "output", "output"), *SUPPLIES),
    function = {"QN": "IQN"},
    state    = {"group": "latch", "enable": "CK", "data_in": "D"},
    kit      = (Kit("sg13g2_dlhq_1", "GATE", "rising_edge", "Q"),),
    draw     = draw,
    width    = SLICE,
    tiling   = Tiling(CK_X, CKB_X, HOP_IN, HOP_OUT),
    family   = "tg",
)

CELLS = [CELL]
