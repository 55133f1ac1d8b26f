# ----------------------------------------------------------------------------
# div2_dynamic.py: divide-by-2 around two dynamic latches
# ----------------------------------------------------------------------------

from . import div2, latch_dynamic

LATCH = div2.Latch(latch_dynamic, latch_dynamic.DQ, latch_dynamic.D0, latch_dynamic.D0)

CELL = div2.describe("evs_div2_dynamic", LATCH)

CELLS = [CELL]
