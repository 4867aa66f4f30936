v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {output_legs, placed by tools/draw_schematic.py from cells/output_legs.spice} -400 -300 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p1 lab=VSS}
C {iopin.sym} -400 80 0 0 {name=p2 lab=EN}
C {iopin.sym} -400 120 0 0 {name=p3 lab=RANGE}
C {iopin.sym} -400 160 0 0 {name=p4 lab=RANGE_B}
C {iopin.sym} -400 200 0 0 {name=p5 lab=LG}
C {iopin.sym} -400 240 0 0 {name=p6 lab=IFS_L}
C {iopin.sym} -400 280 0 0 {name=p7 lab=PCL}
C {iopin.sym} -400 320 0 0 {name=p8 lab=LEG_A}
C {iopin.sym} -400 360 0 0 {name=p9 lab=LEG_B}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RR1 w=2u l=920u m=1 b=0 body=VSS model=rppd spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l0 lab=VDD}
C {lab_pin.sym} 0 30 0 0 {name=l1 lab=SR1}
T {reference diode, four sections, three only in the high range
a tenth of a leg section, 120k drops 0.3 V at 2.5 uA} -60 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 0 0 0 {name=MR1 w=1.5u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 30 0 1 {name=l2 lab=DR1}
C {lab_pin.sym} 400 0 0 0 {name=l3 lab=LG}
C {lab_pin.sym} 440 -30 0 1 {name=l4 lab=SR1}
C {lab_pin.sym} 440 0 0 1 {name=l5 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 0 0 0 {name=MR1C w=1.5u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 30 0 1 {name=l6 lab=LG}
C {lab_pin.sym} 820 0 0 0 {name=l7 lab=PCL}
C {lab_pin.sym} 860 -30 0 1 {name=l8 lab=DR1}
C {lab_pin.sym} 860 0 0 1 {name=l9 lab=VDD}
C {sg13g2_pr/rppd.sym} 1260 0 0 0 {name=RR2 w=2u l=920u m=1 b=0 body=VSS model=rppd spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 1260 30 0 0 {name=l11 lab=SR2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=MR2 w=1.5u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 30 0 1 {name=l12 lab=DR2}
C {lab_pin.sym} 1660 0 0 0 {name=l13 lab=LG}
C {lab_pin.sym} 1700 -30 0 1 {name=l14 lab=SR2}
C {lab_pin.sym} 1700 0 0 1 {name=l15 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=MR2C w=1.5u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 1 {name=l16 lab=LG}
C {lab_pin.sym} 2080 0 0 0 {name=l17 lab=PCH}
C {lab_pin.sym} 2120 -30 0 1 {name=l18 lab=DR2}
C {lab_pin.sym} 2120 0 0 1 {name=l19 lab=VDD}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=RR3 w=2u l=920u m=1 b=0 body=VSS model=rppd spiceprefix=X}
C {lab_pin.sym} 0 230 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} 0 290 0 0 {name=l21 lab=SR3}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 260 0 0 {name=MR3 w=1.5u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 290 0 1 {name=l22 lab=DR3}
C {lab_pin.sym} 400 260 0 0 {name=l23 lab=LG}
C {lab_pin.sym} 440 230 0 1 {name=l24 lab=SR3}
C {lab_pin.sym} 440 260 0 1 {name=l25 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 260 0 0 {name=MR3C w=1.5u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 290 0 1 {name=l26 lab=LG}
C {lab_pin.sym} 820 260 0 0 {name=l27 lab=PCH}
C {lab_pin.sym} 860 230 0 1 {name=l28 lab=DR3}
C {lab_pin.sym} 860 260 0 1 {name=l29 lab=VDD}
C {sg13g2_pr/rppd.sym} 1260 260 0 0 {name=RR4 w=2u l=920u m=1 b=0 body=VSS model=rppd spiceprefix=X}
C {lab_pin.sym} 1260 230 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 1260 290 0 0 {name=l31 lab=SR4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 260 0 0 {name=MR4 w=1.5u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 290 0 1 {name=l32 lab=DR4}
C {lab_pin.sym} 1660 260 0 0 {name=l33 lab=LG}
C {lab_pin.sym} 1700 230 0 1 {name=l34 lab=SR4}
C {lab_pin.sym} 1700 260 0 1 {name=l35 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 260 0 0 {name=MR4C w=1.5u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 290 0 1 {name=l36 lab=LG}
C {lab_pin.sym} 2080 260 0 0 {name=l37 lab=PCH}
C {lab_pin.sym} 2120 230 0 1 {name=l38 lab=DR4}
C {lab_pin.sym} 2120 260 0 1 {name=l39 lab=VDD}
C {sg13g2_pr/rppd.sym} 0 520 0 0 {name=RA1 w=4u l=184u m=1 b=0 body=VSS model=rppd spiceprefix=X}
C {lab_pin.sym} 0 490 0 0 {name=l40 lab=VDD}
C {lab_pin.sym} 0 550 0 0 {name=l41 lab=SA1}
T {leg a, four sections of 25 uA
12k degeneration, 0.3 V, so the leg ratio rests on rppd matching; 4 um wide for 0.25% width mismatch} -60 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 520 0 0 {name=MA1 w=15u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 550 0 1 {name=l42 lab=DA1}
C {lab_pin.sym} 400 520 0 0 {name=l43 lab=LG}
C {lab_pin.sym} 440 490 0 1 {name=l44 lab=SA1}
C {lab_pin.sym} 440 520 0 1 {name=l45 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 520 0 0 {name=MA1C w=15u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 550 0 1 {name=l46 lab=LEG_A}
C {lab_pin.sym} 820 520 0 0 {name=l47 lab=PCL}
C {lab_pin.sym} 860 490 0 1 {name=l48 lab=DA1}
C {lab_pin.sym} 860 520 0 1 {name=l49 lab=VDD}
C {sg13g2_pr/rppd.sym} 1260 520 0 0 {name=RA2 w=4u l=184u m=1 b=0 body=VSS model=rppd spiceprefix=X}
C {lab_pin.sym} 1260 490 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 1260 550 0 0 {name=l51 lab=SA2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 520 0 0 {name=MA2 w=15u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 550 0 1 {name=l52 lab=DA2}
C {lab_pin.sym} 1660 520 0 0 {name=l53 lab=LG}
C {lab_pin.sym} 1700 490 0 1 {name=l54 lab=SA2}
C {lab_pin.sym} 1700 520 0 1 {name=l55 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 520 0 0 {name=MA2C w=15u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 550 0 1 {name=l56 lab=LEG_A}
C {lab_pin.sym} 2080 520 0 0 {name=l57 lab=PCH}
C {lab_pin.sym} 2120 490 0 1 {name=l58 lab=DA2}
C {lab_pin.sym} 2120 520 0 1 {name=l59 lab=VDD}
C {sg13g2_pr/rppd.sym} 0 780 0 0 {name=RA3 w=4u l=184u m=1 b=0 body=VSS model=rppd spiceprefix=X}
C {lab_pin.sym} 0 750 0 0 {name=l60 lab=VDD}
C {lab_pin.sym} 0 810 0 0 {name=l61 lab=SA3}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 780 0 0 {name=MA3 w=15u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 810 0 1 {name=l62 lab=DA3}
C {lab_pin.sym} 400 780 0 0 {name=l63 lab=LG}
C {lab_pin.sym} 440 750 0 1 {name=l64 lab=SA3}
C {lab_pin.sym} 440 780 0 1 {name=l65 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 780 0 0 {name=MA3C w=15u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 810 0 1 {name=l66 lab=LEG_A}
C {lab_pin.sym} 820 780 0 0 {name=l67 lab=PCH}
C {lab_pin.sym} 860 750 0 1 {name=l68 lab=DA3}
C {lab_pin.sym} 860 780 0 1 {name=l69 lab=VDD}
C {sg13g2_pr/rppd.sym} 1260 780 0 0 {name=RA4 w=4u l=184u m=1 b=0 body=VSS model=rppd spiceprefix=X}
C {lab_pin.sym} 1260 750 0 0 {name=l70 lab=VDD}
C {lab_pin.sym} 1260 810 0 0 {name=l71 lab=SA4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 780 0 0 {name=MA4 w=15u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 810 0 1 {name=l72 lab=DA4}
C {lab_pin.sym} 1660 780 0 0 {name=l73 lab=LG}
C {lab_pin.sym} 1700 750 0 1 {name=l74 lab=SA4}
C {lab_pin.sym} 1700 780 0 1 {name=l75 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 780 0 0 {name=MA4C w=15u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 810 0 1 {name=l76 lab=LEG_A}
C {lab_pin.sym} 2080 780 0 0 {name=l77 lab=PCH}
C {lab_pin.sym} 2120 750 0 1 {name=l78 lab=DA4}
C {lab_pin.sym} 2120 780 0 1 {name=l79 lab=VDD}
C {sg13g2_pr/rppd.sym} 0 1040 0 0 {name=RB1 w=4u l=190.13u m=1 b=0 body=VSS model=rppd spiceprefix=X}
C {lab_pin.sym} 0 1010 0 0 {name=l80 lab=VDD}
C {lab_pin.sym} 0 1070 0 0 {name=l81 lab=SB1}
T {leg b main part, 30/31 of leg a so that dac code 32 balances
width scaled down and resistor length up by 31/30} -60 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1040 0 0 {name=MB1 w=14.52u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1070 0 1 {name=l82 lab=DB1}
C {lab_pin.sym} 400 1040 0 0 {name=l83 lab=LG}
C {lab_pin.sym} 440 1010 0 1 {name=l84 lab=SB1}
C {lab_pin.sym} 440 1040 0 1 {name=l85 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1040 0 0 {name=MB1C w=14.52u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1070 0 1 {name=l86 lab=LEG_B}
C {lab_pin.sym} 820 1040 0 0 {name=l87 lab=PCL}
C {lab_pin.sym} 860 1010 0 1 {name=l88 lab=DB1}
C {lab_pin.sym} 860 1040 0 1 {name=l89 lab=VDD}
C {sg13g2_pr/rppd.sym} 1260 1040 0 0 {name=RB2 w=4u l=190.13u m=1 b=0 body=VSS model=rppd spiceprefix=X}
C {lab_pin.sym} 1260 1010 0 0 {name=l90 lab=VDD}
C {lab_pin.sym} 1260 1070 0 0 {name=l91 lab=SB2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1040 0 0 {name=MB2 w=14.52u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1070 0 1 {name=l92 lab=DB2}
C {lab_pin.sym} 1660 1040 0 0 {name=l93 lab=LG}
C {lab_pin.sym} 1700 1010 0 1 {name=l94 lab=SB2}
C {lab_pin.sym} 1700 1040 0 1 {name=l95 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1040 0 0 {name=MB2C w=14.52u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1070 0 1 {name=l96 lab=LEG_B}
C {lab_pin.sym} 2080 1040 0 0 {name=l97 lab=PCH}
C {lab_pin.sym} 2120 1010 0 1 {name=l98 lab=DB2}
C {lab_pin.sym} 2120 1040 0 1 {name=l99 lab=VDD}
C {sg13g2_pr/rppd.sym} 0 1300 0 0 {name=RB3 w=4u l=190.13u m=1 b=0 body=VSS model=rppd spiceprefix=X}
C {lab_pin.sym} 0 1270 0 0 {name=l100 lab=VDD}
C {lab_pin.sym} 0 1330 0 0 {name=l101 lab=SB3}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1300 0 0 {name=MB3 w=14.52u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1330 0 1 {name=l102 lab=DB3}
C {lab_pin.sym} 400 1300 0 0 {name=l103 lab=LG}
C {lab_pin.sym} 440 1270 0 1 {name=l104 lab=SB3}
C {lab_pin.sym} 440 1300 0 1 {name=l105 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1300 0 0 {name=MB3C w=14.52u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1330 0 1 {name=l106 lab=LEG_B}
C {lab_pin.sym} 820 1300 0 0 {name=l107 lab=PCH}
C {lab_pin.sym} 860 1270 0 1 {name=l108 lab=DB3}
C {lab_pin.sym} 860 1300 0 1 {name=l109 lab=VDD}
C {sg13g2_pr/rppd.sym} 1260 1300 0 0 {name=RB4 w=4u l=190.13u m=1 b=0 body=VSS model=rppd spiceprefix=X}
C {lab_pin.sym} 1260 1270 0 0 {name=l110 lab=VDD}
C {lab_pin.sym} 1260 1330 0 0 {name=l111 lab=SB4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1300 0 0 {name=MB4 w=14.52u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1330 0 1 {name=l112 lab=DB4}
C {lab_pin.sym} 1660 1300 0 0 {name=l113 lab=LG}
C {lab_pin.sym} 1700 1270 0 1 {name=l114 lab=SB4}
C {lab_pin.sym} 1700 1300 0 1 {name=l115 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1300 0 0 {name=MB4C w=14.52u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1330 0 1 {name=l116 lab=LEG_B}
C {lab_pin.sym} 2080 1300 0 0 {name=l117 lab=PCH}
C {lab_pin.sym} 2120 1270 0 1 {name=l118 lab=DB4}
C {lab_pin.sym} 2120 1300 0 1 {name=l119 lab=VDD}
C {sg13g2_pr/rppd.sym} 0 1560 0 0 {name=RL w=2u l=920u m=1 b=0 body=VSS model=rppd spiceprefix=X}
C {lab_pin.sym} 0 1530 0 0 {name=l120 lab=VDD}
C {lab_pin.sym} 0 1590 0 0 {name=l121 lab=SL}
T {cascode bias, range independent because every section carries the same current
same drop as a reference section} -60 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1560 0 0 {name=MCB w=1u l=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1590 0 1 {name=l122 lab=PCL}
C {lab_pin.sym} 400 1560 0 0 {name=l123 lab=PCL}
C {lab_pin.sym} 440 1530 0 1 {name=l124 lab=SL}
C {lab_pin.sym} 440 1560 0 1 {name=l125 lab=VDD}
T {w/l a ninth of the reference device, about three overdrives} 360 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1560 0 0 {name=MS1 w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1590 0 1 {name=l126 lab=PCH}
C {lab_pin.sym} 820 1560 0 0 {name=l127 lab=RANGE_B}
C {lab_pin.sym} 860 1530 0 1 {name=l128 lab=PCL}
C {lab_pin.sym} 860 1560 0 1 {name=l129 lab=VDD}
T {range switch on the cascode gates} 780 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1560 0 0 {name=MS2 w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1590 0 1 {name=l130 lab=PCH}
C {lab_pin.sym} 1240 1560 0 0 {name=l131 lab=RANGE}
C {lab_pin.sym} 1280 1530 0 1 {name=l132 lab=VDD}
C {lab_pin.sym} 1280 1560 0 1 {name=l133 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1560 0 0 {name=MFR w=1u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1590 0 1 {name=l134 lab=IFS_L}
C {lab_pin.sym} 1660 1560 0 0 {name=l135 lab=LG}
C {lab_pin.sym} 1700 1530 0 1 {name=l136 lab=VDD}
C {lab_pin.sym} 1700 1560 0 1 {name=l137 lab=VDD}
T {fast start of the leg gate line
small replica against the 1 uA threshold on ifs_l} 1620 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1560 0 0 {name=MFB w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1590 0 1 {name=l138 lab=LG}
C {lab_pin.sym} 2080 1560 0 0 {name=l139 lab=IFS_L}
C {lab_pin.sym} 2120 1530 0 1 {name=l140 lab=VSS}
C {lab_pin.sym} 2120 1560 0 1 {name=l141 lab=VDD}
T {pulls the line down while the replica is below threshold} 2040 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1820 0 0 {name=MOFF1 w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1850 0 1 {name=l142 lab=LG}
C {lab_pin.sym} -20 1820 0 0 {name=l143 lab=EN}
C {lab_pin.sym} 20 1790 0 1 {name=l144 lab=VDD}
C {lab_pin.sym} 20 1820 0 1 {name=l145 lab=VDD}
T {sleep clamps} -60 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1820 0 0 {name=MOFF2 w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1850 0 1 {name=l146 lab=PCL}
C {lab_pin.sym} 400 1820 0 0 {name=l147 lab=EN}
C {lab_pin.sym} 440 1790 0 1 {name=l148 lab=VDD}
C {lab_pin.sym} 440 1820 0 1 {name=l149 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1820 0 0 {name=MOFF3 w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1850 0 1 {name=l150 lab=IFS_L}
C {lab_pin.sym} 820 1820 0 0 {name=l151 lab=EN}
C {lab_pin.sym} 860 1790 0 1 {name=l152 lab=VDD}
C {lab_pin.sym} 860 1820 0 1 {name=l153 lab=VDD}
