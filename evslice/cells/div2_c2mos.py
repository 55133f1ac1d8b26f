# ----------------------------------------------------------------------------
# div2_c2mos.py: divide-by-2 around two tristate latches
# ----------------------------------------------------------------------------

from . import div2, latch_c2mos

LATCH = div2.Latch(latch_c2mos, latch_c2mos.DQ, None, latch_c2mos.XL)

CELL = div2.describe("evs_div2_c2mos", LATCH)

CELLS = [CELL]
