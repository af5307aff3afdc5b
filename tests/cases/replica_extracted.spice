* extraction-style input core: flat, renamed, drain and source swapped, fingers apart,
* parameters printed differently, wire capacitance; REP_B is also a net of another cell

.subckt summing REP_B OUT VDD VSS
X0 OUT REP_B VSS VSS sg13_hv_nmos w=1u l=1u ng=1
X1 OUT VSHIFT VDD VDD sg13_hv_pmos w=1u l=1u ng=1
.ends summing

.subckt input_core IN SENSE DN_P DN_M DP_P DP_M IBN IBP ACTIVE ACTIVE_B VDD VSS
X0 VDD VSHIFT REP_B VDD sg13_hv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=6u
X1 REP_B VSHIFT VDD VDD sg13_hv_pmos W=4e-06 L=6e-06 AD=1.36e-12 AS=1.36e-12
M2 SHIFT_P VSHIFT VDD VDD sg13_hv_pmos w=32u l=6u
X3 VDD vshift SHIFT_P VDD sg13_hv_pmos w = 32u l = 6u ng = 4
X4 SHIFT_M VSHIFT VDD VDD sg13_hv_pmos
+ w=64u l=6u ng=8 $ one device of eight fingers
X5 OTA_T REP_P VSHIFT VSS sg13_hv_nmos w=4u l=2u
X6 VSHIFT OTA_D VDD VDD sg13_hv_pmos w=4u l=2u
X7 OTA_D OTA_D VDD VDD sg13_hv_pmos w=4u l=2u
X8 OTA_D REP_B OTA_T VSS sg13_hv_nmos w=2u l=2u
X9 OTA_T REP_B OTA_D VSS sg13_hv_nmos w=2u l=2u
X10 OTA_T VBN VSS VSS sg13_hv_nmos w=12u l=2u ng=3
X11 VDD ACTIVE VSHIFT VDD sg13_hv_pmos w=1u l=0.4u
X12 REP_B REP_F VSS rppd w=0.5u l=474u b=0
X13 VSS REP_N REP_F REP_F sg13_hv_pmos w=4u l=4u
* dummies at the ends of the shifter array
X14 VDD VDD VDD VDD sg13_hv_pmos w=4u l=6u
X15 VDD VDD VDD VDD sg13_hv_pmos w=4u l=6u
C0 VSHIFT VSS 1.21f
C1 REP_B VSHIFT 0.34f
C2 a_1200_800# VSS 0.1f
C3 REP_B VSS 12.3f
.ends
