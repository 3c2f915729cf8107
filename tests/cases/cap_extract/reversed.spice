* cap_array, extracted by Magic
.subckt cap_array CF_T CF_B CR_T CR_B C3_T C3_B VSS
X0 CF_T CF_B cap_cmim l=6u w=6u
X1 CR_B CR_T cap_cmim l=6u w=6u
X2 C3_T C3_B cap_cmim l=6u w=6u
X3 CF_T CF_B cap_cmim l=6u w=6u
X4 CR_T CR_B cap_cmim l=6u w=6u
X5 C3_T C3_B cap_cmim l=6u w=6u
X6 CF_T CF_B cap_cmim l=6u w=6u
X7 CR_T CR_B cap_cmim l=6u w=6u
X8 C3_T C3_B cap_cmim l=6u w=6u
X9 VSS VSS cap_cmim l=6u w=6u
X10 CF_T CF_B cap_cmim l=6u w=6u
X11 CR_T CR_B cap_cmim l=6u w=6u
X12 C3_T C3_B cap_cmim l=6u w=6u
X13 CF_T CF_B cap_cmim l=6u w=6u
X14 CR_T CR_B cap_cmim l=6u w=6u
X15 C3_T C3_B cap_cmim l=6u w=6u
X16 CF_T CF_B cap_cmim l=6u w=6u
X17 CR_T CR_B cap_cmim l=6u w=6u
X18 VSS VSS cap_cmim l=6u w=6u
X19 C3_T C3_B cap_cmim l=6u w=6u
X20 CF_T CF_B cap_cmim l=6u w=6u
X21 CR_T CR_B cap_cmim l=6u w=6u
X22 CF_T CF_B cap_cmim l=6u w=6u
X23 CR_T CR_B cap_cmim l=6u w=6u
X24 CF_T CF_B cap_cmim l=6u w=6u
X25 CR_T CR_B cap_cmim l=6u w=6u
X26 CF_T CF_B cap_cmim l=6u w=6u
X27 VSS VSS cap_cmim l=6u w=6u
X28 CR_T CR_B cap_cmim l=6u w=6u
X29 CF_T CF_B cap_cmim l=6u w=6u
X30 CR_T CR_B cap_cmim l=6u w=6u
X31 CF_T CF_B cap_cmim l=6u w=6u
X32 CR_T CR_B cap_cmim l=6u w=6u
X33 CF_T CF_B cap_cmim l=6u w=6u
X34 CF_T CF_B cap_cmim l=6u w=6u
X35 CF_T CF_B cap_cmim l=6u w=6u
X36 VSS VSS cap_cmim l=6u w=6u
X37 CF_T CF_B cap_cmim l=6u w=6u
X38 CF_T CF_B cap_cmim l=6u w=6u
Cw0 C3_B C3_T 3.600000e-15
Cw1 C3_B CF_B 1.634000e-14
Cw2 C3_T CR_T 4.004000e-14
Cw3 C3_T VSS 5.800000e-14
Cw4 CF_B CF_T 1.020000e-14
Cw5 CF_B VSS 1.670000e-13
Cw6 CF_T CR_T 6.585000e-14
Cw7 CF_T CR_B 9.740000e-16
Cw8 CR_B CR_T 7.200000e-15
Cw9 CR_B VSS 8.988000e-14
Cw10 CR_T VSS 3.610000e-14
.ends cap_array
