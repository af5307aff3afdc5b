* the pass device has lost its bulk node
.subckt input_core IN SENSE VDD VSS
X0 VDD VSHIFT REP_B sg13_hv_pmos w=4u l=6u
X1 SHIFT_P VSHIFT VDD VDD sg13_hv_pmos w=64u l=6u
X2 VSHIFT REP_P OTA_T VSS sg13_hv_nmos w=4u l=2u
X3 OTA_D REP_B OTA_T VSS sg13_hv_nmos w=4u l=2u
.ends
