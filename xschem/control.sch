v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p0 lab=EN}
C {ipin.sym} -600 -380 0 0 {name=p1 lab=PD}
C {opin.sym} -600 -360 0 0 {name=p2 lab=ACTIVE}
C {opin.sym} -600 -340 0 0 {name=p3 lab=ACTIVE_B}
C {opin.sym} -600 -320 0 0 {name=p4 lab=REF_ON}
C {opin.sym} -600 -300 0 0 {name=p5 lab=REF_ON_B}
C {iopin.sym} -600 -280 0 0 {name=p6 lab=VDD}
C {iopin.sym} -600 -260 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MPRUN l=0.6u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l0 lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=PD}
C {lab_pin.sym} 20 -170 0 0 {name=l2 lab=RUN}
C {lab_pin.sym} 20 -200 0 0 {name=l3 lab=VDD}
T {input inverter, L for leakage} 40 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNRUN l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l4 lab=RUN}
C {lab_pin.sym} -20 0 0 0 {name=l5 lab=PD}
C {lab_pin.sym} 20 30 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l7 lab=VSS}
T {input inverter, L for leakage} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=MPREFB l=0.6u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l8 lab=VDD}
C {lab_pin.sym} 180 -200 0 0 {name=l9 lab=RUN}
C {lab_pin.sym} 220 -170 0 0 {name=l10 lab=REF_ON_B}
C {lab_pin.sym} 220 -200 0 0 {name=l11 lab=VDD}
T {driver, 30 fF wire} 240 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MNREFB l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l12 lab=REF_ON_B}
C {lab_pin.sym} 180 0 0 0 {name=l13 lab=RUN}
C {lab_pin.sym} 220 30 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l15 lab=VSS}
T {driver, 30 fF wire} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=MPREF l=0.6u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l16 lab=VDD}
C {lab_pin.sym} 380 -200 0 0 {name=l17 lab=REF_ON_B}
C {lab_pin.sym} 420 -170 0 0 {name=l18 lab=REF_ON}
C {lab_pin.sym} 420 -200 0 0 {name=l19 lab=VDD}
T {driver, 30 fF wire} 440 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MNREF l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l20 lab=REF_ON}
C {lab_pin.sym} 380 0 0 0 {name=l21 lab=REF_ON_B}
C {lab_pin.sym} 420 30 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l23 lab=VSS}
T {driver, 30 fF wire} 440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MPSTOPEN l=0.6u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l24 lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=l25 lab=EN}
C {lab_pin.sym} 20 330 0 0 {name=l26 lab=STOP}
C {lab_pin.sym} 20 300 0 0 {name=l27 lab=VDD}
T {nand pull-up} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 300 0 0 {name=MPSTOPRUN l=0.6u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l28 lab=VDD}
C {lab_pin.sym} 180 300 0 0 {name=l29 lab=RUN}
C {lab_pin.sym} 220 330 0 0 {name=l30 lab=STOP}
C {lab_pin.sym} 220 300 0 0 {name=l31 lab=VDD}
T {nand pull-up} 240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 500 0 0 {name=MNSTOPEN l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l32 lab=STOP}
C {lab_pin.sym} -20 500 0 0 {name=l33 lab=EN}
C {lab_pin.sym} 20 530 0 0 {name=l34 lab=STACK}
C {lab_pin.sym} 20 500 0 0 {name=l35 lab=VSS}
T {series pair, 2x width} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 700 0 0 {name=MNSTOPRUN l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l36 lab=STACK}
C {lab_pin.sym} -20 700 0 0 {name=l37 lab=RUN}
C {lab_pin.sym} 20 730 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 20 700 0 0 {name=l39 lab=VSS}
T {series pair, 2x width} 40 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 300 0 0 {name=MPACT l=0.6u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l40 lab=VDD}
C {lab_pin.sym} 380 300 0 0 {name=l41 lab=STOP}
C {lab_pin.sym} 420 330 0 0 {name=l42 lab=ACTIVE}
C {lab_pin.sym} 420 300 0 0 {name=l43 lab=VDD}
T {driver, three blocks} 440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 500 0 0 {name=MNACT l=0.6u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l44 lab=ACTIVE}
C {lab_pin.sym} 380 500 0 0 {name=l45 lab=STOP}
C {lab_pin.sym} 420 530 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 420 500 0 0 {name=l47 lab=VSS}
T {driver, three blocks} 440 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 300 0 0 {name=MPACTB l=0.6u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l48 lab=VDD}
C {lab_pin.sym} 580 300 0 0 {name=l49 lab=ACTIVE}
C {lab_pin.sym} 620 330 0 0 {name=l50 lab=ACTIVE_B}
C {lab_pin.sym} 620 300 0 0 {name=l51 lab=VDD}
T {driver, three blocks} 640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 500 0 0 {name=MNACTB l=0.6u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l52 lab=ACTIVE_B}
C {lab_pin.sym} 580 500 0 0 {name=l53 lab=ACTIVE}
C {lab_pin.sym} 620 530 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 620 500 0 0 {name=l55 lab=VSS}
T {driver, three blocks} 640 540 0 0 0.2 0.2 {}
T {generated by xschem/generate.py from xschem/tables/control.txt} -600 -500 0 0 0.3 0.3 {}
