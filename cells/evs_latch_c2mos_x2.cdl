* ----------------------------------------------------------------------------
* evs_latch_c2mos_x2.cdl: two abutted evs_latch_c2mos tiles on one clock spine
* ----------------------------------------------------------------------------
* Schematic written apart from the layout. The first latch drives the
* second through the hop; both are open while CK is high.

.SUBCKT evs_latch_c2mos_x2 D CK CKB Q VDD VSS
*.PININFO D:I CK:I CKB:I Q:O VDD:B VSS:B
X1 D CK CKB HOP VDD VSS evs_latch_c2mos
X2 HOP CK CKB Q VDD VSS evs_latch_c2mos
.ENDS evs_latch_c2mos_x2
