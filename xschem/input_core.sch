v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {8 x MPASS, 16u x 12u fingers: area against
the replica offset} 240 -558 0 0 0.2 0.2 {}
T {bypass, two 30 um squares in parallel} 365 -434 0 0 0.2 0.2 {}
T {8 fingers of MRF, wide for gm: 1/gm_f sets the shifter pole} 280 642 0 0 0.2 0.2 {}
T {RSP1 to RSP8: R_S as eight units of R_R in parallel.
The ratio of eight tracks with width bias,
because every resistor is the same unit.} 365 380 0 0 0.2 0.2 {}
T {8 x MPASS, 16u x 12u fingers: area against
the replica offset} 1040 -558 0 0 0.2 0.2 {}
T {bypass, two 30 um squares in parallel} 1165 -434 0 0 0.2 0.2 {}
T {8 fingers of MRF, wide for gm: 1/gm_f sets the shifter pole} 1080 642 0 0 0.2 0.2 {}
T {RSM1 to RSM8: R_S as eight units of R_R in parallel.
The ratio of eight tracks with width bias,
because every resistor is the same unit.} 1165 380 0 0 0.2 0.2 {}
T {8 units of 10 um, 25 uA; even
count for the common centroid} 2080 -558 0 0 0.2 0.2 {}
T {gm/Id 10, area for offset; 4
fingers of 10.5 um, even for the
common centroid} 1940 -378 0 0 0.2 0.2 {}
T {gm/Id 10, area for offset; 4
fingers of 10.5 um, even for the
common centroid} 2250 -378 0 0 0.2 0.2 {}
T {8 units of 5 um, 25 uA; even count
for the common centroid} 2080 642 0 0 0.2 0.2 {}
T {gm/Id 10, long for matching; 4
fingers of 5 um, even for the
common centroid} 1940 462 0 0 0.2 0.2 {}
T {gm/Id 10, long for matching; 4
fingers of 5 um, even for the
common centroid} 2250 462 0 0 0.2 0.2 {}
T {4 units, 10 uA out} 40 1242 0 0 0.2 0.2 {}
T {series switch, low Ron} 40 1362 0 0 0.2 0.2 {}
T {off clamp, minimum} 260 1242 0 0 0.2 0.2 {}
T {4 units, 10 uA in} 40 1662 0 0 0.2 0.2 {}
T {series switch, low Ron} 40 1542 0 0 0.2 0.2 {}
T {off clamp, minimum} 260 1662 0 0 0.2 0.2 {}
T {1.9 uA, sets crossing} 560 1242 0 0 0.2 0.2 {}
T {2 fingers at MNP's L; 4 um each,
MNP's are now 5 um} 560 1462 0 0 0.2 0.2 {}
T {2 units of 4 um at MTN's L; MTN's
are now 5 um} 560 1662 0 0 0.2 0.2 {}
T {2 units of 8 um at MTP's L; MTP's
are now 10 um} 900 1242 0 0 0.2 0.2 {}
T {2 fingers at MPP's L; 8.4 um each,
MPP's are now 10.5 um} 900 1362 0 0 0.2 0.2 {}
T {1.9 uA, sets crossing} 900 1662 0 0 0.2 0.2 {}
T {off clamp, minimum} 1160 1242 0 0 0.2 0.2 {}
T {mirror load, 9x area at W/L 2} 1400 1242 0 1 0.2 0.2 {}
T {mirror load, 9x area at W/L 2} 1720 1242 0 0 0.2 0.2 {}
T {buffer pair, low gm; 9x area at W/L 0.25
for offset, as much gate on REP_B as the
replica margin allows} 1440 1462 0 0 0.2 0.2 {}
T {buffer pair, low gm; 9x area at W/L 0.25
for offset, as much gate on REP_B as the
replica margin allows} 1750 1462 0 0 0.2 0.2 {}
T {6 units, 15 uA: slews the larger VSHIFT} 1540 1662 0 0 0.2 0.2 {}
T {one MSP finger, 2 % narrower: k = 8.15 from the ratio sweep} 2040 1242 0 0 0.2 0.2 {}
T {one unit, 0.5 um x 474 um; each
R_S is eight of it in parallel, so
the ratio of eight tracks with
width bias} 2035 1386 0 0 0.2 0.2 {}
T {one MFP finger} 2040 1662 0 0 0.2 0.2 {}
T {input_core: complementary input pairs, the p-pair's gates shifted up by two PMOS followers with R_S;
a replica stack and buffer set the shifter current so that the shift follows X} -100 -960 0 0 0.4 0.4 {}
T {level shifter P: MSP sources 8 x I_R into R_S and the follower MFP} 120 -820 0 0 0.25 0.25 {}
T {level shifter M: MSM, R_S and the follower MFM} 920 -820 0 0 0.25 0.25 {}
T {input pairs and their tails} 1800 -820 0 0 0.25 0.25 {}
T {bias, replica stack and buffer (sets VSHIFT, and so the shifter current)} -100 900 0 0 0.35 0.35 {}
T {bias inputs} -80 1000 0 0 0.25 0.25 {}
T {replica n: copy of an n-pair device as a diode,
on its own copy of the tail} 460 1000 0 0 0.25 0.25 {}
T {replica p: copy of a p-pair device as a diode,
on its own copy of the tail} 800 1000 0 0 0.25 0.25 {}
T {buffer: puts the voltage between
the replica diodes across R_R} 1360 1000 0 0 0.25 0.25 {}
T {follower copy: MPASS, R_R, MRF} 1940 1000 0 0 0.25 0.25 {}
N -100 -700 220 -700 {lab=VDD}
N -100 700 260 700 {lab=VSS}
N -100 1100 20 1100 {lab=VDD}
N -100 1720 20 1720 {lab=VSS}
N -40 1200 -40 1250 {lab=VBP}
N -40 1200 -20 1200 {lab=VBP}
N -40 1250 20 1250 {lab=VBP}
N -40 1570 -40 1620 {lab=VBN}
N -40 1570 20 1570 {lab=VBN}
N -40 1620 -20 1620 {lab=VBN}
N 0 600 220 600 {lab=IN}
N 20 1100 20 1170 {lab=VDD}
N 20 1100 240 1100 {lab=VDD}
N 20 1170 20 1200 {lab=VDD}
N 20 1230 20 1250 {lab=VBP}
N 20 1250 20 1270 {lab=VBP}
N 20 1270 20 1280 {lab=VBP}
N 20 1280 20 1290 {lab=VBP}
N 20 1280 240 1280 {lab=VBP}
N 20 1320 60 1320 {lab=VDD}
N 20 1350 20 1390 {lab=IBP}
N 20 1440 20 1470 {lab=IBN}
N 20 1500 60 1500 {lab=VSS}
N 20 1530 20 1545 {lab=VBN}
N 20 1545 20 1555 {lab=VBN}
N 20 1555 20 1570 {lab=VBN}
N 20 1555 240 1555 {lab=VBN}
N 20 1570 20 1590 {lab=VBN}
N 20 1620 20 1650 {lab=VSS}
N 20 1650 20 1720 {lab=VSS}
N 20 1720 240 1720 {lab=VSS}
N 220 -700 220 -630 {lab=VDD}
N 220 -700 1020 -700 {lab=VDD}
N 220 -630 220 -600 {lab=VDD}
N 220 -570 220 -540 {lab=SHIFT_P}
N 220 -540 220 -510 {lab=SHIFT_P}
N 220 -510 220 -410 {lab=SHIFT_P}
N 220 -510 350 -510 {lab=SHIFT_P}
N 220 -410 220 -310 {lab=SHIFT_P}
N 220 -410 350 -410 {lab=SHIFT_P}
N 220 -310 220 -210 {lab=SHIFT_P}
N 220 -310 350 -310 {lab=SHIFT_P}
N 220 -210 220 -110 {lab=SHIFT_P}
N 220 -210 350 -210 {lab=SHIFT_P}
N 220 -110 220 -10 {lab=SHIFT_P}
N 220 -110 350 -110 {lab=SHIFT_P}
N 220 -10 220 90 {lab=SHIFT_P}
N 220 -10 350 -10 {lab=SHIFT_P}
N 220 90 220 190 {lab=SHIFT_P}
N 220 90 350 90 {lab=SHIFT_P}
N 220 190 220 290 {lab=SHIFT_P}
N 220 190 350 190 {lab=SHIFT_P}
N 220 290 350 290 {lab=SHIFT_P}
N 240 1100 240 1170 {lab=VDD}
N 240 1100 540 1100 {lab=VDD}
N 240 1170 240 1200 {lab=VDD}
N 240 1230 240 1280 {lab=VBP}
N 240 1555 240 1590 {lab=VBN}
N 240 1620 240 1650 {lab=VSS}
N 240 1650 240 1720 {lab=VSS}
N 240 1720 540 1720 {lab=VSS}
N 260 -450 260 -350 {lab=FOLLOW_P}
N 260 -450 350 -450 {lab=FOLLOW_P}
N 260 -350 260 -250 {lab=FOLLOW_P}
N 260 -350 350 -350 {lab=FOLLOW_P}
N 260 -250 260 -150 {lab=FOLLOW_P}
N 260 -250 350 -250 {lab=FOLLOW_P}
N 260 -150 260 -50 {lab=FOLLOW_P}
N 260 -150 350 -150 {lab=FOLLOW_P}
N 260 -50 260 50 {lab=FOLLOW_P}
N 260 -50 350 -50 {lab=FOLLOW_P}
N 260 50 260 150 {lab=FOLLOW_P}
N 260 50 350 50 {lab=FOLLOW_P}
N 260 150 260 250 {lab=FOLLOW_P}
N 260 150 350 150 {lab=FOLLOW_P}
N 260 250 260 350 {lab=FOLLOW_P}
N 260 250 350 250 {lab=FOLLOW_P}
N 260 350 260 480 {lab=FOLLOW_P}
N 260 350 350 350 {lab=FOLLOW_P}
N 260 480 260 570 {lab=FOLLOW_P}
N 260 570 260 600 {lab=FOLLOW_P}
N 260 630 260 700 {lab=VSS}
N 260 700 1060 700 {lab=VSS}
N 480 1370 480 1420 {lab=REP_N}
N 480 1370 540 1370 {lab=REP_N}
N 480 1420 500 1420 {lab=REP_N}
N 540 1100 540 1170 {lab=VDD}
N 540 1100 880 1100 {lab=VDD}
N 540 1170 540 1200 {lab=VDD}
N 540 1230 540 1300 {lab=REP_N}
N 540 1300 540 1370 {lab=REP_N}
N 540 1370 540 1390 {lab=REP_N}
N 540 1420 580 1420 {lab=VSS}
N 540 1450 540 1520 {lab=REP_NT}
N 540 1520 540 1590 {lab=REP_NT}
N 540 1620 540 1650 {lab=VSS}
N 540 1650 540 1720 {lab=VSS}
N 540 1720 880 1720 {lab=VSS}
N 820 1320 820 1370 {lab=REP_P}
N 820 1320 840 1320 {lab=REP_P}
N 820 1370 880 1370 {lab=REP_P}
N 880 1100 880 1170 {lab=VDD}
N 880 1100 1140 1100 {lab=VDD}
N 880 1170 880 1200 {lab=VDD}
N 880 1230 880 1265 {lab=REP_PT}
N 880 1265 880 1290 {lab=REP_PT}
N 880 1320 920 1320 {lab=VDD}
N 880 1350 880 1370 {lab=REP_P}
N 880 1370 880 1420 {lab=REP_P}
N 880 1420 880 1460 {lab=REP_P}
N 880 1420 1380 1420 {lab=REP_P}
N 880 1460 880 1590 {lab=REP_P}
N 880 1620 880 1650 {lab=VSS}
N 880 1650 880 1720 {lab=VSS}
N 880 1720 1520 1720 {lab=VSS}
N 1020 -700 1020 -630 {lab=VDD}
N 1020 -700 2060 -700 {lab=VDD}
N 1020 -630 1020 -600 {lab=VDD}
N 1020 -570 1020 -540 {lab=SHIFT_M}
N 1020 -540 1020 -510 {lab=SHIFT_M}
N 1020 -510 1020 -410 {lab=SHIFT_M}
N 1020 -510 1150 -510 {lab=SHIFT_M}
N 1020 -410 1020 -310 {lab=SHIFT_M}
N 1020 -410 1150 -410 {lab=SHIFT_M}
N 1020 -310 1020 -210 {lab=SHIFT_M}
N 1020 -310 1150 -310 {lab=SHIFT_M}
N 1020 -210 1020 -110 {lab=SHIFT_M}
N 1020 -210 1150 -210 {lab=SHIFT_M}
N 1020 -110 1020 -10 {lab=SHIFT_M}
N 1020 -110 1150 -110 {lab=SHIFT_M}
N 1020 -10 1020 90 {lab=SHIFT_M}
N 1020 -10 1150 -10 {lab=SHIFT_M}
N 1020 90 1020 190 {lab=SHIFT_M}
N 1020 90 1150 90 {lab=SHIFT_M}
N 1020 190 1020 290 {lab=SHIFT_M}
N 1020 190 1150 190 {lab=SHIFT_M}
N 1020 290 1150 290 {lab=SHIFT_M}
N 1060 -450 1060 -350 {lab=FOLLOW_M}
N 1060 -450 1150 -450 {lab=FOLLOW_M}
N 1060 -350 1060 -250 {lab=FOLLOW_M}
N 1060 -350 1150 -350 {lab=FOLLOW_M}
N 1060 -250 1060 -150 {lab=FOLLOW_M}
N 1060 -250 1150 -250 {lab=FOLLOW_M}
N 1060 -150 1060 -50 {lab=FOLLOW_M}
N 1060 -150 1150 -150 {lab=FOLLOW_M}
N 1060 -50 1060 50 {lab=FOLLOW_M}
N 1060 -50 1150 -50 {lab=FOLLOW_M}
N 1060 50 1060 150 {lab=FOLLOW_M}
N 1060 50 1150 50 {lab=FOLLOW_M}
N 1060 150 1060 250 {lab=FOLLOW_M}
N 1060 150 1150 150 {lab=FOLLOW_M}
N 1060 250 1060 350 {lab=FOLLOW_M}
N 1060 250 1150 250 {lab=FOLLOW_M}
N 1060 350 1060 480 {lab=FOLLOW_M}
N 1060 350 1150 350 {lab=FOLLOW_M}
N 1060 480 1060 570 {lab=FOLLOW_M}
N 1060 570 1060 600 {lab=FOLLOW_M}
N 1060 630 1060 700 {lab=VSS}
N 1060 700 2060 700 {lab=VSS}
N 1140 1100 1140 1170 {lab=VDD}
N 1140 1100 1420 1100 {lab=VDD}
N 1140 1170 1140 1200 {lab=VDD}
N 1140 1230 1140 1310 {lab=VSHIFT}
N 1140 1310 1420 1310 {lab=VSHIFT}
N 1420 1100 1420 1170 {lab=VDD}
N 1420 1100 1700 1100 {lab=VDD}
N 1420 1170 1420 1200 {lab=VDD}
N 1420 1230 1420 1310 {lab=VSHIFT}
N 1420 1310 1420 1350 {lab=VSHIFT}
N 1420 1350 1420 1390 {lab=VSHIFT}
N 1420 1420 1460 1420 {lab=VSS}
N 1420 1450 1420 1520 {lab=OTA_T}
N 1420 1520 1520 1520 {lab=OTA_T}
N 1460 1200 1520 1200 {lab=OTA_D}
N 1520 1200 1520 1270 {lab=OTA_D}
N 1520 1200 1660 1200 {lab=OTA_D}
N 1520 1270 1700 1270 {lab=OTA_D}
N 1520 1520 1520 1590 {lab=OTA_T}
N 1520 1520 1600 1520 {lab=OTA_T}
N 1520 1620 1520 1650 {lab=VSS}
N 1520 1650 1520 1720 {lab=VSS}
N 1520 1720 2020 1720 {lab=VSS}
N 1600 1520 1700 1520 {lab=OTA_T}
N 1660 1420 1700 1420 {lab=VSS}
N 1700 1100 1700 1170 {lab=VDD}
N 1700 1100 2020 1100 {lab=VDD}
N 1700 1170 1700 1200 {lab=VDD}
N 1700 1230 1700 1270 {lab=OTA_D}
N 1700 1270 1700 1330 {lab=OTA_D}
N 1700 1330 1700 1390 {lab=OTA_D}
N 1700 1450 1700 1520 {lab=OTA_T}
N 1740 1420 1940 1420 {lab=REP_B}
N 1920 -500 1920 -450 {lab=TAIL_P}
N 1920 -500 2060 -500 {lab=TAIL_P}
N 1920 -420 1960 -420 {lab=VDD}
N 1920 -390 1920 -270 {lab=DP_P}
N 1920 -270 2460 -270 {lab=DP_P}
N 1920 270 1920 390 {lab=DN_P}
N 1920 270 2460 270 {lab=DN_P}
N 1920 420 1960 420 {lab=VSS}
N 1920 450 1920 500 {lab=TAIL_N}
N 1920 500 2060 500 {lab=TAIL_N}
N 1940 1270 1940 1340 {lab=REP_B}
N 1940 1270 2020 1270 {lab=REP_B}
N 1940 1340 1940 1420 {lab=REP_B}
N 2020 1100 2020 1170 {lab=VDD}
N 2020 1170 2020 1200 {lab=VDD}
N 2020 1230 2020 1270 {lab=REP_B}
N 2020 1270 2020 1310 {lab=REP_B}
N 2020 1370 2020 1480 {lab=REP_F}
N 2020 1480 2020 1590 {lab=REP_F}
N 2020 1590 2020 1620 {lab=REP_F}
N 2020 1650 2020 1720 {lab=VSS}
N 2060 -700 2060 -630 {lab=VDD}
N 2060 -630 2060 -600 {lab=VDD}
N 2060 -570 2060 -500 {lab=TAIL_P}
N 2060 -500 2130 -500 {lab=TAIL_P}
N 2060 500 2060 570 {lab=TAIL_N}
N 2060 500 2130 500 {lab=TAIL_N}
N 2060 600 2060 630 {lab=VSS}
N 2060 630 2060 700 {lab=VSS}
N 2130 -500 2200 -500 {lab=TAIL_P}
N 2130 500 2200 500 {lab=TAIL_N}
N 2160 -420 2200 -420 {lab=VDD}
N 2160 420 2200 420 {lab=VSS}
N 2200 -500 2200 -450 {lab=TAIL_P}
N 2200 -390 2200 -330 {lab=DP_M}
N 2200 -330 2460 -330 {lab=DP_M}
N 2200 330 2200 390 {lab=DN_M}
N 2200 330 2460 330 {lab=DN_M}
N 2200 450 2200 500 {lab=TAIL_N}
C {ipin.sym} 0 600 0 0 {name=p0 lab=IN}
C {ipin.sym} 0 660 0 0 {name=p1 lab=SENSE}
C {iopin.sym} 2460 270 0 0 {name=p2 lab=DN_P}
C {iopin.sym} 2460 330 0 0 {name=p3 lab=DN_M}
C {iopin.sym} 2460 -270 0 0 {name=p4 lab=DP_P}
C {iopin.sym} 2460 -330 0 0 {name=p5 lab=DP_M}
C {iopin.sym} 20 1440 0 0 {name=p6 lab=IBN}
C {iopin.sym} 20 1390 0 0 {name=p7 lab=IBP}
C {ipin.sym} -100 1000 0 0 {name=p8 lab=ACTIVE}
C {ipin.sym} -100 1040 0 0 {name=p9 lab=ACTIVE_B}
C {iopin.sym} -100 -700 0 1 {name=p10 lab=VDD}
C {iopin.sym} -100 700 0 1 {name=p11 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -600 0 0 {name=MSP w=128u l=12u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 350 -480 0 0 {name=CSP1 w=30e-6 l=30e-6 m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/rppd.sym} 350 -380 0 0 {name=RSP1 w=0.5e-6 l=474e-6 b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {sg13g2_pr/rppd.sym} 350 -280 0 0 {name=RSP2 w=0.5e-6 l=474e-6 b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {sg13g2_pr/rppd.sym} 350 -180 0 0 {name=RSP3 w=0.5e-6 l=474e-6 b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {sg13g2_pr/rppd.sym} 350 -80 0 0 {name=RSP4 w=0.5e-6 l=474e-6 b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {sg13g2_pr/rppd.sym} 350 20 0 0 {name=RSP5 w=0.5e-6 l=474e-6 b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {sg13g2_pr/rppd.sym} 350 120 0 0 {name=RSP6 w=0.5e-6 l=474e-6 b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {sg13g2_pr/rppd.sym} 350 220 0 0 {name=RSP7 w=0.5e-6 l=474e-6 b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {sg13g2_pr/rppd.sym} 350 320 0 0 {name=RSP8 w=0.5e-6 l=474e-6 b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 600 0 0 {name=MFP w=96u l=4u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -600 0 0 {name=MSM w=128u l=12u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1150 -480 0 0 {name=CSM1 w=30e-6 l=30e-6 m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1150 -380 0 0 {name=RSM1 w=0.5e-6 l=474e-6 b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1150 -280 0 0 {name=RSM2 w=0.5e-6 l=474e-6 b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1150 -180 0 0 {name=RSM3 w=0.5e-6 l=474e-6 b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1150 -80 0 0 {name=RSM4 w=0.5e-6 l=474e-6 b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1150 20 0 0 {name=RSM5 w=0.5e-6 l=474e-6 b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1150 120 0 0 {name=RSM6 w=0.5e-6 l=474e-6 b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1150 220 0 0 {name=RSM7 w=0.5e-6 l=474e-6 b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1150 320 0 0 {name=RSM8 w=0.5e-6 l=474e-6 b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 600 0 0 {name=MFM w=96u l=4u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 -600 0 0 {name=MTP w=80u l=2u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -420 0 0 {name=MPP w=42u l=1.4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2220 -420 0 1 {name=MPM w=42u l=1.4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 600 0 0 {name=MTN w=40u l=2u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 420 0 0 {name=MNP w=20u l=2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2220 420 0 1 {name=MNM w=20u l=2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MBP w=32u l=2u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1320 0 0 {name=MSWP w=4u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 1200 0 0 {name=MCP w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1620 0 0 {name=MBN w=16u l=2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1500 0 0 {name=MSWN w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 1620 0 0 {name=MCN w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1200 0 0 {name=MRNS w=6u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1420 0 0 {name=MRN w=8u l=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1620 0 0 {name=MRNT w=8u l=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 1200 0 0 {name=MRPT w=16u l=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 1320 0 0 {name=MRP w=16.8u l=1.4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 1620 0 0 {name=MRPS w=3u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 1200 0 0 {name=MCS w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 1200 0 1 {name=MA4 w=12u l=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1200 0 0 {name=MA3 w=12u l=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1420 0 0 {name=MA2 w=3u l=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 1420 0 1 {name=MA1 w=3u l=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1620 0 0 {name=MAT w=24u l=2u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1200 0 0 {name=MPASS w=15.7u l=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2020 1340 0 0 {name=RR w=0.5e-6 l=474e-6 b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1620 0 0 {name=MRF w=12u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -600 0 0 {name=l0 lab=VSHIFT}
C {lab_pin.sym} 220 -540 0 0 {name=l1 lab=SHIFT_P}
C {lab_pin.sym} 260 480 0 1 {name=l2 lab=FOLLOW_P}
C {lab_pin.sym} 980 -600 0 0 {name=l3 lab=VSHIFT}
C {lab_pin.sym} 1020 -540 0 0 {name=l4 lab=SHIFT_M}
C {lab_pin.sym} 1060 480 0 1 {name=l5 lab=FOLLOW_M}
C {lab_pin.sym} 1020 600 0 0 {name=l6 lab=SENSE}
C {lab_pin.sym} 2020 -600 0 0 {name=l7 lab=VBP}
C {lab_pin.sym} 2130 -500 0 1 {name=l8 lab=TAIL_P}
C {lab_pin.sym} 1880 -420 0 0 {name=l9 lab=SHIFT_P}
C {lab_pin.sym} 2240 -420 0 1 {name=l10 lab=SHIFT_M}
C {lab_pin.sym} 1960 -420 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 2160 -420 0 0 {name=l12 lab=VDD}
C {lab_pin.sym} 2020 600 0 0 {name=l13 lab=VBN}
C {lab_pin.sym} 2130 500 0 1 {name=l14 lab=TAIL_N}
C {lab_pin.sym} 1880 420 0 0 {name=l15 lab=IN}
C {lab_pin.sym} 2240 420 0 1 {name=l16 lab=SENSE}
C {lab_pin.sym} 1960 420 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 2160 420 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 20 1270 0 0 {name=l19 lab=VBP}
C {lab_pin.sym} -20 1320 0 0 {name=l20 lab=ACTIVE_B}
C {lab_pin.sym} 60 1320 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 200 1200 0 0 {name=l22 lab=ACTIVE}
C {lab_pin.sym} 20 1545 0 0 {name=l23 lab=VBN}
C {lab_pin.sym} -20 1500 0 0 {name=l24 lab=ACTIVE}
C {lab_pin.sym} 60 1500 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 200 1620 0 0 {name=l26 lab=ACTIVE_B}
C {lab_pin.sym} 500 1200 0 0 {name=l27 lab=VBP}
C {lab_pin.sym} 500 1620 0 0 {name=l28 lab=VBN}
C {lab_pin.sym} 580 1420 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 540 1300 0 1 {name=l30 lab=REP_N}
C {lab_pin.sym} 540 1520 0 1 {name=l31 lab=REP_NT}
C {lab_pin.sym} 840 1200 0 0 {name=l32 lab=VBP}
C {lab_pin.sym} 840 1620 0 0 {name=l33 lab=VBN}
C {lab_pin.sym} 920 1320 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 880 1265 0 0 {name=l35 lab=REP_PT}
C {lab_pin.sym} 1100 1200 0 0 {name=l36 lab=ACTIVE}
C {lab_pin.sym} 1700 1330 0 1 {name=l37 lab=OTA_D}
C {lab_pin.sym} 1420 1350 0 0 {name=l38 lab=VSHIFT}
C {lab_pin.sym} 880 1460 0 1 {name=l39 lab=REP_P}
C {lab_pin.sym} 1480 1620 0 0 {name=l40 lab=VBN}
C {lab_pin.sym} 1600 1520 0 1 {name=l41 lab=OTA_T}
C {lab_pin.sym} 1460 1420 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 1660 1420 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1980 1200 0 0 {name=l44 lab=VSHIFT}
C {lab_pin.sym} 1980 1620 0 0 {name=l45 lab=REP_N}
C {lab_pin.sym} 1940 1340 0 0 {name=l46 lab=REP_B}
C {lab_pin.sym} 2020 1480 0 1 {name=l47 lab=REP_F}
C {lab_pin.sym} -100 1100 0 0 {name=l48 lab=VDD}
C {lab_pin.sym} -100 1720 0 0 {name=l49 lab=VSS}
N 350 -510 500 -510 {lab=SHIFT_P}
N 350 -450 500 -450 {lab=FOLLOW_P}
N 1150 -510 1300 -510 {lab=SHIFT_M}
N 1150 -450 1300 -450 {lab=FOLLOW_M}
C {sg13g2_pr/cap_cmim.sym} 500 -480 0 0 {name=CSP2 w=30e-6 l=30e-6 m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1300 -480 0 0 {name=CSM2 w=30e-6 l=30e-6 m=1 model=cap_cmim spiceprefix=X}
T {off clamps: when ACTIVE is low the replica, the buffer, the followers and the tails have
no other DC path. Each node is held at the rail its neighbours are held at, so no branch conducts.} -100 1840 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 1980 0 0 {name=MCRPT l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 0 1980 0 0 {name=lkp0g lab=ACTIVE}
C {lab_pin.sym} 40 2010 0 1 {name=lkp0d lab=REP_PT}
C {lab_pin.sym} 40 1950 0 1 {name=lkp0s lab=VDD}
C {lab_pin.sym} 40 1980 0 1 {name=lkp0b lab=VDD}
T {off clamp, minimum} 80 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 1980 0 0 {name=MCRP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 300 1980 0 0 {name=lkp1g lab=ACTIVE}
C {lab_pin.sym} 340 2010 0 1 {name=lkp1d lab=REP_P}
C {lab_pin.sym} 340 1950 0 1 {name=lkp1s lab=VDD}
C {lab_pin.sym} 340 1980 0 1 {name=lkp1b lab=VDD}
T {off clamp, minimum} 380 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 1980 0 0 {name=MCOTAT l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 600 1980 0 0 {name=lkp2g lab=ACTIVE}
C {lab_pin.sym} 640 2010 0 1 {name=lkp2d lab=OTA_T}
C {lab_pin.sym} 640 1950 0 1 {name=lkp2s lab=VDD}
C {lab_pin.sym} 640 1980 0 1 {name=lkp2b lab=VDD}
T {off clamp, minimum} 680 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 1980 0 0 {name=MCOTAD l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 1980 0 0 {name=lkp3g lab=ACTIVE}
C {lab_pin.sym} 940 2010 0 1 {name=lkp3d lab=OTA_D}
C {lab_pin.sym} 940 1950 0 1 {name=lkp3s lab=VDD}
C {lab_pin.sym} 940 1980 0 1 {name=lkp3b lab=VDD}
T {off clamp, minimum} 980 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 1980 0 0 {name=MCTAILN l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 1980 0 0 {name=lkp4g lab=ACTIVE}
C {lab_pin.sym} 1240 2010 0 1 {name=lkp4d lab=TAIL_N}
C {lab_pin.sym} 1240 1950 0 1 {name=lkp4s lab=VDD}
C {lab_pin.sym} 1240 1980 0 1 {name=lkp4b lab=VDD}
T {off clamp, minimum} 1280 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 20 2160 0 0 {name=MCRNT l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 0 2160 0 0 {name=lkn0g lab=ACTIVE_B}
C {lab_pin.sym} 40 2130 0 1 {name=lkn0d lab=REP_NT}
C {lab_pin.sym} 40 2190 0 1 {name=lkn0s lab=VSS}
C {lab_pin.sym} 40 2160 0 1 {name=lkn0b lab=VSS}
T {off clamp, minimum} 80 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 2160 0 0 {name=MCRN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 2160 0 0 {name=lkn1g lab=ACTIVE_B}
C {lab_pin.sym} 340 2130 0 1 {name=lkn1d lab=REP_N}
C {lab_pin.sym} 340 2190 0 1 {name=lkn1s lab=VSS}
C {lab_pin.sym} 340 2160 0 1 {name=lkn1b lab=VSS}
T {off clamp, minimum} 380 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 2160 0 0 {name=MCRF l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 600 2160 0 0 {name=lkn2g lab=ACTIVE_B}
C {lab_pin.sym} 640 2130 0 1 {name=lkn2d lab=REP_F}
C {lab_pin.sym} 640 2190 0 1 {name=lkn2s lab=VSS}
C {lab_pin.sym} 640 2160 0 1 {name=lkn2b lab=VSS}
T {off clamp, minimum} 680 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 2160 0 0 {name=MCTAILP l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 2160 0 0 {name=lkn3g lab=ACTIVE_B}
C {lab_pin.sym} 940 2130 0 1 {name=lkn3d lab=TAIL_P}
C {lab_pin.sym} 940 2190 0 1 {name=lkn3s lab=VSS}
C {lab_pin.sym} 940 2160 0 1 {name=lkn3b lab=VSS}
T {off clamp, minimum} 980 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 2160 0 0 {name=MCFP l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 2160 0 0 {name=lkn4g lab=ACTIVE_B}
C {lab_pin.sym} 1240 2130 0 1 {name=lkn4d lab=FOLLOW_P}
C {lab_pin.sym} 1240 2190 0 1 {name=lkn4s lab=VSS}
C {lab_pin.sym} 1240 2160 0 1 {name=lkn4b lab=VSS}
T {off clamp, minimum} 1280 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 2160 0 0 {name=MCFM l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 2160 0 0 {name=lkn5g lab=ACTIVE_B}
C {lab_pin.sym} 1540 2130 0 1 {name=lkn5d lab=FOLLOW_M}
C {lab_pin.sym} 1540 2190 0 1 {name=lkn5s lab=VSS}
C {lab_pin.sym} 1540 2160 0 1 {name=lkn5b lab=VSS}
T {off clamp, minimum} 1580 2180 0 0 0.2 0.2 {}
