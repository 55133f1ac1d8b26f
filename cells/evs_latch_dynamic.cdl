* ----------------------------------------------------------------------------
* evs_latch_dynamic.cdl: T-gate and inverter dynamic latch, transparent while CK is high
* ----------------------------------------------------------------------------
* Schematic written apart from the layout. X holds the state on its
* capacitance while CK is low.

.SUBCKT evs_latch_dynamic D CK CKB QN VDD VSS
*.PININFO D:I CK:I CKB:I QN:O VDD:B VSS:B
* T-gate
MN1 X CK D VSS sg13_lv_nmos w=0.74u l=0.13u
MP1 X CKB D VDD sg13_lv_pmos w=1.12u l=0.13u
* inverter
MN2 QN X VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP2 QN X VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS evs_latch_dynamic
