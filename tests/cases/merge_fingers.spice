* fold, extracted by Magic
.subckt fold OUT IN BIAS VDD VSS
X0 OUT IN VSS VSS sg13_hv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=1u pre_layout=0
X1 VSS IN OUT VSS sg13_hv_nmos ad=1.7p pd=10.68u as=3.4p ps=20.68u w=10u l=1u pre_layout=0
X2 OUT IN VSS VSS sg13_hv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=2u pre_layout=0
X3 OUT BIAS VDD VDD sg13_hv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=1u pre_layout=0
X4 VSS VSS VSS VSS sg13_hv_nmos ad=3.4p pd=20.68u as=0.47n ps=2.6m w=10u l=1u pre_layout=0
X5 OUT BIAS VSS rppd l=10u w=0.5u
Cw0 OUT VSS 12.5f
Cw1 IN
+ OUT 0.8f
.ends fold
