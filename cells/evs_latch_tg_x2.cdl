* ----------------------------------------------------------------------------
* evs_latch_tg_x2.cdl: two abutted evs_latch_tg tiles on one clock spine
* ----------------------------------------------------------------------------
* Schematic written apart from the layout. The first latch drives the
* second through the hop; both are open while CK is high.

.SUBCKT evs_latch_tg_x2 D CK CKB QN VDD VSS
*.PININFO D:I CK:I CKB:I QN:O VDD:B VSS:B
X1 D CK CKB HOP VDD VSS evs_latch_tg
X2 HOP CK CKB QN VDD VSS evs_latch_tg
.ENDS evs_latch_tg_x2
