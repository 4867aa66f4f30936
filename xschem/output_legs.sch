v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -1200 -400 2700 -400 {lab=VDD}
N 20 -400 20 -350 {lab=VDD}
N 20 -290 20 -230 {lab=SR1}
N -20 -200 -20 -130 {lab=LG}
N 20 -200 100 -200 {lab=VDD}
N 20 -170 20 -70 {lab=DR1}
N -20 -40 -20 30 {lab=PCL}
N 20 -40 100 -40 {lab=VDD}
N 20 -10 20 120 {lab=LG}
N 380 -400 380 -350 {lab=VDD}
N 380 -290 380 -230 {lab=SR[2:4]}
N 340 -200 340 -130 {lab=LG}
N 380 -200 460 -200 {lab=VDD}
N 380 -170 380 -70 {lab=DR[2:4]}
N 340 -40 340 60 {lab=PCH}
N 380 -40 460 -40 {lab=VDD}
N 380 -10 380 120 {lab=LG}
N -80 120 380 120 {lab=LG}
N -80 -130 -80 120 {lab=LG}
N -80 120 -80 300 {lab=LG}
N -680 -130 1940 -130 {lab=LG}
N -20 30 2880 30 {lab=PCL}
N 340 60 1940 60 {lab=PCH}
N 820 -400 820 -350 {lab=VDD}
N 820 -290 820 -230 {lab=SA1}
N 780 -200 780 -130 {lab=LG}
N 820 -200 900 -200 {lab=VDD}
N 820 -170 820 -70 {lab=DA1}
N 780 -40 780 30 {lab=PCL}
N 820 -40 900 -40 {lab=VDD}
N 820 -10 820 120 {lab=LEG_A}
N 1180 -400 1180 -350 {lab=VDD}
N 1180 -290 1180 -230 {lab=SA[2:4]}
N 1140 -200 1140 -130 {lab=LG}
N 1180 -200 1260 -200 {lab=VDD}
N 1180 -170 1180 -70 {lab=DA[2:4]}
N 1140 -40 1140 60 {lab=PCH}
N 1180 -40 1260 -40 {lab=VDD}
N 1180 -10 1180 120 {lab=LEG_A}
N 820 120 1180 120 {lab=LEG_A}
N 1000 120 1000 300 {lab=LEG_A}
N 1620 -400 1620 -350 {lab=VDD}
N 1620 -290 1620 -230 {lab=SB1}
N 1580 -200 1580 -130 {lab=LG}
N 1620 -200 1700 -200 {lab=VDD}
N 1620 -170 1620 -70 {lab=DB1}
N 1580 -40 1580 30 {lab=PCL}
N 1620 -40 1700 -40 {lab=VDD}
N 1620 -10 1620 120 {lab=LEG_B}
N 1980 -400 1980 -350 {lab=VDD}
N 1980 -290 1980 -230 {lab=SB[2:4]}
N 1940 -200 1940 -130 {lab=LG}
N 1980 -200 2060 -200 {lab=VDD}
N 1980 -170 1980 -70 {lab=DB[2:4]}
N 1940 -40 1940 60 {lab=PCH}
N 1980 -40 2060 -40 {lab=VDD}
N 1980 -10 1980 120 {lab=LEG_B}
N 1620 120 1980 120 {lab=LEG_B}
N 1800 120 1800 300 {lab=LEG_B}
N 2420 -400 2420 -350 {lab=VDD}
N 2420 -290 2420 -230 {lab=SL}
N 2380 -200 2380 30 {lab=PCL}
N 2420 -200 2500 -200 {lab=VDD}
N 2420 -170 2420 30 {lab=PCL}
N 2700 -400 2700 -230 {lab=VDD}
N 2700 -200 2780 -200 {lab=VDD}
N 2700 -170 2700 30 {lab=PCL}
N -240 -400 -240 -230 {lab=VDD}
N -240 -200 -160 -200 {lab=VDD}
N -240 -170 -240 -130 {lab=LG}
N -400 -130 -400 -70 {lab=LG}
N -400 -40 -320 -40 {lab=VDD}
N -400 -10 -400 300 {lab=VSS}
N -720 -400 -720 -230 {lab=VDD}
N -720 -200 -800 -200 {lab=VDD}
N -680 -200 -680 -130 {lab=LG}
N -720 -170 -720 -40 {lab=IFS_L}
N -1200 -40 -440 -40 {lab=IFS_L}
N -1040 -400 -1040 -230 {lab=VDD}
N -1040 -200 -960 -200 {lab=VDD}
N -1040 -170 -1040 -40 {lab=IFS_L}
N -1200 -200 -1080 -200 {lab=EN}
N -1200 100 -980 100 {lab=RANGE}
N -940 70 -940 50 {lab=VDD}
N -940 100 -860 100 {lab=VDD}
N -940 130 -940 180 {lab=PCH}
N -940 150 -840 150 {lab=PCH}
N -940 210 -860 210 {lab=VDD}
N -940 240 -940 270 {lab=PCL}
N -1200 210 -980 210 {lab=RANGE_B}
C {iopin.sym} -1200 -400 0 1 {name=p1 lab=VDD}
C {iopin.sym} -400 300 1 0 {name=p2 lab=VSS}
C {iopin.sym} -1200 -200 0 1 {name=p3 lab=EN}
C {iopin.sym} -1200 100 0 1 {name=p4 lab=RANGE}
C {iopin.sym} -1200 210 0 1 {name=p5 lab=RANGE_B}
C {iopin.sym} -80 300 1 0 {name=p6 lab=LG}
C {iopin.sym} -1200 -40 0 1 {name=p7 lab=IFS_L}
C {iopin.sym} 2880 30 0 0 {name=p8 lab=PCL}
C {iopin.sym} 1000 300 1 0 {name=p9 lab=LEG_A}
C {iopin.sym} 1800 300 1 0 {name=p10 lab=LEG_B}
T {reference diode} -40 -480 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 20 -320 0 0 {name=RR1 w=2u l=920u m=1 b=0 body=VSS model=rppd spiceprefix=X}
T {120k, 0.3 v at 2.5 ua} 160 -330 0 0 0.2 0.2 {}
C {lab_wire.sym} 20 -240 0 0 {name=l1 lab=SR1}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MR1 w=3u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -200 0 1 {name=l2 lab=VDD}
T {a tenth of a leg section:
one finger of section 1} 170 -210 0 0 0.2 0.2 {}
C {lab_wire.sym} 20 -90 0 0 {name=l3 lab=DR1}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -40 0 0 {name=MR1C w=1.5u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -40 0 1 {name=l4 lab=VDD}
T {cascode on pcl} 170 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 380 -320 0 0 {name=RR[2:4] w=2u l=920u m=1 b=0 body=VSS model=rppd spiceprefix=X}
T {as section 1} 520 -330 0 0 0.2 0.2 {}
C {lab_wire.sym} 380 -240 0 0 {name=l5 lab=SR[2:4]}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 -200 0 0 {name=MR[2:4] w=1.5u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -200 0 1 {name=l6 lab=VDD}
T {high range only} 530 -210 0 0 0.2 0.2 {}
C {lab_wire.sym} 380 -90 0 0 {name=l7 lab=DR[2:4]}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 -40 0 0 {name=MRC[2:4] w=1.5u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -40 0 1 {name=l8 lab=VDD}
T {cascode on pch} 530 -50 0 0 0.2 0.2 {}
C {lab_wire.sym} 600 -130 0 0 {name=l9 lab=LG}
T {leg a} 760 -480 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 820 -320 0 0 {name=RA1 w=4u l=184u m=1 b=0 body=VSS model=rppd spiceprefix=X}
T {12k, 0.3 v degeneration} 960 -330 0 0 0.2 0.2 {}
C {lab_wire.sym} 820 -240 0 0 {name=l10 lab=SA1}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -200 0 0 {name=MA1 w=30u l=2u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 -200 0 1 {name=l11 lab=VDD}
T {25 ua a section, ten fingers
of the reference's width
section 1 alone runs the low range:
twice w and l halve its vt spread} 970 -210 0 0 0.2 0.2 {}
C {lab_wire.sym} 820 -90 0 0 {name=l12 lab=DA1}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -40 0 0 {name=MA1C w=15u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 -40 0 1 {name=l13 lab=VDD}
T {cascode on pcl} 970 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1180 -320 0 0 {name=RA[2:4] w=4u l=184u m=1 b=0 body=VSS model=rppd spiceprefix=X}
T {4 um wide against width mismatch} 1320 -330 0 0 0.2 0.2 {}
C {lab_wire.sym} 1180 -240 0 0 {name=l14 lab=SA[2:4]}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 -200 0 0 {name=MA[2:4] w=15u l=1u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 -200 0 1 {name=l15 lab=VDD}
T {25 ua a section} 1330 -210 0 0 0.2 0.2 {}
C {lab_wire.sym} 1180 -90 0 0 {name=l16 lab=DA[2:4]}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 -40 0 0 {name=MAC[2:4] w=15u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 -40 0 1 {name=l17 lab=VDD}
T {cascode on pch} 1330 -50 0 0 0.2 0.2 {}
C {lab_wire.sym} 1400 60 0 0 {name=l18 lab=PCH}
T {leg b, 30/31 of leg a} 1560 -480 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 1620 -320 0 0 {name=RB1 w=4u l=190.13u m=1 b=0 body=VSS model=rppd spiceprefix=X}
T {length up by 31/30} 1760 -330 0 0 0.2 0.2 {}
C {lab_wire.sym} 1620 -240 0 0 {name=l19 lab=SB1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -200 0 0 {name=MB1 w=29.04u l=2u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -200 0 1 {name=l20 lab=VDD}
T {width down by 31/30: ten fingers,
no whole count, so w scales} 1770 -210 0 0 0.2 0.2 {}
C {lab_wire.sym} 1620 -90 0 0 {name=l21 lab=DB1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -40 0 0 {name=MB1C w=14.52u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -40 0 1 {name=l22 lab=VDD}
T {cascode on pcl} 1770 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1980 -320 0 0 {name=RB[2:4] w=4u l=190.13u m=1 b=0 body=VSS model=rppd spiceprefix=X}
T {length up by 31/30} 2120 -330 0 0 0.2 0.2 {}
C {lab_wire.sym} 1980 -240 0 0 {name=l23 lab=SB[2:4]}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 -200 0 0 {name=MB[2:4] w=14.52u l=1u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 -200 0 1 {name=l24 lab=VDD}
T {width down by 31/30} 2130 -210 0 0 0.2 0.2 {}
C {lab_wire.sym} 1980 -90 0 0 {name=l25 lab=DB[2:4]}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 -40 0 0 {name=MBC[2:4] w=14.52u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 -40 0 1 {name=l26 lab=VDD}
T {cascode on pch} 2130 -50 0 0 0.2 0.2 {}
T {cascode bias} 2360 -480 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 2420 -320 0 0 {name=RL w=2u l=920u m=1 b=0 body=VSS model=rppd spiceprefix=X}
T {same drop as a reference section} 2560 -330 0 0 0.2 0.2 {}
C {lab_wire.sym} 2420 -240 0 0 {name=l27 lab=SL}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -200 0 0 {name=MCB w=1u l=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2500 -200 0 1 {name=l28 lab=VDD}
T {a ninth of the reference w/l} 2440 -110 0 0 0.2 0.2 {}
C {lab_wire.sym} 2580 30 0 0 {name=l29 lab=PCL}
C {sg13g2_pr/sg13_hv_pmos.sym} 2680 -200 0 0 {name=MOFF2 w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 -200 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 2660 -200 0 0 {name=l31 lab=EN}
T {sleep clamp} 2720 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -260 -200 0 0 {name=MOFF1 w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -160 -200 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} -280 -200 0 0 {name=l33 lab=EN}
T {sleep clamp} -220 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1060 -200 0 0 {name=MOFF3 w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -960 -200 0 1 {name=l34 lab=VDD}
T {sleep clamp} -1020 -290 0 0 0.2 0.2 {}
T {fast start} -760 -480 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 -200 0 1 {name=MFR w=0.5u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -800 -200 0 0 {name=l35 lab=VDD}
T {replica at the reference's length, 1 uA threshold;
not degenerated, so no whole count: w sets it} -660 -290 0 0 0.2 0.2 {}
C {lab_wire.sym} -580 -40 0 0 {name=l36 lab=IFS_L}
C {sg13g2_pr/sg13_hv_pmos.sym} -420 -40 2 1 {name=MFB w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -320 -40 0 1 {name=l37 lab=VDD}
T {pulls lg down below threshold} -370 10 0 0 0.2 0.2 {}
T {range switch} -1190 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -960 100 0 0 {name=MS2 w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -940 50 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} -860 100 0 1 {name=l39 lab=VDD}
T {pch to vdd, low range} -790 90 0 0 0.2 0.2 {}
C {lab_pin.sym} -840 150 0 1 {name=l40 lab=PCH}
C {sg13g2_pr/sg13_hv_pmos.sym} -960 210 2 1 {name=MS1 w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -860 210 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} -940 270 0 0 {name=l42 lab=PCL}
T {pch to pcl, high range} -790 200 0 0 0.2 0.2 {}
