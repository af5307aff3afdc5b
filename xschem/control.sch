v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 100 570 0 0 {name=p0 lab=EN}
C {ipin.sym} 100 70 0 0 {name=p1 lab=PD}
C {opin.sym} 740 600 0 0 {name=p2 lab=ACTIVE}
C {opin.sym} 1060 570 0 0 {name=p3 lab=ACTIVE_B}
C {opin.sym} 960 70 0 0 {name=p4 lab=REF_ON}
C {opin.sym} 640 100 0 0 {name=p5 lab=REF_ON_B}
C {iopin.sym} 100 -60 0 1 {name=p6 lab=VDD}
C {iopin.sym} 100 200 0 1 {name=p7 lab=VSS}
T {control: PD and EN to the mode lines} 100 -200 0 0 0.4 0.4 {}
T {PD inverter (RUN) and the REF_ON drivers} 100 -130 0 0 0.3 0.3 {}
T {NAND of EN and RUN (STOP), then the ACTIVE drivers to three blocks} 100 370 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MPRUN l=0.6u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {input inverter, L for leakage} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 140 0 0 {name=MNRUN l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {input inverter, L for leakage} 240 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 0 0 0 {name=MPREFB l=0.6u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {driver, 30 fF wire} 540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 140 0 0 {name=MNREFB l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {driver, 30 fF wire} 540 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MPREF l=0.6u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {driver, 30 fF wire} 840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 140 0 0 {name=MNREF l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {driver, 30 fF wire} 840 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 500 0 0 {name=MPSTOPEN l=0.6u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {nand pull-up} 240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 500 0 0 {name=MPSTOPRUN l=0.6u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {nand pull-up} 440 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 640 0 0 {name=MNSTOPEN l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {series pair, 2x width} 440 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 780 0 0 {name=MNSTOPRUN l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {series pair, 2x width} 440 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 500 0 0 {name=MPACT l=0.6u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {driver, three blocks} 640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 640 0 0 {name=MNACT l=0.6u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {driver, three blocks} 640 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 500 0 0 {name=MPACTB l=0.6u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {driver, three blocks} 940 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 640 0 0 {name=MNACTB l=0.6u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {driver, three blocks} 940 680 0 0 0.2 0.2 {}
N 620 530 620 570 {lab=ACTIVE}
N 620 570 620 610 {lab=ACTIVE}
N 620 570 740 570 {lab=ACTIVE}
N 740 570 740 600 {lab=ACTIVE}
N 740 570 860 570 {lab=ACTIVE}
N 860 500 860 570 {lab=ACTIVE}
N 860 570 860 640 {lab=ACTIVE}
N 860 640 880 640 {lab=ACTIVE}
N 880 500 860 500 {lab=ACTIVE}
N 920 530 920 570 {lab=ACTIVE_B}
N 920 570 920 610 {lab=ACTIVE_B}
N 920 570 1060 570 {lab=ACTIVE_B}
N 100 570 140 570 {lab=EN}
N 140 500 180 500 {lab=EN}
N 140 570 140 500 {lab=EN}
N 140 570 140 640 {lab=EN}
N 140 640 380 640 {lab=EN}
N 100 70 160 70 {lab=PD}
N 160 0 160 70 {lab=PD}
N 160 70 160 140 {lab=PD}
N 160 140 180 140 {lab=PD}
N 180 0 160 0 {lab=PD}
N 820 30 820 70 {lab=REF_ON}
N 820 70 820 110 {lab=REF_ON}
N 820 70 960 70 {lab=REF_ON}
N 520 30 520 70 {lab=REF_ON_B}
N 520 70 520 110 {lab=REF_ON_B}
N 520 70 640 70 {lab=REF_ON_B}
N 640 70 640 100 {lab=REF_ON_B}
N 640 70 760 70 {lab=REF_ON_B}
N 760 0 760 70 {lab=REF_ON_B}
N 760 70 760 140 {lab=REF_ON_B}
N 760 140 780 140 {lab=REF_ON_B}
N 780 0 760 0 {lab=REF_ON_B}
N 220 30 220 70 {lab=RUN}
N 220 70 220 110 {lab=RUN}
N 220 70 340 70 {lab=RUN}
N 340 70 460 70 {lab=RUN}
N 460 0 460 70 {lab=RUN}
N 460 70 460 140 {lab=RUN}
N 460 140 480 140 {lab=RUN}
N 480 0 460 0 {lab=RUN}
N 420 670 420 710 {lab=STACK}
N 420 710 420 750 {lab=STACK}
N 220 530 220 570 {lab=STOP}
N 220 570 420 570 {lab=STOP}
N 420 530 420 570 {lab=STOP}
N 420 570 420 610 {lab=STOP}
N 420 570 500 570 {lab=STOP}
N 500 570 560 570 {lab=STOP}
N 560 500 560 570 {lab=STOP}
N 560 570 560 640 {lab=STOP}
N 560 640 580 640 {lab=STOP}
N 580 500 560 500 {lab=STOP}
N 100 -60 220 -60 {lab=VDD}
N 160 440 220 440 {lab=VDD}
N 220 -60 520 -60 {lab=VDD}
N 220 -30 220 -60 {lab=VDD}
N 220 0 220 -30 {lab=VDD}
N 220 440 420 440 {lab=VDD}
N 220 470 220 440 {lab=VDD}
N 220 500 220 470 {lab=VDD}
N 420 440 620 440 {lab=VDD}
N 420 470 420 440 {lab=VDD}
N 420 500 420 470 {lab=VDD}
N 520 -60 820 -60 {lab=VDD}
N 520 -30 520 -60 {lab=VDD}
N 520 0 520 -30 {lab=VDD}
N 620 440 920 440 {lab=VDD}
N 620 470 620 440 {lab=VDD}
N 620 500 620 470 {lab=VDD}
N 820 -30 820 -60 {lab=VDD}
N 820 0 820 -30 {lab=VDD}
N 920 470 920 440 {lab=VDD}
N 920 500 920 470 {lab=VDD}
N 100 200 220 200 {lab=VSS}
N 160 840 420 840 {lab=VSS}
N 220 140 220 170 {lab=VSS}
N 220 170 220 200 {lab=VSS}
N 220 200 520 200 {lab=VSS}
N 420 640 500 640 {lab=VSS}
N 420 780 420 810 {lab=VSS}
N 420 810 420 840 {lab=VSS}
N 420 840 620 840 {lab=VSS}
N 520 140 520 170 {lab=VSS}
N 520 170 520 200 {lab=VSS}
N 520 200 820 200 {lab=VSS}
N 620 640 620 670 {lab=VSS}
N 620 670 620 840 {lab=VSS}
N 620 840 920 840 {lab=VSS}
N 820 140 820 170 {lab=VSS}
N 820 170 820 200 {lab=VSS}
N 920 640 920 670 {lab=VSS}
N 920 670 920 840 {lab=VSS}
C {lab_pin.sym} 340 70 0 0 {name=l0 lab=RUN}
C {lab_pin.sym} 420 710 0 1 {name=l1 lab=STACK}
C {lab_pin.sym} 500 640 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 380 500 0 0 {name=l3 lab=RUN}
C {lab_pin.sym} 380 780 0 0 {name=l4 lab=RUN}
C {lab_pin.sym} 500 570 0 0 {name=l5 lab=STOP}
C {lab_pin.sym} 160 440 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 160 840 0 0 {name=l7 lab=VSS}
T {power-down clamp of the NAND's series node} 100 940 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1060 0 0 {name=MPSTACK l=0.6u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1060 0 0 {name=lk0g lab=RUN}
C {lab_pin.sym} 420 1090 0 1 {name=lk0d lab=STACK}
C {lab_pin.sym} 420 1030 0 1 {name=lk0s lab=VDD}
C {lab_pin.sym} 420 1060 0 1 {name=lk0b lab=VDD}
T {off clamp, minimum, L for leakage:
STACK floats in power-down with EN low} 460 1080 0 0 0.2 0.2 {}
