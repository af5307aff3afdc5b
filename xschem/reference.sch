v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p0 lab=REF_ON}
C {ipin.sym} -600 -380 0 0 {name=p1 lab=REF_ON_B}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=IBN_CORE}
C {iopin.sym} -600 -340 0 0 {name=p3 lab=IBP_CORE}
C {iopin.sym} -600 -320 0 0 {name=p4 lab=IBN_SUM}
C {iopin.sym} -600 -300 0 0 {name=p5 lab=IBP_SUM}
C {iopin.sym} -600 -280 0 0 {name=p6 lab=IB_AB}
C {iopin.sym} -600 -260 0 0 {name=p7 lab=VDD}
C {iopin.sym} -600 -240 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNDIODE l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l0 lab=NGATE}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=NGATE}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l3 lab=VSS}
T {unit, 10 uA} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MNDEGEN l=2u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l4 lab=PGATE}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=NGATE}
C {lab_pin.sym} 220 30 0 0 {name=l6 lab=DEGEN}
C {lab_pin.sym} 220 0 0 0 {name=l7 lab=VSS}
T {4 units, sets K} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=RB w=1u l=55u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 200 170 0 0 {name=l8 lab=DEGEN}
C {lab_pin.sym} 200 230 0 0 {name=l9 lab=VSS}
T {R_B, 10 uA at tt} 240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -250 0 0 {name=MPDIODE l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -280 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 180 -250 0 0 {name=l11 lab=PGATE}
C {lab_pin.sym} 220 -220 0 0 {name=l12 lab=PGATE}
C {lab_pin.sym} 220 -250 0 0 {name=l13 lab=VDD}
T {unit, long L for Vds} 240 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -250 0 0 {name=MPMIRROR l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -280 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} -20 -250 0 0 {name=l15 lab=PGATE}
C {lab_pin.sym} 20 -220 0 0 {name=l16 lab=NGATE}
C {lab_pin.sym} 20 -250 0 0 {name=l17 lab=VDD}
T {unit, long L for Vds} 40 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -250 0 0 {name=MPCORE l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -280 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 580 -250 0 0 {name=l19 lab=PGATE}
C {lab_pin.sym} 620 -220 0 0 {name=l20 lab=IBN_CORE}
C {lab_pin.sym} 620 -250 0 0 {name=l21 lab=VDD}
T {unit copy, 10 uA} 640 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -250 0 0 {name=MPSUM l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -280 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 780 -250 0 0 {name=l23 lab=PGATE}
C {lab_pin.sym} 820 -220 0 0 {name=l24 lab=IBN_SUM}
C {lab_pin.sym} 820 -250 0 0 {name=l25 lab=VDD}
T {unit copy, 10 uA} 840 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -250 0 0 {name=MPAB l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -280 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 980 -250 0 0 {name=l27 lab=PGATE}
C {lab_pin.sym} 1020 -220 0 0 {name=l28 lab=IB_AB}
C {lab_pin.sym} 1020 -250 0 0 {name=l29 lab=VDD}
T {unit copy, 10 uA} 1040 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MNCORE l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l30 lab=IBP_CORE}
C {lab_pin.sym} 580 0 0 0 {name=l31 lab=NGATE}
C {lab_pin.sym} 620 30 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l33 lab=VSS}
T {unit copy, 10 uA} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MNSUM l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l34 lab=IBP_SUM}
C {lab_pin.sym} 780 0 0 0 {name=l35 lab=NGATE}
C {lab_pin.sym} 820 30 0 0 {name=l36 lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l37 lab=VSS}
T {unit copy, 10 uA} 840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -650 0 0 {name=CPGATE w=20e-6 l=20e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 400 -680 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 400 -620 0 0 {name=l39 lab=PGATE}
T {0.6 pF, PGATE follows VDD} 440 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 200 0 0 {name=CNGATE w=20e-6 l=20e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 600 170 0 0 {name=l40 lab=NGATE}
C {lab_pin.sym} 600 230 0 0 {name=l41 lab=VSS}
T {0.6 pF, NGATE stays low} 640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -450 0 0 {name=MPCLAMP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -480 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 380 -450 0 0 {name=l43 lab=REF_ON}
C {lab_pin.sym} 420 -420 0 0 {name=l44 lab=PGATE}
C {lab_pin.sym} 420 -450 0 0 {name=l45 lab=VDD}
T {clamp, minimum size} 440 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=MNCLAMP l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l46 lab=NGATE}
C {lab_pin.sym} 380 200 0 0 {name=l47 lab=REF_ON_B}
C {lab_pin.sym} 420 230 0 0 {name=l48 lab=VSS}
C {lab_pin.sym} 420 200 0 0 {name=l49 lab=VSS}
T {clamp, minimum size} 440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 -250 0 0 {name=RSTART w=0.5u l=300u b=9 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} -400 -280 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} -400 -220 0 0 {name=l51 lab=KICK}
T {R_st, about 1.5 Mohm} -360 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 0 0 0 {name=MNKILL l=2u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -30 0 0 {name=l52 lab=KICK}
C {lab_pin.sym} -420 0 0 0 {name=l53 lab=NGATE}
C {lab_pin.sym} -380 30 0 0 {name=l54 lab=KILL}
C {lab_pin.sym} -380 0 0 0 {name=l55 lab=VSS}
T {2 units, fast cut-off} -360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 200 0 0 {name=MNKILLSW l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 170 0 0 {name=l56 lab=KILL}
C {lab_pin.sym} -420 200 0 0 {name=l57 lab=REF_ON}
C {lab_pin.sym} -380 230 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} -380 200 0 0 {name=l59 lab=VSS}
T {opens R_st in power-down} -360 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -250 0 0 {name=MNINJECT l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -280 0 0 {name=l60 lab=PGATE}
C {lab_pin.sym} -220 -250 0 0 {name=l61 lab=KICK}
C {lab_pin.sym} -180 -220 0 0 {name=l62 lab=INJECT}
C {lab_pin.sym} -180 -250 0 0 {name=l63 lab=VSS}
T {injector, limits overshoot} -160 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -50 0 0 {name=MNINJECTSW l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -80 0 0 {name=l64 lab=INJECT}
C {lab_pin.sym} -220 -50 0 0 {name=l65 lab=REF_ON}
C {lab_pin.sym} -180 -20 0 0 {name=l66 lab=NGATE}
C {lab_pin.sym} -180 -50 0 0 {name=l67 lab=VSS}
T {opens injector in power-down} -160 -10 0 0 0.2 0.2 {}
T {generated by xschem/generate.py from xschem/tables/reference.txt} -600 -500 0 0 0.3 0.3 {}
