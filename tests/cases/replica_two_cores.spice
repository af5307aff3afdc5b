* two subcircuits named input_core
.subckt input_core IN SENSE VDD VSS
X0 REP_B VSHIFT VDD VDD sg13_hv_pmos w=8u l=6u
X2 VSHIFT REP_P OTA_T VSS sg13_hv_nmos w=4u l=2u
.ends input_core
.subckt INPUT_CORE IN SENSE VDD VSS
X0 REP_B VSHIFT VDD VDD sg13_hv_pmos w=8u l=6u
X2 VSHIFT REP_P OTA_T VSS sg13_hv_nmos w=4u l=2u
.ends input_core
