* fingers, extracted by Magic
.subckt fingers A B G VDD VSS
X0 A G B VSS sg13_lv_nmos ad=0.50p pd=3.0u as=0.25p ps=1.5u w=1u l=0.13u pre_layout=0
X1 B G A VSS sg13_lv_nmos ad=0.20p pd=1.2u as=0.30p ps=1.6u w=1u l=0.13u pre_layout=0
X2 A G B VSS sg13_lv_nmos ad=0.40p pd=2.8u
+ as=0.35p ps=2.2u w=1u l=0.13u pre_layout=0
X3 A G B VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.15u pre_layout=0
X4 A G VDD VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X5 A G B VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X6 A G B VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X7 VSS VSS VSS VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.8n ps=2.8m w=0.5u l=0.13u pre_layout=0
X8 A B cap_cmim l=2.7u w=2.7u
X9 A B cap_cmim l=2.7u w=2.7u
X10 A G B VDD sg13_lv_pmos ad=0.3p pd=2u as=0 ps=0 w=1u l=0.13u pre_layout=0
X11 B G A VDD sg13_lv_pmos ad=0.3p pd=2u as=0 ps=0 w=1u l=0.13u pre_layout=0
X12 A G B VDD sg13_lv_pmos ad=0.3p pd=2u as=0.3p ps=2u w=1u l=0.13u pre_layout=0
X13 A G B VDD sg13_lv_pmos ad=0.5p pd=3u as=0 ps=0 w=1u l=0.13u pre_layout=0
X14 A G B VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0 m=2
Cw0 A B 1.5f
Cw1 G VSS 2.25e-15
.ends fingers
