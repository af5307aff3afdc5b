v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {IBP diode, 10 uA} 40 -348 0 0 0.2 0.2 {}
T {switch, low drop} 40 -188 0 0 0.2 0.2 {}
T {minimum, low leakage} 260 -348 0 0 0.2 0.2 {}
T {IBN diode, 10 uA} 40 372 0 0 0.2 0.2 {}
T {switch, low drop} 40 212 0 0 0.2 0.2 {}
T {minimum, low leakage} 260 372 0 0 0.2 0.2 {}
T {Holds about 0.2 V across MP1 and
MP2. GP sits only 0.4 V below VDD
at ff_hot, so a larger fold drop
pushes MPC2 into triode.} 520 -348 0 0 0.2 0.2 {}
T {5 uA, half MNB} 520 372 0 0 0.2 0.2 {}
T {minimum} 740 -348 0 0 0.2 0.2 {}
T {5 uA, half MPB} 1000 -348 0 0 0.2 0.2 {}
T {weak, sets fold Vds} 1000 372 0 0 0.2 0.2 {}
T {minimum} 1220 372 0 0 0.2 0.2 {}
T {5 uA, half MPB} 1480 -348 0 0 0.2 0.2 {}
T {half MNF} 1480 252 0 0 0.2 0.2 {}
T {MN1 density} 1480 372 0 0 0.2 0.2 {}
T {minimum} 1700 372 0 0 0.2 0.2 {}
T {MP density at 5 uA} 1960 -348 0 0 0.2 0.2 {}
T {half MPF} 1960 -228 0 0 0.2 0.2 {}
T {5 uA, half MNB} 1960 372 0 0 0.2 0.2 {}
T {minimum} 2180 -348 0 0 0.2 0.2 {}
T {minimum} 2220 372 0 0 0.2 0.2 {}
T {3.5x MPB current; L=4u halves its
share of the offset} 2700 -348 0 1 0.2 0.2 {}
T {wide, so the fold fits under GP
at ff_hot} 2700 -228 0 1 0.2 0.2 {}
T {2x MPFD2} 2700 -48 0 1 0.2 0.2 {}
T {wide, so the fold fits over GN
at ff_hot} 2700 132 0 1 0.2 0.2 {}
T {up to 50 uA; long for offset, W/L
40 to stay out of triode at 0.25
V, ff_hot} 2700 372 0 1 0.2 0.2 {}
T {matches MP1} 3140 -348 0 0 0.2 0.2 {}
T {matches MPC1} 3140 -228 0 0 0.2 0.2 {}
T {matches MNC1} 3140 132 0 0 0.2 0.2 {}
T {matches MN1} 3140 372 0 0 0.2 0.2 {}
T {2x MNFD2} 2460 -48 0 1 0.2 0.2 {}
T {summing: folded cascode that adds both pairs' drain currents and drives GP and GN} -200 -660 0 0 0.4 0.4 {}
T {bias inputs: IBP and IBN
switched onto the PB and NB diodes} -120 -560 0 0 0.25 0.25 {}
T {cascode bias VCP and VCN} 420 -560 0 0 0.25 0.25 {}
T {floating source bias VFN and VFP} 1380 -560 0 0 0.25 0.25 {}
T {folding sources MP1, MP2; output cascodes MPC1, MPC2;
floating source MPF, MNF; cascodes MNC1, MNC2;
folding mirror MN1, MN2} 2500 -580 0 0 0.25 0.25 {}
T {GP and GN hold the floating
class-AB pair of output_stage
between them} 3200 -120 0 0 0.2 0.2 {}
N -200 -420 20 -420 {lab=VDD}
N -200 420 20 420 {lab=VSS}
N -40 -390 -40 -340 {lab=PB}
N -40 -390 -20 -390 {lab=PB}
N -40 -340 20 -340 {lab=PB}
N -40 280 -40 330 {lab=NB}
N -40 280 20 280 {lab=NB}
N -40 330 -20 330 {lab=NB}
N 20 -420 20 -390 {lab=VDD}
N 20 -420 240 -420 {lab=VDD}
N 20 -360 20 -340 {lab=PB}
N 20 -340 20 -320 {lab=PB}
N 20 -320 20 -290 {lab=PB}
N 20 -320 240 -320 {lab=PB}
N 20 -290 20 -260 {lab=PB}
N 20 -230 60 -230 {lab=VDD}
N 20 -200 20 -130 {lab=IBP}
N 20 70 20 140 {lab=IBN}
N 20 170 60 170 {lab=VSS}
N 20 200 20 230 {lab=NB}
N 20 230 20 250 {lab=NB}
N 20 250 20 280 {lab=NB}
N 20 250 240 250 {lab=NB}
N 20 280 20 300 {lab=NB}
N 20 330 20 360 {lab=VSS}
N 20 360 20 420 {lab=VSS}
N 20 420 240 420 {lab=VSS}
N 240 -420 240 -390 {lab=VDD}
N 240 -420 500 -420 {lab=VDD}
N 240 -360 240 -320 {lab=PB}
N 240 250 240 300 {lab=NB}
N 240 330 240 360 {lab=VSS}
N 240 360 240 420 {lab=VSS}
N 240 420 500 420 {lab=VSS}
N 440 -390 440 -340 {lab=VCP}
N 440 -390 460 -390 {lab=VCP}
N 440 -340 500 -340 {lab=VCP}
N 500 -420 500 -390 {lab=VDD}
N 500 -420 720 -420 {lab=VDD}
N 500 -360 500 -340 {lab=VCP}
N 500 -340 500 -250 {lab=VCP}
N 500 -250 500 0 {lab=VCP}
N 500 -250 720 -250 {lab=VCP}
N 500 0 500 300 {lab=VCP}
N 500 330 500 360 {lab=VSS}
N 500 360 500 420 {lab=VSS}
N 500 420 980 420 {lab=VSS}
N 720 -420 720 -390 {lab=VDD}
N 720 -420 980 -420 {lab=VDD}
N 720 -360 720 -250 {lab=VCP}
N 920 280 920 330 {lab=VCN}
N 920 280 980 280 {lab=VCN}
N 920 330 940 330 {lab=VCN}
N 980 -420 980 -390 {lab=VDD}
N 980 -420 1460 -420 {lab=VDD}
N 980 -360 980 0 {lab=VCN}
N 980 0 980 240 {lab=VCN}
N 980 240 980 280 {lab=VCN}
N 980 240 1200 240 {lab=VCN}
N 980 280 980 300 {lab=VCN}
N 980 330 980 360 {lab=VSS}
N 980 360 980 420 {lab=VSS}
N 980 420 1200 420 {lab=VSS}
N 1200 240 1200 300 {lab=VCN}
N 1200 330 1200 360 {lab=VSS}
N 1200 360 1200 420 {lab=VSS}
N 1200 420 1460 420 {lab=VSS}
N 1400 160 1400 210 {lab=VFN}
N 1400 160 1460 160 {lab=VFN}
N 1400 210 1420 210 {lab=VFN}
N 1400 280 1400 330 {lab=XN}
N 1400 280 1460 280 {lab=XN}
N 1400 330 1420 330 {lab=XN}
N 1460 -420 1460 -390 {lab=VDD}
N 1460 -420 1940 -420 {lab=VDD}
N 1460 -360 1460 0 {lab=VFN}
N 1460 0 1460 120 {lab=VFN}
N 1460 120 1460 160 {lab=VFN}
N 1460 120 1680 120 {lab=VFN}
N 1460 160 1460 180 {lab=VFN}
N 1460 210 1500 210 {lab=VSS}
N 1460 240 1460 260 {lab=XN}
N 1460 260 1460 280 {lab=XN}
N 1460 280 1460 300 {lab=XN}
N 1460 330 1460 360 {lab=VSS}
N 1460 360 1460 420 {lab=VSS}
N 1460 420 1680 420 {lab=VSS}
N 1680 120 1680 300 {lab=VFN}
N 1680 330 1680 360 {lab=VSS}
N 1680 360 1680 420 {lab=VSS}
N 1680 420 1940 420 {lab=VSS}
N 1880 -390 1880 -340 {lab=XP}
N 1880 -390 1900 -390 {lab=XP}
N 1880 -340 1940 -340 {lab=XP}
N 1880 -270 1880 -220 {lab=VFP}
N 1880 -270 1900 -270 {lab=VFP}
N 1880 -220 1940 -220 {lab=VFP}
N 1940 -420 1940 -390 {lab=VDD}
N 1940 -420 2160 -420 {lab=VDD}
N 1940 -360 1940 -340 {lab=XP}
N 1940 -340 1940 -310 {lab=XP}
N 1940 -310 1940 -300 {lab=XP}
N 1940 -270 1980 -270 {lab=VDD}
N 1940 -240 1940 -220 {lab=VFP}
N 1940 -220 1940 -180 {lab=VFP}
N 1940 -180 1940 0 {lab=VFP}
N 1940 -180 2160 -180 {lab=VFP}
N 1940 0 1940 300 {lab=VFP}
N 1940 330 1940 360 {lab=VSS}
N 1940 360 1940 420 {lab=VSS}
N 1940 420 2200 420 {lab=VSS}
N 2160 -420 2160 -390 {lab=VDD}
N 2160 -420 2720 -420 {lab=VDD}
N 2160 -360 2160 -180 {lab=VFP}
N 2200 260 2200 300 {lab=MB}
N 2200 330 2200 360 {lab=VSS}
N 2200 360 2200 420 {lab=VSS}
N 2200 420 2720 420 {lab=VSS}
N 2400 -310 2720 -310 {lab=DN_M}
N 2400 210 2720 210 {lab=DP_M}
N 2430 -90 2480 -90 {lab=VSS}
N 2480 -180 2480 -150 {lab=MA}
N 2480 -180 2720 -180 {lab=MA}
N 2480 -150 2480 -120 {lab=MA}
N 2480 -60 2480 -30 {lab=MB}
N 2480 -30 2480 0 {lab=MB}
N 2480 0 2720 0 {lab=MB}
N 2670 -270 2720 -270 {lab=VDD}
N 2670 -90 2720 -90 {lab=VDD}
N 2670 90 2720 90 {lab=VSS}
N 2720 -420 2720 -390 {lab=VDD}
N 2720 -420 3120 -420 {lab=VDD}
N 2720 -360 2720 -310 {lab=DN_M}
N 2720 -310 2720 -300 {lab=DN_M}
N 2720 -240 2720 -180 {lab=MA}
N 2720 -180 2720 -120 {lab=MA}
N 2720 -60 2720 0 {lab=MB}
N 2720 0 2720 60 {lab=MB}
N 2720 120 2720 210 {lab=DP_M}
N 2720 210 2720 300 {lab=DP_M}
N 2720 330 2720 360 {lab=VSS}
N 2720 360 2720 420 {lab=VSS}
N 2720 420 3120 420 {lab=VSS}
N 2760 -390 2920 -390 {lab=PB}
N 2760 -270 2920 -270 {lab=VCP}
N 2760 90 2920 90 {lab=VCN}
N 2760 330 2920 330 {lab=MB}
N 2920 -390 3080 -390 {lab=PB}
N 2920 -270 3080 -270 {lab=VCP}
N 2920 90 3080 90 {lab=VCN}
N 2920 330 3080 330 {lab=MB}
N 3120 -420 3120 -390 {lab=VDD}
N 3120 -360 3120 -330 {lab=DN_P}
N 3120 -330 3120 -300 {lab=DN_P}
N 3120 -270 3160 -270 {lab=VDD}
N 3120 -240 3120 -180 {lab=GP}
N 3120 -180 3400 -180 {lab=GP}
N 3120 0 3120 60 {lab=GN}
N 3120 0 3400 0 {lab=GN}
N 3120 90 3160 90 {lab=VSS}
N 3120 120 3120 210 {lab=DP_P}
N 3120 210 3120 300 {lab=DP_P}
N 3120 330 3120 360 {lab=VSS}
N 3120 360 3120 420 {lab=VSS}
C {iopin.sym} 2400 -250 0 1 {name=p0 lab=DN_P}
C {iopin.sym} 2400 -310 0 1 {name=p1 lab=DN_M}
C {iopin.sym} 2400 270 0 1 {name=p2 lab=DP_P}
C {iopin.sym} 2400 210 0 1 {name=p3 lab=DP_M}
C {iopin.sym} 3400 -180 0 0 {name=p4 lab=GP}
C {iopin.sym} 3400 0 0 0 {name=p5 lab=GN}
C {iopin.sym} 20 70 0 0 {name=p6 lab=IBN}
C {iopin.sym} 20 -130 0 0 {name=p7 lab=IBP}
C {ipin.sym} -200 -40 0 0 {name=p8 lab=ACTIVE}
C {ipin.sym} -200 20 0 0 {name=p9 lab=ACTIVE_B}
C {opin.sym} -200 80 0 1 {name=p12 lab=OUT_ON}
C {opin.sym} -200 140 0 1 {name=p13 lab=OUT_ON_B}
C {iopin.sym} -200 -420 0 1 {name=p10 lab=VDD}
C {iopin.sym} -200 420 0 1 {name=p11 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -390 0 0 {name=MPB l=2u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -230 0 0 {name=MSWP l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -390 0 0 {name=MCLP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 330 0 0 {name=MNB l=2u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 170 0 0 {name=MSWN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 330 0 0 {name=MCLN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -390 0 0 {name=MPCB l=1.5u w=3.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 330 0 0 {name=MNCP l=2u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -390 0 0 {name=MCLCP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -390 0 0 {name=MPCN l=2u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 330 0 0 {name=MNCB l=2u w=1.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 330 0 0 {name=MCLCN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -390 0 0 {name=MPFN l=2u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 210 0 0 {name=MNFD2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 330 0 0 {name=MNFD1 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 330 0 0 {name=MCLFN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 -390 0 0 {name=MPFD1 l=0.4u w=50u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 -270 0 0 {name=MPFD2 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 330 0 0 {name=MNFP l=2u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2140 -390 0 0 {name=MCLFP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 330 0 0 {name=MCLMB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2740 -390 0 1 {name=MP1 l=4u w=280u ng=28 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2740 -270 0 1 {name=MPC1 l=1u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2740 -90 0 1 {name=MPF l=0.4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2740 90 0 1 {name=MNC1 l=1u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2740 330 0 1 {name=MN1 l=4u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 -390 0 0 {name=MP2 l=4u w=280u ng=28 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 -270 0 0 {name=MPC2 l=1u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 90 0 0 {name=MNC2 l=1u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 330 0 0 {name=MN2 l=4u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 -90 0 1 {name=MNF l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -290 0 0 {name=l0 lab=PB}
C {lab_pin.sym} -20 -230 0 0 {name=l1 lab=ACTIVE_B}
C {lab_pin.sym} 60 -230 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 200 -390 0 0 {name=l3 lab=ACTIVE}
C {lab_pin.sym} -20 170 0 0 {name=l4 lab=ACTIVE}
C {lab_pin.sym} 60 170 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 20 230 0 0 {name=l6 lab=NB}
C {lab_pin.sym} 200 330 0 0 {name=l7 lab=ACTIVE_B}
C {lab_pin.sym} 460 330 0 0 {name=l8 lab=NB}
C {lab_pin.sym} 500 0 0 0 {name=l9 lab=VCP}
C {lab_pin.sym} 680 -390 0 0 {name=l10 lab=ACTIVE}
C {lab_pin.sym} 940 -390 0 0 {name=l11 lab=PB}
C {lab_pin.sym} 980 0 0 0 {name=l12 lab=VCN}
C {lab_pin.sym} 1160 330 0 0 {name=l13 lab=ACTIVE_B}
C {lab_pin.sym} 1420 -390 0 0 {name=l14 lab=PB}
C {lab_pin.sym} 1500 210 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1460 0 0 0 {name=l16 lab=VFN}
C {lab_pin.sym} 1460 260 0 0 {name=l17 lab=XN}
C {lab_pin.sym} 1640 330 0 0 {name=l18 lab=ACTIVE_B}
C {lab_pin.sym} 1980 -270 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 1900 330 0 0 {name=l20 lab=NB}
C {lab_pin.sym} 1940 -310 0 1 {name=l21 lab=XP}
C {lab_pin.sym} 1940 0 0 0 {name=l22 lab=VFP}
C {lab_pin.sym} 2120 -390 0 0 {name=l23 lab=ACTIVE}
C {lab_pin.sym} 2160 330 0 0 {name=l24 lab=ACTIVE_B}
C {lab_pin.sym} 2200 260 0 0 {name=l25 lab=MB}
C {lab_pin.sym} 2480 -150 0 0 {name=l26 lab=MA}
C {lab_pin.sym} 2480 -30 0 0 {name=l27 lab=MB}
C {lab_pin.sym} 2920 -390 0 0 {name=l28 lab=PB}
C {lab_pin.sym} 2920 -270 0 0 {name=l29 lab=VCP}
C {lab_pin.sym} 2920 90 0 0 {name=l30 lab=VCN}
C {lab_pin.sym} 2920 330 0 0 {name=l31 lab=MB}
C {lab_pin.sym} 2760 -90 0 1 {name=l32 lab=VFP}
C {lab_pin.sym} 2520 -90 0 1 {name=l33 lab=VFN}
C {lab_pin.sym} 3120 -330 0 0 {name=l34 lab=DN_P}
C {lab_pin.sym} 3120 210 0 0 {name=l35 lab=DP_P}
C {lab_pin.sym} 2670 -270 0 0 {name=l36 lab=VDD}
C {lab_pin.sym} 3160 -270 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 2670 90 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 3160 90 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 2670 -90 0 0 {name=l40 lab=VDD}
C {lab_pin.sym} 2430 -90 0 0 {name=l41 lab=VSS}
T {off clamps: the fold nodes, MA and the diode stacks' middle nodes, each held at the
rail it sits near when active, so that no branch conducts and the Miller caps
see no step at wake-up} 2400 500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2420 680 0 0 {name=MCLDNP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2400 680 0 0 {name=lkp0g lab=ACTIVE}
C {lab_pin.sym} 2440 710 0 1 {name=lkp0d lab=DN_P}
C {lab_pin.sym} 2440 650 0 1 {name=lkp0s lab=VDD}
C {lab_pin.sym} 2440 680 0 1 {name=lkp0b lab=VDD}
T {off clamp, minimum} 2480 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2660 680 0 0 {name=MCLDNM l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2640 680 0 0 {name=lkp1g lab=ACTIVE}
C {lab_pin.sym} 2680 710 0 1 {name=lkp1d lab=DN_M}
C {lab_pin.sym} 2680 650 0 1 {name=lkp1s lab=VDD}
C {lab_pin.sym} 2680 680 0 1 {name=lkp1b lab=VDD}
T {off clamp, minimum} 2720 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 680 0 0 {name=MCLMA l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2880 680 0 0 {name=lkp2g lab=ACTIVE}
C {lab_pin.sym} 2920 710 0 1 {name=lkp2d lab=MA}
C {lab_pin.sym} 2920 650 0 1 {name=lkp2s lab=VDD}
C {lab_pin.sym} 2920 680 0 1 {name=lkp2b lab=VDD}
T {off clamp, minimum} 2960 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3140 680 0 0 {name=MCLXP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 680 0 0 {name=lkp3g lab=ACTIVE}
C {lab_pin.sym} 3160 710 0 1 {name=lkp3d lab=XP}
C {lab_pin.sym} 3160 650 0 1 {name=lkp3s lab=VDD}
C {lab_pin.sym} 3160 680 0 1 {name=lkp3b lab=VDD}
T {off clamp, minimum} 3200 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2420 860 0 0 {name=MCLDPP l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 860 0 0 {name=lkn0g lab=ACTIVE_B}
C {lab_pin.sym} 2440 830 0 1 {name=lkn0d lab=DP_P}
C {lab_pin.sym} 2440 890 0 1 {name=lkn0s lab=VSS}
C {lab_pin.sym} 2440 860 0 1 {name=lkn0b lab=VSS}
T {off clamp, minimum} 2480 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2660 860 0 0 {name=MCLDPM l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2640 860 0 0 {name=lkn1g lab=ACTIVE_B}
C {lab_pin.sym} 2680 830 0 1 {name=lkn1d lab=DP_M}
C {lab_pin.sym} 2680 890 0 1 {name=lkn1s lab=VSS}
C {lab_pin.sym} 2680 860 0 1 {name=lkn1b lab=VSS}
T {off clamp, minimum} 2720 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 860 0 0 {name=MCLXN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 860 0 0 {name=lkn2g lab=ACTIVE_B}
C {lab_pin.sym} 2920 830 0 1 {name=lkn2d lab=XN}
C {lab_pin.sym} 2920 890 0 1 {name=lkn2s lab=VSS}
C {lab_pin.sym} 2920 860 0 1 {name=lkn2b lab=VSS}
T {off clamp, minimum} 2960 880 0 0 0.2 0.2 {}
T {wake-up sequence. The input pairs start with ACTIVE, while PB takes about 0.4 us to come
down on its own. The rising edge of ACTIVE charges FOLD_EDGE through CFOLD, and while it is
high (HOLD) the fold nodes are clamped, PB is kicked and MPPRE charges ON_DELAY. BIAS_UP rises
once PB carries about 60 % of its current and ends HOLD, MNONSINK then discharges ON_DELAY,
and OUT_ON turns the output stage on about 65 ns after HOLD ends. Until then GP and GN stay
at the rails and OUT keeps the level that the load gave it. OUT_ON is a NOR that takes
FOLD_EDGE as well, because FOLD_EDGE rises with ACTIVE, ahead of ACTIVE_B and of ON_DELAY,
so that the edge leaves no pulse on OUT_ON. FOLD_EDGE and ON_DELAY sit at VSS in every
steady state, so OUT_ON equals ACTIVE at DC and the operating point does not depend on
the sequence.} -200 980 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 1260 0 0 {name=MPUP l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -120 1260 0 0 {name=lMPUPg lab=PB}
C {lab_pin.sym} -80 1230 0 1 {name=lMPUPt lab=VDD}
C {lab_pin.sym} -80 1290 0 1 {name=lMPUPu lab=BIAS_UP}
C {lab_pin.sym} -80 1260 0 1 {name=lMPUPb lab=VDD}
T {a tenth of MPB, 1 uA once PB is up} -40 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 1420 0 0 {name=MNUP l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -120 1420 0 0 {name=lMNUPg lab=NB}
C {lab_pin.sym} -80 1390 0 1 {name=lMNUPt lab=BIAS_UP}
C {lab_pin.sym} -80 1450 0 1 {name=lMNUPu lab=VSS}
C {lab_pin.sym} -80 1420 0 1 {name=lMNUPb lab=VSS}
T {a sixteenth of MNB, 0.6 uA, so BIAS_UP
rises at about 60 % of the PB current} -40 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 1580 0 0 {name=MCLUP l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -120 1580 0 0 {name=lMCLUPg lab=ACTIVE_B}
C {lab_pin.sym} -80 1550 0 1 {name=lMCLUPt lab=BIAS_UP}
C {lab_pin.sym} -80 1610 0 1 {name=lMCLUPu lab=VSS}
C {lab_pin.sym} -80 1580 0 1 {name=lMCLUPb lab=VSS}
T {off clamp, minimum} -40 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 1260 0 0 {name=CFOLD w=8e-6 l=8e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 300 1230 0 1 {name=lCFOLDt lab=FOLD_EDGE}
C {lab_pin.sym} 300 1290 0 1 {name=lCFOLDu lab=ACTIVE}
T {about 95 fF, lifts FOLD_EDGE to about 0.8 VDD} 360 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1420 0 0 {name=MCLFE l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1420 0 0 {name=lMCLFEg lab=ACTIVE_B}
C {lab_pin.sym} 320 1390 0 1 {name=lMCLFEt lab=FOLD_EDGE}
C {lab_pin.sym} 320 1450 0 1 {name=lMCLFEu lab=VSS}
C {lab_pin.sym} 320 1420 0 1 {name=lMCLFEb lab=VSS}
T {off clamp, long, so that it takes little
of the edge before ACTIVE_B falls} 360 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1580 0 0 {name=MNDONE l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1580 0 0 {name=lMNDONEg lab=BIAS_UP}
C {lab_pin.sym} 320 1550 0 1 {name=lMNDONEt lab=FOLD_EDGE}
C {lab_pin.sym} 320 1610 0 1 {name=lMNDONEu lab=VSS}
C {lab_pin.sym} 320 1580 0 1 {name=lMNDONEb lab=VSS}
T {ends HOLD, minimum} 360 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1260 0 0 {name=MPHB l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 1260 0 0 {name=lMPHBg lab=FOLD_EDGE}
C {lab_pin.sym} 720 1230 0 1 {name=lMPHBt lab=VDD}
C {lab_pin.sym} 720 1290 0 1 {name=lMPHBu lab=HOLD_B}
C {lab_pin.sym} 720 1260 0 1 {name=lMPHBb lab=VDD}
T {inverter, minimum} 760 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1420 0 0 {name=MNHB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1420 0 0 {name=lMNHBg lab=FOLD_EDGE}
C {lab_pin.sym} 720 1390 0 1 {name=lMNHBt lab=HOLD_B}
C {lab_pin.sym} 720 1450 0 1 {name=lMNHBu lab=VSS}
C {lab_pin.sym} 720 1420 0 1 {name=lMNHBb lab=VSS}
T {inverter, minimum} 760 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1260 0 0 {name=MPH l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1260 0 0 {name=lMPHg lab=HOLD_B}
C {lab_pin.sym} 1020 1230 0 1 {name=lMPHt lab=VDD}
C {lab_pin.sym} 1020 1290 0 1 {name=lMPHu lab=HOLD}
C {lab_pin.sym} 1020 1260 0 1 {name=lMPHb lab=VDD}
T {inverter, minimum} 1060 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1420 0 0 {name=MNH l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1420 0 0 {name=lMNHg lab=HOLD_B}
C {lab_pin.sym} 1020 1390 0 1 {name=lMNHt lab=HOLD}
C {lab_pin.sym} 1020 1450 0 1 {name=lMNHu lab=VSS}
C {lab_pin.sym} 1020 1420 0 1 {name=lMNHb lab=VSS}
T {inverter, minimum} 1060 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1260 0 0 {name=MNKICK l=0.5u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1260 0 0 {name=lMNKICKg lab=NB}
C {lab_pin.sym} 1320 1230 0 1 {name=lMNKICKt lab=PB}
C {lab_pin.sym} 1320 1290 0 1 {name=lMNKICKu lab=KICK}
C {lab_pin.sym} 1320 1260 0 1 {name=lMNKICKb lab=VSS}
T {short copy of MNB at four times its W/L,
kicks PB during HOLD} 1360 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1420 0 0 {name=MNKSW l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1420 0 0 {name=lMNKSWg lab=HOLD}
C {lab_pin.sym} 1320 1390 0 1 {name=lMNKSWt lab=KICK}
C {lab_pin.sym} 1320 1450 0 1 {name=lMNKSWu lab=VSS}
C {lab_pin.sym} 1320 1420 0 1 {name=lMNKSWb lab=VSS}
T {switch, minimum} 1360 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1580 0 0 {name=MCLKICK l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1580 0 0 {name=lMCLKICKg lab=ACTIVE_B}
C {lab_pin.sym} 1320 1550 0 1 {name=lMCLKICKt lab=KICK}
C {lab_pin.sym} 1320 1610 0 1 {name=lMCLKICKu lab=VSS}
C {lab_pin.sym} 1320 1580 0 1 {name=lMCLKICKb lab=VSS}
T {off clamp, minimum} 1360 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 1260 0 0 {name=MPHDNP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 1260 0 0 {name=lMPHDNPg lab=HOLD_B}
C {lab_pin.sym} 1720 1230 0 1 {name=lMPHDNPt lab=VDD}
C {lab_pin.sym} 1720 1290 0 1 {name=lMPHDNPu lab=DN_P}
C {lab_pin.sym} 1720 1260 0 1 {name=lMPHDNPb lab=VDD}
T {fold clamp during HOLD, as MCLDNP} 1760 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1950 1260 0 0 {name=MPHDNM l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1930 1260 0 0 {name=lMPHDNMg lab=HOLD_B}
C {lab_pin.sym} 1970 1230 0 1 {name=lMPHDNMt lab=VDD}
C {lab_pin.sym} 1970 1290 0 1 {name=lMPHDNMu lab=DN_M}
C {lab_pin.sym} 1970 1260 0 1 {name=lMPHDNMb lab=VDD}
T {as MCLDNM} 2010 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 1420 0 0 {name=MNHDPP l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 1420 0 0 {name=lMNHDPPg lab=HOLD}
C {lab_pin.sym} 1720 1390 0 1 {name=lMNHDPPt lab=DP_P}
C {lab_pin.sym} 1720 1450 0 1 {name=lMNHDPPu lab=VSS}
C {lab_pin.sym} 1720 1420 0 1 {name=lMNHDPPb lab=VSS}
T {fold clamp during HOLD, as MCLDPP} 1760 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1950 1420 0 0 {name=MNHDPM l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1930 1420 0 0 {name=lMNHDPMg lab=HOLD}
C {lab_pin.sym} 1970 1390 0 1 {name=lMNHDPMt lab=DP_M}
C {lab_pin.sym} 1970 1450 0 1 {name=lMNHDPMu lab=VSS}
C {lab_pin.sym} 1970 1420 0 1 {name=lMNHDPMb lab=VSS}
T {as MCLDPM} 2010 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 1260 0 0 {name=MPPRE l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 1260 0 0 {name=lMPPREg lab=HOLD_B}
C {lab_pin.sym} 2320 1230 0 1 {name=lMPPREt lab=VDD}
C {lab_pin.sym} 2320 1290 0 1 {name=lMPPREu lab=ON_DELAY}
C {lab_pin.sym} 2320 1260 0 1 {name=lMPPREb lab=VDD}
T {charges ON_DELAY during HOLD, minimum} 2360 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2300 1420 0 0 {name=CDELAY w=5e-6 l=5e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2300 1390 0 1 {name=lCDELAYt lab=ON_DELAY}
C {lab_pin.sym} 2300 1450 0 1 {name=lCDELAYu lab=VSS}
T {about 40 fF} 2360 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 1580 0 0 {name=MCLOD l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 1580 0 0 {name=lMCLODg lab=ACTIVE_B}
C {lab_pin.sym} 2320 1550 0 1 {name=lMCLODt lab=ON_DELAY}
C {lab_pin.sym} 2320 1610 0 1 {name=lMCLODu lab=VSS}
C {lab_pin.sym} 2320 1580 0 1 {name=lMCLODb lab=VSS}
T {off clamp, minimum} 2360 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2650 1260 0 0 {name=MNONSW l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2630 1260 0 0 {name=lMNONSWg lab=HOLD_B}
C {lab_pin.sym} 2670 1230 0 1 {name=lMNONSWt lab=ON_DELAY}
C {lab_pin.sym} 2670 1290 0 1 {name=lMNONSWu lab=ON_SINK}
C {lab_pin.sym} 2670 1260 0 1 {name=lMNONSWb lab=VSS}
T {switch, minimum} 2710 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2650 1420 0 0 {name=MNONSINK l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2630 1420 0 0 {name=lMNONSINKg lab=NB}
C {lab_pin.sym} 2670 1390 0 1 {name=lMNONSINKt lab=ON_SINK}
C {lab_pin.sym} 2670 1450 0 1 {name=lMNONSINKu lab=VSS}
C {lab_pin.sym} 2670 1420 0 1 {name=lMNONSINKb lab=VSS}
T {an eighth of MNB, 1.2 uA, so OUT_ON
follows HOLD by about 65 ns at tt} 2710 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 1260 0 0 {name=MPNORACT l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2980 1260 0 0 {name=lMPNORACTg lab=ACTIVE_B}
C {lab_pin.sym} 3020 1230 0 1 {name=lMPNORACTt lab=VDD}
C {lab_pin.sym} 3020 1290 0 1 {name=lMPNORACTu lab=ON_STACK}
C {lab_pin.sym} 3020 1260 0 1 {name=lMPNORACTb lab=VDD}
T {nor series stack, 3x width} 3060 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 1420 0 0 {name=MPNORFOLD l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2980 1420 0 0 {name=lMPNORFOLDg lab=FOLD_EDGE}
C {lab_pin.sym} 3020 1390 0 1 {name=lMPNORFOLDt lab=ON_STACK}
C {lab_pin.sym} 3020 1450 0 1 {name=lMPNORFOLDu lab=ON_STACK2}
C {lab_pin.sym} 3020 1420 0 1 {name=lMPNORFOLDb lab=VDD}
T {nor series stack, 3x width} 3060 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 1580 0 0 {name=MPNORDLY l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2980 1580 0 0 {name=lMPNORDLYg lab=ON_DELAY}
C {lab_pin.sym} 3020 1550 0 1 {name=lMPNORDLYt lab=ON_STACK2}
C {lab_pin.sym} 3020 1610 0 1 {name=lMPNORDLYu lab=OUT_ON}
C {lab_pin.sym} 3020 1580 0 1 {name=lMPNORDLYb lab=VDD}
T {nor series stack, 3x width} 3060 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3350 1260 0 0 {name=MNNORACT l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3330 1260 0 0 {name=lMNNORACTg lab=ACTIVE_B}
C {lab_pin.sym} 3370 1230 0 1 {name=lMNNORACTt lab=OUT_ON}
C {lab_pin.sym} 3370 1290 0 1 {name=lMNNORACTu lab=VSS}
C {lab_pin.sym} 3370 1260 0 1 {name=lMNNORACTb lab=VSS}
T {nor pull-down, minimum} 3410 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3350 1420 0 0 {name=MNNORFOLD l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3330 1420 0 0 {name=lMNNORFOLDg lab=FOLD_EDGE}
C {lab_pin.sym} 3370 1390 0 1 {name=lMNNORFOLDt lab=OUT_ON}
C {lab_pin.sym} 3370 1450 0 1 {name=lMNNORFOLDu lab=VSS}
C {lab_pin.sym} 3370 1420 0 1 {name=lMNNORFOLDb lab=VSS}
T {wide, so that OUT_ON stays low at the edge
while ON_DELAY charges} 3410 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3350 1580 0 0 {name=MNNORDLY l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3330 1580 0 0 {name=lMNNORDLYg lab=ON_DELAY}
C {lab_pin.sym} 3370 1550 0 1 {name=lMNNORDLYt lab=OUT_ON}
C {lab_pin.sym} 3370 1610 0 1 {name=lMNNORDLYu lab=VSS}
C {lab_pin.sym} 3370 1580 0 1 {name=lMNNORDLYb lab=VSS}
T {nor pull-down, minimum} 3410 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 1260 0 0 {name=MPONB l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3680 1260 0 0 {name=lMPONBg lab=OUT_ON}
C {lab_pin.sym} 3720 1230 0 1 {name=lMPONBt lab=VDD}
C {lab_pin.sym} 3720 1290 0 1 {name=lMPONBu lab=OUT_ON_B}
C {lab_pin.sym} 3720 1260 0 1 {name=lMPONBb lab=VDD}
T {inverter, minimum} 3760 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 1420 0 0 {name=MNONB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3680 1420 0 0 {name=lMNONBg lab=OUT_ON}
C {lab_pin.sym} 3720 1390 0 1 {name=lMNONBt lab=OUT_ON_B}
C {lab_pin.sym} 3720 1450 0 1 {name=lMNONBu lab=VSS}
C {lab_pin.sym} 3720 1420 0 1 {name=lMNONBb lab=VSS}
T {inverter, minimum} 3760 1440 0 0 0.2 0.2 {}
