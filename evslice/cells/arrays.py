# ----------------------------------------------------------------------------
# arrays.py: abutted tiles of a slice, judged as cells
# ----------------------------------------------------------------------------

import dataclasses

from . import latch_c2mos, latch_dynamic, latch_tg


def tiles(slice_, count, alternate=False):
    """count tiles of slice_ on one spine, as a structure of the slice's kind and pins; with alternate, odd
    tiles take their clocks from the other spine track."""
    return dataclasses.replace(slice_, name=f"{slice_.name}_x{count}", draw=None, width=count * slice_.width,
                               function={}, state={}, kit=(), tiling=None, row=False,
                               structure=(slice_, count, alternate))


# two abutted tiles of each latch, so that DRC and LVS judge the tiles' joins
CELLS = [tiles(module.CELL, 2) for module in (latch_tg, latch_c2mos, latch_dynamic)]

# one CK track of the T-gate shift register, 16 masters and 16 slaves: the tapered buffer's load
CELLS.append(tiles(latch_tg.CELL, 32, alternate=True))
