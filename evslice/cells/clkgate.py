# ----------------------------------------------------------------------------
# clkgate.py: latch-based clock gate, open while CK is low
# ----------------------------------------------------------------------------
#
# The latch is the C2MOS latch's drawing with the clocks exchanged, so it
# is transparent while CK is low. X holds the inverse of EN and falls only
# through the input stack's NMOS, gated by CKB; the NOR of CKB and X then
# cannot pulse while CK is low. The clock inverter and the NOR share one
# island to the right. CKB crosses back to the latch in Metal3, over X's
# Metal2 loop.

from .. import template
from ..devices import Diffusion, Gate, Painter
from ..rules import value
from ..template import Frame
from . import Cell, Kit, Pin, SUPPLIES

WIDTH_N   = template.WIDTH_N
WIDTH_P   = template.WIDTH_P
WIDTH_CKB_P = 600          # the clock inverter's PMOS, slowed so that GCK's pulse keeps CK's width
SLICE     = 6720

# ---- latch columns ---------------------------------------------------------

D0        = 480            # VSS and VDD
C1        = D0 + 365       # N: EN   P: Q
N1        = C1 + 240       # stack node, no contact
C2        = C1 + 480       # CKB
DX        = C2 + 430       # X
C3        = DX + 430       # CK
XJ        = C3 + 365       # EN climbs from the NMOS to the PMOS contact track
N2        = XJ - 15        # stack node, no contact
C4        = XJ + 340       # N: Q   P: EN
D4        = C4 + 265       # VSS and VDD
C5        = D4 + 365       # X, latch inverter
DQ        = C5 + 365       # Q

# ---- clock inverter and NOR ------------------------------------------------

# The clock inverter's narrow PMOS shares its VDD column with the NOR's
# full-width PMOS row, so the two islands merge into one L-shaped Activ.

E0        = DQ + 510       # CKB
E1        = E0 + 380       # CK, its widened landing clear of the CKB column
E2        = E1 + 285       # VSS and VDD; the PMOS row past E1 keeps 70 nm from its poly
E3        = E2 + 255       # CKB
E4        = E3 + 340       # N: GCK   P: stack node, no contact
E5        = E4 + 365       # X
E6        = E5 + 295       # N: VSS   P: GCK, its contacts clear of E5's landing

# ---- Metal2 and Metal3 tracks ----------------------------------------------

X_UNDER   = 700            # X's Metal2 over the NMOS row
X_UP      = 2500           # X's via on the PMOS row
Q_OVER    = 2955           # Q's Metal2 over the PMOS row
Q_VIA     = 2940           # Q's via on its drain column
CK_OVER   = 2450           # CK's Metal2 between the PMOS gate landings and Q's via
CKB_M3    = 1300           # CKB's Metal3 from the inverter back to the latch
GCK_JOG   = 2040           # GCK's Metal1 over the X gate's landing
CK_LAND   = (1700, 2085)   # CK's landing, above CKB's Metal1 and below the PMOS contacts
CK_HALF   = 120


def draw(layout, cell):
    paint = Painter(layout, cell)
    template.draw_frame(layout, cell, Frame(SLICE))
    n_bottom, p_top = template.NMOS_ROW[0], template.PMOS_ROW[1]
    track_n, track_p = template.GATE_TRACK_N, template.GATE_TRACK_P
    m1, m2, cap = value("M1.a"), value("Mn.a"), value("Gat.c")
    pad = value("Cnt.a") // 2 + value("Cnt.d")

    # latch devices
    paint.mos_row("n", n_bottom, WIDTH_N, [
        Diffusion(D0, "VSS"), Gate(C1, "EN"), Diffusion(N1, "N1", False), Gate(C2, "CKB"), Diffusion(DX, "X"),
        Gate(C3, "CK"), Diffusion(N2, "N2", False), Gate(C4, "Q"), Diffusion(D4, "VSS"), Gate(C5, "X"),
        Diffusion(DQ, "Q")], "VSS", "MN")
    paint.mos_row("p", p_top - WIDTH_P, WIDTH_P, [
        Diffusion(D0, "VDD"), Gate(C1, "Q"), Diffusion(N1, "P2", False), Gate(C2, "CKB"), Diffusion(DX, "X"),
        Gate(C3, "CK"), Diffusion(N2, "P1", False), Gate(C4, "EN"), Diffusion(D4, "VDD"), Gate(C5, "X"),
        Diffusion(DQ, "Q")], "VDD", "MP")

    # clock inverter and NOR devices
    paint.mos_row("n", n_bottom, WIDTH_N, [
        Diffusion(E0, "CKB"), Gate(E1, "CK"), Diffusion(E2, "VSS"), Gate(E3, "CKB"), Diffusion(E4, "GCK"),
        Gate(E5, "X"), Diffusion(E6, "VSS")], "VSS", "MN")
    paint.mos_row("p", p_top - WIDTH_CKB_P, WIDTH_CKB_P, [
        Diffusion(E0, "CKB"), Gate(E1, "CK"), Diffusion(E2, "VDD", False)], "VDD", "MP")
    paint.mos_row("p", p_top - WIDTH_P, WIDTH_P, [
        Diffusion(E2, "VDD"), Gate(E3, "CKB"), Diffusion(E4, "P3", False), Gate(E5, "X"), Diffusion(E6, "GCK")],
        "VDD", "MP")

    # gates: clocks and X straight, the latch's data columns split between the contact tracks
    for x in (C2, C3, C5, E1, E3, E5):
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
    paint.poly_contact(E1, track_p, via=True)
    paint.poly_contact(E3, track_n)
    paint.poly_contact(E5, track_n, via=True)

    # gate landings grown to the least Metal1 area
    for x in (C1, C2, C3, C5):
        paint.gate_landing(x, track_p)
    paint.box("Metal1", E1 - CK_HALF, CK_LAND[0], E1 + CK_HALF, CK_LAND[1])
    paint.gate_landing(E5, track_n)

    # rails
    for x in (D0, D4, E2):
        paint.rail_stubs(x)
    paint.wire("Metal1", m1, (E6, template.RAIL_STUB_N[0]), (E6, template.RAIL_STUB_N[1]))

    # EN: NMOS gate on the left to PMOS gate on the right
    paint.wire("Metal1", m1, (C1, track_n), (XJ, track_n), (XJ, track_p), (C4, track_p))

    # Q: latch output, NMOS gate on the right, and over the top to PMOS gate on the left
    paint.drain_strip(DQ)
    paint.wire("Metal1", m1, (C4, track_n), (DQ, track_n))
    paint.via1(DQ, Q_VIA)
    paint.wire("Metal2", m2, (DQ, Q_VIA), (DQ, Q_OVER), (C1, Q_OVER), (C1, track_p))

    # X: both rows joined in Metal2, then to the latch inverter's and the NOR's gates
    paint.via1(DX, X_UNDER)
    paint.via1(DX, X_UP)
    paint.wire("Metal2", m2, (DX, X_UP), (DX, X_UNDER), (E5, X_UNDER), (E5, track_n))
    paint.wire("Metal2", m2, (C5, X_UNDER), (C5, track_p))

    # CKB: inverter's drain to the NOR's gate, and back to the latch in Metal3
    paint.wire("Metal1", m1, (E0, template.DRAIN_STRIP[0]), (E0, p_top - WIDTH_CKB_P // 2))
    paint.wire("Metal1", m1, (E0, track_n), (E3, track_n))
    paint.via1(E0, CKB_M3)
    paint.via2(E0, CKB_M3)
    paint.box("Metal2", E0 - 480, CKB_M3 - 145, E0 + 100, CKB_M3 + 145)
    paint.wire("Metal2", m2, (C2, track_p), (C2, CKB_M3))
    paint.via2(C2, CKB_M3)
    paint.wire("Metal3", m2, (C2, CKB_M3), (E0, CKB_M3))

    # CK: the latch's clock column to the inverter's gate, over the PMOS gate landings
    paint.wire("Metal2", m2, (C3, track_p), (C3, CK_OVER), (E1, CK_OVER), (E1, track_p))

    # GCK: NOR output, NMOS drain up to a jog over the X gate to the PMOS drain
    n_top = p_top - WIDTH_P
    paint.wire("Metal1", m1, (E4, 1000), (E4, GCK_JOG), (E6, GCK_JOG), (E6, n_top + 100))

    # pins, each with a rectangle that holds a router's Via1 landing
    paint.box("Metal1", DX - 145, track_n - 105, DX + 145, track_n + 105)
    paint.pin("Metal1", "EN", DX - 145, track_n - 105, DX + 145, track_n + 105)
    paint.pin("Metal1", "CK", E1 - CK_HALF, CK_LAND[0], E1 + CK_HALF, CK_LAND[1])
    paint.box("Metal1", E4 - 105, template.PIN_LOW[0], E4 + 105, template.PIN_LOW[1])
    paint.pin("Metal1", "GCK", E4 - 105, template.PIN_LOW[0], E4 + 105, template.PIN_LOW[1])
    return paint


# ---- description -----------------------------------------------------------

CELL = Cell(
    name     = "evs_clkgate",
    kind     = "clock gate",
    pins     = (Pin("CK", "input", "clock"), Pin("EN", "input", "enable"), Pin("GCK", "output", "output"),
                *SUPPLIES),
    function = {"GCK": "CK & IQ"},
    state    = {"group": "latch", "enable": "!CK", "data_in": "EN"},
    kit      = (Kit("sg13g2_lgcp_1", "CLK", "combinational", "GCLK"), Kit("sg13g2_dlhq_1", "GATE", "rising_edge", "Q")),
    draw     = draw,
    width    = SLICE,
)

CELLS = [CELL]
