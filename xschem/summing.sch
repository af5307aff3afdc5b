v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p0 lab=DN_P}
C {iopin.sym} -600 -380 0 0 {name=p1 lab=DN_M}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=DP_P}
C {iopin.sym} -600 -340 0 0 {name=p3 lab=DP_M}
C {iopin.sym} -600 -320 0 0 {name=p4 lab=GP}
C {iopin.sym} -600 -300 0 0 {name=p5 lab=GN}
C {iopin.sym} -600 -280 0 0 {name=p6 lab=IBN}
C {iopin.sym} -600 -260 0 0 {name=p7 lab=IBP}
C {ipin.sym} -600 -240 0 0 {name=p8 lab=ACTIVE}
C {ipin.sym} -600 -220 0 0 {name=p9 lab=ACTIVE_B}
C {iopin.sym} -600 -200 0 0 {name=p10 lab=VDD}
C {iopin.sym} -600 -180 0 0 {name=p11 lab=VSS}
T {bias inputs} -20 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPB l=2u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l0 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=PB}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=PB}
C {lab_pin.sym} 20 0 0 0 {name=l3 lab=VDD}
T {IBP diode, 10 uA} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MSWP l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l4 lab=PB}
C {lab_pin.sym} -20 200 0 0 {name=l5 lab=ACTIVE_B}
C {lab_pin.sym} 20 230 0 0 {name=l6 lab=IBP}
C {lab_pin.sym} 20 200 0 0 {name=l7 lab=VDD}
T {switch, low drop} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MSWN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l8 lab=IBN}
C {lab_pin.sym} -20 600 0 0 {name=l9 lab=ACTIVE}
C {lab_pin.sym} 20 630 0 0 {name=l10 lab=NB}
C {lab_pin.sym} 20 600 0 0 {name=l11 lab=VSS}
T {switch, low drop} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MNB l=2u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l12 lab=NB}
C {lab_pin.sym} -20 800 0 0 {name=l13 lab=NB}
C {lab_pin.sym} 20 830 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 20 800 0 0 {name=l15 lab=VSS}
T {IBN diode, 10 uA} 40 840 0 0 0.2 0.2 {}
T {folding sources} 480 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 0 0 0 {name=MP1 l=4u w=280u ng=56 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l16 lab=VDD}
C {lab_pin.sym} 480 0 0 0 {name=l17 lab=PB}
C {lab_pin.sym} 520 30 0 0 {name=l18 lab=DN_M}
C {lab_pin.sym} 520 0 0 0 {name=l19 lab=VDD}
T {3.5x MPB current; L=4u halves its share of the offset} 540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 0 0 0 {name=MP2 l=4u w=280u ng=56 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -30 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} 730 0 0 0 {name=l21 lab=PB}
C {lab_pin.sym} 770 30 0 0 {name=l22 lab=DN_P}
C {lab_pin.sym} 770 0 0 0 {name=l23 lab=VDD}
T {matches MP1} 790 40 0 0 0.2 0.2 {}
T {output cascodes} 480 110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 200 0 0 {name=MPC1 l=1u w=80u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l24 lab=DN_M}
C {lab_pin.sym} 480 200 0 0 {name=l25 lab=VCP}
C {lab_pin.sym} 520 230 0 0 {name=l26 lab=MA}
C {lab_pin.sym} 520 200 0 0 {name=l27 lab=VDD}
T {wide, small Vsd} 540 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 200 0 0 {name=MPC2 l=1u w=80u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 770 170 0 0 {name=l28 lab=DN_P}
C {lab_pin.sym} 730 200 0 0 {name=l29 lab=VCP}
C {lab_pin.sym} 770 230 0 0 {name=l30 lab=GP}
C {lab_pin.sym} 770 200 0 0 {name=l31 lab=VDD}
T {matches MPC1} 790 240 0 0 0.2 0.2 {}
T {floating source} 380 330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 400 0 0 {name=MPF l=0.4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l32 lab=MA}
C {lab_pin.sym} 380 400 0 0 {name=l33 lab=VFP}
C {lab_pin.sym} 420 430 0 0 {name=l34 lab=MB}
C {lab_pin.sym} 420 400 0 0 {name=l35 lab=VDD}
T {2x MPFD2} 440 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 650 400 0 0 {name=MNF l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 670 370 0 0 {name=l36 lab=MA}
C {lab_pin.sym} 630 400 0 0 {name=l37 lab=VFN}
C {lab_pin.sym} 670 430 0 0 {name=l38 lab=MB}
C {lab_pin.sym} 670 400 0 0 {name=l39 lab=VSS}
T {2x MNFD2} 690 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 600 0 0 {name=MNC1 l=1u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 0 {name=l40 lab=MB}
C {lab_pin.sym} 480 600 0 0 {name=l41 lab=VCN}
C {lab_pin.sym} 520 630 0 0 {name=l42 lab=DP_M}
C {lab_pin.sym} 520 600 0 0 {name=l43 lab=VSS}
T {wide, small Vds} 540 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 600 0 0 {name=MNC2 l=1u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 770 570 0 0 {name=l44 lab=GN}
C {lab_pin.sym} 730 600 0 0 {name=l45 lab=VCN}
C {lab_pin.sym} 770 630 0 0 {name=l46 lab=DP_P}
C {lab_pin.sym} 770 600 0 0 {name=l47 lab=VSS}
T {matches MNC1} 790 640 0 0 0.2 0.2 {}
T {folding mirror} 480 710 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 800 0 0 {name=MN1 l=4u w=160u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 770 0 0 {name=l48 lab=DP_M}
C {lab_pin.sym} 480 800 0 0 {name=l49 lab=MB}
C {lab_pin.sym} 520 830 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 520 800 0 0 {name=l51 lab=VSS}
T {up to 50 uA; long for offset, W/L 40 to stay out of triode at 0.25 V, ff_hot} 540 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 800 0 0 {name=MN2 l=4u w=160u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 770 770 0 0 {name=l52 lab=DP_P}
C {lab_pin.sym} 730 800 0 0 {name=l53 lab=MB}
C {lab_pin.sym} 770 830 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 770 800 0 0 {name=l55 lab=VSS}
T {matches MN1} 790 840 0 0 0.2 0.2 {}
T {cascode bias} 1480 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=MPCB l=1.5u w=3.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l56 lab=VDD}
C {lab_pin.sym} 1480 0 0 0 {name=l57 lab=VCP}
C {lab_pin.sym} 1520 30 0 0 {name=l58 lab=VCP}
C {lab_pin.sym} 1520 0 0 0 {name=l59 lab=VDD}
T {Holds about 0.2 V across MP1 and MP2. GP sits only 0.4 V below VDD at ff_hot, so a larger fold drop pushes MPC2 into triode.} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 800 0 0 {name=MNCP l=2u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 770 0 0 {name=l60 lab=VCP}
C {lab_pin.sym} 1480 800 0 0 {name=l61 lab=NB}
C {lab_pin.sym} 1520 830 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 1520 800 0 0 {name=l63 lab=VSS}
T {5 uA, half MNB} 1540 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1250 0 0 0 {name=MPCN l=2u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 -30 0 0 {name=l64 lab=VDD}
C {lab_pin.sym} 1230 0 0 0 {name=l65 lab=PB}
C {lab_pin.sym} 1270 30 0 0 {name=l66 lab=VCN}
C {lab_pin.sym} 1270 0 0 0 {name=l67 lab=VDD}
T {5 uA, half MPB} 1290 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1250 800 0 0 {name=MNCB l=2u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 770 0 0 {name=l68 lab=VCN}
C {lab_pin.sym} 1230 800 0 0 {name=l69 lab=VCN}
C {lab_pin.sym} 1270 830 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 1270 800 0 0 {name=l71 lab=VSS}
T {weak, sets fold Vds} 1290 840 0 0 0.2 0.2 {}
T {floating source bias} 1980 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1750 0 0 0 {name=MPFN l=2u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 -30 0 0 {name=l72 lab=VDD}
C {lab_pin.sym} 1730 0 0 0 {name=l73 lab=PB}
C {lab_pin.sym} 1770 30 0 0 {name=l74 lab=VFN}
C {lab_pin.sym} 1770 0 0 0 {name=l75 lab=VDD}
T {5 uA, half MPB} 1790 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1750 600 0 0 {name=MNFD2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 570 0 0 {name=l76 lab=VFN}
C {lab_pin.sym} 1730 600 0 0 {name=l77 lab=VFN}
C {lab_pin.sym} 1770 630 0 0 {name=l78 lab=XN}
C {lab_pin.sym} 1770 600 0 0 {name=l79 lab=VSS}
T {half MNF} 1790 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1750 800 0 0 {name=MNFD1 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 770 0 0 {name=l80 lab=XN}
C {lab_pin.sym} 1730 800 0 0 {name=l81 lab=XN}
C {lab_pin.sym} 1770 830 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} 1770 800 0 0 {name=l83 lab=VSS}
T {MN1 density} 1790 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MPFD1 l=0.4u w=50u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l84 lab=VDD}
C {lab_pin.sym} 1980 0 0 0 {name=l85 lab=XP}
C {lab_pin.sym} 2020 30 0 0 {name=l86 lab=XP}
C {lab_pin.sym} 2020 0 0 0 {name=l87 lab=VDD}
T {MP density at 5 uA} 2040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 200 0 0 {name=MPFD2 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l88 lab=XP}
C {lab_pin.sym} 1980 200 0 0 {name=l89 lab=VFP}
C {lab_pin.sym} 2020 230 0 0 {name=l90 lab=VFP}
C {lab_pin.sym} 2020 200 0 0 {name=l91 lab=VDD}
T {half MPF} 2040 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 800 0 0 {name=MNFP l=2u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 770 0 0 {name=l92 lab=VFP}
C {lab_pin.sym} 1980 800 0 0 {name=l93 lab=NB}
C {lab_pin.sym} 2020 830 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 2020 800 0 0 {name=l95 lab=VSS}
T {5 uA, half MNB} 2040 840 0 0 0.2 0.2 {}
T {off-state clamps} 2480 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 0 0 0 {name=MCLP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 0 {name=l96 lab=VDD}
C {lab_pin.sym} 2480 0 0 0 {name=l97 lab=ACTIVE}
C {lab_pin.sym} 2520 30 0 0 {name=l98 lab=PB}
C {lab_pin.sym} 2520 0 0 0 {name=l99 lab=VDD}
T {minimum, low leakage} 2540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2750 0 0 0 {name=MCLCP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2770 -30 0 0 {name=l100 lab=VDD}
C {lab_pin.sym} 2730 0 0 0 {name=l101 lab=ACTIVE}
C {lab_pin.sym} 2770 30 0 0 {name=l102 lab=VCP}
C {lab_pin.sym} 2770 0 0 0 {name=l103 lab=VDD}
T {minimum} 2790 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 0 0 0 {name=MCLFP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=l104 lab=VDD}
C {lab_pin.sym} 2980 0 0 0 {name=l105 lab=ACTIVE}
C {lab_pin.sym} 3020 30 0 0 {name=l106 lab=VFP}
C {lab_pin.sym} 3020 0 0 0 {name=l107 lab=VDD}
T {minimum} 3040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 800 0 0 {name=MCLN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 770 0 0 {name=l108 lab=NB}
C {lab_pin.sym} 2480 800 0 0 {name=l109 lab=ACTIVE_B}
C {lab_pin.sym} 2520 830 0 0 {name=l110 lab=VSS}
C {lab_pin.sym} 2520 800 0 0 {name=l111 lab=VSS}
T {minimum, low leakage} 2540 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2750 800 0 0 {name=MCLMB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2770 770 0 0 {name=l112 lab=MB}
C {lab_pin.sym} 2730 800 0 0 {name=l113 lab=ACTIVE_B}
C {lab_pin.sym} 2770 830 0 0 {name=l114 lab=VSS}
C {lab_pin.sym} 2770 800 0 0 {name=l115 lab=VSS}
T {minimum} 2790 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 800 0 0 {name=MCLCN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 770 0 0 {name=l116 lab=VCN}
C {lab_pin.sym} 2980 800 0 0 {name=l117 lab=ACTIVE_B}
C {lab_pin.sym} 3020 830 0 0 {name=l118 lab=VSS}
C {lab_pin.sym} 3020 800 0 0 {name=l119 lab=VSS}
T {minimum} 3040 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3250 800 0 0 {name=MCLFN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3270 770 0 0 {name=l120 lab=VFN}
C {lab_pin.sym} 3230 800 0 0 {name=l121 lab=ACTIVE_B}
C {lab_pin.sym} 3270 830 0 0 {name=l122 lab=VSS}
C {lab_pin.sym} 3270 800 0 0 {name=l123 lab=VSS}
T {minimum} 3290 840 0 0 0.2 0.2 {}
T {generated by xschem/generate.py from xschem/tables/summing.txt} -600 -500 0 0 0.3 0.3 {}
