* ----------------------------------------------------------------------------
* evs_latch_tg.cdl: T-gate static latch, transparent while CK is high
* ----------------------------------------------------------------------------
* Schematic written apart from the layout.

.SUBCKT evs_latch_tg D CK CKB QN VDD VSS
*.PININFO D:I CK:I CKB:I QN:O VDD:B VSS:B
* input T-gate
MN1 X CK D VSS sg13_lv_nmos w=0.74u l=0.13u
MP1 X CKB D VDD sg13_lv_pmos w=1.12u l=0.13u
* feedback T-gate
MN2 X CKB F VSS sg13_lv_nmos w=0.74u l=0.13u
MP2 X CK F VDD sg13_lv_pmos w=1.12u l=0.13u
* keeper inverter
MN3 F QN VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP3 F QN VDD VDD sg13_lv_pmos w=1.12u l=0.13u
* output inverter
MN4 QN X VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP4 QN X VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS evs_latch_tg
