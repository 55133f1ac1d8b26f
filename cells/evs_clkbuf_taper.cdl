* ----------------------------------------------------------------------------
* evs_clkbuf_taper.cdl: three tapered inverter stages, Y = !A
* ----------------------------------------------------------------------------
* Schematic written apart from the layout. Each stage is three times as
* wide as the one before, from 1.4 um of NMOS, in fingers of 0.70 um NMOS
* and 1.05 um PMOS.

.SUBCKT evs_clkbuf_taper A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
* first stage, 1.4 / 2.1 um
MN1 N1 A VSS VSS sg13_lv_nmos w=0.7u l=0.13u m=2
MP1 N1 A VDD VDD sg13_lv_pmos w=1.05u l=0.13u m=2
* second stage, 4.2 / 6.3 um
MN2 N2 N1 VSS VSS sg13_lv_nmos w=0.7u l=0.13u m=6
MP2 N2 N1 VDD VDD sg13_lv_pmos w=1.05u l=0.13u m=6
* output stage, 12.6 / 18.9 um
MN3 Y N2 VSS VSS sg13_lv_nmos w=0.7u l=0.13u m=18
MP3 Y N2 VDD VDD sg13_lv_pmos w=1.05u l=0.13u m=18
.ENDS evs_clkbuf_taper
