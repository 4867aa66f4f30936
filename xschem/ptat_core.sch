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
C {npn13G2_cool.sym} 0 0 0 0 {name=Q1_1 Nx=1 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l0 lab=E1}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=E1}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=VSS}
T {delta-vbe pair
eight units for q1 and sixty-four for q2, because one unit shows about 3 mV of vbe mismatch} -60 -90 0 0 0.2 0.2 {}
C {npn13G2_cool.sym} 420 0 0 0 {name=Q1_2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l4 lab=E1}
C {lab_pin.sym} 400 0 0 0 {name=l5 lab=E1}
C {lab_pin.sym} 440 30 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 440 0 0 1 {name=l7 lab=VSS}
C {npn13G2_cool.sym} 840 0 0 0 {name=Q1_3 Nx=1 spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l8 lab=E1}
C {lab_pin.sym} 820 0 0 0 {name=l9 lab=E1}
C {lab_pin.sym} 860 30 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 860 0 0 1 {name=l11 lab=VSS}
C {npn13G2_cool.sym} 1260 0 0 0 {name=Q1_4 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l12 lab=E1}
C {lab_pin.sym} 1240 0 0 0 {name=l13 lab=E1}
C {lab_pin.sym} 1280 30 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 1280 0 0 1 {name=l15 lab=VSS}
C {npn13G2_cool.sym} 1680 0 0 0 {name=Q1_5 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l16 lab=E1}
C {lab_pin.sym} 1660 0 0 0 {name=l17 lab=E1}
C {lab_pin.sym} 1700 30 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 1700 0 0 1 {name=l19 lab=VSS}
C {npn13G2_cool.sym} 2100 0 0 0 {name=Q1_6 Nx=1 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l20 lab=E1}
C {lab_pin.sym} 2080 0 0 0 {name=l21 lab=E1}
C {lab_pin.sym} 2120 30 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 2120 0 0 1 {name=l23 lab=VSS}
C {npn13G2_cool.sym} 0 260 0 0 {name=Q1_7 Nx=1 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l24 lab=E1}
C {lab_pin.sym} -20 260 0 0 {name=l25 lab=E1}
C {lab_pin.sym} 20 290 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 20 260 0 1 {name=l27 lab=VSS}
C {npn13G2_cool.sym} 420 260 0 0 {name=Q1_8 Nx=1 spiceprefix=X}
C {lab_pin.sym} 440 230 0 1 {name=l28 lab=E1}
C {lab_pin.sym} 400 260 0 0 {name=l29 lab=E1}
C {lab_pin.sym} 440 290 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 440 260 0 1 {name=l31 lab=VSS}
C {npn13G2_cool.sym} 840 260 0 0 {name=Q2_1 Nx=1 spiceprefix=X}
C {lab_pin.sym} 860 230 0 1 {name=l32 lab=E2}
C {lab_pin.sym} 820 260 0 0 {name=l33 lab=E2}
C {lab_pin.sym} 860 290 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 860 260 0 1 {name=l35 lab=VSS}
C {npn13G2_cool.sym} 1260 260 0 0 {name=Q2_2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1280 230 0 1 {name=l36 lab=E2}
C {lab_pin.sym} 1240 260 0 0 {name=l37 lab=E2}
C {lab_pin.sym} 1280 290 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 1280 260 0 1 {name=l39 lab=VSS}
C {npn13G2_cool.sym} 1680 260 0 0 {name=Q2_3 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1700 230 0 1 {name=l40 lab=E2}
C {lab_pin.sym} 1660 260 0 0 {name=l41 lab=E2}
C {lab_pin.sym} 1700 290 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 1700 260 0 1 {name=l43 lab=VSS}
C {npn13G2_cool.sym} 2100 260 0 0 {name=Q2_4 Nx=1 spiceprefix=X}
C {lab_pin.sym} 2120 230 0 1 {name=l44 lab=E2}
C {lab_pin.sym} 2080 260 0 0 {name=l45 lab=E2}
C {lab_pin.sym} 2120 290 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 2120 260 0 1 {name=l47 lab=VSS}
C {npn13G2_cool.sym} 0 520 0 0 {name=Q2_5 Nx=1 spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l48 lab=E2}
C {lab_pin.sym} -20 520 0 0 {name=l49 lab=E2}
C {lab_pin.sym} 20 550 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 20 520 0 1 {name=l51 lab=VSS}
C {npn13G2_cool.sym} 420 520 0 0 {name=Q2_6 Nx=1 spiceprefix=X}
C {lab_pin.sym} 440 490 0 1 {name=l52 lab=E2}
C {lab_pin.sym} 400 520 0 0 {name=l53 lab=E2}
C {lab_pin.sym} 440 550 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 440 520 0 1 {name=l55 lab=VSS}
C {npn13G2_cool.sym} 840 520 0 0 {name=Q2_7 Nx=1 spiceprefix=X}
C {lab_pin.sym} 860 490 0 1 {name=l56 lab=E2}
C {lab_pin.sym} 820 520 0 0 {name=l57 lab=E2}
C {lab_pin.sym} 860 550 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 860 520 0 1 {name=l59 lab=VSS}
C {npn13G2_cool.sym} 1260 520 0 0 {name=Q2_8 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1280 490 0 1 {name=l60 lab=E2}
C {lab_pin.sym} 1240 520 0 0 {name=l61 lab=E2}
C {lab_pin.sym} 1280 550 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 1280 520 0 1 {name=l63 lab=VSS}
C {npn13G2_cool.sym} 1680 520 0 0 {name=Q2_9 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1700 490 0 1 {name=l64 lab=E2}
C {lab_pin.sym} 1660 520 0 0 {name=l65 lab=E2}
C {lab_pin.sym} 1700 550 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 1700 520 0 1 {name=l67 lab=VSS}
C {npn13G2_cool.sym} 2100 520 0 0 {name=Q2_10 Nx=1 spiceprefix=X}
C {lab_pin.sym} 2120 490 0 1 {name=l68 lab=E2}
C {lab_pin.sym} 2080 520 0 0 {name=l69 lab=E2}
C {lab_pin.sym} 2120 550 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 2120 520 0 1 {name=l71 lab=VSS}
C {npn13G2_cool.sym} 0 780 0 0 {name=Q2_11 Nx=1 spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l72 lab=E2}
C {lab_pin.sym} -20 780 0 0 {name=l73 lab=E2}
C {lab_pin.sym} 20 810 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 20 780 0 1 {name=l75 lab=VSS}
C {npn13G2_cool.sym} 420 780 0 0 {name=Q2_12 Nx=1 spiceprefix=X}
C {lab_pin.sym} 440 750 0 1 {name=l76 lab=E2}
C {lab_pin.sym} 400 780 0 0 {name=l77 lab=E2}
C {lab_pin.sym} 440 810 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 440 780 0 1 {name=l79 lab=VSS}
C {npn13G2_cool.sym} 840 780 0 0 {name=Q2_13 Nx=1 spiceprefix=X}
C {lab_pin.sym} 860 750 0 1 {name=l80 lab=E2}
C {lab_pin.sym} 820 780 0 0 {name=l81 lab=E2}
C {lab_pin.sym} 860 810 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 860 780 0 1 {name=l83 lab=VSS}
C {npn13G2_cool.sym} 1260 780 0 0 {name=Q2_14 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1280 750 0 1 {name=l84 lab=E2}
C {lab_pin.sym} 1240 780 0 0 {name=l85 lab=E2}
C {lab_pin.sym} 1280 810 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 1280 780 0 1 {name=l87 lab=VSS}
C {npn13G2_cool.sym} 1680 780 0 0 {name=Q2_15 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1700 750 0 1 {name=l88 lab=E2}
C {lab_pin.sym} 1660 780 0 0 {name=l89 lab=E2}
C {lab_pin.sym} 1700 810 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 1700 780 0 1 {name=l91 lab=VSS}
C {npn13G2_cool.sym} 2100 780 0 0 {name=Q2_16 Nx=1 spiceprefix=X}
C {lab_pin.sym} 2120 750 0 1 {name=l92 lab=E2}
C {lab_pin.sym} 2080 780 0 0 {name=l93 lab=E2}
C {lab_pin.sym} 2120 810 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 2120 780 0 1 {name=l95 lab=VSS}
C {npn13G2_cool.sym} 0 1040 0 0 {name=Q2_17 Nx=1 spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l96 lab=E2}
C {lab_pin.sym} -20 1040 0 0 {name=l97 lab=E2}
C {lab_pin.sym} 20 1070 0 1 {name=l98 lab=VSS}
C {lab_pin.sym} 20 1040 0 1 {name=l99 lab=VSS}
C {npn13G2_cool.sym} 420 1040 0 0 {name=Q2_18 Nx=1 spiceprefix=X}
C {lab_pin.sym} 440 1010 0 1 {name=l100 lab=E2}
C {lab_pin.sym} 400 1040 0 0 {name=l101 lab=E2}
C {lab_pin.sym} 440 1070 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} 440 1040 0 1 {name=l103 lab=VSS}
C {npn13G2_cool.sym} 840 1040 0 0 {name=Q2_19 Nx=1 spiceprefix=X}
C {lab_pin.sym} 860 1010 0 1 {name=l104 lab=E2}
C {lab_pin.sym} 820 1040 0 0 {name=l105 lab=E2}
C {lab_pin.sym} 860 1070 0 1 {name=l106 lab=VSS}
C {lab_pin.sym} 860 1040 0 1 {name=l107 lab=VSS}
C {npn13G2_cool.sym} 1260 1040 0 0 {name=Q2_20 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1280 1010 0 1 {name=l108 lab=E2}
C {lab_pin.sym} 1240 1040 0 0 {name=l109 lab=E2}
C {lab_pin.sym} 1280 1070 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 1280 1040 0 1 {name=l111 lab=VSS}
C {npn13G2_cool.sym} 1680 1040 0 0 {name=Q2_21 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1700 1010 0 1 {name=l112 lab=E2}
C {lab_pin.sym} 1660 1040 0 0 {name=l113 lab=E2}
C {lab_pin.sym} 1700 1070 0 1 {name=l114 lab=VSS}
C {lab_pin.sym} 1700 1040 0 1 {name=l115 lab=VSS}
C {npn13G2_cool.sym} 2100 1040 0 0 {name=Q2_22 Nx=1 spiceprefix=X}
C {lab_pin.sym} 2120 1010 0 1 {name=l116 lab=E2}
C {lab_pin.sym} 2080 1040 0 0 {name=l117 lab=E2}
C {lab_pin.sym} 2120 1070 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 2120 1040 0 1 {name=l119 lab=VSS}
C {npn13G2_cool.sym} 0 1300 0 0 {name=Q2_23 Nx=1 spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l120 lab=E2}
C {lab_pin.sym} -20 1300 0 0 {name=l121 lab=E2}
C {lab_pin.sym} 20 1330 0 1 {name=l122 lab=VSS}
C {lab_pin.sym} 20 1300 0 1 {name=l123 lab=VSS}
C {npn13G2_cool.sym} 420 1300 0 0 {name=Q2_24 Nx=1 spiceprefix=X}
C {lab_pin.sym} 440 1270 0 1 {name=l124 lab=E2}
C {lab_pin.sym} 400 1300 0 0 {name=l125 lab=E2}
C {lab_pin.sym} 440 1330 0 1 {name=l126 lab=VSS}
C {lab_pin.sym} 440 1300 0 1 {name=l127 lab=VSS}
C {npn13G2_cool.sym} 840 1300 0 0 {name=Q2_25 Nx=1 spiceprefix=X}
C {lab_pin.sym} 860 1270 0 1 {name=l128 lab=E2}
C {lab_pin.sym} 820 1300 0 0 {name=l129 lab=E2}
C {lab_pin.sym} 860 1330 0 1 {name=l130 lab=VSS}
C {lab_pin.sym} 860 1300 0 1 {name=l131 lab=VSS}
C {npn13G2_cool.sym} 1260 1300 0 0 {name=Q2_26 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1280 1270 0 1 {name=l132 lab=E2}
C {lab_pin.sym} 1240 1300 0 0 {name=l133 lab=E2}
C {lab_pin.sym} 1280 1330 0 1 {name=l134 lab=VSS}
C {lab_pin.sym} 1280 1300 0 1 {name=l135 lab=VSS}
C {npn13G2_cool.sym} 1680 1300 0 0 {name=Q2_27 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1700 1270 0 1 {name=l136 lab=E2}
C {lab_pin.sym} 1660 1300 0 0 {name=l137 lab=E2}
C {lab_pin.sym} 1700 1330 0 1 {name=l138 lab=VSS}
C {lab_pin.sym} 1700 1300 0 1 {name=l139 lab=VSS}
C {npn13G2_cool.sym} 2100 1300 0 0 {name=Q2_28 Nx=1 spiceprefix=X}
C {lab_pin.sym} 2120 1270 0 1 {name=l140 lab=E2}
C {lab_pin.sym} 2080 1300 0 0 {name=l141 lab=E2}
C {lab_pin.sym} 2120 1330 0 1 {name=l142 lab=VSS}
C {lab_pin.sym} 2120 1300 0 1 {name=l143 lab=VSS}
C {npn13G2_cool.sym} 0 1560 0 0 {name=Q2_29 Nx=1 spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l144 lab=E2}
C {lab_pin.sym} -20 1560 0 0 {name=l145 lab=E2}
C {lab_pin.sym} 20 1590 0 1 {name=l146 lab=VSS}
C {lab_pin.sym} 20 1560 0 1 {name=l147 lab=VSS}
C {npn13G2_cool.sym} 420 1560 0 0 {name=Q2_30 Nx=1 spiceprefix=X}
C {lab_pin.sym} 440 1530 0 1 {name=l148 lab=E2}
C {lab_pin.sym} 400 1560 0 0 {name=l149 lab=E2}
C {lab_pin.sym} 440 1590 0 1 {name=l150 lab=VSS}
C {lab_pin.sym} 440 1560 0 1 {name=l151 lab=VSS}
C {npn13G2_cool.sym} 840 1560 0 0 {name=Q2_31 Nx=1 spiceprefix=X}
C {lab_pin.sym} 860 1530 0 1 {name=l152 lab=E2}
C {lab_pin.sym} 820 1560 0 0 {name=l153 lab=E2}
C {lab_pin.sym} 860 1590 0 1 {name=l154 lab=VSS}
C {lab_pin.sym} 860 1560 0 1 {name=l155 lab=VSS}
C {npn13G2_cool.sym} 1260 1560 0 0 {name=Q2_32 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1280 1530 0 1 {name=l156 lab=E2}
C {lab_pin.sym} 1240 1560 0 0 {name=l157 lab=E2}
C {lab_pin.sym} 1280 1590 0 1 {name=l158 lab=VSS}
C {lab_pin.sym} 1280 1560 0 1 {name=l159 lab=VSS}
C {npn13G2_cool.sym} 1680 1560 0 0 {name=Q2_33 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1700 1530 0 1 {name=l160 lab=E2}
C {lab_pin.sym} 1660 1560 0 0 {name=l161 lab=E2}
C {lab_pin.sym} 1700 1590 0 1 {name=l162 lab=VSS}
C {lab_pin.sym} 1700 1560 0 1 {name=l163 lab=VSS}
C {npn13G2_cool.sym} 2100 1560 0 0 {name=Q2_34 Nx=1 spiceprefix=X}
C {lab_pin.sym} 2120 1530 0 1 {name=l164 lab=E2}
C {lab_pin.sym} 2080 1560 0 0 {name=l165 lab=E2}
C {lab_pin.sym} 2120 1590 0 1 {name=l166 lab=VSS}
C {lab_pin.sym} 2120 1560 0 1 {name=l167 lab=VSS}
C {npn13G2_cool.sym} 0 1820 0 0 {name=Q2_35 Nx=1 spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l168 lab=E2}
C {lab_pin.sym} -20 1820 0 0 {name=l169 lab=E2}
C {lab_pin.sym} 20 1850 0 1 {name=l170 lab=VSS}
C {lab_pin.sym} 20 1820 0 1 {name=l171 lab=VSS}
C {npn13G2_cool.sym} 420 1820 0 0 {name=Q2_36 Nx=1 spiceprefix=X}
C {lab_pin.sym} 440 1790 0 1 {name=l172 lab=E2}
C {lab_pin.sym} 400 1820 0 0 {name=l173 lab=E2}
C {lab_pin.sym} 440 1850 0 1 {name=l174 lab=VSS}
C {lab_pin.sym} 440 1820 0 1 {name=l175 lab=VSS}
C {npn13G2_cool.sym} 840 1820 0 0 {name=Q2_37 Nx=1 spiceprefix=X}
C {lab_pin.sym} 860 1790 0 1 {name=l176 lab=E2}
C {lab_pin.sym} 820 1820 0 0 {name=l177 lab=E2}
C {lab_pin.sym} 860 1850 0 1 {name=l178 lab=VSS}
C {lab_pin.sym} 860 1820 0 1 {name=l179 lab=VSS}
C {npn13G2_cool.sym} 1260 1820 0 0 {name=Q2_38 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1280 1790 0 1 {name=l180 lab=E2}
C {lab_pin.sym} 1240 1820 0 0 {name=l181 lab=E2}
C {lab_pin.sym} 1280 1850 0 1 {name=l182 lab=VSS}
C {lab_pin.sym} 1280 1820 0 1 {name=l183 lab=VSS}
C {npn13G2_cool.sym} 1680 1820 0 0 {name=Q2_39 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1700 1790 0 1 {name=l184 lab=E2}
C {lab_pin.sym} 1660 1820 0 0 {name=l185 lab=E2}
C {lab_pin.sym} 1700 1850 0 1 {name=l186 lab=VSS}
C {lab_pin.sym} 1700 1820 0 1 {name=l187 lab=VSS}
C {npn13G2_cool.sym} 2100 1820 0 0 {name=Q2_40 Nx=1 spiceprefix=X}
C {lab_pin.sym} 2120 1790 0 1 {name=l188 lab=E2}
C {lab_pin.sym} 2080 1820 0 0 {name=l189 lab=E2}
C {lab_pin.sym} 2120 1850 0 1 {name=l190 lab=VSS}
C {lab_pin.sym} 2120 1820 0 1 {name=l191 lab=VSS}
C {npn13G2_cool.sym} 0 2080 0 0 {name=Q2_41 Nx=1 spiceprefix=X}
C {lab_pin.sym} 20 2050 0 1 {name=l192 lab=E2}
C {lab_pin.sym} -20 2080 0 0 {name=l193 lab=E2}
C {lab_pin.sym} 20 2110 0 1 {name=l194 lab=VSS}
C {lab_pin.sym} 20 2080 0 1 {name=l195 lab=VSS}
C {npn13G2_cool.sym} 420 2080 0 0 {name=Q2_42 Nx=1 spiceprefix=X}
C {lab_pin.sym} 440 2050 0 1 {name=l196 lab=E2}
C {lab_pin.sym} 400 2080 0 0 {name=l197 lab=E2}
C {lab_pin.sym} 440 2110 0 1 {name=l198 lab=VSS}
C {lab_pin.sym} 440 2080 0 1 {name=l199 lab=VSS}
C {npn13G2_cool.sym} 840 2080 0 0 {name=Q2_43 Nx=1 spiceprefix=X}
C {lab_pin.sym} 860 2050 0 1 {name=l200 lab=E2}
C {lab_pin.sym} 820 2080 0 0 {name=l201 lab=E2}
C {lab_pin.sym} 860 2110 0 1 {name=l202 lab=VSS}
C {lab_pin.sym} 860 2080 0 1 {name=l203 lab=VSS}
C {npn13G2_cool.sym} 1260 2080 0 0 {name=Q2_44 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1280 2050 0 1 {name=l204 lab=E2}
C {lab_pin.sym} 1240 2080 0 0 {name=l205 lab=E2}
C {lab_pin.sym} 1280 2110 0 1 {name=l206 lab=VSS}
C {lab_pin.sym} 1280 2080 0 1 {name=l207 lab=VSS}
C {npn13G2_cool.sym} 1680 2080 0 0 {name=Q2_45 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1700 2050 0 1 {name=l208 lab=E2}
C {lab_pin.sym} 1660 2080 0 0 {name=l209 lab=E2}
C {lab_pin.sym} 1700 2110 0 1 {name=l210 lab=VSS}
C {lab_pin.sym} 1700 2080 0 1 {name=l211 lab=VSS}
C {npn13G2_cool.sym} 2100 2080 0 0 {name=Q2_46 Nx=1 spiceprefix=X}
C {lab_pin.sym} 2120 2050 0 1 {name=l212 lab=E2}
C {lab_pin.sym} 2080 2080 0 0 {name=l213 lab=E2}
C {lab_pin.sym} 2120 2110 0 1 {name=l214 lab=VSS}
C {lab_pin.sym} 2120 2080 0 1 {name=l215 lab=VSS}
C {npn13G2_cool.sym} 0 2340 0 0 {name=Q2_47 Nx=1 spiceprefix=X}
C {lab_pin.sym} 20 2310 0 1 {name=l216 lab=E2}
C {lab_pin.sym} -20 2340 0 0 {name=l217 lab=E2}
C {lab_pin.sym} 20 2370 0 1 {name=l218 lab=VSS}
C {lab_pin.sym} 20 2340 0 1 {name=l219 lab=VSS}
C {npn13G2_cool.sym} 420 2340 0 0 {name=Q2_48 Nx=1 spiceprefix=X}
C {lab_pin.sym} 440 2310 0 1 {name=l220 lab=E2}
C {lab_pin.sym} 400 2340 0 0 {name=l221 lab=E2}
C {lab_pin.sym} 440 2370 0 1 {name=l222 lab=VSS}
C {lab_pin.sym} 440 2340 0 1 {name=l223 lab=VSS}
C {npn13G2_cool.sym} 840 2340 0 0 {name=Q2_49 Nx=1 spiceprefix=X}
C {lab_pin.sym} 860 2310 0 1 {name=l224 lab=E2}
C {lab_pin.sym} 820 2340 0 0 {name=l225 lab=E2}
C {lab_pin.sym} 860 2370 0 1 {name=l226 lab=VSS}
C {lab_pin.sym} 860 2340 0 1 {name=l227 lab=VSS}
C {npn13G2_cool.sym} 1260 2340 0 0 {name=Q2_50 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1280 2310 0 1 {name=l228 lab=E2}
C {lab_pin.sym} 1240 2340 0 0 {name=l229 lab=E2}
C {lab_pin.sym} 1280 2370 0 1 {name=l230 lab=VSS}
C {lab_pin.sym} 1280 2340 0 1 {name=l231 lab=VSS}
C {npn13G2_cool.sym} 1680 2340 0 0 {name=Q2_51 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1700 2310 0 1 {name=l232 lab=E2}
C {lab_pin.sym} 1660 2340 0 0 {name=l233 lab=E2}
C {lab_pin.sym} 1700 2370 0 1 {name=l234 lab=VSS}
C {lab_pin.sym} 1700 2340 0 1 {name=l235 lab=VSS}
C {npn13G2_cool.sym} 2100 2340 0 0 {name=Q2_52 Nx=1 spiceprefix=X}
C {lab_pin.sym} 2120 2310 0 1 {name=l236 lab=E2}
C {lab_pin.sym} 2080 2340 0 0 {name=l237 lab=E2}
C {lab_pin.sym} 2120 2370 0 1 {name=l238 lab=VSS}
C {lab_pin.sym} 2120 2340 0 1 {name=l239 lab=VSS}
C {npn13G2_cool.sym} 0 2600 0 0 {name=Q2_53 Nx=1 spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l240 lab=E2}
C {lab_pin.sym} -20 2600 0 0 {name=l241 lab=E2}
C {lab_pin.sym} 20 2630 0 1 {name=l242 lab=VSS}
C {lab_pin.sym} 20 2600 0 1 {name=l243 lab=VSS}
C {npn13G2_cool.sym} 420 2600 0 0 {name=Q2_54 Nx=1 spiceprefix=X}
C {lab_pin.sym} 440 2570 0 1 {name=l244 lab=E2}
C {lab_pin.sym} 400 2600 0 0 {name=l245 lab=E2}
C {lab_pin.sym} 440 2630 0 1 {name=l246 lab=VSS}
C {lab_pin.sym} 440 2600 0 1 {name=l247 lab=VSS}
C {npn13G2_cool.sym} 840 2600 0 0 {name=Q2_55 Nx=1 spiceprefix=X}
C {lab_pin.sym} 860 2570 0 1 {name=l248 lab=E2}
C {lab_pin.sym} 820 2600 0 0 {name=l249 lab=E2}
C {lab_pin.sym} 860 2630 0 1 {name=l250 lab=VSS}
C {lab_pin.sym} 860 2600 0 1 {name=l251 lab=VSS}
C {npn13G2_cool.sym} 1260 2600 0 0 {name=Q2_56 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1280 2570 0 1 {name=l252 lab=E2}
C {lab_pin.sym} 1240 2600 0 0 {name=l253 lab=E2}
C {lab_pin.sym} 1280 2630 0 1 {name=l254 lab=VSS}
C {lab_pin.sym} 1280 2600 0 1 {name=l255 lab=VSS}
C {npn13G2_cool.sym} 1680 2600 0 0 {name=Q2_57 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1700 2570 0 1 {name=l256 lab=E2}
C {lab_pin.sym} 1660 2600 0 0 {name=l257 lab=E2}
C {lab_pin.sym} 1700 2630 0 1 {name=l258 lab=VSS}
C {lab_pin.sym} 1700 2600 0 1 {name=l259 lab=VSS}
C {npn13G2_cool.sym} 2100 2600 0 0 {name=Q2_58 Nx=1 spiceprefix=X}
C {lab_pin.sym} 2120 2570 0 1 {name=l260 lab=E2}
C {lab_pin.sym} 2080 2600 0 0 {name=l261 lab=E2}
C {lab_pin.sym} 2120 2630 0 1 {name=l262 lab=VSS}
C {lab_pin.sym} 2120 2600 0 1 {name=l263 lab=VSS}
C {npn13G2_cool.sym} 0 2860 0 0 {name=Q2_59 Nx=1 spiceprefix=X}
C {lab_pin.sym} 20 2830 0 1 {name=l264 lab=E2}
C {lab_pin.sym} -20 2860 0 0 {name=l265 lab=E2}
C {lab_pin.sym} 20 2890 0 1 {name=l266 lab=VSS}
C {lab_pin.sym} 20 2860 0 1 {name=l267 lab=VSS}
C {npn13G2_cool.sym} 420 2860 0 0 {name=Q2_60 Nx=1 spiceprefix=X}
C {lab_pin.sym} 440 2830 0 1 {name=l268 lab=E2}
C {lab_pin.sym} 400 2860 0 0 {name=l269 lab=E2}
C {lab_pin.sym} 440 2890 0 1 {name=l270 lab=VSS}
C {lab_pin.sym} 440 2860 0 1 {name=l271 lab=VSS}
C {npn13G2_cool.sym} 840 2860 0 0 {name=Q2_61 Nx=1 spiceprefix=X}
C {lab_pin.sym} 860 2830 0 1 {name=l272 lab=E2}
C {lab_pin.sym} 820 2860 0 0 {name=l273 lab=E2}
C {lab_pin.sym} 860 2890 0 1 {name=l274 lab=VSS}
C {lab_pin.sym} 860 2860 0 1 {name=l275 lab=VSS}
C {npn13G2_cool.sym} 1260 2860 0 0 {name=Q2_62 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1280 2830 0 1 {name=l276 lab=E2}
C {lab_pin.sym} 1240 2860 0 0 {name=l277 lab=E2}
C {lab_pin.sym} 1280 2890 0 1 {name=l278 lab=VSS}
C {lab_pin.sym} 1280 2860 0 1 {name=l279 lab=VSS}
C {npn13G2_cool.sym} 1680 2860 0 0 {name=Q2_63 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1700 2830 0 1 {name=l280 lab=E2}
C {lab_pin.sym} 1660 2860 0 0 {name=l281 lab=E2}
C {lab_pin.sym} 1700 2890 0 1 {name=l282 lab=VSS}
C {lab_pin.sym} 1700 2860 0 1 {name=l283 lab=VSS}
C {npn13G2_cool.sym} 2100 2860 0 0 {name=Q2_64 Nx=1 spiceprefix=X}
C {lab_pin.sym} 2120 2830 0 1 {name=l284 lab=E2}
C {lab_pin.sym} 2080 2860 0 0 {name=l285 lab=E2}
C {lab_pin.sym} 2120 2890 0 1 {name=l286 lab=VSS}
C {lab_pin.sym} 2120 2860 0 1 {name=l287 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 3120 0 0 {name=RP w=1u l=104u m=1 b=0 body=VSS model=rppd spiceprefix=X}
C {lab_pin.sym} 0 3090 0 0 {name=l288 lab=R2}
C {lab_pin.sym} 0 3150 0 0 {name=l289 lab=E2}
T {vt ln8 over 27k sets 2.0 uA, 104 squares} -60 3030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 3120 0 0 {name=MN1 w=16u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 3090 0 1 {name=l290 lab=N1}
C {lab_pin.sym} 400 3120 0 0 {name=l291 lab=N1}
C {lab_pin.sym} 440 3150 0 1 {name=l292 lab=E1}
C {lab_pin.sym} 440 3120 0 1 {name=l293 lab=VSS}
T {nmos pair
diode side, 128 um2 so that its offset stays near 0.6 mV of the 54 mV} 360 3030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 3120 0 0 {name=MN2 w=16u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 3090 0 1 {name=l294 lab=PG}
C {lab_pin.sym} 820 3120 0 0 {name=l295 lab=N1}
C {lab_pin.sym} 860 3150 0 1 {name=l296 lab=R2}
C {lab_pin.sym} 860 3120 0 1 {name=l297 lab=VSS}
T {degenerated side, same size, loop gain below one} 780 3030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 3120 0 0 {name=MP1 w=8u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 3150 0 1 {name=l298 lab=S1}
C {lab_pin.sym} 1240 3120 0 0 {name=l299 lab=PG}
C {lab_pin.sym} 1280 3090 0 1 {name=l300 lab=VDD}
C {lab_pin.sym} 1280 3120 0 1 {name=l301 lab=VDD}
T {cascoded pmos mirror
8/8 unit, 0.3 V overdrive at 2 uA, area for the sum share} 1200 3030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 3120 0 0 {name=MP2 w=8u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 3150 0 1 {name=l302 lab=S2}
C {lab_pin.sym} 1660 3120 0 0 {name=l303 lab=PG}
C {lab_pin.sym} 1700 3090 0 1 {name=l304 lab=VDD}
C {lab_pin.sym} 1700 3120 0 1 {name=l305 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 3120 0 0 {name=MPC1 w=8u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 3150 0 1 {name=l306 lab=N1}
C {lab_pin.sym} 2080 3120 0 0 {name=l307 lab=PC}
C {lab_pin.sym} 2120 3090 0 1 {name=l308 lab=S1}
C {lab_pin.sym} 2120 3120 0 1 {name=l309 lab=VDD}
T {cascodes, short, only hold vds} 2040 3030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3380 0 0 {name=MPC2 w=8u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3410 0 1 {name=l310 lab=PG}
C {lab_pin.sym} -20 3380 0 0 {name=l311 lab=PC}
C {lab_pin.sym} 20 3350 0 1 {name=l312 lab=S2}
C {lab_pin.sym} 20 3380 0 1 {name=l313 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 3380 0 0 {name=MPB w=1u l=9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 3410 0 1 {name=l314 lab=PC}
C {lab_pin.sym} 400 3380 0 0 {name=l315 lab=PC}
C {lab_pin.sym} 440 3350 0 1 {name=l316 lab=VDD}
C {lab_pin.sym} 440 3380 0 1 {name=l317 lab=VDD}
T {cascode bias
w/l one ninth of the unit gives about 3 overdrives below vdd} 360 3290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 3380 0 0 {name=MPB1 w=2u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 3410 0 1 {name=l318 lab=NB}
C {lab_pin.sym} 820 3380 0 0 {name=l319 lab=PG}
C {lab_pin.sym} 860 3350 0 1 {name=l320 lab=VDD}
C {lab_pin.sym} 860 3380 0 1 {name=l321 lab=VDD}
T {half-unit copy sunk by the nmos bias leg, not cascoded because pc does not exist before it runs} 780 3290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 3380 0 0 {name=MNB1 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 3350 0 1 {name=l322 lab=NB}
C {lab_pin.sym} 1240 3380 0 0 {name=l323 lab=NB}
C {lab_pin.sym} 1280 3410 0 1 {name=l324 lab=VSS}
C {lab_pin.sym} 1280 3380 0 1 {name=l325 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 3380 0 0 {name=MNB2 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 3350 0 1 {name=l326 lab=PC}
C {lab_pin.sym} 1660 3380 0 0 {name=l327 lab=NB}
C {lab_pin.sym} 1700 3410 0 1 {name=l328 lab=VSS}
C {lab_pin.sym} 1700 3380 0 1 {name=l329 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 3380 0 0 {name=MSP w=0.5u l=100u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 3410 0 1 {name=l330 lab=X}
C {lab_pin.sym} 2080 3380 0 0 {name=l331 lab=EN_B}
C {lab_pin.sym} 2120 3350 0 1 {name=l332 lab=VDD}
C {lab_pin.sym} 2120 3380 0 1 {name=l333 lab=VDD}
T {start-up
long pull-up, about 0.5 uA, loses to the core copy below} 2040 3290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3640 0 0 {name=MSC w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3610 0 1 {name=l334 lab=X}
C {lab_pin.sym} -20 3640 0 0 {name=l335 lab=N1}
C {lab_pin.sym} 20 3670 0 1 {name=l336 lab=VSS}
C {lab_pin.sym} 20 3640 0 1 {name=l337 lab=VSS}
T {core copy on the nmos gate line, tens of uA once running} -60 3550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 3640 0 0 {name=MSU w=0.5u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 3610 0 1 {name=l338 lab=PG}
C {lab_pin.sym} 400 3640 0 0 {name=l339 lab=X}
C {lab_pin.sym} 440 3670 0 1 {name=l340 lab=VSS}
C {lab_pin.sym} 440 3640 0 1 {name=l341 lab=VSS}
T {pulls the pmos gate line down while the core is off, weak so that the core does not overshoot} 360 3550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 3640 0 0 {name=MOFF1 w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 3670 0 1 {name=l342 lab=PG}
C {lab_pin.sym} 820 3640 0 0 {name=l343 lab=EN}
C {lab_pin.sym} 860 3610 0 1 {name=l344 lab=VDD}
C {lab_pin.sym} 860 3640 0 1 {name=l345 lab=VDD}
T {sleep clamps} 780 3550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 3640 0 0 {name=MOFF2 w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 3670 0 1 {name=l346 lab=PC}
C {lab_pin.sym} 1240 3640 0 0 {name=l347 lab=EN}
C {lab_pin.sym} 1280 3610 0 1 {name=l348 lab=VDD}
C {lab_pin.sym} 1280 3640 0 1 {name=l349 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 3640 0 0 {name=MOFF3 w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 3610 0 1 {name=l350 lab=X}
C {lab_pin.sym} 1660 3640 0 0 {name=l351 lab=EN_B}
C {lab_pin.sym} 1700 3670 0 1 {name=l352 lab=VSS}
C {lab_pin.sym} 1700 3640 0 1 {name=l353 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 3640 0 0 {name=MOFF4 w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 3610 0 1 {name=l354 lab=N1}
C {lab_pin.sym} 2080 3640 0 0 {name=l355 lab=EN_B}
C {lab_pin.sym} 2120 3670 0 1 {name=l356 lab=VSS}
C {lab_pin.sym} 2120 3640 0 1 {name=l357 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3900 0 0 {name=MO1 w=4u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3930 0 1 {name=l358 lab=O1}
C {lab_pin.sym} -20 3900 0 0 {name=l359 lab=PG}
C {lab_pin.sym} 20 3870 0 1 {name=l360 lab=VDD}
C {lab_pin.sym} 20 3900 0 1 {name=l361 lab=VDD}
T {ptat outputs, unit copies
q3 bias, 2 uA} -60 3810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 3900 0 0 {name=MO1C w=4u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 3930 0 1 {name=l362 lab=IP_Q3}
C {lab_pin.sym} 400 3900 0 0 {name=l363 lab=PC}
C {lab_pin.sym} 440 3870 0 1 {name=l364 lab=O1}
C {lab_pin.sym} 440 3900 0 1 {name=l365 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 3900 0 0 {name=MO2 w=2u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 3930 0 1 {name=l366 lab=O2}
C {lab_pin.sym} 820 3900 0 0 {name=l367 lab=PG}
C {lab_pin.sym} 860 3870 0 1 {name=l368 lab=VDD}
C {lab_pin.sym} 860 3900 0 1 {name=l369 lab=VDD}
T {ota tail, 1 uA} 780 3810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 3900 0 0 {name=MO2C w=2u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 3930 0 1 {name=l370 lab=IP_TAIL}
C {lab_pin.sym} 1240 3900 0 0 {name=l371 lab=PC}
C {lab_pin.sym} 1280 3870 0 1 {name=l372 lab=O2}
C {lab_pin.sym} 1280 3900 0 1 {name=l373 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 3900 0 0 {name=MO3 w=2u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 3930 0 1 {name=l374 lab=O3}
C {lab_pin.sym} 1660 3900 0 0 {name=l375 lab=PG}
C {lab_pin.sym} 1700 3870 0 1 {name=l376 lab=VDD}
C {lab_pin.sym} 1700 3900 0 1 {name=l377 lab=VDD}
T {ota nmos bias, 1 uA} 1620 3810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 3900 0 0 {name=MO3C w=2u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 3930 0 1 {name=l378 lab=IP_ONB}
C {lab_pin.sym} 2080 3900 0 0 {name=l379 lab=PC}
C {lab_pin.sym} 2120 3870 0 1 {name=l380 lab=O3}
C {lab_pin.sym} 2120 3900 0 1 {name=l381 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 4160 0 0 {name=MO4 w=8u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4190 0 1 {name=l382 lab=O4}
C {lab_pin.sym} -20 4160 0 0 {name=l383 lab=PG}
C {lab_pin.sym} 20 4130 0 1 {name=l384 lab=VDD}
C {lab_pin.sym} 20 4160 0 1 {name=l385 lab=VDD}
T {ptat share of the sum, 2 uA} -60 4070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 4160 0 0 {name=MO4C w=8u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 4190 0 1 {name=l386 lab=IP_SUM}
C {lab_pin.sym} 400 4160 0 0 {name=l387 lab=PC}
C {lab_pin.sym} 440 4130 0 1 {name=l388 lab=O4}
C {lab_pin.sym} 440 4160 0 1 {name=l389 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 4160 0 0 {name=MO5 w=4u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 4190 0 1 {name=l390 lab=O5}
C {lab_pin.sym} 820 4160 0 0 {name=l391 lab=PG}
C {lab_pin.sym} 860 4130 0 1 {name=l392 lab=VDD}
C {lab_pin.sym} 860 4160 0 1 {name=l393 lab=VDD}
T {rectifier sink reference, 1 uA, large because i_hot is a difference} 780 4070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 4160 0 0 {name=MO5C w=4u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 4190 0 1 {name=l394 lab=IP_HOT}
C {lab_pin.sym} 1240 4160 0 0 {name=l395 lab=PC}
C {lab_pin.sym} 1280 4130 0 1 {name=l396 lab=O5}
C {lab_pin.sym} 1280 4160 0 1 {name=l397 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 4160 0 0 {name=MO6 w=2u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 4190 0 1 {name=l398 lab=O6}
C {lab_pin.sym} 1660 4160 0 0 {name=l399 lab=PG}
C {lab_pin.sym} 1700 4130 0 1 {name=l400 lab=VDD}
C {lab_pin.sym} 1700 4160 0 1 {name=l401 lab=VDD}
T {nmos cascode bias, 1 uA} 1620 4070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 4160 0 0 {name=MO6C w=2u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 4190 0 1 {name=l402 lab=IP_NC}
C {lab_pin.sym} 2080 4160 0 0 {name=l403 lab=PC}
C {lab_pin.sym} 2120 4130 0 1 {name=l404 lab=O6}
C {lab_pin.sym} 2120 4160 0 1 {name=l405 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 4420 0 0 {name=MO7 w=2u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4450 0 1 {name=l406 lab=O7}
C {lab_pin.sym} -20 4420 0 0 {name=l407 lab=PG}
C {lab_pin.sym} 20 4390 0 1 {name=l408 lab=VDD}
C {lab_pin.sym} 20 4420 0 1 {name=l409 lab=VDD}
T {fast-start threshold, 1 uA} -60 4330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 4420 0 0 {name=MO7C w=2u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 4450 0 1 {name=l410 lab=IP_FS}
C {lab_pin.sym} 400 4420 0 0 {name=l411 lab=PC}
C {lab_pin.sym} 440 4390 0 1 {name=l412 lab=O7}
C {lab_pin.sym} 440 4420 0 1 {name=l413 lab=VDD}
