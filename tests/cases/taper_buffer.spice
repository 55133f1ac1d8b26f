* taper_buffer.spice: a made-up extracted three-stage buffer
* Widths n/p: A 1.0/1.5 (two devices), N1 3.0/4.5 (m=2 on n), N2 9.0/13.5.
* Wire capacitance: A 0.2 fF, N1 0.3 + 0.05 fF, N2 0.8 + 0.05 fF, Y 2.0 fF;
* the capacitor between two pieces of Y is not counted.
.subckt evs_clkbuf_taper A Y VDD VSS
X0 N1__t0 A__g0 VSS VSS sg13_lv_nmos ad=0.2p pd=1.5u as=0.2p ps=1.5u w=0.5u l=0.13u pre_layout=0
X1 N1__t1 A__g0 VSS VSS sg13_lv_nmos ad=0.2p pd=1.5u as=0.2p ps=1.5u w=0.5u l=0.13u pre_layout=0
X2 N1__t2 A VDD VDD sg13_lv_pmos ad=0.3p pd=2u as=0.3p ps=2u w=1.5u l=0.13u pre_layout=0
X3 N2 N1__g1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u m=2
X4 N2 N1 VDD VDD sg13_lv_pmos
+ w=4.5u l=0.13u
X5 Y__t0 N2__g0 VSS VSS sg13_lv_nmos w=9u l=0.13u
X6 Y__t1 N2__g0 VDD VDD sg13_lv_pmos w=13.5u l=0.13u
Rw0 A A__g0 5
Rw1 N1 N1__t0 5
Cw0 A VSS 2e-16
Cw1 N1__t1 VSS 0.3f
Cw2 N1 N2__g0 5e-17
Cw3 N2 VSS 8e-16
Cw4 Y__t0 VSS 1.5e-15
Cw5 Y VDD 0.5f
Cw6 Y Y__t1 1e-15
.ends evs_clkbuf_taper
