* ----------------------------------------------------------------------------
* evs_latch_dynamic_x2.cdl: two abutted evs_latch_dynamic tiles on one clock spine
* ----------------------------------------------------------------------------
* Schematic written apart from the layout. The first latch drives the
* second through the hop; both are open while CK is high.

.SUBCKT evs_latch_dynamic_x2 D CK CKB QN VDD VSS
*.PININFO D:I CK:I CKB:I QN:O VDD:B VSS:B
X1 D CK CKB HOP VDD VSS evs_latch_dynamic
X2 HOP CK CKB QN VDD VSS evs_latch_dynamic
.ENDS evs_latch_dynamic_x2
