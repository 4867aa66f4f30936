v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -300 -70 3080 -70 {lab=VDD}
N -300 60 2840 60 {lab=DG}
N 220 450 3260 450 {lab=LEG_B}
N 420 490 3260 490 {lab=DUMP}
N 20 -70 20 -30 {lab=VDD}
N 20 -30 20 0 {lab=VDD}
N -20 0 -20 60 {lab=DG}
N 20 30 20 60 {lab=DG}
N 320 -70 320 -30 {lab=VDD}
N 320 -30 320 0 {lab=VDD}
N 280 0 280 60 {lab=DG}
N 320 30 320 300 {lab=G0}
N 220 300 420 300 {lab=G0}
N 220 300 220 330 {lab=G0}
N 420 300 420 330 {lab=G0}
N 220 390 220 450 {lab=LEG_B}
N 420 390 420 490 {lab=DUMP}
N 740 -70 740 -30 {lab=VDD}
N 740 -30 740 0 {lab=VDD}
N 700 0 700 60 {lab=DG}
N 740 30 740 300 {lab=G1}
N 640 300 840 300 {lab=G1}
N 640 300 640 330 {lab=G1}
N 840 300 840 330 {lab=G1}
N 640 390 640 450 {lab=LEG_B}
N 840 390 840 490 {lab=DUMP}
N 1160 -70 1160 -30 {lab=VDD}
N 1160 -30 1160 0 {lab=VDD}
N 1120 0 1120 60 {lab=DG}
N 1160 30 1160 300 {lab=G2}
N 1060 300 1260 300 {lab=G2}
N 1060 300 1060 330 {lab=G2}
N 1260 300 1260 330 {lab=G2}
N 1060 390 1060 450 {lab=LEG_B}
N 1260 390 1260 490 {lab=DUMP}
N 1580 -70 1580 -30 {lab=VDD}
N 1580 -30 1580 0 {lab=VDD}
N 1540 0 1540 60 {lab=DG}
N 1580 30 1580 300 {lab=G3}
N 1480 300 1680 300 {lab=G3}
N 1480 300 1480 330 {lab=G3}
N 1680 300 1680 330 {lab=G3}
N 1480 390 1480 450 {lab=LEG_B}
N 1680 390 1680 490 {lab=DUMP}
N 2000 -70 2000 -30 {lab=VDD}
N 2000 -30 2000 0 {lab=VDD}
N 1960 0 1960 60 {lab=DG}
N 2000 30 2000 300 {lab=G4}
N 1900 300 2100 300 {lab=G4}
N 1900 300 1900 330 {lab=G4}
N 2100 300 2100 330 {lab=G4}
N 1900 390 1900 450 {lab=LEG_B}
N 2100 390 2100 490 {lab=DUMP}
N 2420 -70 2420 -30 {lab=VDD}
N 2420 -30 2420 0 {lab=VDD}
N 2380 0 2380 60 {lab=DG}
N 2420 30 2420 300 {lab=G5}
N 2320 300 2520 300 {lab=G5}
N 2320 300 2320 330 {lab=G5}
N 2520 300 2520 330 {lab=G5}
N 2320 390 2320 450 {lab=LEG_B}
N 2520 390 2520 490 {lab=DUMP}
N 2640 -70 2640 -30 {lab=VDD}
N 2640 -30 2640 0 {lab=VDD}
N 2640 30 2640 60 {lab=DG}
N 2740 60 2740 140 {lab=DG}
N 2740 200 2740 260 {lab=VSS}
N 2740 260 3260 260 {lab=VSS}
N 2840 0 2840 60 {lab=DG}
N 2880 -70 2880 -30 {lab=VDD}
N 2880 -30 2880 0 {lab=VDD}
N 2880 30 2880 170 {lab=IFS_D}
N 2880 170 2780 170 {lab=IFS_D}
N 2880 100 3260 100 {lab=IFS_D}
N 3080 -70 3080 -30 {lab=VDD}
N 3080 -30 3080 0 {lab=VDD}
N 3080 30 3080 100 {lab=IFS_D}
C {iopin.sym} -300 -70 0 1 {name=p1 lab=VDD}
C {iopin.sym} 3260 260 0 0 {name=p2 lab=VSS}
C {iopin.sym} 3260 0 0 0 {name=p3 lab=EN}
C {iopin.sym} -300 60 0 1 {name=p4 lab=DG}
C {iopin.sym} 3260 100 0 0 {name=p5 lab=IFS_D}
C {iopin.sym} 460 560 0 0 {name=p7 lab=T0}
C {iopin.sym} 880 560 0 0 {name=p8 lab=T1}
C {iopin.sym} 1300 560 0 0 {name=p9 lab=T2}
C {iopin.sym} 1720 560 0 0 {name=p10 lab=T3}
C {iopin.sym} 2140 560 0 0 {name=p11 lab=T4}
C {iopin.sym} 2560 560 0 0 {name=p12 lab=T5}
C {iopin.sym} 180 560 0 0 {name=p13 lab=T0_B}
C {iopin.sym} 600 560 0 0 {name=p14 lab=T1_B}
C {iopin.sym} 1020 560 0 0 {name=p15 lab=T2_B}
C {iopin.sym} 1440 560 0 0 {name=p16 lab=T3_B}
C {iopin.sym} 1860 560 0 0 {name=p17 lab=T4_B}
C {iopin.sym} 2280 560 0 0 {name=p18 lab=T5_B}
C {iopin.sym} 3260 450 0 0 {name=p19 lab=LEG_B}
C {iopin.sym} 3260 490 0 0 {name=p20 lab=DUMP}
T {dac diode, 32 units} -60 -120 0 0 0.3 0.3 {}
T {long and narrow unit,
0.2 V overdrive at 25 nA,
10 um2 for 2% sigma} -250 -20 0 0 0.2 0.2 {}
T {32 units, twice the gm of 16
for a faster gate line} -250 90 0 0 0.2 0.2 {}
T {no cascode on the units: a cascode node per
unit, charged from 0 V by 25 nA at wake, held
the dac back by 2 us, and the 20 um length
alone keeps the output resistance} 60 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MD[1:32] w=0.5u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {bit 0, 1 unit} 240 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MU1 w=0.5u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_wire.sym} 320 280 0 0 {name=l5 lab=G0}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 360 0 0 {name=MSL0 w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 360 0 1 {name=MSD0 w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 360 0 0 {name=l6 lab=T0}
C {lab_pin.sym} 460 360 0 1 {name=l7 lab=T0_B}
C {lab_pin.sym} 220 360 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 420 360 0 0 {name=l9 lab=VSS}
T {bit 1, 2 units} 660 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 0 0 0 {name=MU[2:3] w=0.5u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_wire.sym} 740 280 0 0 {name=l12 lab=G1}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 360 0 0 {name=MSL1 w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 360 0 1 {name=MSD1 w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 600 360 0 0 {name=l13 lab=T1}
C {lab_pin.sym} 880 360 0 1 {name=l14 lab=T1_B}
C {lab_pin.sym} 640 360 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 840 360 0 0 {name=l16 lab=VSS}
T {bit 2, 4 units} 1080 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 0 0 0 {name=MU[4:7] w=0.5u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_wire.sym} 1160 280 0 0 {name=l19 lab=G2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 360 0 0 {name=MSL2 w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 360 0 1 {name=MSD2 w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 360 0 0 {name=l20 lab=T2}
C {lab_pin.sym} 1300 360 0 1 {name=l21 lab=T2_B}
C {lab_pin.sym} 1060 360 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 1260 360 0 0 {name=l23 lab=VSS}
T {bit 3, 8 units} 1500 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 0 0 0 {name=MU[8:15] w=0.5u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_wire.sym} 1580 280 0 0 {name=l26 lab=G3}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 360 0 0 {name=MSL3 w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 360 0 1 {name=MSD3 w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 360 0 0 {name=l27 lab=T3}
C {lab_pin.sym} 1720 360 0 1 {name=l28 lab=T3_B}
C {lab_pin.sym} 1480 360 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 1680 360 0 0 {name=l30 lab=VSS}
T {bit 4, 16 units} 1920 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1980 0 0 0 {name=MU[16:31] w=0.5u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_wire.sym} 2000 280 0 0 {name=l33 lab=G4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 360 0 0 {name=MSL4 w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2120 360 0 1 {name=MSD4 w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 360 0 0 {name=l34 lab=T4}
C {lab_pin.sym} 2140 360 0 1 {name=l35 lab=T4_B}
C {lab_pin.sym} 1900 360 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 2100 360 0 0 {name=l37 lab=VSS}
T {bit 5, 32 units} 2340 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=MU[32:63] w=0.5u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_wire.sym} 2420 280 0 0 {name=l40 lab=G5}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 360 0 0 {name=MSL5 w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2540 360 0 1 {name=MSD5 w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 360 0 0 {name=l41 lab=T5}
C {lab_pin.sym} 2560 360 0 1 {name=l42 lab=T5_B}
C {lab_pin.sym} 2320 360 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 2520 360 0 0 {name=l44 lab=VSS}
T {steering switches} -60 340 0 0 0.3 0.3 {}
T {nmos, so that a group node follows
its output and needs no charge at wake} -60 380 0 0 0.2 0.2 {}
T {sleep clamp} 2560 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2620 0 0 0 {name=MOFF1 w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2600 0 0 0 {name=l45 lab=EN}
T {fast start} 2740 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2760 170 2 0 {name=MFB w=0.5u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 170 0 0 {name=l46 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2860 0 0 0 {name=MFR[1:4] w=0.5u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {four-unit replica against
the threshold on ifs_d} 2900 115 0 0 0.2 0.2 {}
T {sleep clamp} 3000 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3060 0 0 0 {name=MOFF2 w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3040 0 0 0 {name=l47 lab=EN}
