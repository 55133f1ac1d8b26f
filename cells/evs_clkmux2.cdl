* ----------------------------------------------------------------------------
* evs_clkmux2.cdl: 2:1 T-gate clock mux, X = !(S ? A1 : A0)
* ----------------------------------------------------------------------------
* Schematic written apart from the layout.

.SUBCKT evs_clkmux2 A0 A1 S X VDD VSS
*.PININFO A0:I A1:I S:I X:O VDD:B VSS:B
* select inverter
MN1 SB S VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP1 SB S VDD VDD sg13_lv_pmos w=1.12u l=0.13u
* T-gate of A0, on while S is low
MN2 M SB A0 VSS sg13_lv_nmos w=0.74u l=0.13u
MP2 M S A0 VDD sg13_lv_pmos w=1.12u l=0.13u
* T-gate of A1, on while S is high
MN3 M S A1 VSS sg13_lv_nmos w=0.74u l=0.13u
MP3 M SB A1 VDD sg13_lv_pmos w=1.12u l=0.13u
* output inverter
MN4 X M VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP4 X M VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS evs_clkmux2
