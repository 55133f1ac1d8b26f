# ----------------------------------------------------------------------------
# taper.py: tapered inverter chain drawn on the slice template
# ----------------------------------------------------------------------------
#
# Each stage is one Activ island per row, its fingers sharing diffusion in
# the order drain, gate, source, gate, drain, ... so that every gate has a
# source column beside it. The gate contacts sit in the gap between the rows
# over the source columns, where the source Metal1 stops short; a poly bar
# there joins the two gates around each source column. A Metal2 bus joins a
# stage's drain columns to the next stage's gate contacts, on one of two
# tracks in turn, so the buses into and out of a stage never meet.

import math
import textwrap
from dataclasses import dataclass

import klayout.db as db

from . import template
from .devices import Diffusion, Gate, Painter
from .rules import value
from .template import Frame

NAME      = "evs_clkbuf_taper"

# ---- row cell --------------------------------------------------------------

STAGES    = 3
TAPER     = 3.0
FIRST     = 1.40           # um, NMOS width of the first stage
RATIO     = 1.5            # PMOS over NMOS width of a stage

# ---- columns ---------------------------------------------------------------

STEP      = 510            # contact column to contact column across a gate
MARGIN    = 400            # cell side to the outermost contact column
WIDEST_N  = template.NMOS_ROW[1] - template.NMOS_ROW[0]
WIDEST_P  = template.PMOS_ROW[1] - template.PMOS_ROW[0]
NARROWEST = value("Cnt.a") + 2 * value("Cnt.c")

# ---- Metal2 buses, between the rows ----------------------------------------

BUS       = (1490, 1910)   # in turn: stage 1's input, its output, stage 2's output, ...
GROWN     = 430            # Metal1 over a gate contact, for the least Metal1 area


class TaperError(ValueError):
    pass


@dataclass(frozen=True)
class Stage:
    number: int
    fingers: int
    finger_n: int          # nm, one NMOS finger
    finger_p: int          # nm, one PMOS finger
    input: str
    output: str


def on_grid(length):
    grid = value("grid")
    return int(math.floor(length / grid + 0.5)) * grid


def check(stages, taper, first):
    """Refuse a parameter set the buffer cannot be drawn with."""
    if isinstance(stages, bool) or not isinstance(stages, int) or stages < 1:
        raise TaperError(f"a tapered buffer needs a whole number of stages, at least 1, not {stages!r}")
    for name, number in (("taper", taper), ("first", first)):
        if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number):
            raise TaperError(f"{name} must be a finite number, not {number!r}")
    if taper < 1:
        raise TaperError(f"taper {taper:g} is below 1; each stage must be at least as wide as the one before")
    if first * 1000 < NARROWEST:
        raise TaperError(f"first = {first:g} um is below {NARROWEST / 1000:g} um, the narrowest NMOS that holds "
                         "a contact")


def nets(stages):
    inner = [f"N{n}" for n in range(1, stages)]
    return ["A"] + inner + ["Y"]


def sizes(stages=STAGES, taper=TAPER, first=FIRST):
    """The stages of a buffer: equal fingers on the grid, as many as the NMOS row needs."""
    check(stages, taper, first)
    chain = []
    names = nets(stages)
    for n in range(stages):
        width = first * 1000 * taper ** n
        fingers = max(1, math.ceil(width / WIDEST_N - 1e-9))
        finger_n = on_grid(width / fingers)
        finger_p = on_grid(RATIO * finger_n)
        if finger_p > WIDEST_P:
            raise TaperError(f"stage {n + 1}'s PMOS finger of {finger_p / 1000:g} um is wider than the PMOS row")
        chain.append(Stage(n + 1, fingers, finger_n, finger_p, names[n], names[n + 1]))
    return chain


# ---- schematic -------------------------------------------------------------

def um(nm):
    return f"{nm / 1000:.3f}".rstrip("0").rstrip(".")


def devices(stages=STAGES, taper=TAPER, first=FIRST):
    """[(name, drain, gate, source, bulk, model, finger width in nm, fingers)] of each stage."""
    found = []
    for stage in sizes(stages, taper, first):
        found.append((f"MN{stage.number}", stage.output, stage.input, "VSS", "VSS", template.NMOS,
                      stage.finger_n, stage.fingers))
        found.append((f"MP{stage.number}", stage.output, stage.input, "VDD", "VDD", template.PMOS,
                      stage.finger_p, stage.fingers))
    return found


def schematic(name, stages=STAGES, taper=TAPER, first=FIRST):
    """The CDL text of a buffer, from its parameters alone."""
    chain = sizes(stages, taper, first)
    sense = "Y = A" if stages % 2 == 0 else "Y = !A"
    about = f"{stages}-stage tapered clock buffer, {sense}"
    note = (f"Schematic written apart from the layout. Each stage is {taper:g} times as wide as the one "
            f"before, from {first:g} um of NMOS, and each PMOS is {RATIO:g} times its NMOS.")
    lines = ["* " + "-" * 76,
             f"* {name}.cdl: {about}",
             "* " + "-" * 76,
             *textwrap.wrap(note, 78, initial_indent="* ", subsequent_indent="* "),
             "",
             f".SUBCKT {name} A Y VDD VSS",
             "*.PININFO A:I Y:O VDD:B VSS:B"]
    rows = iter(devices(stages, taper, first))
    for stage in chain:
        lines.append(f"* stage {stage.number}, {stage.fingers} finger{'s' if stage.fingers > 1 else ''}")
        for device, drain, gate, source, bulk, model, width, fingers in (next(rows), next(rows)):
            lines.append(f"{device} {drain} {gate} {source} {bulk} {model} w={um(width)}u "
                         f"l={um(template.LENGTH)}u m={fingers}")
    lines.append(f".ENDS {name}")
    return "\n".join(lines) + "\n"


# ---- layout ----------------------------------------------------------------

def span(chain):
    """Outermost contact column to outermost contact column, a break between stages."""
    return sum(stage.fingers for stage in chain) * STEP + (len(chain) - 1) * STEP


def width(stages=STAGES, taper=TAPER, first=FIRST):
    chain = sizes(stages, taper, first)
    return -(-(span(chain) + 2 * MARGIN) // template.PITCH) * template.PITCH


def draw(layout, cell, stages=STAGES, taper=TAPER, first=FIRST):
    chain = sizes(stages, taper, first)
    total = width(stages, taper, first)
    paint = Painter(layout, cell)
    template.draw_frame(layout, cell, Frame(total))
    n_bottom, p_top = template.NMOS_ROW[0], template.PMOS_ROW[1]
    m1, m2 = value("M1.a"), value("Mn.a")
    half = value("V1.a") // 2 + value("V1.c")
    x = (total - span(chain)) // 2 // value("grid") * value("grid")

    # columns of each stage: drains at even places, sources at odd
    drains, sources = [], []
    for stage in chain:
        columns = [x + place * STEP for place in range(stage.fingers + 1)]
        drains.append(columns[0::2])
        sources.append(columns[1::2])
        x = columns[-1] + STEP

    for n, stage in enumerate(chain):
        columns = sorted(drains[n] + sources[n])
        gates = [left + STEP // 2 for left in columns[:-1]]

        # devices
        for kind, bottom, size, rail, prefix in (("n", n_bottom, stage.finger_n, "VSS", "MN"),
                                                 ("p", p_top - stage.finger_p, stage.finger_p, "VDD", "MP")):
            items = []
            for column in columns:
                items.append(Diffusion(column, stage.output if column in drains[n] else rail))
                if column != columns[-1]:
                    items.append(Gate(column + STEP // 2, stage.input))
            paint.mos_row(kind, bottom, size, items, rail, prefix)

        # gates, joined in pairs over the source columns
        for gate in gates:
            paint.poly(gate, n_bottom - value("Gat.c"), p_top + value("Gat.c"))
        track = BUS[n % 2]
        pad = value("Cnt.a") // 2 + value("Cnt.d")
        reach = STEP // 2 + template.LENGTH // 2
        via = len(sources[n]) > 1 or n > 0
        for column in sources[n]:
            right = column + reach if column + STEP // 2 in gates else column + pad
            paint.box("GatPoly", column - reach, track - pad, right, track + pad)
            paint.cut("Cont", column, track, value("Cnt.a"))
            if via:
                paint.via1(column, track, vertical=False)
            bottom = track - half - value("V1.c1") if track == BUS[0] else track + half + value("V1.c1") - GROWN
            paint.box("Metal1", column - half, bottom, column + half, bottom + GROWN)

        # rails to the sources, drain columns across both rows
        n_middle, p_middle = on_grid(n_bottom + stage.finger_n / 2), on_grid(p_top - stage.finger_p / 2)
        for column in sources[n]:
            paint.wire("Metal1", m1, (column, 0), (column, n_middle))
            paint.wire("Metal1", m1, (column, p_middle), (column, template.HEIGHT))
        for column in drains[n]:
            paint.wire("Metal1", m1, (column, n_middle), (column, p_middle))

    # Metal2 buses: the input's contacts, then each stage's drains to the next gates
    if len(sources[0]) > 1:
        paint.wire("Metal2", m2, (sources[0][0], BUS[0]), (sources[0][-1], BUS[0]))
    for n in range(len(chain)):
        ends = drains[n] + (sources[n + 1] if n + 1 < len(chain) else [])
        if len(ends) < 2:
            continue
        track = BUS[(n + 1) % 2]
        for column in drains[n]:
            paint.via1(column, track, vertical=False)
        paint.wire("Metal2", m2, (min(ends), track), (max(ends), track))

    # pins: A on the first gate contact, Y on the last drain column widened outward
    column = sources[0][0]
    bottom = BUS[0] - half - value("V1.c1")
    paint.pin("Metal1", "A", column - half, bottom, column + half, bottom + GROWN)
    column = drains[-1][-1]
    low, high = extent(layout, cell, column, (n_bottom + p_top) // 2)
    land = 2 * half
    paint.box("Metal1", column - m1 // 2, low, column - m1 // 2 + land, high)
    paint.pin("Metal1", "Y", column - m1 // 2, low, column - m1 // 2 + land, high)
    return paint


def extent(layout, cell, x, y):
    """Bottom and top of the Metal1 column through (x, y), over the width of a Metal1 line."""
    line = value("M1.a") // 2
    lane = db.Region(db.Box(x - line, 0, x + line, template.HEIGHT))
    pieces = (template.region(layout, cell, "Metal1") & lane).merged()
    found = [piece.bbox() for piece in pieces.each() if piece.bbox().contains(db.Point(x, y))]
    if len(found) != 1:
        raise TaperError(f"no single Metal1 column runs through ({x / 1000:g}, {y / 1000:g}) um")
    return found[0].bottom, found[0].top
