# ----------------------------------------------------------------------------
# div2_tg.py: divide-by-2 around two T-gate latches
# ----------------------------------------------------------------------------

from . import div2, latch_tg

LATCH = div2.Latch(latch_tg, latch_tg.D4, latch_tg.D_JOG, latch_tg.D_JOG)

CELL = div2.describe("evs_div2_tg", LATCH)

CELLS = [CELL]
