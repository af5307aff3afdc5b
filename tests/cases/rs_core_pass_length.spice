* rs_core.spice with the pass device shorter than the shifter sources
.subckt input_core IN SENSE DN_P DN_M DP_P DP_M IBN IBP ACTIVE ACTIVE_B VDD VSS
XMSP SHIFT_P VSHIFT VDD VDD sg13_hv_pmos w=16u l=6u ng=2 m=1
XRSP1 SHIFT_P FOLLOW_P VSS rppd w=0.5e-6 l=100e-6 m=1 b=0
XRSP2 SHIFT_P FOLLOW_P VSS rppd w=0.5e-6 l=100e-6 m=1 b=0
XMFP VSS IN FOLLOW_P FOLLOW_P sg13_hv_pmos w=32u l=4u ng=8 m=1
XMSM SHIFT_M VSHIFT VDD VDD sg13_hv_pmos w=16u l=6u ng=2 m=1
XRSM1 SHIFT_M FOLLOW_M VSS rppd w=0.5e-6 l=100e-6 m=1 b=0
XRSM2 SHIFT_M FOLLOW_M VSS rppd w=0.5e-6 l=100e-6 m=1 b=0
XMFM VSS SENSE FOLLOW_M FOLLOW_M sg13_hv_pmos w=32u l=4u ng=8 m=1
XMPASS REP_B VSHIFT VDD VDD sg13_hv_pmos w=2u l=5u ng=1 m=1
XRR REP_B REP_F VSS rppd w=0.5e-6 l=400e-6 m=1 b=0
XRB VBN VSS VSS rppd w=0.5e-6 l=100e-6 m=1 b=0
.ends
