* ----------------------------------------------------------------------------
* evs_clkgate.cdl: latch-based clock gate, GCK = CK & EN held while CK is high
* ----------------------------------------------------------------------------
* Schematic written apart from the layout. X holds the inverse of EN; it
* falls only through a device gated by CKB, so X cannot fall before CKB
* has risen and the NOR cannot pulse while CK is low.

.SUBCKT evs_clkgate CK EN GCK VDD VSS
*.PININFO CK:I EN:I GCK:O VDD:B VSS:B
* clock inverter, its PMOS narrow so that CKB rises as late after CK falls
* as it falls after CK rises, and GCK keeps CK's pulse width
MN1 CKB CK VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP1 CKB CK VDD VDD sg13_lv_pmos w=0.6u l=0.13u
* input tristate inverter, on while CK is low
MP2 P1 EN VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP3 X CK P1 VDD sg13_lv_pmos w=1.12u l=0.13u
MN3 X CKB N1 VSS sg13_lv_nmos w=0.74u l=0.13u
MN2 N1 EN VSS VSS sg13_lv_nmos w=0.74u l=0.13u
* feedback tristate inverter, on while CK is high
MP4 P2 Q VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP5 X CKB P2 VDD sg13_lv_pmos w=1.12u l=0.13u
MN5 X CK N2 VSS sg13_lv_nmos w=0.74u l=0.13u
MN4 N2 Q VSS VSS sg13_lv_nmos w=0.74u l=0.13u
* latch inverter
MN6 Q X VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP6 Q X VDD VDD sg13_lv_pmos w=1.12u l=0.13u
* NOR of CKB and X
MN7 GCK CKB VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN8 GCK X VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP7 P3 CKB VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP8 GCK X P3 VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS evs_clkgate
