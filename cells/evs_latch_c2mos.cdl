* ----------------------------------------------------------------------------
* evs_latch_c2mos.cdl: tristate (C2MOS) static latch, transparent while CK is high
* ----------------------------------------------------------------------------
* Schematic written apart from the layout.

.SUBCKT evs_latch_c2mos D CK CKB Q VDD VSS
*.PININFO D:I CK:I CKB:I Q:O VDD:B VSS:B
* input tristate inverter, on while CK is high
MP1 P1 D VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP2 X CKB P1 VDD sg13_lv_pmos w=1.12u l=0.13u
MN2 X CK N1 VSS sg13_lv_nmos w=0.74u l=0.13u
MN1 N1 D VSS VSS sg13_lv_nmos w=0.74u l=0.13u
* feedback tristate inverter, on while CK is low
MP3 P2 Q VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP4 X CK P2 VDD sg13_lv_pmos w=1.12u l=0.13u
MN4 X CKB N2 VSS sg13_lv_nmos w=0.74u l=0.13u
MN3 N2 Q VSS VSS sg13_lv_nmos w=0.74u l=0.13u
* output inverter
MN5 Q X VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP5 Q X VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS evs_latch_c2mos
