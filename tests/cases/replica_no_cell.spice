* the netlist holds no input core
.subckt summing REP_B OUT VDD VSS
X0 OUT REP_B VSS VSS sg13_hv_nmos w=1u l=1u ng=1
.ends summing
