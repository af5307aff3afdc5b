* REP_B lies only in the summing cell, and the core's pass device drains into REP_X
.subckt summing REP_B OUT VDD VSS
X0 OUT REP_B VSS VSS sg13_hv_nmos w=1u l=1u ng=1
.ends summing

.subckt input_core IN SENSE VDD VSS
X0 REP_X VSHIFT VDD VDD sg13_hv_pmos w=8u l=6u
X1 SHIFT_P VSHIFT VDD VDD sg13_hv_pmos w=64u l=6u
X2 VSHIFT REP_P OTA_T VSS sg13_hv_nmos w=4u l=2u
X3 OTA_D REP_X OTA_T VSS sg13_hv_nmos w=4u l=2u
.ends input_core
