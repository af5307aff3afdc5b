* Clutchbuffer top level: the five leaf cells and the estimated wire loads between them

.subckt clutchbuffer IN SENSE OUT EN PD TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS

xcontrol EN PD ACTIVE ACTIVE_B REF_ON REF_ON_B VDD VSS control
xreference REF_ON REF_ON_B TRIM3 TRIM2 TRIM1 TRIM0 IBN_CORE IBP_CORE IBN_SUM IBP_SUM IB_AB VDD VSS reference
xinput_core IN SENSE DN_P DN_M DP_P DP_M IBN_CORE IBP_CORE ACTIVE ACTIVE_B VDD VSS input_core
xsumming DN_P DN_M DP_P DP_M GP GN IBN_SUM IBP_SUM ACTIVE ACTIVE_B OUT_ON OUT_ON_B VDD VSS summing
* the Miller caps land on the output-side fold nodes, where the n-pair and p-pair
* drains DN_P and DP_P enter. The output stage turns on from OUT_ON, which the
* summing stage raises only once its fold is biased.
xoutput_stage GP GN OUT DN_P DP_P IB_AB OUT_ON OUT_ON_B VDD VSS output_stage

* mode lines, about 300 um of Metal2 to every block
cw_active ACTIVE VSS 30f
cw_active_b ACTIVE_B VSS 30f
cw_ref_on REF_ON VSS 10f
cw_ref_on_b REF_ON_B VSS 10f

* trim code from the pins, static, about 100 um each
cw_trim3 TRIM3 VSS 5f
cw_trim2 TRIM2 VSS 5f
cw_trim1 TRIM1 VSS 5f
cw_trim0 TRIM0 VSS 5f

* bias lines from the reference, 100 to 200 um each
cw_ibn_core IBN_CORE VSS 15f
cw_ibp_core IBP_CORE VSS 15f
cw_ibn_sum IBN_SUM VSS 20f
cw_ibp_sum IBP_SUM VSS 20f
cw_ib_ab IB_AB VSS 20f

* input core to summing, short runs
cw_dn_p DN_P VSS 18f
cw_dn_m DN_M VSS 8f
cw_dp_p DP_P VSS 18f
cw_dp_m DP_M VSS 8f

* summing to output stage
cw_gp GP VSS 10f
cw_gn GN VSS 10f
cw_out_on OUT_ON VSS 10f
cw_out_on_b OUT_ON_B VSS 10f

.ends clutchbuffer
