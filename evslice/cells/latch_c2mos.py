# ----------------------------------------------------------------------------
# latch_c2mos.py: tristate (C2MOS) static latch slice
# ----------------------------------------------------------------------------
#
# Both clocks are straight poly columns. The data gates are split instead:
# the outer columns carry D on the NMOS side and Q on the PMOS side, and
# the reverse, so D and Q each reach both of them.

from .. import template
from ..devices import Diffusion, Gate, Painter
from ..rules import value
from ..template import Frame
from . import Cell, Kit, Pin, SUPPLIES, Tiling, clocks

WIDTH_N   = template.WIDTH_N
WIDTH_P   = template.WIDTH_P
SLICE     = 4320

# ---- column centres --------------------------------------------------------

D0        = 480            # VSS and VDD
C1        = D0 + 365       # N: D   P: Q
XL        = C1 - 430       # D's Metal2 up to the hop track
N1        = C1 + 240       # stack node, no contact
C2        = C1 + 480       # CK
DX        = C2 + 430       # X; 430 nm keeps a router's via on a clock pin clear of X
C3        = DX + 430       # CKB
XJ        = C3 + 365       # D climbs from the NMOS to the PMOS contact track
N2        = XJ - 15        # stack node, no contact
C4        = XJ + 340       # N: Q   P: D
D4        = C4 + 265       # VSS and VDD
C5        = D4 + 365       # X, output inverter
DQ        = C5 + 365       # Q

# ---- landings of the array's spine and hop vias ---------------------------

CK_X      = C2
CKB_X     = C3
HOP_IN    = XL
HOP_OUT   = DQ

# ---- Metal2 tracks ---------------------------------------------------------

X_UNDER   = 700            # X's Metal2 over the NMOS row
X_UP      = 2500           # X's via on the PMOS row
Q_OVER    = 2955           # Q's Metal2 over the PMOS row


def draw(layout, cell):
    paint = Painter(layout, cell)
    template.draw_frame(layout, cell, Frame(SLICE))
    n_bottom, p_top = template.NMOS_ROW[0], template.PMOS_ROW[1]
    track_n, track_p = template.GATE_TRACK_N, template.GATE_TRACK_P
    m1, m2, cap = value("M1.a"), value("Mn.a"), value("Gat.c")
    pad = value("Cnt.a") // 2 + value("Cnt.d")

    # devices
    paint.mos_row("n", n_bottom, WIDTH_N, [
        Diffusion(D0, "VSS"), Gate(C1, "D"), Diffusion(N1, "N1", False), Gate(C2, "CK"), Diffusion(DX, "X"),
        Gate(C3, "CKB"), Diffusion(N2, "N2", False), Gate(C4, "Q"), Diffusion(D4, "VSS"), Gate(C5, "X"),
        Diffusion(DQ, "Q")], "VSS", "MN")
    paint.mos_row("p", p_top - WIDTH_P, WIDTH_P, [
        Diffusion(D0, "VDD"), Gate(C1, "Q"), Diffusion(N1, "P2", False), Gate(C2, "CK"), Diffusion(DX, "X"),
        Gate(C3, "CKB"), Diffusion(N2, "P1", False), Gate(C4, "D"), Diffusion(D4, "VDD"), Gate(C5, "X"),
        Diffusion(DQ, "Q")], "VDD", "MP")

    # gates: clocks and X straight, data columns split between the contact tracks
    for x in (C2, C3, C5):
        paint.poly(x, n_bottom - cap, p_top + cap)
    for x in (C1, C4):
        paint.poly(x, n_bottom - cap, track_n + pad)
        paint.poly(x, track_p - pad, p_top + cap)
    paint.poly_contact(C1, track_n)
    paint.poly_contact(C1, track_p, via=True)
    paint.poly_contact(C2, track_p, via=True)
    paint.poly_contact(C3, track_p, via=True)
    paint.poly_contact(C4, track_n)
    paint.poly_contact(C4, track_p)
    paint.poly_contact(C5, track_p, via=True)

    # gate landings grown to the least Metal1 area
    for x in (C1, C2, C3, C5):
        paint.gate_landing(x, track_p)

    # rails
    for x in (D0, D4):
        paint.rail_stubs(x)

    # D: NMOS gate on the left to PMOS gate on the right, and a Metal2 stub on the left under the hop
    paint.wire("Metal1", m1, (XL, track_n), (XJ, track_n), (XJ, track_p), (C4, track_p))
    paint.via1(XL, track_n, vertical=False)
    paint.wire("Metal2", m2, (XL, track_n), (XL, template.HOP_Q + 45))

    # Q: output, NMOS gate on the right, and over the top to PMOS gate on the left
    paint.drain_strip(DQ)
    paint.wire("Metal1", m1, (C4, track_n), (DQ, track_n))
    paint.via1(DQ, template.HOP_Q)
    paint.wire("Metal2", m2, (DQ, template.HOP_Q), (DQ, Q_OVER), (C1, Q_OVER), (C1, track_p))

    # X: both rows joined in Metal2, then to the output inverter's gate
    paint.via1(DX, X_UNDER)
    paint.via1(DX, X_UP)
    paint.wire("Metal2", m2, (DX, X_UP), (DX, X_UNDER), (C5, X_UNDER), (C5, track_p))

    # clock pins, under both spine tracks
    ck = paint.clock_stub(C2)
    ckb = paint.clock_stub(C3)

    # pins
    paint.pin("Metal1", "D", XJ - 80, track_n, XJ + 80, track_p)
    paint.pin_column("Q", DQ, template.PIN_FULL)
    paint.pin("Metal2", "CK", *ck)
    paint.pin("Metal2", "CKB", *ckb)
    return paint


# ---- description -----------------------------------------------------------

CELL = Cell(
    name     = "evs_latch_c2mos",
    kind     = "latch",
    pins     = (Pin("D", "input", "data"), *clocks(), Pin("Q", "output", "output"), *SUPPLIES),
    function = {"Q": "IQ"},
    state    = {"group": "latch", "enable": "CK", "data_in": "D"},
    kit      = (Kit("sg13g2_dlhq_1", "GATE", "rising_edge", "Q"),),
    draw     = draw,
    width    = SLICE,
    tiling   = Tiling(CK_X, CKB_X, HOP_IN, HOP_OUT),
    family   = "c2mos",
)

CELLS = [CELL]
