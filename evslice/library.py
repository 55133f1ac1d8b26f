# ----------------------------------------------------------------------------
# library.py: the evslice PCell library
# ----------------------------------------------------------------------------

import klayout.db as db

from . import latch_tg

NAME = "evslice"

# cell name: drawing function
SLICES = {
    "evs_latch_tg": latch_tg.draw,
}


def _declaration(name, draw):
    class Slice(db.PCellDeclarationHelper):
        def __init__(self):
            super().__init__()

        def display_text_impl(self):
            return name

        def produce_impl(self):
            draw(self.layout, self.cell)

    Slice.__name__ = name
    return Slice()


class Library(db.Library):
    def __init__(self):
        self.description = "evslice pitch-matched slices for IHP SG13G2"
        for name, draw in SLICES.items():
            self.layout().register_pcell(name, _declaration(name, draw))
        self.register(NAME)


_registered = None


def library():
    global _registered
    if _registered is None:
        _registered = Library()
    return _registered


def build(name):
    """A layout holding the slice as a plain, static top cell of its own name."""
    if name not in SLICES:
        raise KeyError(f"evslice has no slice named {name}; it has {', '.join(sorted(SLICES))}")
    lib = library()
    layout = db.Layout()
    layout.dbu = 0.001
    variant = layout.create_cell(name, NAME, {})
    if variant is None:
        raise RuntimeError(f"the {NAME} library could not make {name}")
    top = layout.create_cell(name + "__top")
    top.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
    top.flatten(True)
    top.name = name
    return layout, top
