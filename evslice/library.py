# ----------------------------------------------------------------------------
# library.py: the evslice PCell library
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import klayout.db as db

from . import array, div2, latch_c2mos, latch_dynamic, latch_tg, taper

NAME = "evslice"


@dataclass(frozen=True)
class Slice:
    name: str
    draw: object
    width: int
    ck_x: int          # Metal2 under the CK spine track
    ckb_x: int         # Metal2 under the CKB spine track
    hop_in: int        # Metal2 of the input under the hop
    hop_out: int       # Metal2 of the output under the hop
    input: str
    output: str


def _slice(name, module, output):
    return Slice(name, module.draw, module.SLICE, module.CK_X, module.CKB_X, module.HOP_IN, module.HOP_OUT,
                 "D", output)


SLICES = {one.name: one for one in (
    _slice("evs_latch_tg", latch_tg, "QN"),
    _slice("evs_latch_c2mos", latch_c2mos, "Q"),
    _slice("evs_latch_dynamic", latch_dynamic, "QN"),
)}

# dividers: a row cell each, not yet tiled by the array PCell
DIVIDERS = {f"evs_div2_{kind}": div2.drawer(kind) for kind in div2.LATCHES}

# tapered buffers: the row cell is the PCell at its default parameters
TAPERS = {taper.NAME: taper.draw}

# two-tile arrays, so that DRC and LVS judge abutted tiles
ARRAYS = {f"{name}_x2": (name, 2) for name in SLICES}

# arrays of master and slave tiles in turn: one clock track of a shift register
ALTERNATING = {"evs_latch_tg_x32": ("evs_latch_tg", 32)}


# ---- PCells ----------------------------------------------------------------

class SlicePCell(db.PCellDeclarationHelper):
    def __init__(self, name, draw):
        super().__init__()
        self.name, self.draw = name, draw

    def display_text_impl(self):
        return self.name

    def produce_impl(self):
        self.draw(self.layout, self.cell)


class TaperPCell(db.PCellDeclarationHelper):
    def __init__(self, name):
        super().__init__()
        self.name = name
        self.param("stages", self.TypeInt, "stages", default=taper.STAGES)
        self.param("taper", self.TypeDouble, "taper", default=taper.TAPER)
        self.param("first", self.TypeDouble, "first stage NMOS width (um)", default=taper.FIRST)

    def display_text_impl(self):
        return f"{self.name} {self.stages} x {self.taper:g} from {self.first:g} um"

    def produce_impl(self):
        taper.draw(self.layout, self.cell, self.stages, self.taper, self.first)


class ArrayPCell(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        self.param("slice", self.TypeString, "slice", default="evs_latch_tg")
        self.param("count", self.TypeInt, "tiles", default=2)
        self.param("alternate", self.TypeBoolean, "odd tiles clocked from the other track", default=False)

    def display_text_impl(self):
        return f"{self.slice} x {self.count}{' alternating' if self.alternate else ''}"

    def produce_impl(self):
        array.draw(self.layout, self.cell, find(self.slice), self.count, self.alternate)


class Library(db.Library):
    def __init__(self):
        self.description = "evslice pitch-matched slices for IHP SG13G2"
        for name, draw in rows().items():
            declaration = TaperPCell(name) if name in TAPERS else SlicePCell(name, draw)
            self.layout().register_pcell(name, declaration)
        self.layout().register_pcell("evs_array", ArrayPCell())
        self.register(NAME)


_registered = None


def library():
    global _registered
    if _registered is None:
        _registered = Library()
    return _registered


def rows():
    """{row cell: its drawing function}."""
    return {name: one.draw for name, one in SLICES.items()} | DIVIDERS | TAPERS


def find(name):
    if name not in SLICES:
        raise KeyError(f"evslice has no slice named {name}; it has {', '.join(sorted(SLICES))}")
    return SLICES[name]


def names():
    return sorted(rows()) + sorted(ARRAYS) + sorted(ALTERNATING)


def build(name):
    """A layout holding the cell as a plain, static top cell of its own name."""
    layout = db.Layout()
    layout.dbu = 0.001
    library()
    if name in ARRAYS or name in ALTERNATING:
        slice_name, count = ARRAYS.get(name) or ALTERNATING[name]
        variant = layout.create_cell("evs_array", NAME, {"slice": slice_name, "count": count,
                                                         "alternate": name in ALTERNATING})
    else:
        if name not in rows():
            find(name)
        variant = layout.create_cell(name, NAME, {})
    if variant is None:
        raise RuntimeError(f"the {NAME} library could not make {name}")
    top = layout.create_cell(name + "__top")
    top.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
    top.flatten(True)
    top.name = name
    return layout, top
