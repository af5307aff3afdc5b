v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p0 lab=GP}
C {iopin.sym} -600 -380 0 0 {name=p1 lab=GN}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=OUT}
C {iopin.sym} -600 -340 0 0 {name=p3 lab=CASC_P}
C {iopin.sym} -600 -320 0 0 {name=p4 lab=CASC_N}
C {iopin.sym} -600 -300 0 0 {name=p5 lab=IB_AB}
C {ipin.sym} -600 -280 0 0 {name=p6 lab=ACTIVE}
C {ipin.sym} -600 -260 0 0 {name=p7 lab=ACTIVE_B}
C {iopin.sym} -600 -240 0 0 {name=p8 lab=VDD}
C {iopin.sym} -600 -220 0 0 {name=p9 lab=VSS}
T {class-AB bias stacks} -20 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MSW l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l0 lab=IB_AB}
C {lab_pin.sym} -20 400 0 0 {name=l1 lab=ACTIVE}
C {lab_pin.sym} 20 430 0 0 {name=l2 lab=VABN}
C {lab_pin.sym} 20 400 0 0 {name=l3 lab=VSS}
T {switch, low drop} 40 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MNAD2 l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l4 lab=VABN}
C {lab_pin.sym} -20 600 0 0 {name=l5 lab=VABN}
C {lab_pin.sym} 20 630 0 0 {name=l6 lab=XA}
C {lab_pin.sym} 20 600 0 0 {name=l7 lab=VSS}
T {1.25x MNAB, trims Iq} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MNAD1 l=0.45u w=90u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l8 lab=XA}
C {lab_pin.sym} -20 800 0 0 {name=l9 lab=XA}
C {lab_pin.sym} 20 830 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 20 800 0 0 {name=l11 lab=VSS}
T {MN fingers, sets Iq} 40 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 800 0 0 {name=MNAM l=0.45u w=90u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 270 770 0 0 {name=l12 lab=VABP}
C {lab_pin.sym} 230 800 0 0 {name=l13 lab=XA}
C {lab_pin.sym} 270 830 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 270 800 0 0 {name=l15 lab=VSS}
T {copies IB_AB} 290 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 0 0 0 {name=MPAD1 l=0.4u w=270u ng=27 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -30 0 0 {name=l16 lab=VDD}
C {lab_pin.sym} 230 0 0 0 {name=l17 lab=XB}
C {lab_pin.sym} 270 30 0 0 {name=l18 lab=XB}
C {lab_pin.sym} 270 0 0 0 {name=l19 lab=VDD}
T {MP fingers, sets Iq} 290 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 200 0 0 {name=MPAD2 l=0.4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 270 170 0 0 {name=l20 lab=XB}
C {lab_pin.sym} 230 200 0 0 {name=l21 lab=VABP}
C {lab_pin.sym} 270 230 0 0 {name=l22 lab=VABP}
C {lab_pin.sym} 270 200 0 0 {name=l23 lab=VDD}
T {1.25x MPAB, trims Iq} 290 240 0 0 0.2 0.2 {}
T {floating class-AB pair} 480 330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 400 0 0 {name=MPAB l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 370 0 0 {name=l24 lab=GP}
C {lab_pin.sym} 480 400 0 0 {name=l25 lab=VABP}
C {lab_pin.sym} 520 430 0 0 {name=l26 lab=GN}
C {lab_pin.sym} 520 400 0 0 {name=l27 lab=VDD}
T {half the drive branch} 540 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 400 0 0 {name=MNAB l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 770 370 0 0 {name=l28 lab=GP}
C {lab_pin.sym} 730 400 0 0 {name=l29 lab=VABN}
C {lab_pin.sym} 770 430 0 0 {name=l30 lab=GN}
C {lab_pin.sym} 770 400 0 0 {name=l31 lab=VSS}
T {half the drive branch} 790 440 0 0 0.2 0.2 {}
T {output devices} 980 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=MP l=0.4u w=960u ng=96 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l32 lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l33 lab=GP}
C {lab_pin.sym} 1020 30 0 0 {name=l34 lab=OUT}
C {lab_pin.sym} 1020 0 0 0 {name=l35 lab=VDD}
T {weak inversion at full load} 1040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 800 0 0 {name=MN l=0.45u w=320u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l36 lab=OUT}
C {lab_pin.sym} 980 800 0 0 {name=l37 lab=GN}
C {lab_pin.sym} 1020 830 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 1020 800 0 0 {name=l39 lab=VSS}
T {weak inversion at full load} 1040 840 0 0 0.2 0.2 {}
T {cascoded Miller} 1230 110 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1250 200 0 0 {name=CCP w=28.3e-6 l=28.3e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1250 170 0 0 {name=l40 lab=CASC_P}
C {lab_pin.sym} 1250 230 0 0 {name=l41 lab=OUT}
T {1.2 pF, half of Cc} 1290 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1250 600 0 0 {name=CCN w=28.3e-6 l=28.3e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1250 570 0 0 {name=l42 lab=CASC_N}
C {lab_pin.sym} 1250 630 0 0 {name=l43 lab=OUT}
T {1.2 pF, half of Cc} 1290 640 0 0 0.2 0.2 {}
T {off-state clamps} 1480 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=MCLGP l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l44 lab=VDD}
C {lab_pin.sym} 1480 0 0 0 {name=l45 lab=ACTIVE}
C {lab_pin.sym} 1520 30 0 0 {name=l46 lab=GP}
C {lab_pin.sym} 1520 0 0 0 {name=l47 lab=VDD}
T {holds MP off} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1750 0 0 0 {name=MCLVP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 -30 0 0 {name=l48 lab=VDD}
C {lab_pin.sym} 1730 0 0 0 {name=l49 lab=ACTIVE}
C {lab_pin.sym} 1770 30 0 0 {name=l50 lab=VABP}
C {lab_pin.sym} 1770 0 0 0 {name=l51 lab=VDD}
T {minimum} 1790 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 800 0 0 {name=MCLGN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 770 0 0 {name=l52 lab=GN}
C {lab_pin.sym} 1480 800 0 0 {name=l53 lab=ACTIVE_B}
C {lab_pin.sym} 1520 830 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 1520 800 0 0 {name=l55 lab=VSS}
T {holds MN off} 1540 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1750 800 0 0 {name=MCLVN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 770 0 0 {name=l56 lab=VABN}
C {lab_pin.sym} 1730 800 0 0 {name=l57 lab=ACTIVE_B}
C {lab_pin.sym} 1770 830 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 1770 800 0 0 {name=l59 lab=VSS}
T {minimum} 1790 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 800 0 0 {name=MCLXA l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 770 0 0 {name=l60 lab=XA}
C {lab_pin.sym} 1980 800 0 0 {name=l61 lab=ACTIVE_B}
C {lab_pin.sym} 2020 830 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 2020 800 0 0 {name=l63 lab=VSS}
T {minimum} 2040 840 0 0 0.2 0.2 {}
T {generated by xschem/generate.py from xschem/tables/output_stage.txt} -600 -500 0 0 0.3 0.3 {}
