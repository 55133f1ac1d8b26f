* ----------------------------------------------------------------------------
* evs_latch_tg_x32.cdl: 32 evs_latch_tg tiles, master and slave in turn
* ----------------------------------------------------------------------------
* Schematic written apart from the layout. Each latch drives the next
* through the hop. X0, X2, ... X30 are open while CK is high; X1, X3, ...
* X31 take CK and CKB swapped and are open while CK is low, so the array
* is a 16-stage shift register.

.SUBCKT evs_latch_tg_x32 D CK CKB QN VDD VSS
*.PININFO D:I CK:I CKB:I QN:O VDD:B VSS:B
X0 D CK CKB HOP1 VDD VSS evs_latch_tg
X1 HOP1 CKB CK HOP2 VDD VSS evs_latch_tg
X2 HOP2 CK CKB HOP3 VDD VSS evs_latch_tg
X3 HOP3 CKB CK HOP4 VDD VSS evs_latch_tg
X4 HOP4 CK CKB HOP5 VDD VSS evs_latch_tg
X5 HOP5 CKB CK HOP6 VDD VSS evs_latch_tg
X6 HOP6 CK CKB HOP7 VDD VSS evs_latch_tg
X7 HOP7 CKB CK HOP8 VDD VSS evs_latch_tg
X8 HOP8 CK CKB HOP9 VDD VSS evs_latch_tg
X9 HOP9 CKB CK HOP10 VDD VSS evs_latch_tg
X10 HOP10 CK CKB HOP11 VDD VSS evs_latch_tg
X11 HOP11 CKB CK HOP12 VDD VSS evs_latch_tg
X12 HOP12 CK CKB HOP13 VDD VSS evs_latch_tg
X13 HOP13 CKB CK HOP14 VDD VSS evs_latch_tg
X14 HOP14 CK CKB HOP15 VDD VSS evs_latch_tg
X15 HOP15 CKB CK HOP16 VDD VSS evs_latch_tg
X16 HOP16 CK CKB HOP17 VDD VSS evs_latch_tg
X17 HOP17 CKB CK HOP18 VDD VSS evs_latch_tg
X18 HOP18 CK CKB HOP19 VDD VSS evs_latch_tg
X19 HOP19 CKB CK HOP20 VDD VSS evs_latch_tg
X20 HOP20 CK CKB HOP21 VDD VSS evs_latch_tg
X21 HOP21 CKB CK HOP22 VDD VSS evs_latch_tg
X22 HOP22 CK CKB HOP23 VDD VSS evs_latch_tg
X23 HOP23 CKB CK HOP24 VDD VSS evs_latch_tg
X24 HOP24 CK CKB HOP25 VDD VSS evs_latch_tg
X25 HOP25 CKB CK HOP26 VDD VSS evs_latch_tg
X26 HOP26 CK CKB HOP27 VDD VSS evs_latch_tg
X27 HOP27 CKB CK HOP28 VDD VSS evs_latch_tg
X28 HOP28 CK CKB HOP29 VDD VSS evs_latch_tg
X29 HOP29 CKB CK HOP30 VDD VSS evs_latch_tg
X30 HOP30 CK CKB HOP31 VDD VSS evs_latch_tg
X31 HOP31 CKB CK QN VDD VSS evs_latch_tg
.ENDS evs_latch_tg_x32
