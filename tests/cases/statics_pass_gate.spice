* ----------------------------------------------------------------------------
* statics_pass_gate.spice: a latch whose D drives Q through a pass gate
* ----------------------------------------------------------------------------
* Made up for tests/test_characterise.py. While CK is high, D sees the load
* on Q; the inverter to X gives the held state its second node.

.subckt statics_pass_gate D CK CKB Q VDD VSS
XMN Q CK D VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP Q CKB D VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMI1 X Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMI2 X Q VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
.ends
