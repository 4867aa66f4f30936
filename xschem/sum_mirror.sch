v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sum_mirror, placed by tools/draw_schematic.py from cells/sum_mirror.spice} -400 -300 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p1 lab=VSS}
C {iopin.sym} -400 80 0 0 {name=p2 lab=EN}
C {iopin.sym} -400 120 0 0 {name=p3 lab=EN_B}
C {iopin.sym} -400 160 0 0 {name=p4 lab=RANGE}
C {iopin.sym} -400 200 0 0 {name=p5 lab=RANGE_B}
C {iopin.sym} -400 240 0 0 {name=p6 lab=ISUM}
C {iopin.sym} -400 280 0 0 {name=p7 lab=IP_HOT}
C {iopin.sym} -400 320 0 0 {name=p8 lab=H}
C {iopin.sym} -400 360 0 0 {name=p9 lab=NC}
C {iopin.sym} -400 400 0 0 {name=p10 lab=IREF}
C {iopin.sym} -400 440 0 0 {name=p11 lab=IDREF}
C {iopin.sym} -400 480 0 0 {name=p12 lab=IBL}
C {iopin.sym} -400 520 0 0 {name=p13 lab=IFS_L}
C {iopin.sym} -400 560 0 0 {name=p14 lab=IFS_D}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MND w=8u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l0 lab=SD}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=ISUM}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=VSS}
T {summing diode, low-voltage cascode
ptat and ctat shares arrive on isum, about 4 uA at 0.2 V overdrive} -60 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=MNDC w=8u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l4 lab=ISUM}
C {lab_pin.sym} 400 0 0 0 {name=l5 lab=NC}
C {lab_pin.sym} 440 30 0 1 {name=l6 lab=SD}
C {lab_pin.sym} 440 0 0 1 {name=l7 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=MH1 w=4u l=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l8 lab=IP_HOT}
C {lab_pin.sym} 820 0 0 0 {name=l9 lab=IP_HOT}
C {lab_pin.sym} 860 30 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 860 0 0 1 {name=l11 lab=VSS}
T {hot-end rectifier
ptat sink reference, 1 uA} 780 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=MH2 w=4u l=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l12 lab=H}
C {lab_pin.sym} 1240 0 0 0 {name=l13 lab=IP_HOT}
C {lab_pin.sym} 1280 30 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 1280 0 0 1 {name=l15 lab=VSS}
T {ptat sink, its width sets the knee} 1200 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=MHP w=6u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 30 0 1 {name=l16 lab=H}
C {lab_pin.sym} 1660 0 0 0 {name=l17 lab=H}
C {lab_pin.sym} 1700 -30 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 1700 0 0 1 {name=l19 lab=VDD}
T {pmos diode takes the excess of ptat over the ctat source on ic_hot} 1620 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=MHO w=1.6u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 1 {name=l20 lab=ISUM}
C {lab_pin.sym} 2080 0 0 0 {name=l21 lab=H}
C {lab_pin.sym} 2120 -30 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 2120 0 0 1 {name=l23 lab=VDD}
T {0.3 copy sources i_hot into the sum, fitted for the least span error} 2040 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=MNC w=0.5u l=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l24 lab=NC}
C {lab_pin.sym} -20 260 0 0 {name=l25 lab=NC}
C {lab_pin.sym} 20 290 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 20 260 0 1 {name=l27 lab=VSS}
T {nmos cascode bias
w/l one eighth of the unit at 1 uA puts the main devices 0.35 V above vdsat} -60 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 260 0 0 {name=MR1 w=4.54u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 230 0 1 {name=l28 lab=DR1}
C {lab_pin.sym} 400 260 0 0 {name=l29 lab=ISUM}
C {lab_pin.sym} 440 290 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 440 260 0 1 {name=l31 lab=VSS}
T {i_ref, one unit always on and three more in the high range
2.5 uA each, sets the 25 uA legs with the tenfold leg mirror} 360 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 260 0 0 {name=MR1C w=4.54u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 230 0 1 {name=l32 lab=IREF}
C {lab_pin.sym} 820 260 0 0 {name=l33 lab=NC}
C {lab_pin.sym} 860 290 0 1 {name=l34 lab=DR1}
C {lab_pin.sym} 860 260 0 1 {name=l35 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 260 0 0 {name=MR2 w=4.54u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 230 0 1 {name=l36 lab=DR2}
C {lab_pin.sym} 1240 260 0 0 {name=l37 lab=ISUM}
C {lab_pin.sym} 1280 290 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 1280 260 0 1 {name=l39 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 260 0 0 {name=MR2C w=4.54u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 230 0 1 {name=l40 lab=IREF}
C {lab_pin.sym} 1660 260 0 0 {name=l41 lab=NCH}
C {lab_pin.sym} 1700 290 0 1 {name=l42 lab=DR2}
C {lab_pin.sym} 1700 260 0 1 {name=l43 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 260 0 0 {name=MR3 w=4.54u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 230 0 1 {name=l44 lab=DR3}
C {lab_pin.sym} 2080 260 0 0 {name=l45 lab=ISUM}
C {lab_pin.sym} 2120 290 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 2120 260 0 1 {name=l47 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=MR3C w=4.54u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l48 lab=IREF}
C {lab_pin.sym} -20 520 0 0 {name=l49 lab=NCH}
C {lab_pin.sym} 20 550 0 1 {name=l50 lab=DR3}
C {lab_pin.sym} 20 520 0 1 {name=l51 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 520 0 0 {name=MR4 w=4.54u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 490 0 1 {name=l52 lab=DR4}
C {lab_pin.sym} 400 520 0 0 {name=l53 lab=ISUM}
C {lab_pin.sym} 440 550 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 440 520 0 1 {name=l55 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 520 0 0 {name=MR4C w=4.54u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 490 0 1 {name=l56 lab=IREF}
C {lab_pin.sym} 820 520 0 0 {name=l57 lab=NCH}
C {lab_pin.sym} 860 550 0 1 {name=l58 lab=DR4}
C {lab_pin.sym} 860 520 0 1 {name=l59 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 520 0 0 {name=MD1 w=1.62u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 490 0 1 {name=l60 lab=DD1}
C {lab_pin.sym} 1240 520 0 0 {name=l61 lab=ISUM}
C {lab_pin.sym} 1280 550 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 1280 520 0 1 {name=l63 lab=VSS}
T {i_dref, 0.32 of i_ref into 32 diode units, so that one dac unit is 0.1% of a leg} 1200 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 520 0 0 {name=MD1C w=1.62u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 490 0 1 {name=l64 lab=IDREF}
C {lab_pin.sym} 1660 520 0 0 {name=l65 lab=NC}
C {lab_pin.sym} 1700 550 0 1 {name=l66 lab=DD1}
C {lab_pin.sym} 1700 520 0 1 {name=l67 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 520 0 0 {name=MD2 w=1.62u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 490 0 1 {name=l68 lab=DD2}
C {lab_pin.sym} 2080 520 0 0 {name=l69 lab=ISUM}
C {lab_pin.sym} 2120 550 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 2120 520 0 1 {name=l71 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 780 0 0 {name=MD2C w=1.62u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l72 lab=IDREF}
C {lab_pin.sym} -20 780 0 0 {name=l73 lab=NCH}
C {lab_pin.sym} 20 810 0 1 {name=l74 lab=DD2}
C {lab_pin.sym} 20 780 0 1 {name=l75 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 780 0 0 {name=MD3 w=1.62u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 750 0 1 {name=l76 lab=DD3}
C {lab_pin.sym} 400 780 0 0 {name=l77 lab=ISUM}
C {lab_pin.sym} 440 810 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 440 780 0 1 {name=l79 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 780 0 0 {name=MD3C w=1.62u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 750 0 1 {name=l80 lab=IDREF}
C {lab_pin.sym} 820 780 0 0 {name=l81 lab=NCH}
C {lab_pin.sym} 860 810 0 1 {name=l82 lab=DD3}
C {lab_pin.sym} 860 780 0 1 {name=l83 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 780 0 0 {name=MD4 w=1.62u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 750 0 1 {name=l84 lab=DD4}
C {lab_pin.sym} 1240 780 0 0 {name=l85 lab=ISUM}
C {lab_pin.sym} 1280 810 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 1280 780 0 1 {name=l87 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 780 0 0 {name=MD4C w=1.62u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 750 0 1 {name=l88 lab=IDREF}
C {lab_pin.sym} 1660 780 0 0 {name=l89 lab=NCH}
C {lab_pin.sym} 1700 810 0 1 {name=l90 lab=DD4}
C {lab_pin.sym} 1700 780 0 1 {name=l91 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 780 0 0 {name=MB w=4.54u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 750 0 1 {name=l92 lab=DB}
C {lab_pin.sym} 2080 780 0 0 {name=l93 lab=ISUM}
C {lab_pin.sym} 2120 810 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 2120 780 0 1 {name=l95 lab=VSS}
T {leg cascode bias sink, 2.5 uA in both ranges} 2040 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1040 0 0 {name=MBC w=4.54u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l96 lab=IBL}
C {lab_pin.sym} -20 1040 0 0 {name=l97 lab=NC}
C {lab_pin.sym} 20 1070 0 1 {name=l98 lab=DB}
C {lab_pin.sym} 20 1040 0 1 {name=l99 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1040 0 0 {name=MF1 w=2u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1010 0 1 {name=l100 lab=DF1}
C {lab_pin.sym} 400 1040 0 0 {name=l101 lab=ISUM}
C {lab_pin.sym} 440 1070 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} 440 1040 0 1 {name=l103 lab=VSS}
T {fast-start thresholds
leg line, 1 uA} 360 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1040 0 0 {name=MF1C w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1010 0 1 {name=l104 lab=IFS_L}
C {lab_pin.sym} 820 1040 0 0 {name=l105 lab=NC}
C {lab_pin.sym} 860 1070 0 1 {name=l106 lab=DF1}
C {lab_pin.sym} 860 1040 0 1 {name=l107 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1040 0 0 {name=MF2 w=0.26u l=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1010 0 1 {name=l108 lab=DF2}
C {lab_pin.sym} 1240 1040 0 0 {name=l109 lab=ISUM}
C {lab_pin.sym} 1280 1070 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 1280 1040 0 1 {name=l111 lab=VSS}
T {dac line, 70 nA, seven tenths of the replica's final current in the low range} 1200 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1040 0 0 {name=MF2C w=0.26u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1010 0 1 {name=l112 lab=IFS_D}
C {lab_pin.sym} 1660 1040 0 0 {name=l113 lab=NC}
C {lab_pin.sym} 1700 1070 0 1 {name=l114 lab=DF2}
C {lab_pin.sym} 1700 1040 0 1 {name=l115 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1040 0 0 {name=MS1 w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1010 0 1 {name=l116 lab=NC}
C {lab_pin.sym} 2080 1040 0 0 {name=l117 lab=RANGE}
C {lab_pin.sym} 2120 1070 0 1 {name=l118 lab=NCH}
C {lab_pin.sym} 2120 1040 0 1 {name=l119 lab=VSS}
T {range switch on the cascode gates} 2040 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1300 0 0 {name=MS2 w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l120 lab=NCH}
C {lab_pin.sym} -20 1300 0 0 {name=l121 lab=RANGE_B}
C {lab_pin.sym} 20 1330 0 1 {name=l122 lab=VSS}
C {lab_pin.sym} 20 1300 0 1 {name=l123 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1300 0 0 {name=MOFF1 w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1270 0 1 {name=l124 lab=ISUM}
C {lab_pin.sym} 400 1300 0 0 {name=l125 lab=EN_B}
C {lab_pin.sym} 440 1330 0 1 {name=l126 lab=VSS}
C {lab_pin.sym} 440 1300 0 1 {name=l127 lab=VSS}
T {sleep clamps} 360 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1300 0 0 {name=MOFF2 w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1270 0 1 {name=l128 lab=IP_HOT}
C {lab_pin.sym} 820 1300 0 0 {name=l129 lab=EN_B}
C {lab_pin.sym} 860 1330 0 1 {name=l130 lab=VSS}
C {lab_pin.sym} 860 1300 0 1 {name=l131 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1300 0 0 {name=MOFF3 w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1270 0 1 {name=l132 lab=NC}
C {lab_pin.sym} 1240 1300 0 0 {name=l133 lab=EN_B}
C {lab_pin.sym} 1280 1330 0 1 {name=l134 lab=VSS}
C {lab_pin.sym} 1280 1300 0 1 {name=l135 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1300 0 0 {name=MOFF4 w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1330 0 1 {name=l136 lab=H}
C {lab_pin.sym} 1660 1300 0 0 {name=l137 lab=EN}
C {lab_pin.sym} 1700 1270 0 1 {name=l138 lab=VDD}
C {lab_pin.sym} 1700 1300 0 1 {name=l139 lab=VDD}
