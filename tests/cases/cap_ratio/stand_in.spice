* Ideal stand-in for the cap_array cell, for testing the cap_ratio bench itself
.subckt cap_array CF_T CF_B CR_T CR_B C3_T C3_B VSS
CF CF_T CF_B {cf}
CR CR_T CR_B {cr}
C3 C3_T C3_B 330f
CX CF_T CR_B {cross}
CS CF_T VSS 100f
.ends cap_array
