v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p0 lab=IN}
C {ipin.sym} -600 -380 0 0 {name=p1 lab=SENSE}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=DN_P}
C {iopin.sym} -600 -340 0 0 {name=p3 lab=DN_M}
C {iopin.sym} -600 -320 0 0 {name=p4 lab=DP_P}
C {iopin.sym} -600 -300 0 0 {name=p5 lab=DP_M}
C {iopin.sym} -600 -280 0 0 {name=p6 lab=IBN}
C {iopin.sym} -600 -260 0 0 {name=p7 lab=IBP}
C {ipin.sym} -600 -240 0 0 {name=p8 lab=ACTIVE}
C {ipin.sym} -600 -220 0 0 {name=p9 lab=ACTIVE_B}
C {iopin.sym} -600 -200 0 0 {name=p10 lab=VDD}
C {iopin.sym} -600 -180 0 0 {name=p11 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MSWN w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l0 lab=IBN}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=ACTIVE}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=VBN}
C {lab_pin.sym} 20 0 0 0 {name=l3 lab=VSS}
T {series switch, low Ron} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 0 0 0 {name=MBN w=16u l=2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l4 lab=VBN}
C {lab_pin.sym} 220 0 0 0 {name=l5 lab=VBN}
C {lab_pin.sym} 260 30 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 260 0 0 0 {name=l7 lab=VSS}
T {4 units, 10 uA in} 280 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 0 0 0 {name=MCN w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l8 lab=VBN}
C {lab_pin.sym} 460 0 0 0 {name=l9 lab=ACTIVE_B}
C {lab_pin.sym} 500 30 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 500 0 0 0 {name=l11 lab=VSS}
T {off clamp, minimum} 520 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 0 0 0 {name=MSWP w=4u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l12 lab=VBP}
C {lab_pin.sym} 700 0 0 0 {name=l13 lab=ACTIVE_B}
C {lab_pin.sym} 740 30 0 0 {name=l14 lab=IBP}
C {lab_pin.sym} 740 0 0 0 {name=l15 lab=VDD}
T {series switch, low Ron} 760 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 0 0 0 {name=MBP w=32u l=2u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l16 lab=VDD}
C {lab_pin.sym} 940 0 0 0 {name=l17 lab=VBP}
C {lab_pin.sym} 980 30 0 0 {name=l18 lab=VBP}
C {lab_pin.sym} 980 0 0 0 {name=l19 lab=VDD}
T {4 units, 10 uA out} 1000 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MCP w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l21 lab=ACTIVE}
C {lab_pin.sym} 1220 30 0 0 {name=l22 lab=VBP}
C {lab_pin.sym} 1220 0 0 0 {name=l23 lab=VDD}
T {off clamp, minimum} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MTN w=40u l=2u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l24 lab=TAIL_N}
C {lab_pin.sym} -20 200 0 0 {name=l25 lab=VBN}
C {lab_pin.sym} 20 230 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l27 lab=VSS}
T {10 units, 25 uA} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 200 0 0 {name=MTP w=80u l=2u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 170 0 0 {name=l28 lab=VDD}
C {lab_pin.sym} 220 200 0 0 {name=l29 lab=VBP}
C {lab_pin.sym} 260 230 0 0 {name=l30 lab=TAIL_P}
C {lab_pin.sym} 260 200 0 0 {name=l31 lab=VDD}
T {10 units, 25 uA} 280 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 200 0 0 {name=MNP w=20u l=2u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 170 0 0 {name=l32 lab=DN_P}
C {lab_pin.sym} 460 200 0 0 {name=l33 lab=IN}
C {lab_pin.sym} 500 230 0 0 {name=l34 lab=TAIL_N}
C {lab_pin.sym} 500 200 0 0 {name=l35 lab=VSS}
T {gm/Id 10, long for matching} 520 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 200 0 0 {name=MNM w=20u l=2u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 170 0 0 {name=l36 lab=DN_M}
C {lab_pin.sym} 700 200 0 0 {name=l37 lab=SENSE}
C {lab_pin.sym} 740 230 0 0 {name=l38 lab=TAIL_N}
C {lab_pin.sym} 740 200 0 0 {name=l39 lab=VSS}
T {gm/Id 10, long for matching} 760 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 200 0 0 {name=MPP w=42u l=1.4u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 170 0 0 {name=l40 lab=TAIL_P}
C {lab_pin.sym} 940 200 0 0 {name=l41 lab=SHIFT_P}
C {lab_pin.sym} 980 230 0 0 {name=l42 lab=DP_P}
C {lab_pin.sym} 980 200 0 0 {name=l43 lab=VDD}
T {gm/Id 10, area for offset} 1000 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=MPM w=42u l=1.4u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l44 lab=TAIL_P}
C {lab_pin.sym} 1180 200 0 0 {name=l45 lab=SHIFT_M}
C {lab_pin.sym} 1220 230 0 0 {name=l46 lab=DP_M}
C {lab_pin.sym} 1220 200 0 0 {name=l47 lab=VDD}
T {gm/Id 10, area for offset} 1240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MFP w=32u l=4u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l48 lab=FOLLOW_P}
C {lab_pin.sym} -20 400 0 0 {name=l49 lab=IN}
C {lab_pin.sym} 20 430 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l51 lab=FOLLOW_P}
T {8 fingers of MRF} 40 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 400 0 0 {name=MFM w=32u l=4u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 370 0 0 {name=l52 lab=FOLLOW_M}
C {lab_pin.sym} 220 400 0 0 {name=l53 lab=SENSE}
C {lab_pin.sym} 260 430 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 260 400 0 0 {name=l55 lab=FOLLOW_M}
T {8 fingers of MRF} 280 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 480 400 0 0 {name=RSP w=3e-6 l=355e-6 b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 480 370 0 0 {name=l56 lab=SHIFT_P}
C {lab_pin.sym} 480 430 0 0 {name=l57 lab=FOLLOW_P}
T {R_R / 8, wide for matching} 520 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 400 0 0 {name=RSM w=3e-6 l=355e-6 b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 720 370 0 0 {name=l58 lab=SHIFT_M}
C {lab_pin.sym} 720 430 0 0 {name=l59 lab=FOLLOW_M}
T {R_R / 8, wide for matching} 760 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 400 0 0 {name=CSP w=30e-6 l=30e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 960 370 0 0 {name=l60 lab=SHIFT_P}
C {lab_pin.sym} 960 430 0 0 {name=l61 lab=FOLLOW_P}
T {bypass, shifter pole} 1000 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 400 0 0 {name=CSM w=30e-6 l=30e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1200 370 0 0 {name=l62 lab=SHIFT_M}
C {lab_pin.sym} 1200 430 0 0 {name=l63 lab=FOLLOW_M}
T {bypass, shifter pole} 1240 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MSP w=64u l=6u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l64 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l65 lab=VSHIFT}
C {lab_pin.sym} 20 630 0 0 {name=l66 lab=SHIFT_P}
C {lab_pin.sym} 20 600 0 0 {name=l67 lab=VDD}
T {8 x MPASS, long for matching} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 600 0 0 {name=MSM w=64u l=6u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 570 0 0 {name=l68 lab=VDD}
C {lab_pin.sym} 220 600 0 0 {name=l69 lab=VSHIFT}
C {lab_pin.sym} 260 630 0 0 {name=l70 lab=SHIFT_M}
C {lab_pin.sym} 260 600 0 0 {name=l71 lab=VDD}
T {8 x MPASS, long for matching} 280 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 600 0 0 {name=MRNS w=6u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 570 0 0 {name=l72 lab=VDD}
C {lab_pin.sym} 460 600 0 0 {name=l73 lab=VBP}
C {lab_pin.sym} 500 630 0 0 {name=l74 lab=REP_N}
C {lab_pin.sym} 500 600 0 0 {name=l75 lab=VDD}
T {1.9 uA, sets crossing} 520 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 600 0 0 {name=MRN w=8u l=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 570 0 0 {name=l76 lab=REP_N}
C {lab_pin.sym} 700 600 0 0 {name=l77 lab=REP_N}
C {lab_pin.sym} 740 630 0 0 {name=l78 lab=REP_NT}
C {lab_pin.sym} 740 600 0 0 {name=l79 lab=VSS}
T {2 fingers of MNP} 760 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 600 0 0 {name=MRNT w=8u l=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 570 0 0 {name=l80 lab=REP_NT}
C {lab_pin.sym} 940 600 0 0 {name=l81 lab=VBN}
C {lab_pin.sym} 980 630 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} 980 600 0 0 {name=l83 lab=VSS}
T {2 units of MTN} 1000 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 600 0 0 {name=MRPT w=16u l=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l84 lab=VDD}
C {lab_pin.sym} 1180 600 0 0 {name=l85 lab=VBP}
C {lab_pin.sym} 1220 630 0 0 {name=l86 lab=REP_PT}
C {lab_pin.sym} 1220 600 0 0 {name=l87 lab=VDD}
T {2 units of MTP} 1240 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MRP w=16.8u l=1.4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l88 lab=REP_PT}
C {lab_pin.sym} -20 800 0 0 {name=l89 lab=REP_P}
C {lab_pin.sym} 20 830 0 0 {name=l90 lab=REP_P}
C {lab_pin.sym} 20 800 0 0 {name=l91 lab=VDD}
T {2 fingers of MPP} 40 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 800 0 0 {name=MRPS w=3u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 770 0 0 {name=l92 lab=REP_P}
C {lab_pin.sym} 220 800 0 0 {name=l93 lab=VBN}
C {lab_pin.sym} 260 830 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 260 800 0 0 {name=l95 lab=VSS}
T {1.9 uA, sets crossing} 280 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 800 0 0 {name=MPASS w=8u l=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 770 0 0 {name=l96 lab=VDD}
C {lab_pin.sym} 460 800 0 0 {name=l97 lab=VSHIFT}
C {lab_pin.sym} 500 830 0 0 {name=l98 lab=REP_B}
C {lab_pin.sym} 500 800 0 0 {name=l99 lab=VDD}
T {one MSP finger} 520 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 800 0 0 {name=RR w=0.5e-6 l=474e-6 b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 720 770 0 0 {name=l100 lab=REP_B}
C {lab_pin.sym} 720 830 0 0 {name=l101 lab=REP_F}
T {8 x R_S, ratio from sweep} 760 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 800 0 0 {name=MRF w=4u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 770 0 0 {name=l102 lab=REP_F}
C {lab_pin.sym} 940 800 0 0 {name=l103 lab=REP_N}
C {lab_pin.sym} 980 830 0 0 {name=l104 lab=VSS}
C {lab_pin.sym} 980 800 0 0 {name=l105 lab=REP_F}
T {one MFP finger} 1000 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 800 0 0 {name=MA1 w=1u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l106 lab=OTA_D}
C {lab_pin.sym} 1180 800 0 0 {name=l107 lab=REP_B}
C {lab_pin.sym} 1220 830 0 0 {name=l108 lab=OTA_T}
C {lab_pin.sym} 1220 800 0 0 {name=l109 lab=VSS}
T {buffer pair, low gm and small gate for the loop margin} 1240 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MA2 w=1u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l110 lab=VSHIFT}
C {lab_pin.sym} -20 1000 0 0 {name=l111 lab=REP_P}
C {lab_pin.sym} 20 1030 0 0 {name=l112 lab=OTA_T}
C {lab_pin.sym} 20 1000 0 0 {name=l113 lab=VSS}
T {buffer pair, low gm and small gate for the loop margin} 40 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 1000 0 0 {name=MA3 w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 970 0 0 {name=l114 lab=VDD}
C {lab_pin.sym} 220 1000 0 0 {name=l115 lab=OTA_D}
C {lab_pin.sym} 260 1030 0 0 {name=l116 lab=OTA_D}
C {lab_pin.sym} 260 1000 0 0 {name=l117 lab=VDD}
T {mirror load} 280 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 1000 0 0 {name=MA4 w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 970 0 0 {name=l118 lab=VDD}
C {lab_pin.sym} 460 1000 0 0 {name=l119 lab=OTA_D}
C {lab_pin.sym} 500 1030 0 0 {name=l120 lab=VSHIFT}
C {lab_pin.sym} 500 1000 0 0 {name=l121 lab=VDD}
T {mirror load} 520 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1000 0 0 {name=MAT w=12u l=2u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 970 0 0 {name=l122 lab=OTA_T}
C {lab_pin.sym} 700 1000 0 0 {name=l123 lab=VBN}
C {lab_pin.sym} 740 1030 0 0 {name=l124 lab=VSS}
C {lab_pin.sym} 740 1000 0 0 {name=l125 lab=VSS}
T {3 units, 7.5 uA for slew} 760 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 1000 0 0 {name=MCS w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 970 0 0 {name=l126 lab=VDD}
C {lab_pin.sym} 940 1000 0 0 {name=l127 lab=ACTIVE}
C {lab_pin.sym} 980 1030 0 0 {name=l128 lab=VSHIFT}
C {lab_pin.sym} 980 1000 0 0 {name=l129 lab=VDD}
T {off clamp, minimum} 1000 1040 0 0 0.2 0.2 {}
T {generated by xschem/generate.py from xschem/tables/input_core.txt} -600 -500 0 0 0.3 0.3 {}
