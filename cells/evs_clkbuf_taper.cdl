* ----------------------------------------------------------------------------
* evs_clkbuf_taper.cdl: 3-stage tapered clock buffer, Y = !A
* ----------------------------------------------------------------------------
* Schematic written apart from the layout. Stage widths grow by 3
* from 1.1 um; each PMOS is 1.5 times its NMOS.

.SUBCKT evs_clkbuf_taper A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
* stage 1, 2 fingers
MN1 N1 A VSS VSS sg13_lv_nmos w=0.55u l=0.13u m=2
MP1 N1 A VDD VDD sg13_lv_pmos w=0.825u l=0.13u m=2
* stage 2, 5 fingers
MN2 N2 N1 VSS VSS sg13_lv_nmos w=0.66u l=0.13u m=5
MP2 N2 N1 VDD VDD sg13_lv_pmos w=0.99u l=0.13u m=5
* stage 3, 14 fingers
MN3 Y N2 VSS VSS sg13_lv_nmos w=0.705u l=0.13u m=14
MP3 Y N2 VDD VDD sg13_lv_pmos w=1.06u l=0.13u m=14
.ENDS evs_clkbuf_taper
