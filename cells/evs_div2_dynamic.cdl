* ----------------------------------------------------------------------------
* evs_div2_dynamic.cdl: divide-by-2 of two evs_latch_dynamic slices
* ----------------------------------------------------------------------------
* Schematic written apart from the layout. The master is open while CK is
* high and the slave while CKB is high, so Q toggles after each falling
* edge of CK. The loop inverter drives the master's input from the slave's
* output S; Q is the inverse of L and QB the inverse of S.

.SUBCKT evs_div2_dynamic CK CKB Q QB VDD VSS
*.PININFO CK:I CKB:I Q:O QB:O VDD:B VSS:B
XM L CK CKB M VDD VSS evs_latch_dynamic
XS M CKB CK S VDD VSS evs_latch_dynamic
* loop inverter
MN1 L S VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP1 L S VDD VDD sg13_lv_pmos w=1.12u l=0.13u
* output inverters
MN2 Q L VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP2 Q L VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN3 QB S VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP3 QB S VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS evs_div2_dynamic
