v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {switch, low drop} 40 -128 0 0 0.2 0.2 {}
T {1.25x MNAB, trims Iq} 40 132 0 0 0.2 0.2 {}
T {MN fingers, sets Iq} 40 372 0 0 0.2 0.2 {}
T {copies IB_AB} 280 372 0 0 0.2 0.2 {}
T {MP fingers, sets Iq} 280 -288 0 0 0.2 0.2 {}
T {1.25x MPAB, trims Iq} 280 -168 0 0 0.2 0.2 {}
T {minimum} -290 192 0 0 0.2 0.2 {}
T {minimum} -160 372 0 0 0.2 0.2 {}
T {minimum} 480 -288 0 0 0.2 0.2 {}
T {weak inversion, keeps MP's
minimum current near Iq/2} 560 42 0 0 0.2 0.2 {}
T {weak inversion, keeps MN's
minimum current near Iq/2} 780 42 0 0 0.2 0.2 {}
T {weak inversion at full load} 1020 -158 0 0 0.2 0.2 {}
T {weak inversion at full load} 1020 242 0 0 0.2 0.2 {}
T {holds MP off} 860 -288 0 0 0.2 0.2 {}
T {holds MN off} 860 372 0 0 0.2 0.2 {}
T {about 1.35 pF, half of Cc} 1175 -54 0 0 0.2 0.2 {}
T {about 1.35 pF, half of Cc} 1375 -54 0 0 0.2 0.2 {}
T {output_stage: class-AB output with floating control and cascoded Miller caps} -420 -620 0 0 0.4 0.4 {}
T {class-AB bias: IB_AB through the n diode stack (MNAD2, MNAD1),
mirrored by MNAM into the p diode stack (MPAD1, MPAD2)} -360 -520 0 0 0.25 0.25 {}
T {floating class-AB pair: VABP and VABN
hold GP and GN for the quiescent current} 480 -520 0 0 0.25 0.25 {}
T {output devices MP and MN, clamps
that hold them off when not active} 900 -520 0 0 0.25 0.25 {}
T {cascoded Miller: Cc from OUT
to the fold's cascode nodes} 1120 -300 0 0 0.25 0.25 {}
N -420 -420 260 -420 {lab=VDD}
N -420 420 -310 420 {lab=VSS}
N -310 40 -310 120 {lab=VABN}
N -310 40 -40 40 {lab=VABN}
N -310 150 -310 180 {lab=VSS}
N -310 180 -310 420 {lab=VSS}
N -310 420 -180 420 {lab=VSS}
N -180 280 -180 300 {lab=XA}
N -180 280 -40 280 {lab=XA}
N -180 330 -180 360 {lab=VSS}
N -180 360 -180 420 {lab=VSS}
N -180 420 20 420 {lab=VSS}
N -40 40 -40 90 {lab=VABN}
N -40 40 20 40 {lab=VABN}
N -40 90 -20 90 {lab=VABN}
N -40 280 -40 330 {lab=XA}
N -40 280 20 280 {lab=XA}
N -40 330 -20 330 {lab=XA}
N 20 -260 20 -200 {lab=IB_AB}
N 20 -170 60 -170 {lab=VSS}
N 20 -140 20 -60 {lab=VABN}
N 20 -60 20 40 {lab=VABN}
N 20 40 20 60 {lab=VABN}
N 20 90 60 90 {lab=VSS}
N 20 120 20 200 {lab=XA}
N 20 200 20 240 {lab=XA}
N 20 200 200 200 {lab=XA}
N 20 240 20 280 {lab=XA}
N 20 280 20 300 {lab=XA}
N 20 330 20 360 {lab=VSS}
N 20 360 20 420 {lab=VSS}
N 20 420 260 420 {lab=VSS}
N 200 -330 200 -280 {lab=XB}
N 200 -330 220 -330 {lab=XB}
N 200 -280 260 -280 {lab=XB}
N 200 -210 200 -160 {lab=VABP}
N 200 -210 220 -210 {lab=VABP}
N 200 -160 260 -160 {lab=VABP}
N 200 200 200 330 {lab=XA}
N 200 330 220 330 {lab=XA}
N 260 -420 260 -360 {lab=VDD}
N 260 -420 460 -420 {lab=VDD}
N 260 -360 260 -330 {lab=VDD}
N 260 -300 260 -280 {lab=XB}
N 260 -280 260 -260 {lab=XB}
N 260 -260 260 -240 {lab=XB}
N 260 -210 300 -210 {lab=VDD}
N 260 -180 260 -160 {lab=VABP}
N 260 -160 260 -130 {lab=VABP}
N 260 -130 260 0 {lab=VABP}
N 260 -130 460 -130 {lab=VABP}
N 260 0 260 100 {lab=VABP}
N 260 0 500 0 {lab=VABP}
N 260 100 260 300 {lab=VABP}
N 260 330 260 360 {lab=VSS}
N 260 360 260 420 {lab=VSS}
N 260 420 840 420 {lab=VSS}
N 460 -420 460 -360 {lab=VDD}
N 460 -420 840 -420 {lab=VDD}
N 460 -360 460 -330 {lab=VDD}
N 460 -300 460 -130 {lab=VABP}
N 460 -60 540 -60 {lab=GP}
N 460 60 540 60 {lab=GN}
N 540 -60 540 -30 {lab=GP}
N 540 -60 760 -60 {lab=GP}
N 540 0 570 0 {lab=VDD}
N 540 30 540 60 {lab=GN}
N 540 60 760 60 {lab=GN}
N 760 -60 760 -30 {lab=GP}
N 760 -60 840 -60 {lab=GP}
N 760 0 790 0 {lab=VSS}
N 760 30 760 60 {lab=GN}
N 760 60 840 60 {lab=GN}
N 840 -420 840 -360 {lab=VDD}
N 840 -420 1000 -420 {lab=VDD}
N 840 -360 840 -330 {lab=VDD}
N 840 -300 840 -60 {lab=GP}
N 840 -60 920 -60 {lab=GP}
N 840 60 840 300 {lab=GN}
N 840 60 920 60 {lab=GN}
N 840 330 840 360 {lab=VSS}
N 840 360 840 420 {lab=VSS}
N 840 420 1000 420 {lab=VSS}
N 920 -200 920 -60 {lab=GP}
N 920 -200 960 -200 {lab=GP}
N 920 60 920 200 {lab=GN}
N 920 200 960 200 {lab=GN}
N 1000 -420 1000 -230 {lab=VDD}
N 1000 -230 1000 -200 {lab=VDD}
N 1000 -170 1000 0 {lab=OUT}
N 1000 0 1000 170 {lab=OUT}
N 1000 0 1160 0 {lab=OUT}
N 1000 200 1000 230 {lab=VSS}
N 1000 230 1000 420 {lab=VSS}
N 1160 -200 1160 -130 {lab=CASC_P}
N 1160 -70 1160 0 {lab=OUT}
N 1160 0 1360 0 {lab=OUT}
N 1360 -200 1360 -130 {lab=CASC_N}
N 1360 -70 1360 0 {lab=OUT}
N 1360 0 1520 0 {lab=OUT}
C {iopin.sym} 460 -60 0 1 {name=p0 lab=GP}
C {iopin.sym} 460 60 0 1 {name=p1 lab=GN}
C {iopin.sym} 1520 0 0 0 {name=p2 lab=OUT}
C {iopin.sym} 1160 -200 0 0 {name=p3 lab=CASC_P}
C {iopin.sym} 1360 -200 0 0 {name=p4 lab=CASC_N}
C {iopin.sym} 20 -260 0 0 {name=p5 lab=IB_AB}
C {ipin.sym} -420 -300 0 0 {name=p6 lab=ACTIVE}
C {ipin.sym} -420 -240 0 0 {name=p7 lab=ACTIVE_B}
C {iopin.sym} -420 -420 0 1 {name=p8 lab=VDD}
C {iopin.sym} -420 420 0 1 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -170 0 0 {name=MSW l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 90 0 0 {name=MNAD2 l=0.45u w=20u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 330 0 0 {name=MNAD1 l=0.45u w=90u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 330 0 0 {name=MNAM l=0.45u w=90u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -330 0 0 {name=MPAD1 l=0.4u w=270u ng=27 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -210 0 0 {name=MPAD2 l=0.4u w=40u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -330 150 0 0 {name=MCLVN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 330 0 0 {name=MCLXA l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 -330 0 0 {name=MCLVP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=MPAB l=0.4u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 0 0 0 {name=MNAB l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 -200 0 0 {name=MP l=0.4u w=960u ng=96 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 200 0 0 {name=MN l=0.45u w=320u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 -330 0 0 {name=MCLGP l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 330 0 0 {name=MCLGN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1160 -100 0 0 {name=CCP w=30e-6 l=30e-6 m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1360 -100 0 0 {name=CCN w=30e-6 l=30e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} -20 -170 0 0 {name=l0 lab=ACTIVE}
C {lab_pin.sym} 20 -60 0 1 {name=l1 lab=VABN}
C {lab_pin.sym} 20 240 0 1 {name=l2 lab=XA}
C {lab_pin.sym} 60 -170 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 60 90 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 260 -260 0 1 {name=l5 lab=XB}
C {lab_pin.sym} 260 100 0 0 {name=l6 lab=VABP}
C {lab_pin.sym} 300 -210 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} -350 150 0 0 {name=l8 lab=ACTIVE_B}
C {lab_pin.sym} -220 330 0 0 {name=l9 lab=ACTIVE_B}
C {lab_pin.sym} 420 -330 0 0 {name=l10 lab=ACTIVE}
C {lab_pin.sym} 720 0 0 0 {name=l11 lab=VABN}
C {lab_pin.sym} 570 0 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 790 0 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 800 -330 0 0 {name=l14 lab=ACTIVE}
C {lab_pin.sym} 800 330 0 0 {name=l15 lab=ACTIVE_B}
T {off clamp of the p diode stack's middle node} -420 560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 680 0 0 {name=MCLXB l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -420 680 0 0 {name=lkp0g lab=ACTIVE}
C {lab_pin.sym} -380 710 0 1 {name=lkp0d lab=XB}
C {lab_pin.sym} -380 650 0 1 {name=lkp0s lab=VDD}
C {lab_pin.sym} -380 680 0 1 {name=lkp0b lab=VDD}
T {off clamp, minimum} -340 700 0 0 0.2 0.2 {}
