v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {R_st, about 1.5 Mohm} -15 -254 0 1 0.2 0.2 {}
T {2 units, fast cut-off} 20 102 0 0 0.2 0.2 {}
T {opens R_st in power-down} 20 222 0 0 0.2 0.2 {}
T {injector, limits overshoot} 220 -108 0 0 0.2 0.2 {}
T {opens injector in power-down} 220 12 0 0 0.2 0.2 {}
T {unit, long L for Vds} 380 -288 0 1 0.2 0.2 {}
T {unit, long L for Vds} 620 -288 0 0 0.2 0.2 {}
T {unit, 10 uA} 380 172 0 1 0.2 0.2 {}
T {4 units, sets K} 620 172 0 0 0.2 0.2 {}
T {R_B, 10 uA at tt} 585 296 0 1 0.2 0.2 {}
T {0.6 pF, PGATE follows VDD} 815 -284 0 0 0.2 0.2 {}
T {clamp, minimum size} 1040 -288 0 0 0.2 0.2 {}
T {0.6 pF, NGATE stays low} 815 296 0 0 0.2 0.2 {}
T {clamp, minimum size} 1040 292 0 0 0.2 0.2 {}
T {unit copy, 10 uA} 1280 -288 0 0 0.2 0.2 {}
T {unit copy, 10 uA} 1500 -288 0 0 0.2 0.2 {}
T {unit copy, 10 uA} 1720 -288 0 0 0.2 0.2 {}
T {fixed 0.8 of a unit, 8 uA} 1280 292 0 0 0.2 0.2 {}
T {unit copy, 10 uA} 1500 292 0 0 0.2 0.2 {}
T {reference: beta multiplier with R_B, 10 uA per copy at tt, start-up and power-down clamps} -200 -640 0 0 0.4 0.4 {}
T {start-up: R_st pulls KICK up, MNINJECT
pulls PGATE down until the core runs,
then NGATE turns MNKILL on} -120 -540 0 0 0.25 0.25 {}
T {beta multiplier: MNDEGEN is K = 4 units,
R_B sets the current} 390 -540 0 0 0.25 0.25 {}
T {hold caps and power-down clamps} 770 -540 0 0 0.25 0.25 {}
T {unit copies, 10 uA each, to the other blocks} 1220 -540 0 0 0.25 0.25 {}
N -200 -420 0 -420 {lab=VDD}
N -200 180 -40 180 {lab=REF_ON}
N -200 400 0 400 {lab=VSS}
N 0 -420 0 -330 {lab=VDD}
N 0 -420 400 -420 {lab=VDD}
N 0 -270 0 -200 {lab=KICK}
N 0 -200 0 -150 {lab=KICK}
N 0 -150 0 30 {lab=KICK}
N 0 -150 160 -150 {lab=KICK}
N 0 60 40 60 {lab=VSS}
N 0 90 0 120 {lab=KILL}
N 0 120 0 150 {lab=KILL}
N 0 180 0 210 {lab=VSS}
N 0 210 0 400 {lab=VSS}
N 0 400 400 400 {lab=VSS}
N 200 -200 200 -180 {lab=PGATE}
N 200 -150 240 -150 {lab=VSS}
N 200 -120 200 -90 {lab=INJECT}
N 200 -90 200 -60 {lab=INJECT}
N 200 -30 240 -30 {lab=VSS}
N 200 0 200 40 {lab=NGATE}
N 200 40 400 40 {lab=NGATE}
N 400 -420 400 -360 {lab=VDD}
N 400 -420 600 -420 {lab=VDD}
N 400 -360 400 -330 {lab=VDD}
N 400 -300 400 -100 {lab=NGATE}
N 400 -100 400 40 {lab=NGATE}
N 400 40 400 70 {lab=NGATE}
N 400 70 400 100 {lab=NGATE}
N 400 70 500 70 {lab=NGATE}
N 400 130 400 160 {lab=VSS}
N 400 160 400 400 {lab=VSS}
N 400 400 600 400 {lab=VSS}
N 440 -330 500 -330 {lab=PGATE}
N 440 130 500 130 {lab=NGATE}
N 500 -330 500 -270 {lab=PGATE}
N 500 -330 560 -330 {lab=PGATE}
N 500 -270 600 -270 {lab=PGATE}
N 500 70 500 130 {lab=NGATE}
N 500 130 560 130 {lab=NGATE}
N 600 -420 600 -360 {lab=VDD}
N 600 -420 800 -420 {lab=VDD}
N 600 -360 600 -330 {lab=VDD}
N 600 -300 600 -270 {lab=PGATE}
N 600 -270 600 -100 {lab=PGATE}
N 600 -270 800 -270 {lab=PGATE}
N 600 -100 600 100 {lab=PGATE}
N 600 130 640 130 {lab=VSS}
N 600 160 600 190 {lab=DEGEN}
N 600 190 600 220 {lab=DEGEN}
N 600 280 600 400 {lab=VSS}
N 600 400 800 400 {lab=VSS}
N 800 -420 800 -360 {lab=VDD}
N 800 -420 1020 -420 {lab=VDD}
N 800 -300 800 -270 {lab=PGATE}
N 800 -270 1020 -270 {lab=PGATE}
N 800 200 800 220 {lab=NGATE}
N 800 200 1020 200 {lab=NGATE}
N 800 280 800 400 {lab=VSS}
N 800 400 1020 400 {lab=VSS}
N 1020 -420 1020 -360 {lab=VDD}
N 1020 -420 1260 -420 {lab=VDD}
N 1020 -360 1020 -330 {lab=VDD}
N 1020 -300 1020 -270 {lab=PGATE}
N 1020 200 1020 220 {lab=NGATE}
N 1020 250 1020 280 {lab=VSS}
N 1020 280 1020 400 {lab=VSS}
N 1020 400 1260 400 {lab=VSS}
N 1260 -420 1260 -360 {lab=VDD}
N 1260 -420 1480 -420 {lab=VDD}
N 1260 -360 1260 -330 {lab=VDD}
N 1260 -300 1260 -200 {lab=IBN_CORE}
N 1260 150 1260 220 {lab=IBP_CORE}
N 1260 250 1260 280 {lab=VSS}
N 1260 280 1260 400 {lab=VSS}
N 1260 400 1480 400 {lab=VSS}
N 1480 -420 1480 -360 {lab=VDD}
N 1480 -420 1700 -420 {lab=VDD}
N 1480 -360 1480 -330 {lab=VDD}
N 1480 -300 1480 -200 {lab=IBN_SUM}
N 1480 150 1480 220 {lab=IBP_SUM}
N 1480 250 1480 280 {lab=VSS}
N 1480 280 1480 400 {lab=VSS}
N 1700 -420 1700 -360 {lab=VDD}
N 1700 -360 1700 -330 {lab=VDD}
N 1700 -300 1700 -200 {lab=IB_AB}
C {ipin.sym} -200 180 0 0 {name=p0 lab=REF_ON}
C {ipin.sym} -200 300 0 0 {name=p1 lab=REF_ON_B}
C {ipin.sym} -200 480 0 0 {name=p2 lab=TRIM3}
C {ipin.sym} -200 540 0 0 {name=p3 lab=TRIM2}
C {ipin.sym} -200 600 0 0 {name=p4 lab=TRIM1}
C {ipin.sym} -200 660 0 0 {name=p5 lab=TRIM0}
C {iopin.sym} 1260 -200 0 0 {name=p6 lab=IBN_CORE}
C {iopin.sym} 1260 150 0 0 {name=p7 lab=IBP_CORE}
C {iopin.sym} 1480 -200 0 0 {name=p8 lab=IBN_SUM}
C {iopin.sym} 1480 150 0 0 {name=p9 lab=IBP_SUM}
C {iopin.sym} 1700 -200 0 0 {name=p10 lab=IB_AB}
C {iopin.sym} -200 -420 0 1 {name=p11 lab=VDD}
C {iopin.sym} -200 400 0 1 {name=p12 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 -300 0 1 {name=RSTART w=0.5u l=300u b=9 m=1 model=rppd body=VSS spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 60 0 0 {name=MNKILL l=2u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 180 0 0 {name=MNKILLSW l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 -150 0 0 {name=MNINJECT l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 -30 0 0 {name=MNINJECTSW l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -330 0 1 {name=MPMIRROR l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 -330 0 0 {name=MPDIODE l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 130 0 1 {name=MNDIODE l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 130 0 0 {name=MNDEGEN l=2u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 600 250 0 1 {name=RB w=1u l=55u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 -330 0 0 {name=CPGATE w=20e-6 l=20e-6 m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -330 0 0 {name=MPCLAMP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 250 0 0 {name=CNGATE w=20e-6 l=20e-6 m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 250 0 0 {name=MNCLAMP l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -330 0 0 {name=MPCORE l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 -330 0 0 {name=MPSUM l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 -330 0 0 {name=MPAB l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 250 0 0 {name=MNCORE l=2u w=3.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 250 0 0 {name=MNSUM l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 0 -200 0 0 {name=l0 lab=KICK}
C {lab_pin.sym} 0 120 0 0 {name=l1 lab=KILL}
C {lab_pin.sym} -40 60 0 0 {name=l2 lab=NGATE}
C {lab_pin.sym} 40 60 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 200 -90 0 1 {name=l4 lab=INJECT}
C {lab_pin.sym} 200 -200 0 1 {name=l5 lab=PGATE}
C {lab_pin.sym} 160 -30 0 0 {name=l6 lab=REF_ON}
C {lab_pin.sym} 240 -150 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 240 -30 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 400 -100 0 0 {name=l9 lab=NGATE}
C {lab_pin.sym} 600 -100 0 1 {name=l10 lab=PGATE}
C {lab_pin.sym} 600 190 0 0 {name=l11 lab=DEGEN}
C {lab_pin.sym} 640 130 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 980 -330 0 0 {name=l13 lab=REF_ON}
C {lab_pin.sym} 800 200 0 0 {name=l14 lab=NGATE}
C {lab_pin.sym} 980 250 0 0 {name=l15 lab=REF_ON_B}
C {lab_pin.sym} 1220 -330 0 0 {name=l16 lab=PGATE}
C {lab_pin.sym} 1440 -330 0 0 {name=l17 lab=PGATE}
C {lab_pin.sym} 1660 -330 0 0 {name=l18 lab=PGATE}
C {lab_pin.sym} 1220 250 0 0 {name=l19 lab=NGATE}
C {lab_pin.sym} 1440 250 0 0 {name=l20 lab=NGATE}
T {trim DAC on IBP_CORE: code 8 (1000) adds 8 leg units to MNCORE's 8 uA,
one unit about 0.26 uA, 2.4 % of the p tail current} 1200 500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 640 0 0 {name=MPTSW0 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1260 580 1260 610 {lab=IBP_CORE}
C {lab_pin.sym} 1260 580 0 0 {name=lt0 lab=IBP_CORE}
N 1260 670 1260 730 {lab=LEG0}
N 1260 640 1300 640 {lab=VDD}
C {lab_pin.sym} 1300 640 0 1 {name=lt1 lab=VDD}
C {lab_pin.sym} 1220 640 0 0 {name=lt2 lab=TRIMB0}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 760 0 0 {name=MNTRIM0 l=9u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1260 790 1260 820 {lab=VSS}
C {lab_pin.sym} 1260 820 0 0 {name=lt3 lab=VSS}
N 1260 760 1300 760 {lab=VSS}
C {lab_pin.sym} 1300 760 0 1 {name=lt4 lab=VSS}
C {lab_pin.sym} 1220 760 0 0 {name=lt5 lab=NGATE}
T {1 unit, 0.5u x 9u each} 1310 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 940 0 0 {name=MPTINV0 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 1040 0 0 {name=MNTINV0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1260 880 1260 910 {lab=VDD}
C {lab_pin.sym} 1260 880 0 0 {name=lt6 lab=VDD}
N 1260 940 1300 940 {lab=VDD}
C {lab_pin.sym} 1300 940 0 1 {name=lt7 lab=VDD}
N 1260 970 1260 1010 {lab=TRIMB0}
C {lab_pin.sym} 1260 990 0 1 {name=lt8 lab=TRIMB0}
N 1260 1070 1260 1100 {lab=VSS}
C {lab_pin.sym} 1260 1100 0 0 {name=lt9 lab=VSS}
N 1260 1040 1300 1040 {lab=VSS}
C {lab_pin.sym} 1300 1040 0 1 {name=lt10 lab=VSS}
N 1220 940 1220 1040 {lab=TRIM0}
C {lab_pin.sym} 1220 990 0 0 {name=lt11 lab=TRIM0}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 640 0 0 {name=MPTSW1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1500 580 1500 610 {lab=IBP_CORE}
C {lab_pin.sym} 1500 580 0 0 {name=lt12 lab=IBP_CORE}
N 1500 670 1500 730 {lab=LEG1}
N 1500 640 1540 640 {lab=VDD}
C {lab_pin.sym} 1540 640 0 1 {name=lt13 lab=VDD}
C {lab_pin.sym} 1460 640 0 0 {name=lt14 lab=TRIMB1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 760 0 0 {name=MNTRIM1 l=9u w=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1500 790 1500 820 {lab=VSS}
C {lab_pin.sym} 1500 820 0 0 {name=lt15 lab=VSS}
N 1500 760 1540 760 {lab=VSS}
C {lab_pin.sym} 1540 760 0 1 {name=lt16 lab=VSS}
C {lab_pin.sym} 1460 760 0 0 {name=lt17 lab=NGATE}
T {2 units, 0.5u x 9u each} 1550 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 940 0 0 {name=MPTINV1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 1040 0 0 {name=MNTINV1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1500 880 1500 910 {lab=VDD}
C {lab_pin.sym} 1500 880 0 0 {name=lt18 lab=VDD}
N 1500 940 1540 940 {lab=VDD}
C {lab_pin.sym} 1540 940 0 1 {name=lt19 lab=VDD}
N 1500 970 1500 1010 {lab=TRIMB1}
C {lab_pin.sym} 1500 990 0 1 {name=lt20 lab=TRIMB1}
N 1500 1070 1500 1100 {lab=VSS}
C {lab_pin.sym} 1500 1100 0 0 {name=lt21 lab=VSS}
N 1500 1040 1540 1040 {lab=VSS}
C {lab_pin.sym} 1540 1040 0 1 {name=lt22 lab=VSS}
N 1460 940 1460 1040 {lab=TRIM1}
C {lab_pin.sym} 1460 990 0 0 {name=lt23 lab=TRIM1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1720 640 0 0 {name=MPTSW2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1740 580 1740 610 {lab=IBP_CORE}
C {lab_pin.sym} 1740 580 0 0 {name=lt24 lab=IBP_CORE}
N 1740 670 1740 730 {lab=LEG2}
N 1740 640 1780 640 {lab=VDD}
C {lab_pin.sym} 1780 640 0 1 {name=lt25 lab=VDD}
C {lab_pin.sym} 1700 640 0 0 {name=lt26 lab=TRIMB2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 760 0 0 {name=MNTRIM2 l=9u w=2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1740 790 1740 820 {lab=VSS}
C {lab_pin.sym} 1740 820 0 0 {name=lt27 lab=VSS}
N 1740 760 1780 760 {lab=VSS}
C {lab_pin.sym} 1780 760 0 1 {name=lt28 lab=VSS}
C {lab_pin.sym} 1700 760 0 0 {name=lt29 lab=NGATE}
T {4 units, 0.5u x 9u each} 1790 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1720 940 0 0 {name=MPTINV2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 1040 0 0 {name=MNTINV2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1740 880 1740 910 {lab=VDD}
C {lab_pin.sym} 1740 880 0 0 {name=lt30 lab=VDD}
N 1740 940 1780 940 {lab=VDD}
C {lab_pin.sym} 1780 940 0 1 {name=lt31 lab=VDD}
N 1740 970 1740 1010 {lab=TRIMB2}
C {lab_pin.sym} 1740 990 0 1 {name=lt32 lab=TRIMB2}
N 1740 1070 1740 1100 {lab=VSS}
C {lab_pin.sym} 1740 1100 0 0 {name=lt33 lab=VSS}
N 1740 1040 1780 1040 {lab=VSS}
C {lab_pin.sym} 1780 1040 0 1 {name=lt34 lab=VSS}
N 1700 940 1700 1040 {lab=TRIM2}
C {lab_pin.sym} 1700 990 0 0 {name=lt35 lab=TRIM2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 640 0 0 {name=MPTSW3 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1980 580 1980 610 {lab=IBP_CORE}
C {lab_pin.sym} 1980 580 0 0 {name=lt36 lab=IBP_CORE}
N 1980 670 1980 730 {lab=LEG3}
N 1980 640 2020 640 {lab=VDD}
C {lab_pin.sym} 2020 640 0 1 {name=lt37 lab=VDD}
C {lab_pin.sym} 1940 640 0 0 {name=lt38 lab=TRIMB3}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 760 0 0 {name=MNTRIM3 l=9u w=4u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1980 790 1980 820 {lab=VSS}
C {lab_pin.sym} 1980 820 0 0 {name=lt39 lab=VSS}
N 1980 760 2020 760 {lab=VSS}
C {lab_pin.sym} 2020 760 0 1 {name=lt40 lab=VSS}
C {lab_pin.sym} 1940 760 0 0 {name=lt41 lab=NGATE}
T {8 units, 0.5u x 9u each} 2030 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 940 0 0 {name=MPTINV3 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 1040 0 0 {name=MNTINV3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1980 880 1980 910 {lab=VDD}
C {lab_pin.sym} 1980 880 0 0 {name=lt42 lab=VDD}
N 1980 940 2020 940 {lab=VDD}
C {lab_pin.sym} 2020 940 0 1 {name=lt43 lab=VDD}
N 1980 970 1980 1010 {lab=TRIMB3}
C {lab_pin.sym} 1980 990 0 1 {name=lt44 lab=TRIMB3}
N 1980 1070 1980 1100 {lab=VSS}
C {lab_pin.sym} 1980 1100 0 0 {name=lt45 lab=VSS}
N 1980 1040 2020 1040 {lab=VSS}
C {lab_pin.sym} 2020 1040 0 1 {name=lt46 lab=VSS}
N 1940 940 1940 1040 {lab=TRIM3}
C {lab_pin.sym} 1940 990 0 0 {name=lt47 lab=TRIM3}
T {switches and their inverters, minimum size: the code is static} 1200 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1260 700 0 1 {name=ll0 lab=LEG0}
C {lab_pin.sym} 1500 700 0 1 {name=ll1 lab=LEG1}
C {lab_pin.sym} 1740 700 0 1 {name=ll2 lab=LEG2}
C {lab_pin.sym} 1980 700 0 1 {name=ll3 lab=LEG3}
T {power-down clamps: with REF_ON low the outputs, the DAC legs whose switch
is open and KILL have no other DC path} 1200 1230 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 1380 0 0 {name=MPCLIBNCORE l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1380 0 0 {name=lkp0g lab=REF_ON}
C {lab_pin.sym} 1260 1410 0 1 {name=lkp0d lab=IBN_CORE}
C {lab_pin.sym} 1260 1350 0 1 {name=lkp0s lab=VDD}
C {lab_pin.sym} 1260 1380 0 1 {name=lkp0b lab=VDD}
T {off clamp, minimum} 1300 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 1380 0 0 {name=MPCLIBNSUM l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1380 0 0 {name=lkp1g lab=REF_ON}
C {lab_pin.sym} 1500 1410 0 1 {name=lkp1d lab=IBN_SUM}
C {lab_pin.sym} 1500 1350 0 1 {name=lkp1s lab=VDD}
C {lab_pin.sym} 1500 1380 0 1 {name=lkp1b lab=VDD}
T {off clamp, minimum} 1540 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1720 1380 0 0 {name=MPCLIBAB l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1380 0 0 {name=lkp2g lab=REF_ON}
C {lab_pin.sym} 1740 1410 0 1 {name=lkp2d lab=IB_AB}
C {lab_pin.sym} 1740 1350 0 1 {name=lkp2s lab=VDD}
C {lab_pin.sym} 1740 1380 0 1 {name=lkp2b lab=VDD}
T {off clamp, minimum} 1780 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 1560 0 0 {name=MNCLIBPCORE l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1560 0 0 {name=lkn0g lab=REF_ON_B}
C {lab_pin.sym} 1260 1530 0 1 {name=lkn0d lab=IBP_CORE}
C {lab_pin.sym} 1260 1590 0 1 {name=lkn0s lab=VSS}
C {lab_pin.sym} 1260 1560 0 1 {name=lkn0b lab=VSS}
T {off clamp, minimum} 1300 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 1560 0 0 {name=MNCLIBPSUM l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1560 0 0 {name=lkn1g lab=REF_ON_B}
C {lab_pin.sym} 1500 1530 0 1 {name=lkn1d lab=IBP_SUM}
C {lab_pin.sym} 1500 1590 0 1 {name=lkn1s lab=VSS}
C {lab_pin.sym} 1500 1560 0 1 {name=lkn1b lab=VSS}
T {off clamp, minimum} 1540 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 1560 0 0 {name=MNCLKILL l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1560 0 0 {name=lkn2g lab=REF_ON_B}
C {lab_pin.sym} 1740 1530 0 1 {name=lkn2d lab=KILL}
C {lab_pin.sym} 1740 1590 0 1 {name=lkn2s lab=VSS}
C {lab_pin.sym} 1740 1560 0 1 {name=lkn2b lab=VSS}
T {off clamp, minimum} 1780 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 1740 0 0 {name=MNCLLEG0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1740 0 0 {name=lkl0g lab=REF_ON_B}
C {lab_pin.sym} 1260 1710 0 1 {name=lkl0d lab=LEG0}
C {lab_pin.sym} 1260 1770 0 1 {name=lkl0s lab=VSS}
C {lab_pin.sym} 1260 1740 0 1 {name=lkl0b lab=VSS}
T {off clamp, minimum} 1300 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 1740 0 0 {name=MNCLLEG1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1740 0 0 {name=lkl1g lab=REF_ON_B}
C {lab_pin.sym} 1500 1710 0 1 {name=lkl1d lab=LEG1}
C {lab_pin.sym} 1500 1770 0 1 {name=lkl1s lab=VSS}
C {lab_pin.sym} 1500 1740 0 1 {name=lkl1b lab=VSS}
T {off clamp, minimum} 1540 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 1740 0 0 {name=MNCLLEG2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1740 0 0 {name=lkl2g lab=REF_ON_B}
C {lab_pin.sym} 1740 1710 0 1 {name=lkl2d lab=LEG2}
C {lab_pin.sym} 1740 1770 0 1 {name=lkl2s lab=VSS}
C {lab_pin.sym} 1740 1740 0 1 {name=lkl2b lab=VSS}
T {off clamp, minimum} 1780 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 1740 0 0 {name=MNCLLEG3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1740 0 0 {name=lkl3g lab=REF_ON_B}
C {lab_pin.sym} 1980 1710 0 1 {name=lkl3d lab=LEG3}
C {lab_pin.sym} 1980 1770 0 1 {name=lkl3s lab=VSS}
C {lab_pin.sym} 1980 1740 0 1 {name=lkl3b lab=VSS}
T {off clamp, minimum} 2020 1760 0 0 0.2 0.2 {}
