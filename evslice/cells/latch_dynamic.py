# ----------------------------------------------------------------------------
# latch_dynamic.py: T-gate and inverter dynamic latch slice
# ----------------------------------------------------------------------------
#
# The T-gate's NMOS and PMOS sit in different columns, each gate on a poly
# column of its own, so CK and CKB need no split gate. D reaches the PMOS
# over X in Metal2.

from .. import template
from ..devices import Diffusion, Gate, Painter
from ..rules import value
from ..template import Frame
from . import Cell, Kit, Pin, SUPPLIES, Tiling, clocks

WIDTH_N   = template.WIDTH_N
WIDTH_P   = template.WIDTH_P
SLICE     = 3360

# ---- column centres --------------------------------------------------------

D0        = 360            # N: D
C1        = D0 + 430       # CK, NMOS only; 430 nm keeps a router's via on the pin clear of D
D1        = C1 + 365       # X
C2        = D1 + 365       # CKB, PMOS only
D2        = C2 + 365       # P: D
D3        = D2 + 510       # VSS and VDD
C3        = D3 + 255       # X, inverter
DQ        = C3 + 340       # QN

# ---- landings of the array's spine and hop vias ---------------------------

CK_X      = C1
CKB_X     = C2
HOP_IN    = D0
HOP_OUT   = DQ

# ---- Metal2 tracks ---------------------------------------------------------

D_UNDER   = 850            # D's via on the NMOS row
D_OVER    = 3000           # D's Metal2 over the PMOS row


def draw(layout, cell):
    paint = Painter(layout, cell)
    template.draw_frame(layout, cell, Frame(SLICE))
    n_bottom, p_top = template.NMOS_ROW[0], template.PMOS_ROW[1]
    p_bottom = p_top - WIDTH_P
    track_n, track_p = template.GATE_TRACK_N, template.GATE_TRACK_P
    m1, m2, cap = value("M1.a"), value("Mn.a"), value("Gat.c")
    pad = value("Cnt.a") // 2 + value("Cnt.d")

    # devices
    paint.mos_row("n", n_bottom, WIDTH_N, [Diffusion(D0, "D"), Gate(C1, "CK"), Diffusion(D1, "X")], "VSS", "MN")
    paint.mos_row("n", n_bottom, WIDTH_N, [Diffusion(D3, "VSS"), Gate(C3, "X"), Diffusion(DQ, "QN")], "VSS", "MN")
    paint.mos_row("p", p_bottom, WIDTH_P, [Diffusion(D1, "X"), Gate(C2, "CKB"), Diffusion(D2, "D")], "VDD", "MP")
    paint.mos_row("p", p_bottom, WIDTH_P, [Diffusion(D3, "VDD"), Gate(C3, "X"), Diffusion(DQ, "QN")], "VDD", "MP")

    # gates
    paint.poly(C1, n_bottom - cap, track_p + pad)
    paint.poly(C2, track_p - pad, p_top + cap)
    paint.poly(C3, n_bottom - cap, p_top + cap)
    paint.poly_contact(C1, track_p, via=True)
    paint.poly_contact(C2, track_p, via=True)
    paint.poly_contact(C3, track_n)

    # gate landings grown to the least Metal1 area
    for x in (C1, C2):
        paint.gate_landing(x, track_p)

    # rails
    paint.rail_stubs(D3)

    # X: both rows and the inverter's gate
    paint.drain_strip(D1)
    paint.wire("Metal1", m1, (D1, track_n), (C3, track_n))

    # D: NMOS row to PMOS row over the T-gate in Metal2
    paint.via1(D0, D_UNDER)
    paint.via1(D2, D_OVER)
    paint.wire("Metal2", m2, (D0, D_UNDER), (D0, D_OVER), (D2, D_OVER))

    # QN: output, with a Metal2 landing under the hop
    paint.drain_strip(DQ)
    paint.landing(DQ, template.HOP_Q)

    # clock pins, under both spine tracks
    ck = paint.clock_stub(C1)
    ckb = paint.clock_stub(C2)

    # pins
    paint.pin_column("D", D0, template.PIN_LOW)
    paint.pin_column("QN", DQ, template.PIN_FULL)
    paint.pin("Metal2", "CK", *ck)
    paint.pin("Metal2", "CKB", *ckb)
    return paint


# ---- description -----------------------------------------------------------

CELL = Cell(
    name     = "evs_latch_dynamic",
    kind     = "latch",
    pins     = (Pin("D", "input", "data"), *clocks(), Pin("QN", "output", "output"), *SUPPLIES),
    function = {"QN": "IQN"},
    state    = {"group": "latch", "enable": "CK", "data_in": "D"},
    kit      = (Kit("sg13g2_dlhq_1", "GATE", "rising_edge", "Q"),),
    draw     = draw,
    width    = SLICE,
    tiling   = Tiling(CK_X, CKB_X, HOP_IN, HOP_OUT),
    family   = "dynamic",
    dynamic  = True,
)

CELLS = [CELL]
