# ----------------------------------------------------------------------------
# library.py: the evslice PCell library
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import klayout.db as db

from . import array, cells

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


def _slice(cell):
    tiling = cell.tiling
    return Slice(cell.name, cell.draw, cell.width, tiling.ck_x, tiling.ckb_x, tiling.hop_in, tiling.hop_out,
                 cell.role("data")[0], cell.outputs[0])


# row cells that the array PCell tiles
SLICES = {cell.name: _slice(cell) for cell in cells.rows() if cell.tiling}

# arrays listed as cells: (slice, tiles), every tile alike
ARRAYS = {cell.name: (cell.structure[0].name, cell.structure[1]) for cell in cells.catalog().values()
          if cell.structure and not cell.structure[2]}

# arrays of master and slave tiles in turn: one clock track of a shift register
ALTERNATING = {cell.name: (cell.structure[0].name, cell.structure[1]) for cell in cells.catalog().values()
               if cell.structure and cell.structure[2]}


# ---- PCells ----------------------------------------------------------------

class SlicePCell(db.PCellDeclarationHelper):
    """A row cell; the parameters of its description become the PCell's."""

    def __init__(self, cell):
        super().__init__()
        self.described = cell
        for key, default in cell.params.items():
            kind = self.TypeInt if isinstance(default, int) else self.TypeDouble
            self.param(key, kind, key, default=default)

    def display_text_impl(self):
        return self.described.name

    def produce_impl(self):
        self.described.draw(self.layout, self.cell, **{key: getattr(self, key) for key in self.described.params})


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
        for cell in cells.rows():
            self.layout().register_pcell(cell.name, SlicePCell(cell))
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
    return {cell.name: cell.draw for cell in cells.rows()}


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
