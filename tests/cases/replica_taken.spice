* the load side's name is already a net of the core
.subckt input_core IN SENSE VDD VSS
X0 REP_B VSHIFT VDD VDD sg13_hv_pmos w=8u l=6u
X1 SHIFT_P VSHIFT VDD VDD sg13_hv_pmos w=64u l=6u
X2 VSHIFT REP_P OTA_T VSS sg13_hv_nmos w=4u l=2u
X3 OTA_D REP_B OTA_T VSS sg13_hv_nmos w=4u l=2u
C0 VSHIFT_LOOP VSS 1f
.ends input_core
