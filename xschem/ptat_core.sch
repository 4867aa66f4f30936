v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ptat_core, placed by tools/draw_schematic.py from cells/ptat_core.spice} -400 -300 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p1 lab=VSS}
C {iopin.sym} -400 80 0 0 {name=p2 lab=EN}
C {iopin.sym} -400 120 0 0 {name=p3 lab=EN_B}
C {iopin.sym} -400 160 0 0 {name=p4 lab=PG}
C {iopin.sym} -400 200 0 0 {name=p5 lab=PC}
C {iopin.sym} -400 240 0 0 {name=p6 lab=IP_Q3}
C {iopin.sym} -400 280 0 0 {name=p7 lab=IP_TAIL}
C {iopin.sym} -400 320 0 0 {name=p8 lab=IP_ONB}
C {iopin.sym} -400 360 0 0 {name=p9 lab=IP_SUM}
C {iopin.sym} -400 400 0 0 {name=p10 lab=IP_HOT}
C {iopin.sym} -400 440 0 0 {name=p11 lab=IP_NC}
C {iopin.sym} -400 480 0 0 {name=p12 lab=IP_FS}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l0 lab=E1}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=E1}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=VSS}
T {delta-vbe pair
one unit for q1 and eight for q2, each its own instance for the centroid} -60 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 420 0 0 0 {name=Q2_1 Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l4 lab=E2}
C {lab_pin.sym} 400 0 0 0 {name=l5 lab=E2}
C {lab_pin.sym} 440 30 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 440 0 0 1 {name=l7 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 840 0 0 0 {name=Q2_2 Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l8 lab=E2}
C {lab_pin.sym} 820 0 0 0 {name=l9 lab=E2}
C {lab_pin.sym} 860 30 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 860 0 0 1 {name=l11 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1260 0 0 0 {name=Q2_3 Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l12 lab=E2}
C {lab_pin.sym} 1240 0 0 0 {name=l13 lab=E2}
C {lab_pin.sym} 1280 30 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 1280 0 0 1 {name=l15 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1680 0 0 0 {name=Q2_4 Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l16 lab=E2}
C {lab_pin.sym} 1660 0 0 0 {name=l17 lab=E2}
C {lab_pin.sym} 1700 30 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 1700 0 0 1 {name=l19 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2100 0 0 0 {name=Q2_5 Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l20 lab=E2}
C {lab_pin.sym} 2080 0 0 0 {name=l21 lab=E2}
C {lab_pin.sym} 2120 30 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 2120 0 0 1 {name=l23 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 260 0 0 {name=Q2_6 Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l24 lab=E2}
C {lab_pin.sym} -20 260 0 0 {name=l25 lab=E2}
C {lab_pin.sym} 20 290 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 20 260 0 1 {name=l27 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 420 260 0 0 {name=Q2_7 Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 440 230 0 1 {name=l28 lab=E2}
C {lab_pin.sym} 400 260 0 0 {name=l29 lab=E2}
C {lab_pin.sym} 440 290 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 440 260 0 1 {name=l31 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 840 260 0 0 {name=Q2_8 Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 860 230 0 1 {name=l32 lab=E2}
C {lab_pin.sym} 820 260 0 0 {name=l33 lab=E2}
C {lab_pin.sym} 860 290 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 860 260 0 1 {name=l35 lab=VSS}
C {sg13g2_pr/rppd.sym} 1260 260 0 0 {name=RP w=1u l=104u m=1 b=0 body=VSS model=rppd spiceprefix=X}
C {lab_pin.sym} 1260 230 0 0 {name=l36 lab=R2}
C {lab_pin.sym} 1260 290 0 0 {name=l37 lab=E2}
T {vt ln8 over 27k sets 2.0 uA, 104 squares} 1200 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 260 0 0 {name=MN1 w=16u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 230 0 1 {name=l38 lab=N1}
C {lab_pin.sym} 1660 260 0 0 {name=l39 lab=N1}
C {lab_pin.sym} 1700 290 0 1 {name=l40 lab=E1}
C {lab_pin.sym} 1700 260 0 1 {name=l41 lab=VSS}
T {nmos pair
diode side, 128 um2 so that its offset stays near 0.6 mV of the 54 mV} 1620 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 260 0 0 {name=MN2 w=16u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 230 0 1 {name=l42 lab=PG}
C {lab_pin.sym} 2080 260 0 0 {name=l43 lab=N1}
C {lab_pin.sym} 2120 290 0 1 {name=l44 lab=R2}
C {lab_pin.sym} 2120 260 0 1 {name=l45 lab=VSS}
T {degenerated side, same size, loop gain below one} 2040 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=MP1 w=8u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=l46 lab=S1}
C {lab_pin.sym} -20 520 0 0 {name=l47 lab=PG}
C {lab_pin.sym} 20 490 0 1 {name=l48 lab=VDD}
C {lab_pin.sym} 20 520 0 1 {name=l49 lab=VDD}
T {cascoded pmos mirror
8/8 unit, 0.3 V overdrive at 2 uA, area for the sum share} -60 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 520 0 0 {name=MP2 w=8u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 550 0 1 {name=l50 lab=S2}
C {lab_pin.sym} 400 520 0 0 {name=l51 lab=PG}
C {lab_pin.sym} 440 490 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} 440 520 0 1 {name=l53 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 520 0 0 {name=MPC1 w=8u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 550 0 1 {name=l54 lab=N1}
C {lab_pin.sym} 820 520 0 0 {name=l55 lab=PC}
C {lab_pin.sym} 860 490 0 1 {name=l56 lab=S1}
C {lab_pin.sym} 860 520 0 1 {name=l57 lab=VDD}
T {cascodes, short, only hold vds} 780 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 520 0 0 {name=MPC2 w=8u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 550 0 1 {name=l58 lab=PG}
C {lab_pin.sym} 1240 520 0 0 {name=l59 lab=PC}
C {lab_pin.sym} 1280 490 0 1 {name=l60 lab=S2}
C {lab_pin.sym} 1280 520 0 1 {name=l61 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 520 0 0 {name=MPB w=1u l=9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 550 0 1 {name=l62 lab=PC}
C {lab_pin.sym} 1660 520 0 0 {name=l63 lab=PC}
C {lab_pin.sym} 1700 490 0 1 {name=l64 lab=VDD}
C {lab_pin.sym} 1700 520 0 1 {name=l65 lab=VDD}
T {cascode bias
w/l one ninth of the unit gives about 3 overdrives below vdd} 1620 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 520 0 0 {name=MPB1 w=2u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 550 0 1 {name=l66 lab=NB}
C {lab_pin.sym} 2080 520 0 0 {name=l67 lab=PG}
C {lab_pin.sym} 2120 490 0 1 {name=l68 lab=VDD}
C {lab_pin.sym} 2120 520 0 1 {name=l69 lab=VDD}
T {half-unit copy sunk by the nmos bias leg, not cascoded because pc does not exist before it runs} 2040 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 780 0 0 {name=MNB1 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l70 lab=NB}
C {lab_pin.sym} -20 780 0 0 {name=l71 lab=NB}
C {lab_pin.sym} 20 810 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} 20 780 0 1 {name=l73 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 780 0 0 {name=MNB2 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 750 0 1 {name=l74 lab=PC}
C {lab_pin.sym} 400 780 0 0 {name=l75 lab=NB}
C {lab_pin.sym} 440 810 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} 440 780 0 1 {name=l77 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 780 0 0 {name=MSP w=0.5u l=100u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 810 0 1 {name=l78 lab=X}
C {lab_pin.sym} 820 780 0 0 {name=l79 lab=EN_B}
C {lab_pin.sym} 860 750 0 1 {name=l80 lab=VDD}
C {lab_pin.sym} 860 780 0 1 {name=l81 lab=VDD}
T {start-up
long pull-up, about 0.5 uA, loses to the core copy below} 780 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 780 0 0 {name=MSC w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 750 0 1 {name=l82 lab=X}
C {lab_pin.sym} 1240 780 0 0 {name=l83 lab=N1}
C {lab_pin.sym} 1280 810 0 1 {name=l84 lab=VSS}
C {lab_pin.sym} 1280 780 0 1 {name=l85 lab=VSS}
T {core copy on the nmos gate line, tens of uA once running} 1200 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 780 0 0 {name=MSU w=0.5u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 750 0 1 {name=l86 lab=PG}
C {lab_pin.sym} 1660 780 0 0 {name=l87 lab=X}
C {lab_pin.sym} 1700 810 0 1 {name=l88 lab=VSS}
C {lab_pin.sym} 1700 780 0 1 {name=l89 lab=VSS}
T {pulls the pmos gate line down while the core is off, weak so that the core does not overshoot} 1620 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 780 0 0 {name=MOFF1 w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 810 0 1 {name=l90 lab=PG}
C {lab_pin.sym} 2080 780 0 0 {name=l91 lab=EN}
C {lab_pin.sym} 2120 750 0 1 {name=l92 lab=VDD}
C {lab_pin.sym} 2120 780 0 1 {name=l93 lab=VDD}
T {sleep clamps} 2040 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1040 0 0 {name=MOFF2 w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l94 lab=PC}
C {lab_pin.sym} -20 1040 0 0 {name=l95 lab=EN}
C {lab_pin.sym} 20 1010 0 1 {name=l96 lab=VDD}
C {lab_pin.sym} 20 1040 0 1 {name=l97 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1040 0 0 {name=MOFF3 w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1010 0 1 {name=l98 lab=X}
C {lab_pin.sym} 400 1040 0 0 {name=l99 lab=EN_B}
C {lab_pin.sym} 440 1070 0 1 {name=l100 lab=VSS}
C {lab_pin.sym} 440 1040 0 1 {name=l101 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1040 0 0 {name=MOFF4 w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1010 0 1 {name=l102 lab=N1}
C {lab_pin.sym} 820 1040 0 0 {name=l103 lab=EN_B}
C {lab_pin.sym} 860 1070 0 1 {name=l104 lab=VSS}
C {lab_pin.sym} 860 1040 0 1 {name=l105 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1040 0 0 {name=MO1 w=4u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1070 0 1 {name=l106 lab=O1}
C {lab_pin.sym} 1240 1040 0 0 {name=l107 lab=PG}
C {lab_pin.sym} 1280 1010 0 1 {name=l108 lab=VDD}
C {lab_pin.sym} 1280 1040 0 1 {name=l109 lab=VDD}
T {ptat outputs, unit copies
q3 bias, 2 uA} 1200 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1040 0 0 {name=MO1C w=4u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1070 0 1 {name=l110 lab=IP_Q3}
C {lab_pin.sym} 1660 1040 0 0 {name=l111 lab=PC}
C {lab_pin.sym} 1700 1010 0 1 {name=l112 lab=O1}
C {lab_pin.sym} 1700 1040 0 1 {name=l113 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1040 0 0 {name=MO2 w=2u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1070 0 1 {name=l114 lab=O2}
C {lab_pin.sym} 2080 1040 0 0 {name=l115 lab=PG}
C {lab_pin.sym} 2120 1010 0 1 {name=l116 lab=VDD}
C {lab_pin.sym} 2120 1040 0 1 {name=l117 lab=VDD}
T {ota tail, 1 uA} 2040 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1300 0 0 {name=MO2C w=2u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1330 0 1 {name=l118 lab=IP_TAIL}
C {lab_pin.sym} -20 1300 0 0 {name=l119 lab=PC}
C {lab_pin.sym} 20 1270 0 1 {name=l120 lab=O2}
C {lab_pin.sym} 20 1300 0 1 {name=l121 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1300 0 0 {name=MO3 w=2u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1330 0 1 {name=l122 lab=O3}
C {lab_pin.sym} 400 1300 0 0 {name=l123 lab=PG}
C {lab_pin.sym} 440 1270 0 1 {name=l124 lab=VDD}
C {lab_pin.sym} 440 1300 0 1 {name=l125 lab=VDD}
T {ota nmos bias, 1 uA} 360 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1300 0 0 {name=MO3C w=2u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1330 0 1 {name=l126 lab=IP_ONB}
C {lab_pin.sym} 820 1300 0 0 {name=l127 lab=PC}
C {lab_pin.sym} 860 1270 0 1 {name=l128 lab=O3}
C {lab_pin.sym} 860 1300 0 1 {name=l129 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1300 0 0 {name=MO4 w=8u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1330 0 1 {name=l130 lab=O4}
C {lab_pin.sym} 1240 1300 0 0 {name=l131 lab=PG}
C {lab_pin.sym} 1280 1270 0 1 {name=l132 lab=VDD}
C {lab_pin.sym} 1280 1300 0 1 {name=l133 lab=VDD}
T {ptat share of the sum, 2 uA} 1200 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1300 0 0 {name=MO4C w=8u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1330 0 1 {name=l134 lab=IP_SUM}
C {lab_pin.sym} 1660 1300 0 0 {name=l135 lab=PC}
C {lab_pin.sym} 1700 1270 0 1 {name=l136 lab=O4}
C {lab_pin.sym} 1700 1300 0 1 {name=l137 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1300 0 0 {name=MO5 w=4u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1330 0 1 {name=l138 lab=O5}
C {lab_pin.sym} 2080 1300 0 0 {name=l139 lab=PG}
C {lab_pin.sym} 2120 1270 0 1 {name=l140 lab=VDD}
C {lab_pin.sym} 2120 1300 0 1 {name=l141 lab=VDD}
T {rectifier sink reference, 1 uA, large because i_hot is a difference} 2040 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1560 0 0 {name=MO5C w=4u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1590 0 1 {name=l142 lab=IP_HOT}
C {lab_pin.sym} -20 1560 0 0 {name=l143 lab=PC}
C {lab_pin.sym} 20 1530 0 1 {name=l144 lab=O5}
C {lab_pin.sym} 20 1560 0 1 {name=l145 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1560 0 0 {name=MO6 w=2u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1590 0 1 {name=l146 lab=O6}
C {lab_pin.sym} 400 1560 0 0 {name=l147 lab=PG}
C {lab_pin.sym} 440 1530 0 1 {name=l148 lab=VDD}
C {lab_pin.sym} 440 1560 0 1 {name=l149 lab=VDD}
T {nmos cascode bias, 1 uA} 360 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1560 0 0 {name=MO6C w=2u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1590 0 1 {name=l150 lab=IP_NC}
C {lab_pin.sym} 820 1560 0 0 {name=l151 lab=PC}
C {lab_pin.sym} 860 1530 0 1 {name=l152 lab=O6}
C {lab_pin.sym} 860 1560 0 1 {name=l153 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1560 0 0 {name=MO7 w=2u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1590 0 1 {name=l154 lab=O7}
C {lab_pin.sym} 1240 1560 0 0 {name=l155 lab=PG}
C {lab_pin.sym} 1280 1530 0 1 {name=l156 lab=VDD}
C {lab_pin.sym} 1280 1560 0 1 {name=l157 lab=VDD}
T {fast-start threshold, 1 uA} 1200 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1560 0 0 {name=MO7C w=2u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1590 0 1 {name=l158 lab=IP_FS}
C {lab_pin.sym} 1660 1560 0 0 {name=l159 lab=PC}
C {lab_pin.sym} 1700 1530 0 1 {name=l160 lab=O7}
C {lab_pin.sym} 1700 1560 0 1 {name=l161 lab=VDD}
